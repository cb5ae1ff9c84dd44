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
                       36 × jordac_element ─► BOTP/BOTN ─► jordac_array (bridge = 1 unit, CF = 40 units)
                                                                 │ VGP, VGN          ▲ OUTP, OUTN
 jordac_bias ─► jordac_ota (two-stage Miller, resistive-sense CMFB) ◄─ jordac_fb: 100 kOhm reset paths
                    └─► OUTP, OUTN ─► Cinj = 2 pF ─► TIA input (300 Ohm to 0.9 V ∥ 2 pF)
```

## Results

All figures below come from the clean clone's `.ci/run` on commit cd497c6 (2026-12-20), which runs
`signoff run` on the six configurations in signoff/. All six ended SIGNOFF PASS. The capacitor
array with its feedback capacitors, the OTA, the bias, the element cell and the clock generator are
drawn and simulated from their extracted netlists (capacitance only) in every testbench. The reset
paths and the top level are hand-written transistor netlists with junction areas, and the routes
between blocks are wire estimates. signoff labels the rows of the models configuration "on the
schematic" because the reset paths and the logic's cells are not drawn; the column "view" below says
what was simulated. The worst corner is given; tt is 1.8 V and 27 C, ss_cold 1.62 V and -20 C,
ff_hot 1.98 V and 85 C. The [datasheet](doc/datasheet.md) gives every row at every corner, with its
plots.

| row | limit | figure | where | view | status |
|---|---|---|---|---|---|
| supply_current (tran.idd_ua) | ≤ 470 uA | 227.6 uA | tt | extracted blocks | met |
| fs_settling (tran.settle_ns) | ≤ 400 ns | 237.6 ns | ss_cold | extracted blocks | met |
| function_levels (tran.level_error_lsb) | ≤ 1 LSB | 0.227 LSB | ff_hot | extracted blocks | met |
| function_span (tran.fs_span_v) | 1.52 V to 1.68 V | 1.590 V | tt | extracted blocks | met |
| major_carry_dnl (dnl.major_carry_dnl_lsb) | ≤ 0.5 LSB | 0.262 LSB | ff_hot | extracted blocks | met |
| mismatch_dnl (dnl.worst_dnl_lsb) | ≤ 0.8 LSB | 0.292 LSB | tt, sample 18 of 20 | extracted, kit mismatch on every device | met |
| midscale_offset (dnl.offset_mv) | \|mean\| + 3 sigma ≤ 20 mV | 14.2 mV | tt, 20 samples | extracted, kit mismatch on every device | met |
| ota_phase_margin (loop.dm_pm_deg) | ≥ 55 deg | 75.7 deg | ff_hot | extracted blocks | met |
| cmfb_phase_margin (loop.cm_pm_deg) | ≥ 55 deg | 68.8 deg | ff_hot | extracted blocks | met |
| bias_startup (startup.bias_start_us) | ≤ 10 us | 0.60 us | ss_cold, 1 us ramp | extracted blocks | met |
| model_sfdr (model.sfdr_dbc) | ≥ 60 dBc | 81.7 dBc (ideal codes 81.9 dBc) | ff_hot | model, parameters from the extracted blocks | met |
| model_sfdr_stretch (model.sfdr_dbc) | ≥ 66 dBc | 81.7 dBc | ff_hot | model | met |
| model_agreement (model.dnl_agreement_lsb) | ≤ 0.15 LSB | 0.0087 LSB | ff_hot | model against extracted | met |
| output_noise, stretch (noise.out_noise_lsb) | ≤ 0.25 LSB rms | 0.056 LSB rms, a .noise estimate | ff_hot | extracted blocks | met |
| logic_bench (logic.failures) | 0 | 0 | once | RTL in Icarus | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | once | RTL in Icarus | met |
| flow_setup_slack (flow.setup_slack_ns) | ≥ 0 ns | 17.63 ns | slow corner | routed logic, sky130hd | met |
| flow_hold_slack (flow.hold_slack_ns) | ≥ 0 ns | 0.285 ns | fast corner | routed logic, sky130hd | met |
| flow_violations (flow.violations) | 0 | 0 | once | routed logic, sky130hd | met |
| startup_draws (startup_draws.cm_error_mv), the project's own | ≤ 100 mV | 28.2 mV | ss_cold, 3 draws | extracted blocks, kit mismatch | met |
| array_major_carry_dnl (array.major_carry_dnl_lsb) | ≤ 0.5 LSB | 0.254 LSB | ff_hot | extracted array alone | met |
| ota_block_phase_margin (ota.dm_pm_deg) | ≥ 55 deg | 76.4 deg | ff_hot | extracted OTA, schematic blocks around it | met |
| bias_block_startup (bias.bias_start_us) | ≤ 10 us | 0.55 us | ss_cold, 1 us ramp | extracted bias | met |
| element_break_before_make (element.overlap_ns), the project's own | 0 ns | 0 ns | every corner | extracted element cell | met |
| element_break_min (element.break_min_ns), the project's own | ≥ 0.2 ns | 0.518 ns | ff_hot | extracted element cell | met |
| element_plate_settling (element.settle16_ns), the project's own | ≤ 20 ns | 10.84 ns | ss_cold | extracted element cell, 20 fF route | met |
| clkgen_gap_min (clkgen.gap_min_ns), the project's own | ≥ 2 ns | 4.03 ns | ff_hot | extracted clock generator | met |
| clkgen_gap_max (clkgen.gap_max_ns), the project's own | ≤ 10 ns | 7.43 ns | ss_cold | extracted clock generator | met |

"Extracted blocks" means the array with CF, the OTA, the bias, the 36 element cells and the clock
generator, each from its own extracted netlist. supply_current holds the larger of two averages,
over the codes 508 to 515 (226.7 uA) and over the whole sequence from the first code with both
full-scale steps (227.6 uA). bias_startup times both supply ramps from VDD first reaching 1.62 V
and takes the worse. The bias on the 100 us ramp is up before that point at every corner, so the row
rests on the 1 us ramp, and the slow ramp's own figures are timed from its start: 95% of the bias
current at 80.3 us (VDD 1.44 V) at tt and 87.7 us (1.42 V) at ss_cold, well before the supply stops
rising at 100 us.

Four planted faults are caught in the same run, each a patch that signoff applies to a copy: the
Miller capacitors drawn at unit size in the OTA's schematic and layout script alike, which still
pass LVS (ota_block_phase_margin 12.1 to 14.1 deg in the OTA's configuration), the four VREFP gates of the
element cell cut to W = 0.42 um and L = 4 um in its schematic and layout script alike, drawn in a
band above the cell because they no longer fit its columns (model_agreement fails at every corner,
0.77 LSB at ff_hot to 2.05 LSB at tt, because the 16-unit plate has not settled 250 ns after it switches while the array alone
does not see it), a decoder that skips the last slot of the order (logic_bench), and a met5 bus
across the LSB block in the layout (array_major_carry_dnl 0.588 LSB at ff_hot and 0.511 LSB at tt,
though 0.447 LSB at ss_cold).

The same run gives, at tt: settling of 166 ns (107 ns at ff_hot), major-carry DNL of 0.221 LSB with
no mismatch, CF of 2.25 pF a side with its wiring (array testbench), VG's whole capacitance of
4.26 pF with the OTA's input (model testbench), and an OTA unity-gain frequency of 21.1 MHz with the
array and CF as load. Most of the major-carry error is the LSB section coming out about 0.2 LSB
light, the effect of the 9.94 fF of parasitic capacitance on each LSB node (see Drawn blocks). The
model follows the transistors to 0.009 LSB at every major carry.

A step first moves the output the wrong way: the plates' jump on VG passes through CF before the
OTA answers. tran gives the peak and the area of that excursion beyond the old level, on the
differential output (extracted blocks):

| step | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale up, 0 to 1023 | 583 mV, 2312 pV s | 619 mV, 3376 pV s | 540 mV, 1800 pV s |
| full scale down, 1023 to 0 | 601 mV, 2366 pV s | 640 mV, 3454 pV s | 549 mV, 1841 pV s |
| midscale carry, 511 to 512 | 16.1 mV, 7.5 pV s | 21.7 mV, 23.3 pV s | 8.1 mV, 2.1 pV s |

The OTA's start-up detector trips on the output common mode against a tap of VCM (see Drawn
blocks). KICK peaks at 56 mV after PARK falls (64 mV at ff_hot, 49 mV at ss_cold), where a run is
void above 200 mV, against 164 mV at ff_hot with the old detector. `make kick` runs it over 20
mismatch draws at each of the three corners (design notes, Start-up detector).

VG has no DC path while running, so junction leakage with a 10% mismatch between the sides drifts
the differential output. The corrected drift testbench (`make drift`) gives a reset interval of
3.7 s at 37 C and 30 ms at 85 C at ff_hot (datasheet, Drift and reset interval), so reset belongs
in the receiver's idle time.

A coherent tone quantised to 10 bits has spurs near -82 dBc even from a perfect DAC, so the model's
SFDR (81.7 to 81.8 dBc) sits at the ideal codes' 81.9 dBc and says little about the circuit. What the
circuit adds is read from the model's own error, its output minus the ideal codes after a fit of gain
and offset: its largest bin is the second harmonic at -83.4 dBc at tt, -84.6 dBc at ss_cold and
-82.1 dBc at ff_hot. The long records of `make spectrum` (doc/spectrum.md, model, extracted array,
run before the OTA and bias were drawn) give 82.1 to 83.0 dBc against the ideal codes' 83.0 dBc,
with the same second harmonic.

Two budgets of the architecture are not met and stay in `signoff/pending` with their best figures
and the attempts recorded in doc/notes.md: the LSB node's parasitic capacitance (9.94 fF against
9 fF after five layouts), and the OTA's gain at the fs, 1.62 V, 85 C crossing (63.88 dB on the
extracted OTA against 66 dB). The rows that they protect are met. A third item stands there too:
the ota testbench still runs past 30 minutes at the ss_high_vdd crossing, in its transients, though
the new detector brought its open-loop copies out of the dead state there and at ss_cold.
A fourth item is a fault of the new detector: while the references lag the supply, VCM and the
detector's tap sit at 0 V, and the detector relaxes, swinging the outputs between 0 V and 1.33 V
until the references arrive (design notes, Start-up detector). The cores then reach VCM. A gate that
holds KICK low without VCM removed the relaxation, but its CI run failed bias_block_startup at
ss_cold with a cause not yet found, so it was not taken. A fifth is the CPU budget, below.

## Multi-tone excitation

For bioimpedance spectroscopy the DAC also plays a coherent multi-sine on the grid of a 256-sample
record at 1 MS/s (3.906 kHz a bin). Five tones sit at bins 3, 7, 12, 25 and 51 (11.7 kHz to
199.2 kHz), placed so that no second- or third-order product, aliases included, lands on a tone.
Their Schroeder phases (0, -72, 144, -72 and 0 degrees) give a crest factor of 2.64, and the sum
peaks at 0.9 full scale about midscale, 110.2 codes a tone, before it is rounded to 10-bit codes.
`python -m jordac.multitone` writes the 256 codes to benches/multitone_codes.txt, which the model
testbench, the transistor record and the tests read.

Ideal 10-bit codes of this record already leave the worst bin off the tones only 63.5 dB under the
smallest tone, so the circuit is judged on its error: the output minus the codes after a fit of
gain and offset, at the product bins, and each tone's gain and phase against the ideal zero-order
hold. The model testbench prints these figures at every corner. They are the project's own and gate
nothing yet.

| figure (model, parameters from the extracted blocks, CI run of cd497c6) | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst error product over the smallest tone, multitone_spur_dbc (bin 54) | -76.2 dBc | -77.4 dBc | -74.9 dBc |
| ideal codes' worst bin off the tones, multitone_ideal_spur_dbc | -63.5 dBc | -63.5 dBc | -63.5 dBc |
| worst tone gain error, multitone_gain_error_db | 0.0011 dB | 0.0010 dB | 0.0013 dB |
| worst tone phase error, multitone_phase_error_deg | 0.0057 deg | 0.0050 deg | 0.0065 deg |

`make multitone` plays the same 256 codes on the transistor core at tt, outside CI, with the
extracted array, OTA and bias, and compares its error with the model's at every tone and product
bin. The core's held output follows the current code alone once it has settled, so the record runs
as eight segments side by side, each from the same reset and replaying three earlier codes. The run
of commit 1726d67 (doc/multitone.md, 1,607 CPU seconds) gives -77.1 dBc at bin 54 on the transistors
as on the model, tone errors of 0.0009 dB and 0.004 degrees on both, and a largest difference
between the two errors of -103.5 dBc (bin 38), so the model carries the core's static error to well
below its own error floor.
Since that record, c_vg took in the OTA's input and VG's capacitance to quiet nets, and the bridge
gained its guard, and the model's worst product moved by about 1 dB at every corner (table above).
The transistor record has not been run again.

## Blocks

| block | file | what it contains | view in the testbenches |
|---|---|---|---|
| jordac_element | cells/jordac_element.spice, layout/jordac_element.tcl | six transmission gates and a 20-device break-before-make driver, one per element | drawn and extracted, placed 36 times |
| jordac_array | cells/jordac_array.spice, layout/jordac_array.tcl | 2 × 63 cap_mim_m3_1 units, the bridges, the LSB-node reset switches to VCM, and 2 × 40 feedback units CF | drawn and extracted |
| jordac_fb | cells/jordac_fb.spice | the two reset paths across CF (res_high_po and an lvt gate) | schematic |
| jordac_ota | cells/jordac_ota.spice, layout/jordac_ota.tcl | lvt input pair with split tail, lvt PMOS second stage, cascoded sink, CMFB, start-up detector | drawn and extracted |
| jordac_bias | cells/jordac_bias.spice, layout/jordac_bias.tcl | beta multiplier on res_high_po with its start-up, 10 uA into each OTA termination | drawn and extracted |
| jordac_clkgen | cells/jordac_clkgen.spice, layout/jordac_clkgen.tcl | cross-coupled NAND non-overlap generator with NMOS-delay feedback | drawn and extracted |
| jordac | cells/jordac.spice | top level that the testbenches include, with the PARKB and RSTAB inverters and the wire estimates of the routes between blocks (20 fF on every plate, the longest plate route) | schematic |
| jordac_logic | rtl/jordac_logic.sv | code register, thermometer decoder in the array's switching order, output register, reset sequencer | RTL |
| jordac_model | rtl/jordac_model.sv | real-number model of the core around jordac_logic, for the spectrum and the model rows | model |

Thermometer slot k of the array is the element on TH[k], BOTP[k] and BOTN[k]. The slot positions and
the switching order are in `rtl/jordac_order.svh`, written by `python -m jordac.floorplan`. Only the
decoder applies the order: after every pair of steps the switched units have the array's centroid.

Each block has one sign-off configuration in signoff/. jordac (kind models) holds every row of the
specification on the whole circuit. jordac_array, jordac_ota and jordac_bias (kind analog) each hold
one locked row on that drawn block alone, with DRC and LVS. jordac_element and jordac_clkgen (kind
analog) include their locked files, which give only the corners, because no row of the
specification can see either block alone. They hold the project's own rows on their extracted
cells: no overlap between an element's gates (element_break_before_make, moved there from jordac),
the shortest break at least 0.2 ns, the 16-unit plate settled within 20 ns with the longest plate
route's 20 fF, and the smaller and larger gap between PH1 and PH2 within 2 ns to 10 ns. The
testbenches read every drawn block only at its ports and named nets, which its layout labels on
metal.

## Drawn blocks

`make layout` runs one Magic Tcl script a block in layout/, each building its cell from the kit's
device generators with plain placement and hand-written wires, checking Magic's DRC and writing its
GDS under build/layout. `make extract` extracts the array through signoff.

### Array

layout/jordac_array.tcl builds jordac_array from the kit's
cap_mim_m3_1 and nfet_01v8 generators, places every slot at its site in `rtl/jordac_order.svh`,
mirrors the P half into the N half and labels every port on metal in the top cell.

![drawn array, P half on the left, CF above each half](doc/array_layout.png)

- Each half is a 12 × 12 grid at 8.0 × 6.6 um, the closest pitch that capm.11 allows, with a ring
  of dummy units. The 31 thermometer units fill two column pairs at the sides and the 31 LSB units
  a compact 4 × 8 block in the middle, 2 um further from their guard columns of dummies. Both blocks
  are point-symmetric about one centre, so the thermometer pairs and every LSB bit from 1 to 4 share
  its centroid.
- The bridge sits above the block behind a row of dummies and is ringed by dummies. VG reaches its
  bottom plate on met2 under the ring dummy above it.
- The LSB units join on met4 alone: each unit's tab runs on into the pad of the unit above it, and
  one link in a row gap joins the columns. The site below the bridge holds no unit but a grounded
  met3 strip 3.6 um from both capm edges, and a met4 tab, narrowed to 0.5 um until its last 1.6 um,
  crosses it to the bridge, so no met5 runs on the LSB node. Its reset switch lies under an empty
  site inside the block, so the node never leaves it.
- Thermometer top plates reach VG through met5 straps over their columns to a bus above the ring.
  The right column of each pair is drawn mirrored, so that the two bottom-plate strips face each
  other and every VG pad faces a dummy column. A grounded met4 line runs over the middle of the gap
  between the strips.
- Every bottom plate leaves on its own met2 track, down past the ring to a port. In the thermometer
  columns the lower four rows run under their own column beside a grounded met2 guard, and the upper
  four between the strips of their pair.
- CF is a block of 10 × 4 units in its own dummy ring above each half's VG bus, at the same pitch.
  Its top plates join the VG bus through met5 straps and its bottom plates join on met2 and leave at
  the top, where OUTN (P half) and OUTP (N half) are labelled. The outputs stand about 18 um from the
  LSB block.
- VSS is one net on metal: the bus runs across the axis, and CF's ring joins the array's ring on met4.
  tests/test_drawn.py traces VSS through the GDS on metal and vias alone and fails on a second net.

`make extract` extracts the array through signoff (capacitance only) and prints the LSB node, feed
and output figures. The feeds are read against the own-plate capacitance of a lone strapped unit
(2.81 fF), and Cc against a lone unit drawn as the bridge is (2.80 fF), both of which the layout
script extracts in the same flat way. The LSB node's capacitance is the whole node, wiring and the
reset transistor's drain junction. The table gives what `make extract` printed in the CI run above
(extracted layout).

| figure (per side, worse side) | budget | extracted |
|---|---|---|
| Cp of the LSB node, wiring and junction (lsb_cp_ff) | ≤ 9 fF | 9.94 fF (9.72 fF wiring, 0.22 fF junction), unmet |
| Cc from the LSB node to VG beyond the bridge's own plates (lsb_cc_ff) | ≤ 0.15 fF | 0.0003 fF |
| worst thermometer feed to VG outside its own unit (thermo_feed_ff) | ≤ 0.15 fF | 0.105 fF |
| five LSB feeds to VG, summed (lsb_feeds_ff) | ≤ 0.15 fF | 0.022 fF |
| output to the LSB node (out_lsb_ff) | ≤ 0.15 fF | 0 fF, beyond Magic's coupling range |

The unmet budget is in `signoff/pending`; the rows that it protects, major_carry_dnl and
array_major_carry_dnl, are met. The guard below the bridge took the LSB feeds from 0.067 fF to
0.022 fF and raised array_major_carry_dnl by about 0.03 LSB at every corner, because the coupling
it removed had offset part of the LSB section's lightness (design notes). The array's own configuration (signoff/jordac_array.toml, kind
analog) requires a clean DRC and an LVS match, and holds array_major_carry_dnl on the array alone:
the array testbench steps each element's plates through 500 Ohm with VG held at VCM and both outputs
held at VCM through 500 Ohm, and reads the charge into VG. It then steps OUTP up and OUTN down by 0.5 V and
reads CF from the charge (2.25 pF at tt, 2.58 pF at ss_cold, 1.94 pF at ff_hot, wiring included),
which the model takes. With drawn units on both sides of the ratio, function_span moved from
1.600 V to 1.590 V at tt against the earlier CF estimate in jordac_fb.

### OTA

layout/jordac_ota.tcl places the OTA in three transistor rows under a row of resistors and MIM
units. Each net leaves its devices on met2 into the channel between two rows, runs along it on met3,
and joins the other rows through one met4 column on the left. Every port and the inner nets that
testbenches read or set (TAILP, TAILN, KICK, STAGEP, STAGEN, LOADBIAS, CMGATE, CMREF, SENSE, VCASN
and TRIP) are labelled on met4.

![drawn OTA, resistors and MIM units on top](doc/ota_layout.png)

- The input pair is a common-centroid quad of W = 20 um halves, ABBA between two shorted dummies
  inside one guard ring. The tails, fixed loads and second-stage PMOS are interdigitated fingers, the
  sixteen sink units alternate PNNPPNNP and the cascodes are ABBA.
- The CMFB pair and its tails are drawn whole, as the schematic has them, because halves fall in
  other model bins and weakened the start-up kick at ss_cold (design notes, Drawn OTA).
- The schematic lists the halves and fingers that the layout draws, so both views simulate the same
  devices. The extracted OTA has two more transistors (the dummies).
- Every resistor is the kit's res_high_po. The two 1 MOhm sense resistors stand side by side as ten
  100 um segments each (0.9% high from the segment heads), the others are single segments.
- The Miller capacitors (19 x 19 um) and the eight sense units (5 x 5 um, PNNPPNNP) are
  cap_mim_m3_1.
- Extraction adds about 1.07 pF of wiring. It costs the differential loop about 1 degree and the
  common-mode loop 7 to 8 degrees at every corner (design notes).
- The start-up detector compares the output common mode (SENSE) with 6/11 of VCM on a PMOS pair of
  W = 10 um. The sense side's drain lifts the tap by up to about 0.4 V while it conducts, so the
  comparator snaps with hysteresis, and KICK rises to VDD from the dead state. Over 20 mismatch
  draws at each of tt, ss_cold and ff_hot it trips 122 mV to 156 mV of common mode under the running
  level at worst, keeps KICK under 40 mV while running, and releases at 0.62 V or above, where the
  core starts by itself (`make kick`, design notes, Start-up detector).

### Bias

layout/jordac_bias.tcl places an NMOS row (dummy, MN1, MN2, M2A, M2B, M1, M2C, M2D, MN3, MN4,
dummy), so that M1, the four M2 units and the IBP mirror share one centre, and a PMOS row (dummy,
MP1, MP2, M3, M4, MP3, MP4, dummy). The start-up devices sit on the left and the res_high_po_0p69
resistor, folded into a snake of four 14.36 um segments (extracted l = 58.01 against 58), beside the
NMOS row. IBN, IBP, VDD and VSS and the inner nets VN, VP and VR are labelled on met2.

### Element cell

layout/jordac_element.tcl draws the cell once, 11.0 x 34.0 um, and the top level places it 36
times. Each reference has one row, its NMOS and PMOS side by side, with the P plate's column on the
left and the N plate's column as its mirror, and the driver in two stacks between them. Every
schematic device is one finger, so the extracted cell keeps its 32 devices: the element cells are
about three quarters of the transistors in tran and dnl, and folded fingers would cost about 45 CPU
minutes. VREFP, VREFN and VCM cross the cell on met4 wide enough for the 16-unit plate's charge, so
cells abut along them, and VDD and VSS are full-width met1 rails. BOTP and BOTN leave through the top
edge on met3. The ports and the six gate nets (one_p, one_n, zero_p, zero_n, park_p, park_n) are
labelled on metal. Extraction adds 121 fF of wiring, 11 fF of it on each plate.

![drawn element cell](doc/element_layout.png)

### Clock generator

layout/jordac_clkgen.tcl puts the input buffer on the axis, phase 1 to its left and phase 2 as its
mirror image, so that the two gaps match to 14 ps on the extracted cell. Each half runs in two
tiers, the NAND gate, driver and first three delay stages outward below and the last two back
inward above, so each feedback net ends near the axis. Wiring on the slow delay nodes lengthens the
gap by about 40%, so the slow delay gates are L = 10 um, which centres the extracted gaps at 4.0 ns
to 7.4 ns.

![drawn clock generator](doc/clkgen_layout.png)

### Sign-off of the drawn blocks

Each drawn block has its own configuration of kind analog, which requires a clean DRC (the kit's
KLayout deck and Magic's full rules) and an LVS match, and holds one locked row on the extracted block
alone. jordac.toml gives each drawn block its layout key, so every testbench of the whole circuit and
the model testbench simulate it extracted.

| block | configuration | row | its testbench | area |
|---|---|---|---|---|
| jordac_array | signoff/jordac_array.toml | array_major_carry_dnl | array, the extracted array alone | 27,999 um2 |
| jordac_ota | signoff/jordac_ota.toml | ota_block_phase_margin | loop, with only the OTA extracted | 44,428 um2 |
| jordac_bias | signoff/jordac_bias.toml | bias_block_startup | bias, two extracted biases on 1 us and 100 us ramps | 1,653 um2 |
| jordac_element | signoff/jordac_element.toml | element_break_before_make, element_break_min, element_plate_settling (the project's own) | element, on the extracted cell | 383 um2 |
| jordac_clkgen | signoff/jordac_clkgen.toml | clkgen_gap_min, clkgen_gap_max (the project's own) | clkgen, on the extracted cell | 626 um2 |

tests/test_drawn.py and the tests of the OTA, bias, element cell and clock generator trace VSS
through each GDS on metal and vias alone and fail on a second net or a substrate tap that metal does
not reach, and check that every port is labelled. The element's test also checks the six gate
labels and the 11 um width, and the clock generator's that its two halves mirror device by device.

## Set-up

The project needs the machine's tools: ngspice 45 with d_cosim and the Icarus link, Icarus Verilog
13 (the model's parameter reader does not compile under Icarus 12),
Magic with the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (with
OpenROAD and Yosys), GNU make and `signoff`. `signoff` is the project's
sign-off tool. It runs the testbenches at the corners of the specification, extracts the drawn
blocks, checks their DRC and LVS, holds each figure to its limit and prints a verdict as its last
line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`. Python 3.11 with the packages in `requirements.txt` (KLayout's Python module
among them, to trace the drawn layout in the tests) runs the measurements and the tests.

