# Design notes

Each entry is a failure met while building the first-cut circuit, with its cause and the fix.
Figures are from schematic runs of the block testbenches (ota, loop, element, clkgen, startup) with
`signoff sim` at the corner named, made while each block was designed.

## Logic and d_cosim

- **Outputs lost past 32 bits.** A d_cosim model with one 38-bit output vector never updated its
  outputs and then hung the transient. Icarus's link in ngspice handles a port of up to 32 bits. We
  split the outputs into `th[30:0]` and `ctl[6:0]` (one bracket of 38 nodes on the XSPICE side), and
  keep one input vector.
- **One Icarus model a run.** A second d_cosim instance for the code sequence stopped with "This VVP
  simulation has already run and can not be reused". libvvp runs one simulation per process, so the
  tran testbench compiles its code sequence and the logic into one model (`benches/tran_codes.sv`).
- **Reset at the operating point.** dac_bridge outputs sit at their low level until the first
  digital event, so RSTA and PARK would start low and the operating point would be the running state
  with floating VG. The wrapper returns park and rsta inverted and the logic's output inverters
  restore them, so the low default reads as reset. tran fails unless RSTA is high at t = 0.
- **Order file syntax.** Icarus does not take packed array parameters, so the order file holds the
  floorplan and the switching order as flat vectors with fixed fields.

## OTA and feedback network

- **PMOS headroom.** A standard pfet_01v8 needs about 1.1 V of Vsg for 10 uA at L = 0.5, which left
  the input pair in triode at ss_cold and 1.62 V. Every PMOS of the OTA is pfet_01v8_lvt.
- **DC gain.** The first cut gave 58 dB, and longer nfet_01v8 sinks hardly raised their output
  resistance. The sink is cascoded and the second stage has L = 1.2, for 67.6 to 70.4 dB.
- **Slew rate.** With plain current-source loads each first-stage output slewed with half the tail,
  6.7 V/us. The tail is split into two 15 uA sources with 12 kOhm between them, which cuts Gm to about
  a third with no DC drop, so Cc could shrink to 0.73 pF. Slew is now 12.6 to 17.3 V/us with bench
  bias and 10.0 V/us at ss_cold with jordac_bias.
- **CMFB loop gain.** With the whole load under CMFB the path transconductance was near half of gm1.
  Half of each load is fixed and the CMFB pair is degenerated with 26 kOhm, for 0.27 of the
  degenerated input pair.
- **Sense divider.** The 1 MOhm sense resistors put about 35 fF of poly capacitance on the sense
  node, and one 53 fF bypass unit per side let the divider fall to 0.69 at high frequency, with 13%
  CM overshoot. Four units per side bring it to 4% to 7%.
- **CMFB gate pole.** The CMFB diode and load gates put the pole at 87 MHz at ff_hot. Smaller gates
  moved it to 113 MHz.
- **Output common mode.** While the fixed load was mirrored from IBP, the ratio error between IBN
  and IBP of jordac_bias moved the output common mode by 50 mV at ff_hot. The fixed load is mirrored
  from IBN through a cascoded reference, and the error is 22 mV or less at every corner.
- **Start-up dead state.** The case of a power-up in reset with the outputs and VG at 0 V was
  reproduced: on a 100 us ramp every corner stayed dead, and ss_cold stuck on a 1 us ramp too. Two
  small NMOS devices now pull the first-stage outputs low while the reference side of the CMFB pair
  carries nearly its whole tail. Running, their gate sits below 0.1 V.
- **Reset gate at ss_cold.** A minimum standard-Vt transmission gate at 0.8 V and 1.62 V measured
  1.6 MOhm. The gate uses lvt devices with W = 1 and an 85 um resistor, which give 88, 108 and 79 kOhm
  (tt, ss_cold, ff_hot), and CF clears from full scale to 0.01 LSB in 1.95, 2.82 and 1.51 us.
- **VG bench path.** With 1 TOhm from VG to VCM, about 0.5 pA of gate and junction leakage at ff_hot
  pulled VG 0.45 V below VCM and starved the tail, the failure that the path was meant to prevent.
  The loop, ota and noise testbenches use 1 GOhm, whose pole near 40 Hz lies far below the 11 MHz
  crossover. In the real circuit VG is set by the reset and drifts slowly, so a DC path that ignores
  leakage does not stand for it.
- **Operating point of the ota testbench.** Open-loop copies closed at DC through 1 GH converged
  only through the transient fallback while they shared one VCM source. Each copy has its own.
- **Loop gain error.** Voltage injection alone reads the phase margin 1.7 to 2.1 degrees high,
  because the OTA input capacitance is about 4% of the VG node. The loop testbench also injects
  current and reports the double-injection figure.
- **Gain at 85 C and 1.62 V.** At fs, 1.62 V and 85 C the OTA gives 64.4 dB, and 6.0 dB less with
  the outputs at VCM ± 0.4 V (ota at the crossing fs_hot, schematic, 2026-12-20). The first-stage
  loads have only one second-stage Vsg of room, so the gds of the L = 1 CMFB loads nearly triples,
  and the second-stage PMOS at 1.2 V keeps 0.42 V against a 0.29 V saturation voltage. Longer CMFB
  loads (W = 4.5, L = 2) give 66.4 dB but cost 7 to 8 degrees of CM margin in the ota testbench, and
  the swing would need a wider second-stage PMOS. Not mended yet; it stands in signoff/pending.
- **Gain at fs_hot, three more attempts.** All from the ota testbench (schematic, 2026-12-20).
  With the longer CMFB loads the output common mode rose 73 mV at tt, and fixed loads of W = 11.5
  instead of 9.6 bring it back to 0.6 mV. That OTA gives 67.6 dB at fs_hot, but the gain at
  VCM ± 0.4 V is 6.1 dB lower, the output common mode sits 31 mV low at sf_cold, and the CM margin
  falls to 73 degrees at ff_hot. A wider second stage (W = 64 and 72 instead of 54) lowers the
  first-stage headroom, so the gain falls to 66.8 and 66.1 dB while the swing loss stays at 6.2 dB.
  A lower cascode bias (diode W = 2 and 3 instead of 1) moves the fixed-load reference and costs
  1.7 and 4.7 dB. We kept the OTA as it is, because no attempt meets both the gain and the swing
  budgets and every row of the specification holds with the present one; the model with ff_hot's
  parameters, where the gain at VCM ± 0.4 V is 64 dB, still gives 81.7 dBc.
