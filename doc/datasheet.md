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

Every figure below names its view. Unless a line says otherwise it comes from the `signoff run` of signoff/jordac.toml and signoff/jordac_array.toml on commit 99d94c0, finished 2026-12-20 09:38 UTC, verdicts PASS and PASS.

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
"extracted" means the transistor-level core with the extracted capacitor array (capacitance only)
and the other blocks as hand-written schematics with junction areas and estimated wire loads.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| supply_current | ≤ 470 uA | 224.6 |  |  | extracted |
| fs_settling | ≤ 400 ns | 152.5 | 221.8 | 96.29 | extracted |
| function_levels | ≤ 1 LSB | 0.19 | 0.1576 | 0.2317 | extracted |
| function_span | 1.52 to 1.68 V | 1.6 |  |  | extracted |
| major_carry_dnl | ≤ 0.5 LSB | 0.2393 | 0.2106 | 0.2825 | extracted |
| mismatch_dnl | ≤ 0.8 LSB | 0.3206, worst of 20 samples (sample 16) |  |  | extracted |
| midscale_offset | -20 to 20 mV | -12.31 to 9.497 (3sigma of 20 samples) |  |  | extracted |
| ota_phase_margin | ≥ 55 deg | 82.06 | 87.2 | 77.04 | extracted |
| cmfb_phase_margin | ≥ 55 deg | 80.33 | 83.17 | 77.74 | extracted |
| bias_startup | ≤ 10 us | 0.367 | 0.4228 | 0.3596 | extracted |
| model_sfdr | ≥ 60 dBc | 81.75 | 81.76 | 81.72 | model |
| model_agreement | ≤ 0.15 LSB | 0.003761 | 0.009719 | 0.009505 | model against extracted |
| model_sfdr_stretch | ≥ 66 dBc, stretch | 81.75 | 81.76 | 81.72 | model |
| output_noise | ≤ 0.25 LSB rms, stretch | 0.05231 | 0.04917 | 0.05577 | extracted, a .noise estimate |
| logic_bench | ≤ 0 count | 0 |  |  | RTL in Icarus |
| logic_reset | ≤ 0 count | 0 |  |  | RTL in Icarus |
| flow_setup_slack | ≥ 0 ns | 17.63 |  |  | routed logic |
| flow_hold_slack | ≥ 0 ns | 0.285 |  |  | routed logic |
| flow_violations | ≤ 0 count | 0 |  |  | routed logic |
| array_major_carry_dnl | ≤ 0.5 LSB | 0.2372 | 0.2072 | 0.2735 | extracted array alone |

| further figure | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| settling up / down, ns | 152 / 153 | 222 / 222 | 96.3 / 96.2 | extracted |
| worst INL (LSB) | 0.229 | 0.215 | 0.282 | extracted |
| worst DNL, no mismatch (LSB) | 0.239 | 0.211 | 0.283 | extracted |
| loop crossover (MHz) | 11.3 | 9.28 | 13.8 | extracted |
| DC loop gain (dB) | 65.1 | 65.2 | 61.9 | extracted |
| OTA gain at VCM and at VCM ± 0.4 V (dB) | 70.5 and 69.4 | 70.5 and 68.4 | 67.2 and 64 | schematic OTA, model testbench |
| OTA slew rate, differential (V/us) | 41 | 22 | 70.3 | extracted array as load |
| model major-carry DNL (LSB) | 0.237 | 0.207 | 0.274 | model |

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

## Model spectrum

The real-number model (rtl/jordac_model.sv) runs the chip's own logic with 36 element weights a
side from the extracted array alone, the OTA's static transfer from a slow sweep, and one time
constant with a slew limit, all from block runs at the corner. In CI it plays 8,192 samples holding
409 cycles (49.93 kHz) at 0.9 full scale.

| corner | SFDR (dBc) | SNDR (dB) | THD (dBc) | model against transistors, major carries (LSB) |
|---|---|---|---|---|
| tt | 81.7 | 60.8 | -80 | 0.00376 |
| ss_cold | 81.8 | 60.8 | -80.8 | 0.00972 |
| ff_hot | 81.7 | 60.7 | -79.1 | 0.0095 |