```
make tran       # whole circuit at tt; CORNER=ss VDD=1.62 TEMP=-20 selects another corner
make test       # measurement, floorplan and drawn-layout tests
make layout     # every drawn block, build/layout/*.gds
make kick       # the start-up detector over 20 mismatch draws at tt, ss_cold and ff_hot
make extract    # the array's extracted netlist and parasitic figures
make model      # the model testbench at one corner (CORNER=ss or ff for the others)
make logic      # the logic testbench and reset test
make flow       # jordac_logic through the stock OpenROAD flow, timed at slow and fast
make spectrum   # long model records at every corner, into doc/spectrum.md
make multitone  # the multi-tone record on the model and the transistor core at tt, into doc/multitone.md
make datasheet  # doc/datasheet.md and its plots from the last signoff run
```

Other targets: `make dnl loop startup noise ota element clkgen array drift`, `make signoff` and
`make crossings`. tran and dnl simulate the drawn blocks extracted, and `EXTRACTED=0` holds them to their
schematics; `make dnl CORNER=ff EXTRACTED=1` is the specification's run. `make datasheet` reads
build/signoff, so it follows a `make signoff` or a `.ci/run`, and runs `make drift` first.
`.ci/run` installs the Python
packages in `build/venv`, builds the logic for d_cosim and the layouts, runs `make test` and `make
extract`, then `signoff run` on each of the six configurations in `signoff/`, and prints the CPU
time of every testbench run.

