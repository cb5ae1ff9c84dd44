# Model spectrum

These records run the real-number model (rtl/jordac_model.sv) with 65,536 samples holding 3,273
cycles of a 0.9 full-scale tone, 49.94 kHz at 1 MS/s. Each corner's parameters come from block runs
of that corner with the extracted array, as in the model testbench. `make spectrum` wrote this page
from the runs in build/spectrum, on commit b790f33 with uncommitted changes. All figures are from the model.

| corner | run (UTC) | SFDR (dBc) | SNDR (dB) | THD (dBc) | largest spurs |
|---|---|---|---|---|---|
| tt | 2026-12-20 08:11 | 82.9 | 60.7 | -83.2 | bin 29153 at 444839 Hz: -82.93 dBc<br>bin 7671 at 117050 Hz: -83.00 dBc<br>bin 1125 at 17166 Hz: -83.74 dBc |
| ss_cold | 2026-12-20 08:12 | 83.0 | 60.8 | -84.1 | bin 7671 at 117050 Hz: -83.00 dBc<br>bin 1125 at 17166 Hz: -83.72 dBc<br>bin 11967 at 182602 Hz: -84.05 dBc |
| ff_hot | 2026-12-20 08:13 | 81.7 | 60.6 | -82.8 | bin 29153 at 444839 Hz: -81.72 dBc<br>bin 7671 at 117050 Hz: -83.00 dBc<br>bin 1125 at 17166 Hz: -83.75 dBc |

Every corner's run finished.
