# Crossed corners

The locked corners pair slow devices with the low supply and the cold end, and fast devices with
the high supply and the hot end. The specification allows any supply from 1.62 V to 1.98 V at any
temperature from -20 C to 85 C, so we also run the block testbenches where process, supply,
temperature and passives pull against each other. `make crossings` runs each block's testbench once
at each of eight crossings and writes `build/crossings/table.md`. CI does not run it.

| crossing | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_high_vdd | ss | 1.98 V | -20 C | high |
| ff_low_vdd | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | -20 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| sf_cold | sf | 1.62 V | -20 C | typical |
| sf_hot | sf | 1.62 V | 85 C | typical |
| fs_cold | fs | 1.62 V | -20 C | typical |
| fs_hot | fs | 1.62 V | 85 C | typical |

The references stay at 1.3 V, 0.3 V and 0.8 V. The crossings live in `benches/crossings.toml`,
which includes the project's configuration, so every bench, cell and layout key is the one that CI
uses. The locked corners are not changed.

## Judging a run

Each run is one `signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1`, at most two at a
time. Its log holds the date, the CPU time of signoff and everything it started, and the exit code.
The deck is copied beside the log, and the table names it by the first seven digits of its git
object id, as `git hash-object` prints it.

- The specification's rows are judged by signoff, never by the project. The loop testbench carries
  ota_phase_margin and cmfb_phase_margin and the startup testbench carries bias_startup. The table
  copies the value and the status from signoff's own `spec/table.md`, and a row passes only when
  signoff calls it met.
- Block budgets that no specification row holds are the project's own design check. They come
  from the block table of the architecture and are listed below.
- A run fails when its log, its exit code or its CPU time is missing, when signoff exits non-zero,
  when the deck or its post script prints an ERROR line, when a row is missing from signoff's
  table, or when a budget figure is missing or not a number.

| testbench | figure | budget |
|---|---|---|
| ota | dc_gain_db | at least 66 dB |
| ota | gbw_mhz | at least 15 MHz, the slow-corner budget |
| ota | pm_deg | at least 60 deg at unity feedback |
| ota | slew_v_per_us | at least 10 V/us |
| ota | out_swing_ok | 1, the gain with the outputs at VCM ± 0.4 V within 6 dB of the gain at VCM |
| ota | idd_ua | at most 250 uA |
| element | break_min_ns | above 0 at every switching event |
| element | overlap_ns | 0 |
| element | settle16_ns | at most 250 ns (one dnl step) for the 16-unit plate to reach 0.1 mV |
| element | end_error_mv | at most 0.1 mV at the end of every interval |
| clkgen | gap12_ns, gap21_ns | 2 ns to 10 ns |
| clkgen | idd_ua | at most 20 uA |

## Results with the drawn OTA and bias

The OTA and bias are now drawn, and the ota and loop testbenches ran once more at every crossing
with the extracted OTA (and in loop the extracted bias), on commit 4d80a33 with the deck of
benches/ota.sp at 1863936 and of benches/loop.sp at 0a145df. The ota runs started at 19:11 and
19:31 UTC and the loop runs at 19:23 to 19:28 UTC on 2026-12-20, up to six at a time, beside one
another and nothing else. The element, clock generator and start-up testbenches were not run again.

### Loop (loop testbench, extracted array, OTA and bias)

| crossing | ota_phase_margin (deg) | cmfb_phase_margin (deg) | ugf_mhz | dc_gain_db | run_s | status |
|---|---|---|---|---|---|---|
| ss_high_vdd | 86.5 | 76.5 | 9.0 | 66.3 | 191.3 | met |
| ff_low_vdd | 75.6 | 69.8 | 12.8 | 60.3 | 57.2 | met |
| ss_rc_low | 79.1 | 70.1 | 14.0 | 65.6 | 67.6 | met |
| ff_rc_high | 84.5 | 76.4 | 8.2 | 61.3 | 58.4 | met |
| sf_cold | 83.6 | 74.3 | 10.9 | 65.2 | 77.1 | met |
| sf_hot | 82.6 | 74.2 | 10.8 | 64.4 | 79.0 | met |
| fs_cold | 79.5 | 71.4 | 10.2 | 64.6 | 59.6 | met |
| fs_hot | 78.9 | 72.4 | 10.0 | 58.3 | 58.5 | met |

Both margins hold at every crossing. The common-mode margin is 5 to 9 degrees below the schematic
figures further down, as at the locked corners, because of the extracted wiring on SENSE and CMGATE.

### OTA (ota testbench, extracted OTA)