## Testbenches

| bench | what it runs | figures |
|---|---|---|
| tran | whole circuit, logic in d_cosim, a clock-buffer input on each phase: reset, full-scale step up and down held two periods each, codes 508 to 515; void if the OTA's start-up kick rises above 0.2 V after PARK falls | settle_ns, level_error_lsb, fs_span_v, idd_ua (the larger of idd_codes_ua and idd_full_ua), hold_error_lsb, kick_mv, and the peak (mV) and area (pV s) of the wrong-way glitch of both full-scale steps and the 511 to 512 carry |
| dnl | core without logic: 500 ns baseline after PARK falls, then each element switched on, 250 ns a step; the same kick check in every sample | major_carry_dnl_lsb, worst_dnl_lsb, worst_inl_lsb, offset_mv, step_residual_lsb, kick_mv |
| loop | OTA, array and feedback paths, element cells at code 512, running and then in reset with PARK and RSTA high, double injection; the OTA and bias on their own supplies; void unless VG sits at VCM, the tail nets sit above 100 mV and the OTA draws 80% of its design share | dm_pm_deg, cm_pm_deg, ugf_mhz, dc_gain_db, step_overshoot_pct |
| startup | three whole cores in reset: on 1 us and 100 us ramps, and on a 1 us ramp with the references 10 us behind; the bias read at the IBN and IBP nets through a replica of one termination behind a unity VCVS | bias_start_us, slow_start_us, half_slow_us, core_error_mv |
| startup_draws | one whole core in reset on the 100 us ramp, three mismatch draws at ss_cold | cm_error_mv (the output and VG common modes against VCM), alive_us |
| array | the extracted array alone, each element stepped through 500 Ohm, charge into VG held at VCM, then OUTP stepped up and OUTN down by 0.5 V | major_carry_dnl_lsb, lsb_section_lsb, thermo_spread_lsb, cfp_ff, cfn_ff |
| noise | .noise of the running core, 100 Hz to 500 kHz (an estimate), and the noise of jordac_fb's reset resistor as a check that poly resistors make noise | out_noise_lsb |
| model | command: the array alone for the charge weights and CF, the OTA's transfer from a slow sweep, its unity-gain frequency, input capacitance and slew with the array and CF as load, VG's whole capacitance from an ac run of the array; then the model in Icarus (a code ramp, 8,192 samples of a 409-cycle tone and the 256-code multi-tone record) and one transistor dnl record | sfdr_dbc, ideal_sfdr_dbc, error_spur_dbc, sndr_db, dnl_agreement_lsb, model_major_carry_dnl_lsb, multitone_spur_dbc, multitone_ideal_spur_dbc, multitone_gain_error_db, multitone_phase_error_deg, ugf_mhz, slew_v_per_us, gain_mid_db, gain_edge_db, cf_pf, c_vg_pf, ota_cin_pf |
| ota (jordac_ota) | the loop testbench, with only the OTA listed in its configuration, so the OTA is extracted and the blocks around it are schematics | dm_pm_deg |
| bias (jordac_bias) | two extracted biases, each feeding an OTA held in reset, on 1 us and 100 us ramps, read as in startup | bias_start_us |
| element (jordac_element) | the extracted cell: a one-unit and a sixteen-unit element through eight switching events, PARK rising as D falls among them, each 16-unit plate loaded with the longest route's 20 fF | overlap_ns, break_min_ns, settle16_ns |
| clkgen (jordac_clkgen) | the clock generator at 1 MHz into two logic buffers | gap_min_ns, gap_max_ns |
| multitone | command, outside CI: the model's parameters and the multi-tone record on the model, then the same 256 codes on the transistor core in eight segments run side by side | the model's and the transistors' multi-tone figures, their error bin by bin |
| logic | command: self-checking Icarus testbench of jordac_logic against its reference model, and the reset test | failures, unknown_outputs |
| flow | command: jordac_logic through the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a 5% derate, then OpenSTA one corner at a time | setup_slack_ns, hold_slack_ns, violations |
| ota, kick, drift | block testbenches, not run by `signoff run` | gain, GBW, slew, start-up; the start-up detector from the dead state, running, and its trip and release in volts of common mode (`make kick`); leakage into VG |