- **Loop testbench with the element cells.** The loop testbench drives the 72 plates through
  jordac_element cells at code 512 with PARK low, and measures one core running and then in reset.
  The margins moved by 0.03 degrees or less from the testbench with 300 Ohm plate resistors (loop,
  schematic, 2026-12-20): ota_phase_margin reads 82.4, 87.6 and 77.4 degrees at tt, ss_cold and
  ff_hot, with reset 1.6 to 1.8 degrees below running. Every ac analysis solves the operating point
  again, and with the element cells in place each fallback to gmin stepping cost about 11 s.
  Nodesets on the bias, the OTA and each element's one_p node let Newton converge directly, and the
  run takes 42 s at tt against 22 s before. The transient cross-check runs on the running
  configuration only.
- **Margin past 180 degrees.** cph runs on past 180 degrees, so an undercompensated common-mode loop
  read 369 degrees and passed. The loop testbench wraps every margin into the range of plus or minus
  180 degrees before it takes the worse one.
- **Nulling resistor.** With the Miller capacitors tied straight to the first-stage outputs, the
  margin at tt fell from 82.4 to 55.9 degrees (loop, tt, schematic, 2026-12-20). The resistors are
  worth about 26 degrees, but their loss alone does not fail the row at every corner, so the planted
  loop fault is a Miller capacitor drawn at the array's unit size, which leaves 11 to 13 degrees.
- **Tail check with the real bias.** jordac_bias gives about 7.3 uA at ss_cold, so a fixed 24 uA
  limit voided a healthy loop run. The check compares the tail with three times the IBN current.
- **Operating points in the OTA's own configuration.** That configuration lists only jordac_ota, so
  signoff simulates the kit's extracted logic cells in loop.sp, and every operating point fell back to
  gmin stepping (239 s for three corners). Nodesets for every logic output and element driver node,
  keyed to the code and to the reset configuration, bring it to 37 to 43 s a corner.
- **Tail check at the ports.** The loop testbench first checked the OTA's share of the supply current
  in place of the tail device currents. With VG pulled to 0.54 V the tail fell to 55% of design while
  that ratio fell only to 0.89, so the check could not see a starved tail. The testbench reads the
  TAILP and TAILN nets, which must sit above 100 mV (the tail reached 80% of design at 66, 75 and
  92 mV at ss_cold, tt and ff_hot), and keeps the supply ratio as a dead-amplifier check. The OTA's
  layout must label TAILP, TAILN and KICK.
- **OTA current at ff_hot.** Biased by jordac_bias, the OTA draws 209.9 uA at tt, inside its 250 uA
  budget, and 300.7 uA at ff_hot, where the bias gives 21 uA in place of 15 (loop, schematic,
  2026-12-20). The block testbench ota.sp feeds the OTA from bench current sources and does not show
  this.
- **Start-up kick margin.** The kick's source (W = 0.42, L = 2) copied the CMREF diode of L = 1, so
  its trip point rested on a ratio of unequal lengths, and no testbench watched KICK. The kick
  testbench (outputs forced from 0 V to VCM, schematic, 2026-12-20) put the trip at 0.596, 0.612 and
  0.602 of the CMFB tail at tt, ss_cold and ff_hot against 0.51 running, a margin of 9 to 10 points.
  The source now has the diode's length (W = 0.42, L = 1, a fixed 0.28 copy) and the sink grew from
  W = 1.8 to 4.75, which moves the trip to 0.693, 0.828 and 0.642 (margins of 18, 32 and 13 points)
  with KICK at 37 to 91 mV running. tran and dnl now void a run in which KICK rises above 0.2 V
  after PARK falls, and dnl does so in each of its 20 mismatch samples.

## Bias and clock generator

- **Start-up current of the wrong sign.** Read in the OTA's own terminations, the PMOS drain current
  came out negative, so the half-current crossing on the slow ramp was never found and bias_startup
  gave no value at any corner. The PMOS currents are summed as ngspice reports them.
- **Start-up run time.** The startup testbench solves two whole cores for 125 us. With KLU it took
  147 s at ss_cold against 410 s, with every figure the same to the printed digits (startup,
  ss_cold, schematic, 2026-12-20, run side by side).
- **Long devices without a model.** A 40 um pull-up had no model, because pfet_01v8 bins stop at
  L = 20 um, and W = 0.42, L = 20 stopped a DC sweep at ss with "Pclm is not positive". Long start-up
  devices are stacked L = 10 pairs.
- **Supply sensitivity.** With L = 2 the current moved 1.35% per 100 mV of supply at tt and 2% at
  ss_cold. L = 4 gives 0.8% and 1.3%. L = 8 falls in the next model bin and was worse.
- **Start-up leakage.** A pull-up with its gate on VSS would draw 0.3 to 0.6 uA for the life of the
  chip. Its gate is on VN, which cuts that to tens of nA once the core runs.
- **Current over corners.** The beta multiplier holds gm, not current, so its output moves by -26%
  at ss_cold and +41% at ff_hot. The OTA is sized for the low end.
- **Clock gap at ff_hot.** With L = 10 in the delay NMOS the gap at ff_hot was 2.9 ns, close to the
  2 ns floor. L = 12 gives 3.6 to 6.5 ns. NMOS delay tracks the corners better than PMOS delay here
  because the PMOS threshold is near 1 V.
- **Edge accuracy.** A 50 ps maximum step overstated the clock edges by 10%. The clkgen testbench
  uses trtol = 1 with a 200 ps step, within 1% of a 20 ps run.

- **Bias start-up read at the nets.** A fixed voltage band on IBN and IBP, set at the steepest corner,
  held tt and ff_hot to 96 to 97% of the current, and IBP drifting with VDD above 1.62 V scored
  2.19 us on the 100 us ramp at ff_hot. The startup and bias testbenches now drive a replica of one
  termination unit from each net through a unity VCVS, which loads nothing, so the replica carries
  the termination's current. Its final value matches the device probe it replaces (9.904 uA at tt).
- **Slow ramp's own figure.** Timed from VDD first reaching 1.62 V, the 100 us ramp scores zero at
  every corner, because the bias is up by about 1.45 V. startup prints its own figures from the start
  of the ramp with the supply reached then: 95% of the current at 80 us (1.45 V) at tt and 88 us
  (1.42 V) at ss_cold.