| crossing | dc_gain_db | gbw_mhz | pm_deg | slew_v_per_us | out_swing_ok | idd_ua | cm_pm_deg | cpu_s | status |
|---|---|---|---|---|---|---|---|---|---|
| ss_high_vdd | | | | | | 35.1 | | 1802 | fail, did not finish |
| ff_low_vdd | | | | | | 213.9 | | 1802 | fail, did not finish |
| ss_rc_low | | | | | | 40.7 | | 1802 | fail, did not finish |
| ff_rc_high | 66.44 | 18.5 | 72.5 | 13.5 | 1 | 214.1 | 80.6 | 148 | pass |
| sf_cold | | | | | | | | 1804 | fail, did not finish |
| sf_hot | 69.93 | 20.7 | 69.8 | 16.1 | 1 | 213.9 | 76.5 | 162 | pass |
| fs_cold | 69.76 | 22.3 | 68.4 | 16.4 | 1 | 208.3 | 77.8 | 163 | pass |
| fs_hot | **63.88** | 18.2 | 67.3 | 13.8 | **0** | 213.1 | 75.2 | 162 | fail |

- **fs_hot.** The extracted OTA gives 63.88 dB, 0.47 dB under the schematic's 64.35 dB, and
  57.69 dB with the outputs at VCM ± 0.4 V, 6.2 dB down, so the gain budget stays unmet there.
- **Four runs did not finish.** At ss_high_vdd, ff_low_vdd, ss_rc_low and sf_cold, signoff stopped
  ngspice after 30 minutes in the full-scale step transient of the ota testbench, whose whole run
  took 2.5 to 2.7 minutes at the other crossings. At ss_high_vdd and ss_rc_low the open-loop copies
  had already found the dead state at their operating point (35 uA and 41 uA of supply against
  about 210 uA running), with KICK at 0.76 V at ss_high_vdd, too low to turn on the pull-downs. The
  ota testbench feeds the OTA from ideal 10 uA sources. At ss_cold the same open-loop copy sits dead
  too (KICK 0.56 V, 29.6 uA), on the extracted OTA and on its schematic alike, while with the bias
  cell's own 7.4 uA the kick testbench puts KICK at 0.98 V from the dead state. The locked corners'
  testbenches (loop, startup, tran, dnl, model) all leave the dead state. This is the start-up
  detector's weakness that the design notes record, and the runs are listed in `signoff/pending`.

## Results on the schematic OTA and bias

All figures below come from the runs behind one `build/crossings/table.md` of 2026-12-20, made by
the rules of `make crossings`. The loop runs started between 02:48 and 02:51 UTC, ota, element and
clkgen between 02:53 and 03:01, and startup between 03:44 and 03:56. The machine was shared with
other simulations, so run_s and the CPU times are higher than on a quiet machine. Every block is
simulated from its schematic, except that the loop and startup runs took jordac_array from signoff's
extraction of the drawn array. The decks are the committed ota, element and clkgen testbenches
(7aec207, b008153, 38cc734) and the working copies of loop (e64aed8) and startup (7caf718).

### OTA (ota testbench, schematic)

| crossing | dc_gain_db | gbw_mhz | pm_deg | slew_v_per_us | out_swing_ok | idd_ua | cm_pm_deg | run_s | status |
|---|---|---|---|---|---|---|---|---|---|
| ss_high_vdd | 71.19 | 26.0 | 77.0 | 12.5 | 1 | 208.3 | 90.0 | 56.5 | pass |
| ff_low_vdd | 66.75 | 21.3 | 63.2 | 17.1 | 1 | 212.8 | 77.0 | 50.0 | pass |
| ss_rc_low | 70.76 | 27.4 | 68.0 | 18.9 | 1 | 205.9 | 80.9 | 66.8 | pass |
| ff_rc_high | 66.78 | 19.4 | 74.5 | 14.3 | 1 | 213.0 | 86.7 | 135.0 | pass |
| sf_cold | 70.70 | 27.9 | 75.8 | 17.2 | 1 | 207.4 | 86.4 | 91.1 | pass |
| sf_hot | 69.76 | 21.8 | 71.8 | 17.2 | 1 | 213.1 | 83.3 | 67.6 | pass |
| fs_cold | 69.55 | 23.7 | 70.1 | 17.2 | 1 | 207.6 | 83.8 | 66.4 | pass |
| fs_hot | **64.35** | 19.3 | 68.8 | 14.9 | **0** | 212.2 | 81.6 | 80.8 | fail |

### Element (element testbench, schematic)

