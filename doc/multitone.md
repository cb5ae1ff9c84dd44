# Multi-tone excitation

The excitation plays five tones on the grid of a 256-sample record at 1 MS/s (3.906 kHz a bin), from
bin 3 (11.7 kHz) to bin 51 (199.2 kHz). The bins are placed so that no second- or third-order
product of the tones lands on a tone, with aliases folded about fs/2. The phases are Schroeder's,
and the sum peaks at 0.9 full scale about midscale before it is rounded to 10-bit codes.
`python -m jordac.multitone` writes the 256 codes to benches/multitone_codes.txt, which the model
testbench, the transistor record and the tests all read.

| tone | bin | frequency (kHz) | phase (deg) | amplitude (codes) |
|---|---|---|---|---|
| f1 | 3 | 11.72 | 0 | 110.18 |
| f2 | 7 | 27.34 | -72 | 110.18 |
| f3 | 12 | 46.88 | 144 | 110.18 |
| f4 | 25 | 97.66 | -72 | 110.18 |
| f5 | 51 | 199.22 | 0 | 110.18 |

The sum has a crest factor of 2.64 on its 256 samples and spans codes 51 to 934. The 78 bins that
hold a second- or third-order product, aliases included, are all off the tones. The ideal codes'
worst bin off the tones is bin 70 at -63.5 dBc, the floor that 10-bit quantisation alone sets.

## Measurement

A record holds the 256 held outputs, each read 2 ns before the next code, and their codes. The
measurement refuses a record that is not 256 samples long or whose tones leak into their neighbours.
It fits gain and offset of the output to the codes by least squares and takes the spectrum of the
output minus the fitted codes.

- multitone_spur_dbc is the worst error bin at a product bin, relative to the smallest tone of the
  output.
- multitone_ideal_spur_dbc is the worst bin of the ideal codes off the tones, relative to their
  smallest tone.
- multitone_gain_error_db and multitone_phase_error_deg are the worst of the five tones' gain and
  phase against the ideal zero-order hold, the output's complex amplitude at the tone over that of
  the codes times the fitted gain.

## Transistor record

`make multitone` runs benches/multitone.toml, which includes the project's configuration, so every
block that has a layout key there is simulated extracted. The bench first makes the model's
parameters from block runs at the corner, as the model testbench does, and plays the codes on the
model. It then plays the same codes on the transistor core (benches/multitone.sp) with the element
inputs driven directly through logic output cells, in the decoder's switching order from
rtl/jordac_order.svh. We drive the elements rather than run the logic in d_cosim because the decoder
is checked on its own, a segment then needs no reset sequence of four clock periods, and the clock
generator stays still, so that no clock edge costs time steps.

The output holds a level that the current code alone sets once it has settled, because every plate
is driven and CF keeps its charge. The record is therefore split into segments that run in parallel.
Each starts from the same reset, with PARK falling on the first of a few earlier codes that it
replays before its own, so every recorded code follows the same codes as in the whole record. The
model plays the record after its last four codes for the same reason.

## Results at tt

| run | |
|---|---|
| date (UTC) | 2026-12-20 17:47 |
| commit | 1726d67 |
| corner | tt |
| view | extracted jordac_array, jordac_ota, jordac_bias, schematic jordac_element, jordac_fb, jordac_clkgen; the model's parameters come from block runs of the same view |
| segments | 8, each replaying 3 earlier codes |
| CPU time | 1597 s in the bench's tools, 1607 s with signoff's own work |

| figure | model | transistors |
|---|---|---|
| multitone_spur_dbc (bin) | -77.1 (54) | -77.1 (54) |
| multitone_ideal_spur_dbc | -63.5 | -63.5 |
| multitone_gain_error_db | 0.0009 | 0.0009 |
| multitone_phase_error_deg | 0.004 | 0.004 |
| largest difference of the errors, dBc (bin) | | -103.5 (38) |

Each tone against the fitted codes:

| tone | bin | model gain error (dB) | model phase error (deg) | transistor gain error (dB) | transistor phase error (deg) |
|---|---|---|---|---|---|
| f1 | 3 | -0.0001 | +0.0013 | -0.0001 | +0.0014 |
| f2 | 7 | -0.0008 | +0.0026 | -0.0008 | +0.0027 |
| f3 | 12 | -0.0004 | -0.0001 | -0.0004 | -0.0003 |
| f4 | 25 | +0.0005 | +0.0008 | +0.0004 | +0.0008 |
| f5 | 51 | +0.0009 | +0.0040 | +0.0009 | +0.0038 |

