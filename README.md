# JORDAC

JORDAC is a 10-bit, 1 MS/s fully differential switched-capacitor DAC on SKY130. In a wearable
bioimpedance chip the electrodes leak a large copy of the excitation carrier into the receiver.
JORDAC rebuilds that carrier from the excitation codes and injects the cancelling charge at the
receive TIA's virtual ground through one injection capacitor per output.

The DAC is a non-return-to-zero charge-transfer design. Every bottom plate is driven at all times,
from VREFP, VREFN or VCM, so each output holds a code for a whole period and the charge injected per
sample follows the code change. The array is segmented into 31 thermometer units over a 5-bit
split-capacitor LSB section whose bridge is one unit, so there is no terminating capacitor. A
two-stage Miller OTA with 40-unit feedback capacitors holds the array's top plates at virtual
ground.

```
 CLK ─► clkgen ─► PH1, PH2 ─► jordac_logic: input register (PH1), decoder, output register (PH2), reset sequencer
                                 ▲ code[9:0], rst_n   │ TH[30:0], LB[4:0], PARK, RSTA
                                                      ▼
                       36 × jordac_element ─► BOTP/BOTN ─► jordac_array (bridge = 1 unit)
                                                                 │ VGP, VGN
 jordac_bias ─► jordac_ota (two-stage Miller, resistive-sense CMFB) ◄─ jordac_fb: CF = 40 units, 100 kOhm reset
                    └─► OUTP, OUTN ─► Cinj = 2 pF ─► TIA input (300 Ohm to 0.9 V ∥ 2 pF)
```

## Results

All figures below come from `signoff run signoff/jordac.toml` in a clean clone's `.ci/run` on commit
74a8a94 (an earlier run on commit 42235f1, with the same circuits, gave the same figures). Every one is
from the schematic: each block is a hand-written transistor netlist with junction areas and
estimated wire loads, and no layout is extracted yet. The worst corner is given; tt is 1.8 V and
27 C, ss_cold 1.62 V and -20 C, ff_hot 1.98 V and 85 C. The run's verdict was SIGNOFF OPEN.

| row | limit | figure | where | status |
|---|---|---|---|---|
| supply_current (tran.idd_ua) | ≤ 470 uA | 224.7 uA | tt | met |
| fs_settling (tran.settle_ns) | ≤ 400 ns | 218.0 ns | ss_cold | met on the schematic; the extracted array is pending |
| function_levels (tran.level_error_lsb) | ≤ 1 LSB | 0.058 LSB | ff_hot | met |
| function_span (tran.fs_span_v) | 1.52 V to 1.68 V | 1.597 V | tt | met |
| major_carry_dnl (dnl.major_carry_dnl_lsb) | ≤ 0.5 LSB | 0.125 LSB | ff_hot | met on the schematic; the extracted array is pending |
| mismatch_dnl (dnl.worst_dnl_lsb) | ≤ 0.8 LSB | 0.208 LSB | tt, sample 10 of 20 | met |
| midscale_offset (dnl.offset_mv) | \|mean\| + 3 sigma ≤ 20 mV | 12.5 mV | tt, 20 samples | met |
| ota_phase_margin (loop.dm_pm_deg) | ≥ 55 deg | 77.4 deg | ff_hot, reset configuration | met |
| cmfb_phase_margin (loop.cm_pm_deg) | ≥ 55 deg | 78.0 deg | ff_hot | met |
| bias_startup (startup.bias_start_us) | ≤ 10 us | 0.43 us | ss_cold, 1 us ramp | met |
| output_noise, stretch (noise.out_noise_lsb) | ≤ 0.25 LSB rms | 0.055 LSB rms, a .noise estimate | ff_hot | met |
| model_sfdr, model_sfdr_stretch, model_agreement | | not measured | | pending: the model is not built |
| logic_bench, logic_reset | | not measured | | pending: the logic testbench is not built |
| flow_setup_slack, flow_hold_slack, flow_violations | | not measured | | pending: the flow script is not built |