| crossing | break_min_ns | break_max_ns | overlap_ns | settle16_ns | end_error_mv | idd_ua | run_s | status |
|---|---|---|---|---|---|---|---|---|
| ss_high_vdd | 0.326 | 0.489 | 0 | 9.0 | 0.00014 | 0.364 | 34.1 | pass |
| ff_low_vdd | 0.433 | 0.571 | 0 | 4.5 | 0.00011 | 0.338 | 32.5 | pass |
| ss_rc_low | 0.440 | 0.818 | 0 | 7.2 | 0.00025 | 0.293 | 29.8 | pass |
| ff_rc_high | 0.306 | 0.394 | 0 | 5.1 | 0.00007 | 0.424 | 26.2 | pass |
| sf_cold | 0.298 | 0.878 | 0 | 8.4 | 0.00012 | 0.293 | 31.3 | pass |
| sf_hot | 0.454 | 0.737 | 0 | 6.1 | 0.00009 | 0.317 | 29.3 | pass |
| fs_cold | 0.449 | 0.618 | 0 | 5.7 | 0.00007 | 0.307 | 30.9 | pass |
| fs_hot | 0.421 | 0.695 | 0 | 5.6 | 0.00014 | 0.339 | 30.9 | pass |

### Clock generator (clkgen testbench, schematic)

| crossing | gap12_ns | gap21_ns | rise_ns | fall_ns | idd_ua | run_s | status |
|---|---|---|---|---|---|---|---|
| ss_high_vdd | 4.22 | 4.23 | 0.156 | 0.096 | 0.51 | 12.1 | pass |
| ff_low_vdd | 4.61 | 4.60 | 0.163 | 0.109 | 0.65 | 13.3 | pass |
| ss_rc_low | 6.50 | 6.51 | 0.219 | 0.124 | 0.41 | 16.3 | pass |
| ff_rc_high | 3.63 | 3.63 | 0.144 | 0.091 | 1.03 | 11.8 | pass |
| sf_cold | 6.02 | 6.01 | 0.225 | 0.103 | 0.41 | 11.7 | pass |
| sf_hot | 6.25 | 6.25 | 0.199 | 0.119 | 0.45 | 12.0 | pass |
| fs_cold | 4.63 | 4.64 | 0.165 | 0.115 | 0.40 | 13.1 | pass |
| fs_hot | 4.90 | 4.89 | 0.167 | 0.138 | 0.56 | 12.7 | pass |

### Loop (loop testbench, schematic with the extracted array)

| crossing | ota_phase_margin (deg) | cmfb_phase_margin (deg) | dm_pm_run_deg | dm_pm_reset_deg | ugf_mhz | dc_gain_db | run_s | status |
|---|---|---|---|---|---|---|---|---|
| ss_high_vdd | 87.7 | 83.6 | 89.5 | 87.7 | 9.5 | 66.1 | 98.6 | met |
| ff_low_vdd | 76.5 | 77.4 | 78.3 | 76.5 | 13.7 | 60.8 | 43.6 | met |
| ss_rc_low | 78.7 | 78.0 | 80.3 | 78.7 | 15.0 | 65.4 | 39.4 | met |
| ff_rc_high | 85.7 | 82.9 | 87.4 | 85.7 | 8.6 | 61.6 | 40.2 | met |
| sf_cold | 84.5 | 81.9 | 86.3 | 84.5 | 11.5 | 65.0 | 42.2 | met |
| sf_hot | 83.7 | 81.6 | 85.4 | 83.7 | 11.3 | 64.3 | 50.9 | met |
| fs_cold | 79.1 | 78.0 | 80.8 | 79.1 | 10.9 | 64.4 | 42.9 | met |
| fs_hot | 79.8 | 79.4 | 81.5 | 79.8 | 10.6 | 58.9 | 41.1 | met |

The two phase margins are signoff's values and verdicts against the specification's 55 deg. The
reset configuration has the lower differential margin at every crossing. dc_gain_db is the loop
gain at low frequency, so it includes the feedback factor.

### Start-up (startup testbench, schematic with the extracted array)

| crossing | bias_startup (us) | half current on the 100 us ramp | ibn_ua | ibp_ua | core_error_mv | run_s | status |
|---|---|---|---|---|---|---|---|
| ss_high_vdd | 0.46 | 64.5 us | 7.62 | 7.79 | 21.7 | 193.6 | met |
| ff_low_vdd | 0.23 | 72.4 us | 13.60 | 13.76 | 13.8 | 158.2 | met |
| ss_rc_low | 0.34 | 80.5 us | 11.00 | 11.00 | 13.0 | 188.7 | met |
| ff_rc_high | 0.39 | 57.2 us | 9.32 | 9.60 | 2.1 | 159.9 | met |
| sf_cold | 0.40 | 80.8 us | 8.53 | 8.56 | 15.6 | 182.0 | met |
| sf_hot | 0.32 | 73.9 us | 11.12 | 11.20 | 5.0 | 170.7 | met |
| fs_cold | 0.34 | 76.2 us | 8.59 | 8.70 | 12.0 | 185.1 | met |
| fs_hot | 0.29 | 69.3 us | 11.18 | 11.33 | 4.5 | 175.5 | met |

bias_startup is signoff's value and verdict against the specification's 10 us, the worse of the
1 us and 100 us ramps. The core in reset comes within 22 mV of VCM at every crossing.

