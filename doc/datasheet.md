# JORDAC datasheet

JORDAC is a 10-bit, 1 MS/s fully differential switched-capacitor DAC on SKY130. It rebuilds the
excitation carrier of a bioimpedance receiver from its codes and injects the cancelling charge at the
receive TIA's virtual ground through one 2 pF injection capacitor per output.

The DAC is a non-return-to-zero charge-transfer design. Each code bit drives one element cell, which
holds its two bottom plates on VREFP and VREFN, or the reverse, and on VCM in reset. The array has 31
thermometer units over a 5-bit split-capacitor LSB section whose bridge is one unit (cap_mim_m3_1,
5 × 5 um). A two-stage Miller OTA with resistive-sense CMFB and 40-unit feedback capacitors holds the
top plates at virtual ground, so each output holds a code for a whole period and the charge injected
per sample follows the code change. The input register takes the code on PH1, the decoder turns the
thermometer slots on in a common-centroid order, and the output register switches the array on PH2.

Every figure below names its view. Unless a line says otherwise it comes from the `signoff run` of the six configurations in signoff/ on commit cd497c6, finished 2026-12-20 23:26 UTC, with verdicts PASS for jordac, PASS for jordac_array, PASS for jordac_ota, PASS for jordac_bias, PASS for jordac_element, PASS for jordac_clkgen.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VREFP, VREFN | input | references, 1.3 V and 0.3 V; the span follows VREFP - VREFN |
| VCM | input | common mode of the outputs and park level of the plates, 0.8 V |
| CLK | input | 1 MHz, 50% duty; the clock generator makes the non-overlapping PH1 and PH2 |
| code[9:0] | input | offset-binary code, taken on PH1 rising |
| rst_n | input | asynchronous reset, low active; parks the plates and closes the reset paths at once |
| OUTP, OUTN | output | differential output, VCM ± 0.4 V each at full scale, into the injection capacitors |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | -20 C to 85 C |
| references | VREFP 1.3 V, VREFN 0.3 V, VCM 0.8 V, each through 50 Ohm and 1 nH in the testbenches |
| clock | 1 MHz, 50% duty, 1 ns edges, through 50 Ohm and 1 nH |
| load per output | 2 pF into a TIA input of 300 Ohm to 0.9 V in parallel with 2 pF |
| full-scale span | 1.598 V differential, 1 LSB = 1.5625 mV |
| reset | rst_n low for at least one clock edge; RSTA is released on the fourth PH1 rising edge after rst_n rises (three to four periods), PARK on the next PH2 rising edge |

## Results over corners and mismatch

Each row of the specification at the three corners of the sign-off (tt at 1.8 V and 27 C, ss_cold at
1.62 V and -20 C with high resistors and capacitors, ff_hot at 1.98 V and 85 C with low ones). The
mismatch rows run 20 fixed-seed samples of the kit's capacitor and transistor mismatch at tt.
"extracted" means the transistor-level core with the extracted capacitor array and its feedback
capacitors, OTA, bias, element cells and clock generator (capacitance only), the reset paths as
hand-written schematics with junction areas, and the routes between blocks as estimated wire loads
(each plate route as long as the longest, 20 fF).

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| supply_current | ≤ 470 uA | 227.6 |  |  | extracted |
| fs_settling | ≤ 400 ns | 165.9 | 237.6 | 107.2 | extracted |
| function_levels | ≤ 1 LSB | 0.1822 | 0.1545 | 0.2272 | extracted |
| function_span | 1.52 to 1.68 V | 1.59 |  |  | extracted |
| major_carry_dnl | ≤ 0.5 LSB | 0.2212 | 0.1959 | 0.2618 | extracted |
| mismatch_dnl | ≤ 0.8 LSB | 0.2921, worst of 20 samples (sample 18) |  |  | extracted |
| midscale_offset | -20 to 20 mV | -13.91 to 14.16 (3sigma of 20 samples) |  |  | extracted |
| ota_phase_margin | ≥ 55 deg | 80.59 | 87.35 | 75.68 | extracted |
| cmfb_phase_margin | ≥ 55 deg | 71.72 | 75.03 | 68.77 | extracted |
| bias_startup | ≤ 10 us | 0.4319 | 0.5977 | 0.3663 | extracted |
| model_sfdr | ≥ 60 dBc | 81.75 | 81.77 | 81.73 | model |
| model_agreement | ≤ 0.15 LSB | 0.006232 | 0.004277 | 0.00875 | model against extracted |
| model_sfdr_stretch | ≥ 66 dBc, stretch | 81.75 | 81.77 | 81.73 | model |
| output_noise | ≤ 0.25 LSB rms, stretch | 0.05216 | 0.04858 | 0.05597 | extracted, a .noise estimate |
| logic_bench | ≤ 0 count | 0 |  |  | RTL in Icarus |
| logic_reset | ≤ 0 count | 0 |  |  | RTL in Icarus |
| flow_setup_slack | ≥ 0 ns | 17.63 |  |  | routed logic |
| flow_hold_slack | ≥ 0 ns | 0.285 |  |  | routed logic |
| flow_violations | ≤ 0 count | 0 |  |  | routed logic |
| startup_draws | ≤ 100 mV |  | 28.21, worst of 3 samples (sample 2) |  | extracted, three mismatch draws |
| array_major_carry_dnl | ≤ 0.5 LSB | 0.2203 | 0.1924 | 0.254 | extracted array alone |
| ota_block_phase_margin | ≥ 55 deg | 81.43 | 88.18 | 76.44 | extracted OTA |
| bias_block_startup | ≤ 10 us | 0.4274 | 0.549 | 0.3578 | extracted bias |
| element_break_before_make | ≤ 0 ns | 0 | 0 | 0 | extracted element cell |
| element_break_min | ≥ 0.2 ns | 0.6756 | 0.845 | 0.518 | extracted element cell |
| element_plate_settling | ≤ 20 ns | 6.938 | 10.84 | 5.068 | extracted element cell |
| clkgen_gap_min | ≥ 2 ns | 4.989 | 7.413 | 4.028 | extracted clock generator |
| clkgen_gap_max | ≤ 10 ns | 4.992 | 7.427 | 4.03 | extracted clock generator |

