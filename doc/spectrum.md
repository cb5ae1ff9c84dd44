# Model spectrum

These records run the real-number model (rtl/jordac_model.sv) with 65,536 samples holding 3,273
cycles of a 0.9 full-scale tone, 49.94 kHz at 1 MS/s. Each corner's parameters come from block runs
of that corner with the extracted array, as in the model testbench. `make spectrum` wrote this page
from the runs in build/spectrum, on commit 1611bf6. All figures are from the model.

| corner | run (UTC) | SFDR (dBc) | SNDR (dB) | THD (dBc) | largest spurs |
|---|---|---|---|---|---|
| tt | 2026-12-20 08:58 | 83.0 | 60.8 | -80.6 | bin 7671 at 117050 Hz: -82.99 dBc<br>bin 6546 at 99884 Hz: -83.38 dBc, harmonic 2<br>bin 1125 at 17166.1 Hz: -83.72 dBc |
| ss_cold | 2026-12-20 08:59 | 83.0 | 60.8 | -81.5 | bin 7671 at 117050 Hz: -82.99 dBc<br>bin 1125 at 17166.1 Hz: -83.71 dBc<br>bin 11967 at 182602 Hz: -84.04 dBc |
| ff_hot | 2026-12-20 09:00 | 82.1 | 60.7 | -79.6 | bin 6546 at 99884 Hz: -82.12 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -82.85 dBc<br>bin 7671 at 117050 Hz: -82.99 dBc |

Every corner's run finished.