## Element

- **Slow 16-unit plate.** With a 4 um PMOS on VREFP the 16-unit plate took 26 ns at ss_cold to reach
  0.1 mV, because the PMOS has only 1.3 V of Vsg. It is 16 um wide.
- **VCM gate at ss_cold.** With 3 um and 6 um halves a plate coming down from VREFP was still 0.3 mV
  off VCM after 300 ns, since both halves sit near threshold at 0.8 V, 1.62 V and -20 C. The gate is
  4 um and 8 um.
- **Break too short.** Minimum stacks gave a 0.09 ns break at tt. The wait devices are longer
  (L = 0.6 in the NMOS stack, 0.25 to 0.35 in the PMOS stacks).
- **Charge sharing caused an overlap.** When D fell, internal nodes of the zero stack at VDD lifted
  the floating zero_n to 1 V before the one gate was off (0.37 ns of overlap). The stacks are
  ordered so that the device next to a waiting output is a wait device. An off gate now moves at
  most 0.07 V towards on.
- **Injection into park_n.** When PARK rose with D high, the one stack drove park_n to 0.57 V
  before the one gate was off. A PARKB device now cuts that stack, at the same device count.
- **Leakage at ff_hot.** A pfet_01v8 at L = 0.15 leaks 57 nA/um at ff_hot, so the inverters drew
  170 nA per cell. At L = 0.25 the leakage is 1.8 pA/um for the same drive.
- **Testbench tolerances.** With default tolerances the end-of-interval error showed 5 to 9 uV of
  numerical noise against a 0.1 mV criterion. The element testbench sets reltol = 1e-5 and
  vntol = 1e-7.

## Drawn array

Figures in this section are from `signoff extract signoff/jordac_array.toml jordac_array` and
`python -m jordac.extraction` on the layout named, and from the array testbench on that extracted
netlist (`signoff sim signoff/jordac_array.toml array`), all on 2026-12-20.

- **Via4 on the top-plate pad.** The generator fills the whole met4 pad with the capm contact, so a
  via4 placed on the pad is a DRC error. Each unit has a small met4 tab above its pad, in the row
  gap, and the via4 sits on the tab. Magic draws via4 with its metal enclosure, so the smallest via4
  it takes is 1.18 um square.
- **Mirrored half.** `sideways` on a new generator cell flipped the whole edit cell. The N half
  selects each instance by name before it flips it.
- **Ideal elements refused by LVS.** The first-cut schematic carried estimated wire capacitors on the
  LSB and VG nodes, which LVS cannot match. They are gone from cells/jordac_array.spice, since the
  array is simulated extracted.
- **LSB node parasitic, four layouts.** The budget is 9 fF a side. A first layout strapped the LSB
  units on met5 over each column, down across the dummy ring to a met5 bus: 29.2 fF. Magic extracts
  met5 over the array with a strong fringe to the substrate, and the straps crossed dummy pads.
  Straps that stopped inside the block with two links over its end rows gave 24 fF. Joining the LSB
  units on met4 alone (each tab runs on into the pad above, and one link in a row gap joins the
  columns) with a met5 drop to a reset switch below the ring gave 18.1 fF. The reset switch now sits
  under an empty site inside the block, the guard columns stand 1 um further off, and the pitch is the
  closest that capm.11 allows (8.0 by 6.6 um): 11.8 fF, still over budget. What is left is mostly
  the fringe of the unit pads themselves, about 0.3 fF a unit at the block's edge, and the met5 that
  crosses the guard dummy to the bridge. The row stays in signoff/pending with this figure.
- **Thermometer feed beside a VG pad.** In a pair of thermometer columns the bottom-plate strip of the
  left unit faced the VG pad and strap of the right one, 0.44 fF outside the unit. A grounded met4
  line in that column gap brings the worst feed to 0.25 fF, against 0.15 fF. The remainder grows by
  about 0.01 fF for each row gap that a feed track crosses under the VG pads, and most in the top row.
- **Thermometer feeds, mirrored pairs.** With every thermometer feed cut off at its via2, the left
  column of each pair still read 0.146 fF, because its strip faces the VG pad and strap of the right
  column, so moving the tracks alone could not reach 0.15 fF. We drew the right column of each pair
  mirrored, so that its strip faces the strip of the left column and both VG pads face dummy columns.
  The feeds of the upper four rows run down between the two strips, three under the plate and one
  under a grounded met4 line over the middle of the gap. In `make extract` on the extracted layout the
  worst feed fell from 0.25 to 0.121 fF (slot 12, row 4), and array_major_carry_dnl fell from 0.367
  to 0.284 LSB at ff_hot.
- **Guard beside the lower feeds.** A grounded met2 line on the strap side of the four lower feeds,
  tied to VSS through the dummy plate above the column, brings the worst feed to 0.105 fF (slot 12
  again, `make extract` on the extracted layout) against the 0.15 fF budget. The array row
  array_major_carry_dnl reads 0.273 LSB at ff_hot, and lsb_cp_ff (11.8 fF), lsb_cc_ff (0.048 fF) and
  lsb_feeds_ff (0 fF) did not move. A track in the open part of the gap between the strips read 0.03
  to 0.05 fF more than one under a plate or the shield, so the gap carries only the tracks that these
  cover. The lsb_node_on_met5 fault is still caught, now at ff_hot only (0.532 LSB against 0.5).
- **VSS split on metal.** The N half's VSS bus stopped 2.7 um short of the axis, so its dummies,
  shields and guards reached VSS only through the reset switch's tap and the substrate, which Magic
  merges, and LVS matched. The bus now runs to the axis, CF's dummy ring joins the array's ring on
  met4, and tests/test_drawn.py traces VSS through the GDS on metal and vias alone. Before the fix it
  found two VSS nets, one at (52.2, 33.4) um and one at (194.0, 42.3) um.