| further figure | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| settling up / down, ns | 166 / 158 | 238 / 229 | 107 / 103 | extracted |
| worst INL (LSB) | 0.228 | 0.2 | 0.271 | extracted |
| worst DNL, no mismatch (LSB) | 0.221 | 0.196 | 0.262 | extracted |
| loop crossover (MHz) | 10.7 | 8.82 | 13 | extracted |
| DC loop gain (dB) | 65.3 | 65.5 | 61.4 | extracted |
| OTA gain at VCM and at VCM ± 0.4 V (dB) | 70.7 and 69.6 | 70.9 and 69.4 | 66.7 and 63.9 | extracted OTA, model testbench |
| OTA slew rate, differential (V/us) | 42.9 | 29.6 | 69 | extracted OTA, extracted array as load |
| model major-carry DNL (LSB) | 0.22 | 0.192 | 0.254 | model |
| CF per side, wiring included (pF) | 2.25 | 2.58 | 1.94 | extracted array, array testbench |
| VG node, all of it: CF, array, wiring and the OTA's input (pF) | 4.26 | 4.86 | 3.71 | extracted array and OTA, model testbench |
| start-up kick after PARK falls, peak (mV) | 56.3 | 48.8 | 63.9 | extracted, void above 200 mV |
| bias at 95% on the 100 us ramp, from its start (us) | 80.3 (VDD 1.44 V) | 87.7 (VDD 1.42 V) | 75.3 (VDD 1.49 V) | extracted |

## DNL and INL of the extracted array

The dnl testbench switches each element of the transistor core on in turn, 250 ns a step, and the
code levels are built from those element weights by superposition. Most of the major-carry error is
the LSB section coming out about 0.2 LSB light, from the parasitic capacitance of the drawn LSB
node.

![DNL and INL, extracted](datasheet_dnl.png)

## Full-scale step

The tran testbench runs the whole circuit with the logic in d_cosim. The right-hand plot shows the
error of the full-scale step up against its final level, with the ±0.5 LSB band shaded. The limit
is 400 ns.

![full-scale step, extracted](datasheet_step.png)

## Glitch

A step first moves the output the wrong way. When the plates switch, VG jumps by the share of the
plate step that the array, CF in series with the output load, and the OTA's input capacitance set,
and CF carries that jump to the output before the OTA answers. The TIA takes the excursion through
the injection capacitors. It is linear in the step to first order. The tran testbench gives its
peak and its area (the glitch impulse) beyond the old level, against the direction of the step, on
the differential output.

| step | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale up, 0 to 1023, peak (mV) / area (pV s) | 583 / 2312 | 619 / 3376 | 540 / 1800 |
| full scale down, 1023 to 0, peak (mV) / area (pV s) | 601 / 2366 | 640 / 3454 | 549 / 1841 |
| midscale carry, 511 to 512, peak (mV) / area (pV s) | 16.1 / 7.519 | 21.7 / 23.31 | 8.09 / 2.14 |

All extracted, tran testbench.

## Model spectrum