The same run gives, at tt: settling of 150 ns (92 ns at ff_hot), a hold error of 0.0003 LSB between
the end of PH2 and the end of PH1, major-carry DNL of 0.10 LSB with no mismatch (the 5 fF wire
estimate on each LSB node predicts 0.09 LSB), OTA unity-gain frequency of 11.5 MHz in the loop, and a
core that comes out of a power-up in reset with VG and both outputs within 4 mV of VCM (22 mV at
ss_cold, the CMFB's common-mode error there). The step
response and the DNL at tt are below (`python -m jordac.plots build/signoff/jordac/spec doc` writes
both from a run).

![tran at tt](doc/tran_tt.png)

![DNL and INL at tt](doc/dnl_tt.png)

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints.

## Blocks

| block | file | what it contains |
|---|---|---|
| jordac_element | cells/jordac_element.spice | six transmission gates and a 20-device break-before-make driver, one per element |
| jordac_array | cells/jordac_array.spice | 2 × 63 cap_mim_m3_1 units, the bridges and the LSB-node reset switches to VCM |
| jordac_fb | cells/jordac_fb.spice | 2 × 40 feedback units and the reset paths (res_high_po and an lvt gate) |
| jordac_ota | cells/jordac_ota.spice | lvt input pair with split tail, lvt PMOS second stage, cascoded sink, CMFB, start-up path |
| jordac_bias | cells/jordac_bias.spice | beta multiplier on res_high_po with its start-up, 10 uA into each OTA termination |
| jordac_clkgen | cells/jordac_clkgen.spice | cross-coupled NAND non-overlap generator with NMOS-delay feedback |
| jordac | cells/jordac.spice | top level that the testbenches include, with the PARKB and RSTAB inverters |
| jordac_logic | rtl/jordac_logic.sv | code register, thermometer decoder in the array's switching order, output register, reset sequencer |

Thermometer slot k of the array is the element on TH[k], BOTP[k] and BOTN[k]. The slot positions and
the switching order are in `rtl/jordac_order.svh`, written by `python -m jordac.floorplan`. Only the
decoder applies the order: after every pair of steps the switched units have the array's centroid.

## Set-up

The project needs the machine's tools: ngspice 45 with d_cosim and the Icarus link, Icarus Verilog,
the sky130A PDK under `$PDK_ROOT`, GNU make and `signoff`. `signoff` is the project's sign-off tool.
It runs the testbenches at the corners of the specification, holds each figure to its limit and
prints a verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`. Python 3.11 with the packages in `requirements.txt`
runs the measurements and the tests.

```
make tran       # whole circuit at tt; CORNER=ss VDD=1.62 TEMP=-20 selects another corner
make test       # measurement and floorplan tests
```

Other targets: `make dnl loop startup noise ota element clkgen`, `make signoff`. `make dnl
EXTRACTED=1`, `make layout`, `make extract`, `make spectrum` and `make datasheet` stop with a
message, because the drawn array and the model are not built yet. `.ci/run` installs the Python
packages in `build/venv`, builds the logic for d_cosim, runs `make test` and then `signoff run` on
each configuration in `signoff/`.

## Testbenches

| bench | what it runs | figures |
|---|---|---|
| tran | whole circuit, logic in d_cosim: reset, full-scale step up and down held two periods each, codes 508 to 515 | settle_ns, level_error_lsb, fs_span_v, idd_ua, hold_error_lsb |
| dnl | core without logic: 500 ns baseline after PARK falls, then each element switched on, 250 ns a step | major_carry_dnl_lsb, worst_dnl_lsb, worst_inl_lsb, offset_mv, step_residual_lsb |
| loop | OTA, feedback and array in running and reset configurations, double injection | dm_pm_deg, cm_pm_deg, ugf_mhz, dc_gain_db, step_overshoot_pct |
| startup | bias on 1 us and 100 us ramps, and a whole core in reset on each ramp | bias_start_us, core_error_mv |
| noise | .noise of the running core, 100 Hz to 500 kHz (an estimate) | out_noise_lsb |
| ota, element, clkgen | block testbenches | gain, GBW, slew, start-up; break and settling; non-overlap gap |

Every testbench prints `run_s`, the time of its one-thread ngspice run. In the run above a tran run
took 770 s to 815 s, a dnl run 220 s to 295 s, and the whole `signoff run` 19 min 42 s on 8 cores
(147 CPU minutes). The clean clone's `.ci/run` took 21 min 5 s on 8 cores and 155 CPU minutes,
which on a 2-core machine comes to roughly 80 minutes (an estimate, not a run).

Design failures met on the way are in `doc/notes.md`, and the design review table is in
`doc/design_review.rst`.