- **LSB node, fifth layout.** The printed Cp now counts the reset transistor's drain junction beside
  the wiring (0.22 fF, the kit's tt junction parameters at 0.8 V). A met4 tab across the emptied guard
  site below the bridge, in place of the met5 strap, gave 10.1 fF of wiring. Moving the reset switch
  under that site gave 10.3 fF (10.7 fF with a dummy in the freed site), because its drain then faces
  grounded dummies instead of the LSB units' own plates, so the switch stays inside the block. Guard
  columns 2 um off the block instead of 1 um give 9.75 fF of wiring, 9.96 fF in all, against the
  9 fF budget; a 3 um gap gained only 0.09 fF more. Bit-4 met3 under the tabs over the empty sites
  gave 9.56 fF but raised lsb_feeds_ff from 0.067 to 0.100 fF, and tabs narrowed to 0.4 um over the
  empty sites gained 0.055 fF and raised lsb_cc_ff to 0.039 fF, so neither was kept. The budget stays
  in signoff/pending; array_major_carry_dnl reads 0.221 LSB at ff_hot and major_carry_dnl 0.230 LSB
  (array and dnl, ff_hot, extracted array with CF).
- **Layout fault after the lighter LSB node.** The met5 strap fault read 0.482 LSB at ff_hot and
  passed once the LSB node was lighter. Straps over the whole column height read only 0.408 LSB,
  because the strap over the bridge adds LSB-to-VG coupling that offsets Cp. The fault is now a met5
  bus across the half, about 21 fF on the node, and is caught at 0.555 LSB at ff_hot.
- **CF drawn in the array.** CF is 10 by 4 units in its own dummy ring above each half's VG bus, at
  the array's pitch, top plates on the VG bus through met5 straps and bottom plates joined on met2.
  The array testbench reads it from a 0.5 V step of both held outputs: 2.247 pF at tt, 2.579 pF at
  ss_cold and 1.945 pF at ff_hot, wiring included, against 2.122 pF for 40 schematic units at tt.
  With drawn units on both sides of the ratio, function_span moved from 1.600 V to 1.590 V at tt
  and major_carry_dnl from 0.283 to 0.230 LSB at ff_hot (tran and dnl on the extracted array, the CI
  runs of 99d94c0 before and a6225cf after, the latter with the fifth LSB-node layout too). The outputs stand about 18 um from the LSB node, beyond the reach of
  Magic's coupling extraction, so out_lsb_ff reads 0 fF.
- **Reference for the own-plate figure.** A lone unit extracted hierarchically read 0.1% off the
  flattened array's own figure, so the lone unit is flattened before extraction, as sign-off does to
  the array.
- **Span with the drawn array.** Each extracted unit carries its own-plate capacitance while CF stayed
  schematic, and a dnl run at ff_hot read a span of 1.700 V (dnl, ff_hot, extracted array,
  2026-12-20). Until CF was drawn in the array, jordac_fb carried the same 2.8 fF a unit across
  each CF as an estimate, and function_span read 1.601 V at tt.
- **Integrator of the array testbench.** The first charge integrator, a 1e12 current gain into 1 F,
  had no DC solution and ran from ngspice's transient fallback; its charges were 3% off a fine-step
  run. A unity copy of the VG current into 1 pF converges at DC and agrees with a four-times finer
  step to all printed digits.

## Model

- **Multi-tone record in Icarus.** Icarus 13 crashed (segmentation fault) on a queue of codes
  declared inside the automatic task that plays the record, and waiting on the queue's `size()`
  stopped vvp with "internal error: vvp_fun_anyedge_aa". The queue is now declared at module scope
  and its size copied to a local int before the loop.
- **Multi-tone segments.** The transistor record's segment decks take their stop time through
  `.csparam`, so that the `.control` section of one deck serves every segment.
- **DC sweep of the open-loop OTA.** A DC sweep of the input with the loop open needed gmin stepping
  at every point and ran for over 12 minutes. With the outputs fed back to the inputs through a
  swept source the sweep took 2.5 s on its own, but under the .spiceinit that signoff gives
  (`ngbehavior=hsa`) it stepped again at every point and did not finish in 100 s. The transfer now
  comes from a 1 ms ramp up and back down in a transient. The OTA needs about 15 uV of input to
  follow the ramp, the opposite way on each branch, and the mean of the two branches cancels it
  (model testbench, schematic OTA, tt, 2026-12-20).
- **Operating point of the unity-gain run.** With the array's LSB nodes floating (reset switch off),
  the ac run fell back to a transient operating point when it shared a deck with the step and CF
  copies, and on its own under `ngbehavior=hsa`. It now has its own deck and the loop testbench's
  nodesets, and converges at once. The model testbench stops when a log says that source stepping
  failed, since an ac run on a transient start is meaningless.
- **Transfer sweep at ss_cold.** The sweep starts with the outputs 0.94 V apart, and under `signoff
  sim` its operating point failed gmin and source stepping at ss_cold, with this OTA and with the
  previous one. Nodesets like those of the unity-gain deck give the point that the transient start
  found (outn 1.292 V, outp 0.353 V).
- **CF moved into the array.** The copy of jordac_fb in model_step.sp would have read no charge once
  CF left it, and model_sfdr and model_agreement would have failed. The model takes CF from the array
  testbench's output step (2.247 pF at tt, extracted array, against 2.122 pF on the schematic).
- **String case in Icarus.** A `case` on the parameter names compiled and then failed in vvp with
  "Net arg not a signal". The parameter reader uses an if chain. The `continue` of the comment
  skip needs Icarus 13; the Icarus 12 in /usr/bin rejects it, and PATH puts version 13 first.
- **Model fault that ff_hot settled.** The first model fault cut only the PMOS halves of the VREFP
  gates (W = 0.42, L = 1). It moved the agreement to 1.26 LSB at tt but to 0.018 LSB at ff_hot, and
  L = 4 and L = 10 gave only 0.080 and 0.120 LSB there, because with its gate at 1.98 V the NMOS half
  alone brings a plate to 1.3 V. The fault cuts both halves of each VREFP gate.
- **Spectrum record of a dirty tree.** `make spectrum` first redirected the record straight into
  doc/spectrum.md, so the file was already open and emptied when the record asked git whether the
  tree was clean, and it named every run "with uncommitted changes". The record is written under
  build/spectrum and copied into doc/ afterwards.
- **GMIN in the leakage figure.** BSIM4 puts GMIN across every junction, and the default 1 pS adds
  about 0.8 pA at VCM, more than the real leakage of a VG node at 85 C (0.47 pA). The drift testbench
  sets gmin to 1e-21. The 0.5 pA that pulled VG low through 1 TOhm in the loop testbench (see the VG
  bench path above) was measured with the default GMIN and is partly this artefact.
- **Diffusions on VG.** At 85 C the reset gate's n+ drain on VG leaks 0.54 pA out of the node and its
  p+ drain 0.079 pA in, since the kit's p+ junctions leak about seven times less. Balancing the two
  diffusions, as the design review proposed, cancels only about 15%, and the reset interval is set
  from the measured leakage instead.

## Logic and flow

- **Reset with no edge.** With rst_n low from a declaration initialiser and the clocks stopped, th and
  lb stayed unknown in Icarus, because the asynchronous reset of the registers needs an event. The
  cells reset on the level, and PARK and RSTA follow rst_n combinationally, so the plates are parked
  anyway. The reset test drives rst_n low with an edge at t = 0.
- **ABC clock period.** The stock flow reads the period for ABC out of the SDC text with a pattern
  that does not follow `-period $period`, so flow/config.mk gives ABC_CLOCK_PERIOD_IN_PS.
- **Port buffers.** Left to itself, buffer_ports used clkdlybuf4s15_1 delay cells, with 0.7 ns edges
  into the element drivers. The flow asks for sky130_fd_sc_hd__buf_2.
- **LVS of the flow.** The flow's `make lvs` stops in KLayout with "Pin count mismatch between
  circuit definition and circuit call: 6 expected, got 7" at sky130_fd_sc_hd__macro_sparecell in the
  platform's CDL. The flow script leaves it out; the logic is not drawn into the IP yet.

## Testbenches read at ports and named nets

Extraction renumbers devices, so once the OTA or bias is drawn a probe such as
`@m.xota.xmbiasn...[id]` fails to measure and voids its run. startup, loop and noise were rewritten
to read those blocks at ports and named nets while both were still schematics. The table gives the
figures of the earlier testbenches and of the rewritten ones, both on schematics, and of the
rewritten ones on the extracted array with CF (`signoff sim`, tt / ss_cold / ff_hot, 2026-12-20).

| figure | earlier testbench | rewritten | rewritten, extracted array |
|---|---|---|---|
| bias_start_us | 0.367 / 0.420 / 0.357 | 0.373 / 0.494 / 0.351 | 0.373 / 0.517 / 0.316 |
| core_error_mv | 3.97 / 22.3 / 14.7 | 3.97 / 22.3 / 14.7 | 3.97 / 22.3 / 14.7 |
| dm_pm_deg | 82.53 / 87.72 / 77.53 | 82.43 / 89.11 / 77.37 | 81.59 / 88.27 / 76.51 |
| cm_pm_deg | 80.70 / 83.47 / 78.12 | 80.55 / 83.37 / 77.92 | 79.97 / 82.89 / 77.31 |
| out_noise_lsb | 0.0514 / 0.0484 / 0.0547 | 0.0516 / 0.0486 / 0.0549 | 0.0526 / 0.0494 / 0.0561 |

- **Bias start-up at ss_cold.** bias_start_us moved from 0.42 to 0.49 us at ss_cold, though the
  replica and the termination itself cross 95% within 1 ns of each other in one run (1.4917 and
  1.4928 us) and removing the third core changes nothing. At ss_cold IBN overshoots to 150% of its
  final current and comes back through 105% at the crossing, so the extra nodes move the time steps
  enough to shift it.
- **Loop margins.** The running configuration moved by 0.14 to 0.21 degrees, which is the route
  loads that moved into the top level and that the loop testbench now carries itself. The reset
  configuration moved with PARK: dm_pm_deg from 87.72 to 89.55 degrees at ss_cold in reset.
- **Noise check.** The earlier check read the OTA's degeneration resistor at the output (19.6 uV at
  tt); the rewritten one reads jordac_fb's reset resistor at its own node (23.7 uV at tt).