The real-number model (rtl/jordac_model.sv) runs the chip's own logic with 36 element weights a
side and CF from the extracted array alone, the OTA's static transfer from a slow sweep, and one time
constant with a slew limit, all from block runs at the corner. In CI it plays 8,192 samples holding
409 cycles (49.93 kHz) at 0.9 full scale.

A coherent tone quantised to 10 bits already has spurs near -82 dBc, so the model's SFDR is given
beside that of the ideal codes. What the circuit adds is read from the model's own error, its output
minus the ideal codes after a least-squares fit of gain and offset, whose largest bin is given
relative to the carrier.

| corner | SFDR (dBc) | ideal codes' SFDR (dBc) | largest error bin (dBc, bin) | SNDR (dB) | model against transistors, major carries (LSB) |
|---|---|---|---|---|---|
| tt | 81.8 | 81.9 | -83.4, 818 | 60.8 | 0.00623 |
| ss_cold | 81.8 | 81.9 | -84.6, 818 | 60.8 | 0.00428 |
| ff_hot | 81.7 | 81.9 | -82.1, 818 | 60.7 | 0.00875 |

The plot is the ff_hot record (model, SFDR 81.7 dBc). The SNDR is close to the
10-bit quantisation limit of a 0.9 full-scale tone. Longer records from `make spectrum`, recorded in
doc/spectrum.md:

| corner | run (UTC) | array | SFDR (dBc) | ideal codes' SFDR (dBc) | SNDR (dB) | THD (dBc) | largest spurs | largest error bin (dBc at bin) | largest error bins |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2026-12-20 13:07 | extracted | 83.0 | 83.0 | 60.9 | -81.4 | bin 7671 at 117050 Hz: -82.98 dBc<br>bin 6546 at 99884 Hz: -83.38 dBc, harmonic 2<br>bin 1125 at 17166.1 Hz: -83.67 dBc | -83.4 at 6546 | bin 6546 at 99884 Hz: -83.39 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -87.16 dBc<br>bin 29229 at 445999 Hz: -89.75 dBc |
| ss_cold | 2026-12-20 13:07 | extracted | 83.0 | 83.0 | 60.9 | -82.4 | bin 7671 at 117050 Hz: -82.98 dBc<br>bin 1125 at 17166.1 Hz: -83.67 dBc<br>bin 11967 at 182602 Hz: -84.04 dBc | -84.6 at 6546 | bin 6546 at 99884 Hz: -84.59 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -88.32 dBc<br>bin 29229 at 445999 Hz: -90.92 dBc |
| ff_hot | 2026-12-20 13:08 | extracted | 82.1 | 83.0 | 60.8 | -80.3 | bin 6546 at 99884 Hz: -82.12 dBc, harmonic 2<br>bin 7671 at 117050 Hz: -82.98 dBc<br>bin 1125 at 17166.1 Hz: -83.68 dBc | -82.1 at 6546 | bin 6546 at 99884 Hz: -82.13 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -85.93 dBc<br>bin 29229 at 445999 Hz: -88.52 dBc |

![model spectrum](datasheet_spectrum.png)

## Multi-tone excitation

For bioimpedance spectroscopy the DAC plays a multi-tone of 5 tones on the grid of a
256-sample record at 1 MS/s, at 11.7, 27.3, 46.9, 97.7, 199.2 kHz (bins 3, 7, 12, 25, 51).
No second- or third-order product of the tones, aliases included, lands on a tone. The phases are
Schroeder's (crest factor 2.64), and the sum peaks at 0.9 full scale about midscale
before it is rounded to 10-bit codes (benches/multitone_codes.txt).

Ideal 10-bit codes of such a record already leave their worst bin off the tones little more than
60 dB below the smallest tone, so that figure is given beside the model's. What the circuit adds
is read from the error, the output minus the codes after a fit of gain and offset. Its worst bin
at a product is given relative to the smallest tone, and each tone's gain and phase against the
ideal zero-order hold as the worst of the five. No row of the specification holds these figures.

The model testbench plays the record at every corner, in the `signoff run` of the six configurations in signoff/ on commit cd497c6, finished 2026-12-20 23:26 UTC, with verdicts PASS for jordac, PASS for jordac_array, PASS for jordac_ota, PASS for jordac_bias, PASS for jordac_element, PASS for jordac_clkgen:

| figure | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| worst error bin at a product (dBc, bin) | -76.2, 54 | -77.4, 54 | -74.9, 54 | model |
| ideal codes' worst bin off the tones (dBc) | -63.5 | -63.5 | -63.5 | ideal codes |
| worst tone gain error (dB) | 0.0011 | 0.00097 | 0.0013 | model |
| worst tone phase error (deg) | 0.0057 | 0.005 | 0.0065 | model |

