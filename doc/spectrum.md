# Model spectrum

These records run the real-number model (rtl/jordac_model.sv) with 65,536 samples holding 3,273
cycles of a 0.9 full-scale tone, 49.94 kHz at 1 MS/s. Each corner's parameters come from block runs
of that corner with the extracted array, as in the model testbench. `make spectrum` wrote this page
from the runs in build/spectrum, on commit 5a1a5d2. All figures are from the model.

A coherent tone quantised to 10 bits has spurs near -83 dBc even from a perfect DAC, so the SFDR of
the ideal codes stands beside the model's. The error is the model's output less a least-squares
line through its codes. The fit takes out the gain error of the span and the offset, so the error's
largest bin, given over the carrier, is what the circuit adds to the ideal codes.

| corner | run (UTC) | array | SFDR (dBc) | ideal codes' SFDR (dBc) | SNDR (dB) | THD (dBc) | largest spurs | largest error bin (dBc at bin) | largest error bins |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2026-12-20 13:07 | extracted | 83.0 | 83.0 | 60.9 | -81.4 | bin 7671 at 117050 Hz: -82.98 dBc<br>bin 6546 at 99884 Hz: -83.38 dBc, harmonic 2<br>bin 1125 at 17166.1 Hz: -83.67 dBc | -83.4 at 6546 | bin 6546 at 99884 Hz: -83.39 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -87.16 dBc<br>bin 29229 at 445999 Hz: -89.75 dBc |
| ss_cold | 2026-12-20 13:07 | extracted | 83.0 | 83.0 | 60.9 | -82.4 | bin 7671 at 117050 Hz: -82.98 dBc<br>bin 1125 at 17166.1 Hz: -83.67 dBc<br>bin 11967 at 182602 Hz: -84.04 dBc | -84.6 at 6546 | bin 6546 at 99884 Hz: -84.59 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -88.32 dBc<br>bin 29229 at 445999 Hz: -90.92 dBc |
| ff_hot | 2026-12-20 13:08 | extracted | 82.1 | 83.0 | 60.8 | -80.3 | bin 6546 at 99884 Hz: -82.12 dBc, harmonic 2<br>bin 7671 at 117050 Hz: -82.98 dBc<br>bin 1125 at 17166.1 Hz: -83.68 dBc | -82.1 at 6546 | bin 6546 at 99884 Hz: -82.13 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -85.93 dBc<br>bin 29229 at 445999 Hz: -88.52 dBc |

The ideal codes are the same at every corner. Their largest spurs:

- bin 7671 at 117050 Hz: -83.00 dBc
- bin 1125 at 17166.1 Hz: -83.65 dBc
- bin 11967 at 182602 Hz: -84.06 dBc

Every corner's run finished.