## Failures

### OTA gain and swing at fs_hot

At fs_hot the OTA's DC gain is 64.35 dB, below its 66 dB budget, and the gain with the outputs at
VCM ± 0.4 V is 58.35 dB, 6.0 dB below the gain at VCM, so out_swing_ok is 0. The hot crossings come
close as well (ff_low_vdd 66.75 dB, ff_rc_high 66.78 dB). The locked corners never put 85 C with
1.62 V, which is where the output stage has the least room.

An operating point of the open-loop copy at tt and fs_hot (schematic, run beside the crossings)
shows two causes:

- At VCM the conductances on each first-stage output add up to about 2.3 uS at tt and 4.0 uS at
  fs_hot. Most of the rise is in the CMFB load pair (XMCMLOADP and XMCMLOADN, W = 2.25, L = 1),
  whose gds grows from 0.79 uS to 2.18 uS. The first-stage outputs sit one second-stage Vsg below
  VDD, which leaves the loads 0.51 V at fs_hot against the fixed load's saturation voltage of
  0.29 V (0.71 V against 0.23 V at tt).
- With OUTP at 1.2 V, XMOUTP has 0.42 V across it against a saturation voltage of 0.29 V, and its
  gds rises from 8.5 uS at tt to 19.7 uS. The sink cascode at 0.4 V is near its edge too (0.16 V
  against 0.14 V), but the upper output sets the loss.

We tried one mend on a copy of the cell, with the ota testbench at fs_hot and ff_low_vdd. The CMFB
load pair at W = 4.5, L = 2, with XMCMDIODE at W = 3, L = 2 to keep the mirror ratio, gives 66.43 dB
at fs_hot and 68.88 dB at ff_low_vdd. The swing check still fails at fs_hot (60.06 dB at swing), and
the ota testbench's common-mode margin falls from 81.6 deg to 74.4 deg at fs_hot and from 77.0 deg to
68.6 deg at ff_low_vdd, with four times the gate area on CMGATE. A middle size (W = 3.375,
L = 1.5) gives 65.90 dB at fs_hot.

Three later attempts, with the ota testbench on copies of the cell (schematic, 2026-12-20):

| attempt | fs_hot dc_gain_db | fs_hot swing_gain_db | other effects |
|---|---|---|---|
| CMFB loads W = 4.5, L = 2, fixed loads W = 11.5 to recentre the output | 67.64 | 61.52 (6.1 dB down) | output common mode 31 mV low at sf_cold, cm_pm_deg 73.1 at ff_hot and ff_low_vdd |
| the same with XMOUTP and XMOUTN at W = 64 | 66.78 | 61.50 | pm_deg 66.9 |
| the same with XMOUTP and XMOUTN at W = 72 | 66.09 | 61.31 | pm_deg 66.0 |
| the first with the cascode diode at W = 2 | 65.92 | 60.18 | output common mode 14 mV high at fs_hot |

A wider second stage lowers its Vsg and with it the first-stage loads' room, so the gain falls while
the swing loss stays. No attempt meets the gain and the swing budgets together, so the OTA was left
as it is.

The specification's rows at fs_hot still hold, with 79.8 deg and 79.4 deg in the loop. The tran
testbench is not run at the crossings, so the effect of the lower gain on function_levels is not
measured.

### Start-up voided by a testbench sign

An earlier working copy of the startup testbench (2ee0085) was voided by signoff at every crossing
("the measure half_ibp_slow found nothing, and other figures rest on it"), so bias_startup was not
measured (runs of 02:01 to 03:25 UTC). It read the PMOS termination current as the negated sum of
the drain currents of XMBIASP1 and XMBIASP2. ngspice reports those drain currents as positive, so the
current read negative (ibp_fast = -8.56 uA at sf_cold) and the measure of its half-current time with
`rise=1` never crossed. The line does not depend on the corner, so the locked corners failed in the
same way. A copy with the sign removed gave bias_start_us of 0.40 us at sf_cold and 0.30 us at
fs_hot. The testbench now reads the sum without the sign and solves with KLU (7caf718), which gives
the table above.

## CPU time

The 40 runs on the schematic OTA and bias took 48.5 CPU minutes, measured by `/usr/bin/time`
around each `signoff sim`. The 16 ota and loop runs on the drawn OTA and bias took 142.8 CPU
minutes, 120.2 of them in the four ota runs that did not finish.

| testbench | runs | CPU s per run | CPU min in all |
|---|---|---|---|
| ota | 8 | 52 to 137 | 10.5 |
| element | 8 | 29 to 37 | 4.4 |
| clkgen | 8 | 14 to 19 | 2.1 |
| startup | 8 | 163 to 198 | 24.2 |
| loop | 8 | 44 to 103 | 7.3 |

At two runs at a time `make crossings` takes about 25 minutes on this machine.