`make multitone` plays the same codes on the transistor core, outside CI, and compares its error
with the model's bin by bin (doc/multitone.md, run 2026-12-20 17:47 UTC on 1726d67 at
tt):

| figure | model | transistors (extracted jordac_array, jordac_ota, jordac_bias, schematic jordac_element, jordac_fb, jordac_clkgen) |
|---|---|---|
| multitone_spur_dbc (bin) | -77.1 (54) | -77.1 (54) |
| multitone_ideal_spur_dbc | -63.5 | -63.5 |
| multitone_gain_error_db | 0.0009 | 0.0009 |
| multitone_phase_error_deg | 0.004 | 0.004 |
| largest difference of the errors, dBc (bin) | | -103.5 (38) |

## Supply and reference currents

Averages from the tran testbench (extracted) at 1 MS/s. The supply current is averaged over the
codes 508 to 515 (9 us to 17 us) and over the whole sequence from the first code, with both
full-scale steps (4 us to 17 us), and supply_current holds the larger. The reference currents are
averaged from 4 us to 17 us, so they hold for that sequence only. A positive current flows out of
the source.

| current (uA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD, codes 508 to 515 | 227 | 165 | 325 |
| VDD, from the first code | 228 | 166 | 326 |
| VREFP | 1.15 | 1.22 | 1.1 |
| VREFN | -1.13 | -1.2 | -1.07 |
| VCM | 0.733 | 0.678 | 0.804 |

## Noise

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise of the
running core with the array switches on, integrated from 100 Hz to 500 kHz: 0.052 LSB rms at tt, 0.049 LSB rms at ss_cold, 0.056 LSB rms at ff_hot (extracted). The sampled noise of the switches is not in it.

## Layout

The capacitor array and its feedback capacitors are drawn (layout/jordac_array.tcl). Its own sign-off (signoff/jordac_array.toml, PASS) checks DRC (pass) and LVS (pass) on it, and its area is 27999 um². The OTA, the bias, the element cell and the clock generator are drawn too, each by its own script with DRC, LVS and its own rows in its own configuration:

| block | script | verdict | area (um²) |
|---|---|---|---|
| jordac_ota | layout/jordac_ota.tcl | PASS | 50073 |
| jordac_bias | layout/jordac_bias.tcl | PASS | 1653 |
| jordac_element | layout/jordac_element.tcl | PASS | 383 |
| jordac_clkgen | layout/jordac_clkgen.tcl | PASS | 626 |

The element cell is placed 36 times. The routes between blocks and the reset paths are not drawn, and cells/jordac.spice carries their estimates.

![drawn array](array_layout.png)

![drawn OTA](ota_layout.png)

![drawn element cell](element_layout.png)

![drawn clock generator](clkgen_layout.png)

## Drift and reset interval

VG has no DC path while the DAC runs, so junction leakage on each VG node slowly discharges its
feedback capacitors. Equal leakage on both sides is common mode and the CMFB removes it. Only the
difference between the sides moves the differential output. The kit has no leakage mismatch, so a
symmetric schematic shows no drift, and the figures here are an analysis with a stated mismatch of
10% between the sides. The drift testbench measures the leakage into one VG node
held at VCM at tt and ff_hot, each at 37 C and 85 C (`make drift`, run 2026-12-20 23:46 UTC, extracted array and
OTA, the feedback network's reset gates on their schematic, ideal bias currents). Nearly all of it
comes from the n+ drain of the reset gate in the feedback
network. A held full-scale code adds the difference between the two reset gates at their two output
levels.

| temperature (C) | process | leakage per VG (pA) | mismatch | full-scale term (fA) | CF (pF) | drift (mV/s) | drift (LSB/s) | reset interval (s) |
|---|---|---|---|---|---|---|---|---|
| 37 | ff | 0.00366 | 10% | 0.045 | 1.94 | 0.212 | 0.135 | 3.69 |
| 37 | tt | 0.00362 | 10% | 0.0069 | 2.25 | 0.164 | 0.105 | 4.76 |
| 85 | ff | 0.474 | 10% | 2.8 | 1.94 | 25.8 | 16.5 | 0.0303 |
| 85 | tt | 0.471 | 10% | 0.94 | 2.25 | 21.4 | 13.7 | 0.0365 |

We hold the drift within 0.5 LSB, the bar of the static linearity, because the same
array will also drive the excitation, where the output's DC level matters. The reset interval is
therefore 3.7 s at 37 C and 30 ms at 85 C, set by the fast corner.
Each reset moves each output by up to 0.4 V and interrupts the carrier for the reset and three to four
clock periods, so reset belongs in the receiver's idle time.