## Run time

- **Sparse solver.** tran and dnl ran with ngspice's Sparse 1.3 at a 2 ns step limit. With KLU a
  matrix factor took 1.2 ms against 8.7 ms, and with a 10 ns step limit (most time points fall in
  the 25 ns after each clock edge anyway) a dnl run at tt took 2,782 time points against 6,606. Run
  side by side on one machine, a tran run at tt took 541 s against 1,855 s (schematic array) and a
  dnl run at tt 148 s against 688 s (extracted array). No figure moved by more than 0.6% of its
  margin: settle_ns by 0.8 ns at tt and 1.0 ns at ss_cold, major_carry_dnl_lsb by 0.0007 LSB at tt,
  the rest less. step_residual_lsb rose from about 0.01 to 0.017 LSB, because the flat part of each
  step is now read between points 10 ns apart.

## Drawn OTA

layout/jordac_ota.tcl places the OTA in three transistor rows (current sinks and mirrors, the input
quad with cascodes and CMFB pair, the PMOS loads and second stage) under a row of resistors and MIM
units. Each net leaves its devices on met2 into the channel between rows, runs along it on met3 and
joins the other rows through one met4 column on the left. The attempts, all on the extracted OTA in
its own configuration (`signoff run signoff/jordac_ota.toml`, dm_pm_deg at tt / ss_cold / ff_hot):

1. **Guard rings.** Magic refused the overlapping rings of unequal neighbours, and overlapped rings
   put their contact arrays out of step (mcon and met1 spacing). Only neighbours of the same model
   and size with W of 5 um or more now share a ring edge, and only every other one carries the
   ring's contacts, bridged by a met1 strip. Other neighbours stand 0.4 um apart (NMOS) or 0.3 um
   apart (PMOS, where 0.4 um broke the n-well spacing and 0.2 um the tap spacing).
2. **Second stage at half width.** LVS gave XMOUTP and XMOUTN at W = 27 against 54, because the
   fingers had been drawn 13.5 um wide. With 27 um fingers DRC and LVS passed (80.2 / 86.4 / 75.6 deg).
3. **Resistor heads.** Every resistor was drawn in segments, and each segment adds about 0.97 um of
   contact head, so the nulling resistors came out 7.5% high and the degeneration resistors 3.7 to
   7.8% high. Shortened segments failed LVS, which compares resistor length within 1%. The short
   resistors are now single segments (exact), and the 1 MOhm sense resistors stay at 10 x 100 um,
   0.9% high at every resistor corner (78.2 / 84.5 / 73.8 deg).
4. **Coupling between channel tracks.** Side by side on met3, STAGEP and STAGEN coupled 27 fF, OUTP
   and OUTN 21 fF and CMGATE and CMREF 20 fF. A wider track pitch alone gave 22 fF. The tracks and
   link columns now follow one net order in which the two halves of a differential net never lie
   side by side, with a grounded track between where needed, and the cascodes and sense units are
   drawn ABBA (couplings of 8.9, 7.5 and 6.3 fF; 79.4 / 85.5 / 75.0 deg).