### Error bin by bin

Each error is taken over its own record's smallest tone. The difference is the error of the
transistors less that of the model, as phasors, over the same tone.

| bin | frequency (kHz) | tone or product | model error (dBc) | transistor error (dBc) | difference (dBc) |
|---|---|---|---|---|---|
| 1 | 3.91 | f2 - 2f1 | -81.7 | -81.8 | -110.4 |
| 2 | 7.81 | f3 - f1 - f2 | -81.3 | -81.4 | -117.0 |
| 3 | 11.72 | f1 | -91.4 | -91.4 | -122.8 |
| 4 | 15.62 | f2 - f1 | -85.3 | -85.7 | -109.6 |
| 5 | 19.53 | f3 - f2 | -79.1 | -79.2 | -115.8 |
| 6 | 23.44 | 2f1 | -85.2 | -85.1 | -110.1 |
| 7 | 27.34 | f2 | -79.4 | -79.4 | -115.7 |
| 8 | 31.25 | f1 + f3 - f2 | -86.6 | -86.2 | -112.7 |
| 9 | 35.16 | f3 - f1 | -89.4 | -88.9 | -112.6 |
| 10 | 39.06 | f1 + f2 | -87.0 | -87.0 | -128.4 |
| 11 | 42.97 | 2f2 - f1 | -80.8 | -80.7 | -115.6 |
| 12 | 46.88 | f3 | -86.4 | -86.4 | -108.1 |
| 13 | 50.78 | f4 - f3 | -78.9 | -79.0 | -111.8 |
| 14 | 54.69 | 2f2 | -88.4 | -88.3 | -125.8 |
| 15 | 58.59 | f1 + f3 | -79.6 | -79.6 | -117.3 |
| 16 | 62.50 | f1 + f4 - f3 | -80.6 | -80.5 | -114.3 |
| 17 | 66.41 | 2f2 + f1 | -83.7 | -83.9 | -112.0 |
| 18 | 70.31 | f4 - f2 | -81.1 | -81.0 | -117.3 |
| 19 | 74.22 | f2 + f3 | -80.7 | -80.9 | -115.6 |
| 20 | 78.12 | f2 + f4 - f3 | -94.9 | -94.9 | -119.6 |
| 21 | 82.03 | 2f3 - f1 | -85.0 | -84.8 | -113.1 |
| 22 | 85.94 | f4 - f1 | -87.0 | -87.1 | -113.5 |
| 23 | 89.84 | f5 - f1 - f4 | -86.5 | -86.8 | -112.7 |
| 24 | 93.75 | 2f3 | -83.8 | -83.8 | -111.3 |
| 25 | 97.66 | f4 | -85.3 | -85.5 | -113.5 |
| 26 | 101.56 | f5 - f4 | -87.0 | -87.3 | -113.3 |
| 27 | 105.47 | 2f3 + f1 | -83.6 | -83.3 | -108.7 |
| 28 | 109.38 | f1 + f4 | -83.6 | -83.6 | -124.2 |
| 29 | 113.28 | f1 + f5 - f4 | -86.0 | -85.8 | -111.5 |
| 30 | 117.19 | f3 + f4 - f2 | -82.5 | -82.7 | -112.3 |
| 31 | 121.09 | 2f1 + f4 | -86.1 | -86.3 | -116.2 |
| 32 | 125.00 | f2 + f4 | -97.8 | -97.6 | -113.5 |
| 33 | 128.91 | f2 + f5 - f4 | -82.8 | -82.8 | -119.3 |
| 34 | 132.81 | f3 + f4 - f1 | -98.3 | -99.2 | -115.2 |
| 35 | 136.72 | f1 + f2 + f4 | -89.1 | -89.2 | -112.5 |
| 36 | 140.62 | f5 - f1 - f3 | -90.0 | -89.8 | -117.2 |
| 37 | 144.53 | f3 + f4 | -93.6 | -93.3 | -117.2 |
| 38 | 148.44 | f3 + f5 - f4 | -82.3 | -83.0 | -103.5 |
| 39 | 152.34 | f5 - f3 | -85.5 | -85.5 | -132.2 |
| 40 | 156.25 | f1 + f3 + f4 | -80.0 | -79.9 | -107.7 |
| 41 | 160.16 | f5 - f1 - f2 | -97.4 | -97.5 | -118.5 |
| 42 | 164.06 | f1 + f5 - f3 | -80.9 | -81.1 | -115.7 |
| 43 | 167.97 | 2f4 - f2 | -98.5 | -97.8 | -119.8 |
| 44 | 171.88 | f5 - f2 | -84.0 | -84.1 | -113.7 |
| 45 | 175.78 | f5 - 2f1 | -93.2 | -92.4 | -113.7 |
| 46 | 179.69 | f2 + f5 - f3 | -82.8 | -82.7 | -124.9 |
| 47 | 183.59 | 2f4 - f1 | -89.9 | -89.7 | -110.0 |
| 48 | 187.50 | f5 - f1 | -95.4 | -95.3 | -119.3 |
| 49 | 191.41 | 2f3 + f4 | -82.7 | -82.8 | -120.9 |
| 50 | 195.31 | 2f4 | -78.8 | -78.7 | -113.9 |
| 51 | 199.22 | f5 | -78.0 | -78.1 | -109.8 |
| 53 | 207.03 | 2f4 + f1 | -86.2 | -85.9 | -116.5 |
| 54 | 210.94 | f1 + f5 | -77.1 | -77.1 | -119.2 |
| 55 | 214.84 | f2 + f5 - f1 | -84.4 | -84.6 | -107.5 |
| 56 | 218.75 | f3 + f5 - f2 | -100.7 | -103.6 | -111.7 |
| 57 | 222.66 | 2f1 + f5 | -79.9 | -79.9 | -121.2 |
| 58 | 226.56 | f2 + f5 | -80.4 | -80.6 | -108.8 |
| 60 | 234.38 | f3 + f5 - f1 | -82.4 | -82.5 | -118.5 |
| 61 | 238.28 | f1 + f2 + f5 | -93.8 | -93.0 | -114.6 |
| 62 | 242.19 | 2f4 + f3 | -89.2 | -89.0 | -115.4 |
| 63 | 246.09 | f3 + f5 | -90.1 | -90.4 | -110.1 |
| 64 | 250.00 | f4 + f5 - f3 | -86.0 | -86.3 | -108.8 |
| 65 | 253.91 | 2f2 + f5 | -80.7 | -80.8 | -117.6 |
| 66 | 257.81 | f1 + f3 + f5 | -81.5 | -81.2 | -111.9 |
| 69 | 269.53 | f4 + f5 - f2 | -85.0 | -85.0 | -113.3 |
| 70 | 273.44 | f2 + f3 + f5 | -80.1 | -80.2 | -116.6 |
| 73 | 285.16 | f4 + f5 - f1 | -88.3 | -88.1 | -118.3 |
| 75 | 292.97 | 2f3 + f5 | -83.2 | -83.2 | -128.9 |
| 76 | 296.88 | f4 + f5 | -81.0 | -81.0 | -117.7 |
| 77 | 300.78 | 2f5 - f4 | -79.2 | -78.9 | -110.9 |
| 79 | 308.59 | f1 + f4 + f5 | -88.0 | -88.7 | -110.2 |
| 83 | 324.22 | f2 + f4 + f5 | -93.8 | -93.7 | -129.9 |
| 88 | 343.75 | f3 + f4 + f5 | -85.7 | -85.6 | -113.1 |
| 90 | 351.56 | 2f5 - f3 | -88.3 | -88.5 | -119.1 |
| 95 | 371.09 | 2f5 - f2 | -88.1 | -87.2 | -107.3 |
| 99 | 386.72 | 2f5 - f1 | -84.4 | -84.2 | -112.3 |
| 101 | 394.53 | 2f4 + f5 | -87.1 | -87.1 | -120.2 |
| 102 | 398.44 | 2f5 | -85.5 | -85.4 | -115.3 |
| 103 | 402.34 | 3f5, folded | -83.0 | -82.9 | -111.3 |
| 105 | 410.16 | 2f5 + f1 | -96.4 | -95.3 | -111.1 |
| 109 | 425.78 | 2f5 + f2 | -94.6 | -94.1 | -119.2 |
| 114 | 445.31 | 2f5 + f3 | -90.8 | -90.3 | -115.9 |
| 127 | 496.09 | 2f5 + f4 | -88.8 | -89.0 | -119.4 |

Every run finished.