The plot is the ff_hot record (model, SFDR 81.7 dBc). The SNDR is close to the
10-bit quantisation limit of a 0.9 full-scale tone. Longer records from `make spectrum`, recorded in
doc/spectrum.md:

| corner | run (UTC) | SFDR (dBc) | SNDR (dB) | THD (dBc) | largest spurs |
|---|---|---|---|---|---|
| tt | 2026-12-20 08:58 | 83.0 | 60.8 | -80.6 | bin 7671 at 117050 Hz: -82.99 dBc<br>bin 6546 at 99884 Hz: -83.38 dBc, harmonic 2<br>bin 1125 at 17166.1 Hz: -83.72 dBc |
| ss_cold | 2026-12-20 08:59 | 83.0 | 60.8 | -81.5 | bin 7671 at 117050 Hz: -82.99 dBc<br>bin 1125 at 17166.1 Hz: -83.71 dBc<br>bin 11967 at 182602 Hz: -84.04 dBc |
| ff_hot | 2026-12-20 09:00 | 82.1 | 60.7 | -79.6 | bin 6546 at 99884 Hz: -82.12 dBc, harmonic 2<br>bin 29153 at 444839 Hz: -82.85 dBc<br>bin 7671 at 117050 Hz: -82.99 dBc |

![model spectrum](datasheet_spectrum.png)

## Supply and reference currents

Averages from the tran testbench (extracted). The supply current is averaged from 9 us to 17 us, over
the codes 508 to 515 at 1 MS/s. The reference currents are averaged from 4 us to 17 us, over a
full-scale step up and down and the same codes, so they hold for that sequence only. A positive
current flows out of the source.

| current (uA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD | 225 | 164 | 322 |
| VREFP | 0.875 | 0.936 | 0.822 |
| VREFN | -0.851 | -0.917 | -0.793 |
| VCM | 0.00528 | 0.00416 | 0.00601 |

## Noise

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise of the
running core with the array switches on, integrated from 100 Hz to 500 kHz: 0.052 LSB rms at tt, 0.049 LSB rms at ss_cold, 0.056 LSB rms at ff_hot (extracted). The sampled noise of the switches is not in it.

## Layout

The capacitor array is drawn (layout/jordac_array.tcl). Its own sign-off (signoff/jordac_array.toml, PASS) checks DRC (pass) and LVS (pass) on it, and its area is 19021 um². The other blocks are not drawn yet.

![drawn array](array_layout.png)

## Drift and reset interval

VG has no DC path while the DAC runs, so junction leakage on each VG node slowly discharges its
feedback capacitors. Equal leakage on both sides is common mode and the CMFB removes it. Only the
difference between the sides moves the differential output. The kit has no leakage mismatch, so a
symmetric schematic shows no drift, and the figures here are an analysis with a stated mismatch of
10% between the sides. The drift testbench measures the leakage into one VG node
held at VCM at tt and ff_hot, each at 37 C and 85 C (`make drift`, run 2026-12-20 09:18 UTC, schematic blocks and
extracted array). Nearly all of it comes from the n+ drain of the reset gate in the feedback
network. A held full-scale code adds the difference between the two reset gates at their two output
levels.

| temperature (C) | process | leakage per VG (pA) | mismatch | full-scale term (fA) | CF (pF) | drift (mV/s) | drift (LSB/s) | reset interval (s) |
|---|---|---|---|---|---|---|---|---|
| 37 | ff | 0.00366 | 10% | 0.045 | 1.93 | 0.213 | 0.136 | 3.67 |
| 37 | tt | 0.00362 | 10% | 0.0069 | 2.23 | 0.165 | 0.106 | 4.73 |
| 85 | ff | 0.474 | 10% | 2.8 | 1.93 | 26 | 16.6 | 0.0301 |
| 85 | tt | 0.471 | 10% | 0.94 | 2.23 | 21.5 | 13.8 | 0.0363 |

We hold the drift within 0.5 LSB, the bar of the static linearity, because the same
array will also drive the excitation, where the output's DC level matters. The reset interval is
therefore 3.7 s at 37 C and 30 ms at 85 C, set by the fast corner.
Each reset moves each output by up to 0.4 V and interrupts the carrier for the reset and three
clock periods, so reset belongs in the receiver's idle time.