5. **CMGATE wiring.** With the CMFB pair and its diodes moved to the row ends beside the link
   columns, CMGATE fell from 52 fF to 39 fF and cm_pm_deg rose by about 1.6 degrees. DRC clean, LVS
   matched, 79.4 / 85.5 / 75.0 deg.
6. **Start-up at ss_cold.** With that layout the model testbench failed at ss_cold: in model_step the
   extracted OTA never left the dead state, while the schematic did. The CMFB pair had been drawn
   as ABBA halves of W = 2 um and the CMFB tails as four fingers of 5 um, and those widths fall in
   other model bins than the schematic's W = 4 um and 10 um devices. With both outputs held at 0 V,
   KICK reached only 0.49 V at ss_cold against 0.98 V on the schematic, too little to turn on the
   pull-downs. The CMFB pair is now drawn as two whole W = 4 um devices and each CMFB tail as one
   10 um finger, and KICK reaches 0.98 / 1.43 / 1.55 V from the dead state at ss_cold / tt / ff_hot
   in both views (0.04 / 0.06 / 0.09 V running). The other devices that the layout draws in halves
   or fingers (input pair, tails, loads, second stage, cascodes) are now listed as those halves in
   the schematic too, so that both views simulate the same model bins.
7. **Operating point.** The extracted OTA's operating point then failed to converge at ss_cold in
   model_step and dnl ("source stepping failed"), which the model testbench rejects. model_step,
   dnl and tran now carry the loop testbench's nodesets on the bias, the OTA's inner nets and the
   floating LSB nodes. With them every corner converged, but in the clean-clone CI run of ecf8a11
   the element fault's dnl record at ss_cold still failed gmin and source stepping, so the fault
   gave no value there and was not caught. Nodesets on the 72 plates made the fault-free run fail
   too, and a 100 TOhm shunt on every node (`rshunt`) mended the fault's run and broke the
   fault-free one. dnl now names its fallback: when Newton and gmin stepping fail, the operating
   point comes from a 2 us transient with every source on (`optran 1 1 0 50n 2u 0`), whose failure
   is still an error. The fault-free run at ss_cold keeps its gmin-stepping solution
   (major_carry_dnl_lsb 0.171418 as before), and the fault reads 20.67 LSB of model_agreement there.

This is the layout that landed: DRC clean, LVS matched, 44,428 um2, about 1.07 pF of extracted
wiring in all.

The extracted OTA holds 58 transistors against 56 in the schematic (the two dummies), 24 resistor
segments against 6 and the same 10 MIM units. The OTA configuration's figures before and after
extraction (`signoff sim signoff/jordac_ota.toml ota --schematic` against `signoff run
signoff/jordac_ota.toml`, both on commit 54c999a, 2026-12-20):

| corner | dm_pm_deg | cm_pm_deg | ugf_mhz | dc_gain_db |
|---|---|---|---|---|
| tt | 82.83 / 81.66 | 81.17 / 73.45 | 11.59 / 11.07 | 65.42 / 65.43 |
| ss_cold | 89.41 / 88.36 | 83.71 / 76.59 | 9.43 / 9.08 | 65.63 / 65.64 |
| ff_hot | 77.78 / 76.66 | 78.89 / 70.66 | 14.16 / 13.46 | 61.57 / 61.58 |

- **Common-mode margin.** Extraction costs the common-mode loop 7 to 8 degrees at every corner, and
  its step overshoot rose from 5.6% to 12.5% at tt in attempt 5. Most of it is the wiring on SENSE
  (87 fF) and CMGATE (39 fF), largely the met3 runs from the capacitor row to the link columns. The
  margin stays above 70 degrees, so the layout was kept. A SENSE node beside the sense capacitors is the first
  change to make if the margin is needed.
- **Miller fault.** A schematic-only patch moves nothing once the extracted OTA is simulated, so the
  fault is planted in the schematic and the script alike. It gives 11.4 / 13.2 / 11.4 degrees, and
  the patched copy is still DRC clean and LVS matched.
- **Kick testbench.** benches/kick.sp reads the drain currents of XMCMREF and XMCMSENSE, which the
  extracted OTA renumbers, so it runs with `--schematic`.

- **Start-up kick while running.** With the OTA and bias drawn, the kick's peak after PARK falls in
  tran rose from 109 mV to 146 mV at tt and from 120 mV to 164 mV at ff_hot (clean-clone CI runs of
  a6225cf and d5a272c), 36 mV under the 200 mV at which tran and dnl void a run. We take the cause to
  be the common-mode loop, which lost 7 to 8 degrees to the extracted wiring, so the output common
  mode dips further in a full-scale step and the detector sees it. This was not run apart. The trip
  point still spreads across corners, which the detector's redesign must remove, and dnl's kick
  stays under 100 mV (95 mV at ff_hot).

- **Dead state in the ota testbench.** `make crossings` with the extracted OTA (ota and loop only,
  2026-12-20, doc/crossings.md) found the ota testbench's open-loop copies dead at their operating
  point at the ss_high_vdd and ss_rc_low crossings, and four of its runs did not finish in 30 minutes
  (ss_high_vdd, ff_low_vdd, ss_rc_low, sf_cold). The same copy sits dead at ss_cold on the extracted
  OTA and on its schematic (KICK 0.56 V, 29.6 uA of supply). That testbench feeds the OTA from ideal
  10 uA sources, and with them KICK from the dead state no longer turns on the pull-downs, while
  with the bias cell's 7.4 uA at ss_cold it reaches 0.98 V. On the schematic before the OTA was
  drawn the copy landed half-started at ss_cold (KICK 0.46 V, output common mode 0.55 V), no better.
  The locked corners' testbenches all leave the dead state and the loop crossings all pass. It stays
  in `signoff/pending` (ota_dead_state) for the detector's redesign.

## Start-up detector

The old detector compared the split of the CMFB tail with a fixed current, so its trip spread from
0.64 of the tail at ff_hot to 0.83 at ss_cold. The new one compares the output common mode (SENSE)
with a tap of VCM on a PMOS pair, and the sense side's drain lifts the tap while it conducts, so the
comparator snaps and has hysteresis. KICK rises to VDD in the dead state.