The real-number model is rtl/jordac_model.sv. It instantiates jordac_logic, so the registers and
the switching order are the chip's, and computes each held output from the element charges over CF,
the OTA's static transfer (vod + (C_VG/CF) vid(vod) equals the charge over CF), one time constant
and a slew limit, with parameters read from a file that the model testbench writes at its corner.
The SFDR measurement (python/jordac/spectrum.py) takes a coherent record and refuses one that is
not, and the error spectrum fits gain and offset to the ideal codes before it takes the difference.

Every testbench prints `run_s`, the CPU time of its one-thread run, and `.ci/run` prints them all
and their total. tran, dnl and startup solve with KLU; see the design notes for the side-by-side
runs. ngspice reports its elapsed time, which exceeds the CPU time on a loaded machine; the model
testbench reports the CPU time of its children. In the run above the testbenches took 168.5
minutes by that count: tran 3 runs of 684 to 755 s, dnl 23 runs of 150 to 172 s, startup 3 of 405
to 486 s, model 3 of 174 to 205 s, flow 176 s, noise 3 of 20 to 186 s, loop 3 of 59 to 162 s,
startup_draws 3 of about 53 s, the OTA's configuration 3 of 54 to 157 s, element 3 of 44 to 48 s,
clkgen 3 of 11 to 14 s, the bias's 3 of about 8 s, the array 3 of about 2 s, logic 2 s, and the four
faults' reruns 14.8 minutes. The whole `.ci/run` took about 35 minutes on 8 cores and 173.6 CPU
minutes (user and system time of the script and its children). That is over the budget of 160 CPU
minutes with the element cell and clock generator drawn, and stands in `signoff/pending`
(ci_cpu_budget). The element cells and clock generator drawn cost little (tran and dnl took within
4% of their earlier times). Most of the rise from the 145.4 minutes of the run before them (d5a272c,
on a machine in the same state) is the new start-up detector: its snapping comparator costs the
startup testbench about 45% more Newton iterations, and the operating points of loop, noise and the
OTA's configuration need source stepping at tt and ff_hot (design notes, Start-up detector).  Between two
clean-clone runs, the detector's tap as a nodeset in loop and noise took noise, loop and the OTA's
configuration from 28.9 to 19.9 minutes, and a 100 ns step cap took startup_draws from 4.7 to 2.7. A
last clean-clone run on 254726b, whose circuits and testbenches are those of cd497c6, gave the same
six SIGNOFF PASS verdicts with 170.1 CPU minutes of testbench run_s and 164.7 for the script.

Crossed corners, outside CI, are in `doc/crossings.md` (`make crossings`). The ota and loop
testbenches ran there once more with the drawn OTA and bias: the loop margins hold at all eight
crossings (69.8 deg common mode at worst), and the ota testbench fails at fs_hot on gain. With the
new start-up detector it now finishes at ss_rc_low, ff_low_vdd and sf_cold, and still runs past 30
minutes at ss_high_vdd (design notes, Start-up detector).

Design failures met on the way are in `doc/notes.md`, and the design review table is in
`doc/design_review.rst`.