- **Where the core starts by itself.** With VG and the outputs forced together and the kick
  devices removed, the input pair takes the first stage away from its loads between 0.50 V and
  0.55 V at tt, ss_cold and ff_hot (schematic, kick testbench's cells). The detector must hold the
  kick until the common mode is above that, and trip well below the running 0.78 V to 0.80 V.
- **NMOS comparator, first attempt.** An lvt NMOS pair compared SENSE with 0.7 VCM, and an NMOS
  switch on KICK shorted part of the divider for hysteresis. The kick testbench passed at every
  corner, with the bias cell's 7.4 uA at ss_cold. In the ota testbench, with ideal 10 uA sources,
  the pair's tail had about 40 mV left under a 0.56 V gate, KICK reached only 0.77 V, too low to
  close the switch, and the kick loop held the open-loop copy half started at 0.53 V of common mode
  with the input pair starved (tail 0.02 V). A linear equilibrium of the kick loop below the point
  where the core starts by itself is the failure to avoid.
- **PMOS pair, second attempt.** A PMOS pair (W = 2 um) has headroom with SENSE at 0 V, and its sense
  side's drain on the tap gives hysteresis without a switch. At 0.75 uA a side it sat in moderate
  inversion, the loop gain of the snap stayed under one, and trip and release met at 0.646 V (tt).
- **Wide pair, third attempt.** At W = 10 um the pair snaps, but with the tap at 0.7 VCM the positive
  feedback moved the falling trip to 0.711 V at tt, 76 mV under the running common mode.
- **Taken.** The tap is 6/11 of VCM (0.436 V) through 280 kOhm, the tail 1.5 uA. The kick testbench
  without mismatch trips at 0.58 / 0.61 / 0.64 V and releases at 0.65 / 0.72 / 0.82 V of common
  mode (ss_cold / tt / ff_hot, schematic), and a running KICK sits at 19 to 36 mV. The release at
  ff_hot lies above VCM, which is harmless: a kick lifts the common mode past it, and the CMFB then
  brings it back above the falling trip.
- **Mismatch draws.** `make kick` on the design of commit d9b0b8f (2026-12-20, schematic OTA and
  bias, 20 draws a corner, 2,226 CPU seconds in all):

  | corner | KICK running, worst | running margin in KICK | running margin in output CM | trip (V of CM) | release (V of CM) | margin from the dead state | start from dead, slowest |
  |---|---|---|---|---|---|---|---|
  | tt | 28.7 mV | 0.271 V | 139 mV | 0.596 to 0.623 | 0.685 to 0.772 | 1.49 V | 1.32 us |
  | ss_cold | 21.8 mV | 0.278 V | 156 mV | 0.571 to 0.600 | 0.617 to 0.687 | 1.32 V | 0.89 us |
  | ff_hot | 39.1 mV | 0.261 V | 122 mV | 0.626 to 0.652 | 0.774 to 0.867 | 1.67 V | 0.62 us |

  The trip is KICK at 0.3 V, so every draw keeps KICK at least 0.26 V under it while running, and
  the lowest release (0.617 V at ss_cold) stays above the 0.55 V where the core starts by itself.
  The old detector's worst draw tripped 64 mV under VCM.
- **Run time.** The clean clone's CI on cd497c6 took 168.5 CPU minutes of testbench run_s, against
  145.4 before the element cell, clock generator and new detector. tran and dnl moved by under 4%,
  so drawing the element cell and clock generator cost little. The startup testbench rose from about
  300 s to 405 to 486 s a corner: at tt its deck needed 10,798 Newton iterations with the extracted
  OTA, and 7,338 with the old OTA's schematic put in its place. With the new OTA's schematic in its
  place the same deck had not finished after 13 CPU minutes and held 4 GB, so some core of that
  deck drives the comparator through many fast transitions: the core with the late references
  (next item).
  The cores still reach VCM (core_error_mv 3 to 19 mV), and the 100 us ramp alone needs the same
  iterations with either detector. The operating points of loop, noise and the OTA's configuration
  needed source stepping at tt and ff_hot, and a nodeset on the tap took noise, loop and the OTA's
  configuration from 28.9 to 19.9 minutes. The rest stands over the 160 minute budget as
  ci_cpu_budget in `signoff/pending`.
- **References behind the supply.** With VCM at 0 V the tap is at 0 V too, and the sense side's
  current lifts it above a SENSE near 0 V, so the comparator snaps on, the kick lifts the outputs
  past the release and the CMFB, aiming at a VCM of 0 V, pulls them back: a relaxation until the
  references arrive. One core of the start-up draws' deck at tt, on a 1 us ramp with the references
  10 us behind (new OTA's schematic), toggles KICK 142 times in those 10 us and swings the outputs
  between 0 V and 1.33 V, then reaches VCM within 2 us of the references. That costs the startup
  testbench's late core its Newton iterations (20,182 for 20 us of one core). The old detector read
  the CMFB pair, whose reference side is off without VCM, and stayed quiet. The fix is to bias the
  detector's tail and KICK's source from VCM, so that the detector is off until the references
  arrive. It is not built and stands in `signoff/pending` (detector_without_references).
- **Gate on VCM, first attempt.** A skewed inverter on VCM (a W = 0.42 um, L = 8 um lvt PMOS against
  a W = 1 um NMOS) drove an NMOS that held KICK low until VCM passed about an NMOS threshold. The core
  with the late references then sat at 0 V until they arrived, started within 1 us of them and needed
  1,818 iterations instead of 20,182, and the kick testbench with VCM present gave the same figures
  as before. In the clean-clone CI of that change (df0360e, 2026-12-21) the bias's own configuration
  failed: bias_block_startup read 99.0 us at ss_cold, so the last crossing of the fast ramp's bias
  current through its 5% band came 99 us after its supply crossing, near the end of the other OTA's
  100 us ramp in that testbench, which shares its VCM source. With `signoff sim` the fast core's
  IBN current reads 6.60 uA (10% low) from 3 us until the other core's supply stops rising at
  100 us, and 7.37 uA after it, while the OTAs' KICK stays near 19 mV. The same deck run by ngspice
  outside signoff gives 0.487 us. The coupling was not found in the time left, so the change was not
  taken. The run also showed the startup testbench at 381 to 387 s a corner (7,326
  iterations at tt), against 405 to 486 s without the gate.
- **Other testbenches.** The ota testbench, whose open-loop copies sat dead at ss_cold, now runs
  them at 206 uA with KICK at 21 mV (extracted OTA, ideal 10 uA sources). At the crossings it
  finishes at ss_rc_low, ff_low_vdd and sf_cold, where it did not before, and still runs past 30
  minutes at ss_high_vdd, in its transients after the open-loop copies have started. tran at ff_hot
  gives a kick peak of 64 mV after PARK falls, against 164 mV with the old detector.
- **Kick testbench.** The forced copy first ramped down from VCM, which lies inside the hysteresis at
  ff_hot, so 11 of 20 draws started with the detector on and found no trip. The ramp now starts at
  1.2 V.
- **Start-up row.** startup_draws first read the largest distance of VG and the outputs from VCM,
  which holds the OTA's offset in reset (11 to 30 mV over two draws at ss_cold). The row reads the
  common modes, which a dead core leaves near 0 V.

## Drawn bias

layout/jordac_bias.tcl places an NMOS row (dummy, MN1, MN2, M2A, M2B, M1, M2C, M2D, MN3, MN4,
dummy), so that M1, the four M2 units and the IBP mirror share one centre, and a PMOS row (dummy,
MP1, MP2, M3, M4, MP3, MP4, dummy), with the start-up devices on the left and the resistor beside
the NMOS row.

- **Tap rings.** The generator's rings are 0.17 um wide with contacts across their whole width, so
  two abutted rings put their contacts edge to edge. The units stand 0.7 um apart, ring to ring,
  and one n-well covers the PMOS row.
- **Resistor length.** XR1 sets the current. A snake of 4 x 14.5 um extracted as l = 58.57 (1% high),
  and separate segments joined on metal would add about 390 Ohm of head each. A snake of 4 x 14.36 um
  extracts as l = 58.01 against 58.
- **M3 and M4 in halves.** The first layout split M3 and M4 into two W = 4 um halves each, drawn
  M3 M4 M4 M3, and the schematic with them. It passed DRC, LVS and the row, but IBN fell from
  9.90 uA to 8.66 uA at tt and the OTA's supply current in the loop testbench from 210 uA to
  186 uA. A W = 4 um pfet falls in another model bin than the W = 8 um output units MP1 to MP4, so
  the mirror ratio moved by 12%. The whole core's supply current in tran at tt read 199.7 uA
  against 226.1 uA, and the settling slowed from 154 ns to 177 ns. M3 and M4 are whole W = 8 um
  units again, between the output units, and IBN is 9.90 uA, as on the earlier schematic.
- Extraction adds about 200 fF of wiring, mostly on VN and VP (each about 50 fF against the 5 fF
  estimates), which slows the start-up and leaves the currents unchanged. bias_start_us on the bias
  testbench (schematic / extracted, `signoff sim ... --schematic` and `signoff run
  signoff/jordac_bias.toml`, 2026-12-20): 0.363 / 0.435 us at tt, 0.669 / 0.756 us at ss_cold,
  0.337 / 0.398 us at ff_hot.

## Drawn clock generator

layout/jordac_clkgen.tcl puts the input buffer on the axis, phase 1 to its left and phase 2 as its
mirror image, each in two tiers: the NAND gate, the driver and delay stages A to C run outward below,
and stages D and E run back inward above, so each feedback net ends near the axis. Every device is
one finger in its own tap ring.

- **Wiring on the slow nodes.** The first layout, in one tier (92 x 10.5 um), passed DRC and LVS but
  gave a gap of 7.44 ns at tt and 11.11 ns at ss_cold. The slow nodes D?B and D?D fall through long
  gates into little more than the next gate, so their 3.3 fF of wiring each nearly doubled their
  fall. Pulling the rows together (1.71 fF on those nodes) gave 9.39 ns, and folding into two tiers,
  which cut the feedback wiring from 8.1 fF to 4.6 fF, gave 9.04 ns at ss_cold.
- **Centring the gaps.** Against the 2 ns to 10 ns of the rows, 9.04 ns at ss_cold left 1 ns. The slow
  delay gates went from L = 12 um to L = 10 um in the schematic and the script, which gives 4.03 ns
  at ff_hot and 7.43 ns at ss_cold on the extracted cell.
- **DRC on the way.** Unused gate contacts failed met1 minimum area, the p-tap met the n-well
  (well gap from 0.31 to 0.36 um), and met1 and met2 notches at vias needed their tracks moved.

## Review repairs of the drift, array and model testbenches

- **Drift read the wrong CF.** The drift testbench read CF at jordac_fb's ammeter after CF had moved
  into the array, so it read the off reset gate (1.29e-07 pF), and one ac run with three drives put CF
  into the unit and bridge-share figures. Each figure now has its own ac run through the array's VG
  ammeter, and drift.py stops on a CF outside 30 to 50 units. The reset interval is 30 ms at 85 C and
  3.7 s at 37 C (ff_hot), against 2.8e-07 s published before.
- **Guard below the bridge.** A full-plate met3 guard in the empty site below the bridge added
  0.146 fF of Cp, because the capm edges of the bridge and of the LSB unit below fringe onto it. A
  1 um strip in the middle of the site adds 0.004 to 0.028 fF.
- **Narrowing the bridge's tab.** Narrowing the whole LSB tab over the empty site cut Cp by 0.048 fF
  but also the bridge's coupling to VG by 0.029 fF, +0.017 LSB at ff_hot, because Cc weighs about 30
  times more than Cp. The tab keeps its full width over its last 1.6 um.
- **Shielding the stray feed.** The guard removes 0.045 fF from VG to the bit-4 feed, which had
  masked part of the LSB section's lightness from Cp, so array_major_carry_dnl rose by about 0.03 LSB
  at every corner (0.254 LSB at ff_hot). The coupling sat 7.8 um away, at the edge of the
  extractor's 8 um coupling range, so it was not a figure to rely on, and the guard stays.
- **Double step in the model.** model_step.sp released reset with the plates at code 0, so code 1023
  was a double full-scale step. With the plates on VCM through reset the slew at tt moved from
  41.3 V/us to 42.6 V/us (model testbench, extracted array, OTA and bias).
- **VG capacitance.** c_vg now adds what VG carries to ground and to quiet nets (an ac run of the
  extracted array with every plate and output held) and the OTA's input capacitance at 1 MHz (the
  model's ac run of the extracted OTA): 0.096 pF and 0.129 pF at tt, 5.6% of the node.

