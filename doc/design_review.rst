Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row gives the
failing case they showed, its severity, the fix that was taken and the run that covers it. Rows S1
and S2 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reference gates that opened in PH1 left the plates floating, and their channel charge moved the
       held output by 3 to 7 LSB at full scale and every major carry by 0.15 to 0.35 LSB.
     - serious
     - Plates are driven at all times. The output register switches the elements on PH2 and each
       element has its own break-before-make.
     - ``tran`` prints ``hold_error_lsb`` over codes 508 to 515, and ``level_error_lsb`` uses the
       end-of-PH1 levels. ``element`` prints the break and the overlap of the gates.
   * - 2
     - Capacitance from the LSB node to VG adds to the bridge, at -0.66 LSB/fF at ff, and a reset
       switch from the LSB node to VG added the same coupling.
     - serious
     - Separate budgets for Cp, Cc and each thermometer feed. The LSB reset switch goes to VCM.
       Grounded metal between LSB-node and VG metal.
     - ``dnl`` at every corner on the extracted array, the array's own row
       (``array_major_carry_dnl``), and the parasitic figures that ``make extract`` prints (rows 13
       and 14 below).
   * - 3
     - The first plan's CI needed 240 to 263 CPU minutes, over the limit on two cores.
     - serious
     - A job table of at most 180 CPU minutes, faults on short benches only.
     - Each bench prints ``run_s``, the time of its one-thread ngspice run; the README records the
       whole CI time.
   * - 4
     - The first dnl step after PARK falls is a half-scale kick, and 150 ns steps left the LSB
       section light.
     - serious
     - A 500 ns settled baseline after PARK falls, then 250 ns steps.
     - ``dnl`` at ss_cold, which prints ``step_residual_lsb``.
   * - 5
     - With RSTA low, VG is set only by GMIN, which starves the tail, so loop and noise measure a
       dead amplifier.
     - serious
     - A bench path from VG to VCM, and a bench that fails unless VG is within 10 mV of VCM and the
       tail carries 80% of its design current. The path is 1 GOhm, because through 1 TOhm junction
       leakage at ff_hot pulled VG 0.45 V low.
     - ``loop`` and ``noise`` at every corner, with the extracted OTA and bias since both were
       drawn, and ``ota`` (``ota_block_phase_margin``) on the extracted OTA.
   * - 6
     - A strong reset switch across CF left about 30 degrees of margin in reset.
     - moderate
     - A reset path of about 100 kOhm (res_high_po and a minimum gate). RSTA is released on the
       fourth PH1 edge after rst_n rises, three to four periods.
     - ``loop`` runs the reset configuration and reports the worse margin, at every corner in
       ``signoff/jordac.toml`` and ``signoff/jordac_ota.toml`` (extracted OTA); the reset
       configuration is the worse at every corner.
   * - 7
     - A CMFB path transconductance equal to gm1 gave 15 to 24 degrees of CM margin.
     - moderate
     - CMFB path transconductance at most 0.4 gm1, its poles above 100 MHz.
     - ``loop`` prints ``cm_pm_deg`` at every corner, on the extracted OTA since it was drawn
       (about 8 degrees below the schematic, see the design notes).
   * - 8
     - Timed from the ramp start, a 100 us supply ramp fails start-up at every corner.
     - moderate
     - Both ramps are timed from VDD first reaching 1.62 V, and the slow ramp must pass 50% while
       VDD is still rising.
     - ``startup`` at every corner, both ramps, and ``bias`` (``bias_block_startup``) on the
       extracted bias in ``signoff/jordac_bias.toml``.
   * - 9
     - Leakage mismatch between the two VG nodes drifts the output by about 55 mV/s at 85 C.
     - moderate
     - The reset interval comes from a stated leakage analysis, and reset goes in the receiver's
       idle time. The drift testbench measures 0.47 pA per VG at 85 C, almost all from the reset
       gate's n+ drain, and the kit's p+ junctions leak too little to balance it.
     - ``drift`` at tt and ff_hot, 37 C and 85 C (``make drift``); the datasheet's section on drift
       sets the interval from a 10% mismatch.
   * - 10
     - A logic model with rst_n low from t = 0 never sees an edge, so PARK and RSTA start low or
       unknown.
     - minor
     - PARK and RSTA follow rst_n combinationally, and bridge outputs default to a rail. The
       d_cosim wrapper returns them inverted, so the low default of a bridge reads as reset.
     - ``tran`` fails unless RSTA is high at t = 0.
   * - 11
     - A clock stopped high walked VG through gate leakage on floating plates.
     - minor
     - Removed by row 1.
     - ``tran`` at ff_hot.
   * - 12
     - The mismatch note used the pair figure for a unit and expected too small a carry error.
     - minor
     - Note corrected.
     - ``dnl`` over 20 mismatch samples.
   * - S1
     - A power-up in reset with the outputs and VG near 0 V leaves the input pair off, the second
       stage off and the outputs held at 0 V, and no bench started there.
     - serious
     - A start-up path in the OTA pulls the first-stage outputs low while the output common mode is
       far below VCM, and is off in normal operation.
     - ``startup`` powers a whole core in reset on each ramp and fails unless VG and both outputs
       end within 50 mV of VCM. ``ota`` does the same for the amplifier and its feedback alone.
   * - S2
     - If the layout placed slots by the order file and the decoder switched by it too, the
       switched sequence would be the order applied twice and lose its symmetry.
     - serious
     - TH[k], BOTP[k] and BOTN[k] name physical slot k. Only the decoder applies the order, and the
       measurements sum the weights in that order.
     - ``tests/test_floorplan.py`` checks the centroid after every pair and that the order applied
       twice fails; ``tests/test_measure.py`` places a heavy slot's carry where the decoder
       switches it.
       ``tests/test_drawn.py`` repeats the centroid check on the plates traced through the drawn
       layout.

Review of the layout, model and budget plan
-------------------------------------------

After the first circuit landed, the changed Layout and Model sections, the CPU budget and the next
work were read again by a reviewer with no part in them. The rows keep that review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With the bridge at the centre of a compact LSB block, four LSB bottom plates face its VG plate
       (about 1 fF), which skips the bridge's division by 32 and moves every carry by -0.73 LSB at
       ff_hot.
     - serious
     - The bridge sits above the block behind a row of dummies, ringed by dummies, and VG reaches its
       bottom plate on met2 under the guard dummy above it. The five LSB feeds to VG have a summed
       budget of 0.15 fF; the extracted array reads 0 fF to the printed digits.
     - ``make extract`` prints ``lsb_feeds_ff`` and ``lsb_cc_ff`` (``tests/test_extraction.py``
       checks the measurement); ``array_major_carry_dnl`` and ``major_carry_dnl`` at every corner on
       the extracted array.
   * - 14
     - The generator's met4 pad over the plate puts about 2 fF between the plates of every unit, and
       in the bridge this would read as 14 times the Cc budget.
     - moderate
     - Cc and the thermometer feeds are read against the own-plate figure of a lone drawn unit, which
       ``make layout`` extracts flattened, as sign-off extracts the array. The bridge is drawn
       exactly like the units.
     - ``tests/test_extraction.py`` holds the own-plate capacitance in every unit of its known
       netlists.
   * - 15
     - Element cells in both loop copies would make the loop testbench cost about 11.5 CPU minutes
       a corner, and the loop fault reruns it at every corner.
     - serious
     - One core is measured running and then in reset, driven through the element cells; only the
       running configuration gets the transient, at a 5 ns step limit, and nodesets let every
       operating point converge without gmin stepping.
     - ``loop`` prints ``run_s`` (61 to 68 s a corner with the extracted OTA and bias in the
       clean-clone CI run of d5a272c); the CI total is in the README.
   * - 16
     - The example model faults (a halved slew rate, a change to the array's schematic) move no
       model figure.
     - moderate
     - The model fault cuts both halves of the element cell's VREFP gates, so the 16-unit plate has
       not settled 250 ns after it switches. The array alone does not see it.
     - Fault ``element_vrefp_gate_weak`` fails ``model_agreement`` in ``signoff run
       signoff/jordac.toml``; the model testbench read 1.24 LSB at ff_hot under it against 0.011
       LSB clean.
   * - 17
     - Each drawn unit gains about 2.8 fF while CF stays schematic, so the span rises about 4%,
       towards the 1.68 V limit at tt.
     - minor
     - CF is drawn in the array cell from the same unit (row 28), so the own-plate capacitance is on
       both sides of the ratio. Until then jordac_fb carried a 112 fF estimate across each CF.
     - ``function_span`` at tt on the extracted array with CF.

Review of the signed-off design
-------------------------------

Once the specification was signed off, the design was read again against its netlists, testbenches,
layout and documents (rows 18 to 26), and a reviewer with no part in the changes read the plan to
draw more blocks (rows 27 to 31). Figures named CI come from the clean-clone ``.ci/run`` that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The Makefile defined LAYOUT after the rules that use it, so make expanded it empty: ``make
       test`` as the first command of a fresh clone failed 8 tests, and tran or dnl simulated a stale
       GDS after a layout edit.
     - moderate
     - LAYOUT and the Magic command are defined before the first rule.
     - ``make test`` as the first command of a fresh clone (251 passed).
   * - 19
     - The N half's VSS bus stopped 2.7 um short of the axis, so its dummies, shields and guards
       reached VSS through one tap and the substrate, which Magic merges.
     - moderate
     - The bus runs to the axis, and CF's dummy ring joins the array's ring on met4.
     - ``tests/test_drawn.py`` traces VSS through the GDS on metal and vias alone and fails on more
       than one net; it found two nets before the fix.
   * - 20
     - lsb_cp_ff summed wiring only and left out the reset transistor's drain junction.
     - minor
     - ``make extract`` prints the whole node (wiring and junction) and judges the budget on it. A
       fifth layout (a met4 tab across an emptied guard site in place of the met5 strap, guard columns
       2 um off) gives 9.96 fF against 9 fF; the budget stays in ``signoff/pending``.
     - ``make extract`` and ``tests/test_extraction.py``; ``array_major_carry_dnl`` and
       ``major_carry_dnl`` at every corner.
   * - 21
     - The OTA's start-up kick was unguarded, and its trip point rested on devices of unequal length.
     - moderate
     - tran and dnl void a run in which KICK rises above 0.2 V after PARK falls. The kick's source has
       its diode's length and the sink is wider, which moves the trip from 0.60 to 0.64 to 0.83 of the
       CMFB tail against 0.51 running (kick testbench, schematic).
     - ``tran`` at every corner and ``dnl`` at every corner and in its 20 mismatch samples, with the
       extracted OTA since it was drawn (146, 115 and 164 mV in tran at tt, ss_cold and ff_hot in the
       clean-clone CI run of d5a272c, against the 200 mV at which a run is void).
   * - 22
     - Start-up never ran the chip's order of supplies, references after VDD.
     - moderate
     - startup powers a third core with the references rising 10 us after VDD, through the same
       source impedance, and fails unless its VG and outputs end within 50 mV of VCM.
     - ``startup`` at every corner, with the extracted OTA and bias since both were drawn.
   * - 23
     - The loop's reset configuration raised RSTA with the plates on the references.
     - minor
     - PARK rises with RSTA, and the run fails unless the plates sit within 10 mV of VCM.
     - ``loop`` at every corner (``ota_phase_margin``, ``cmfb_phase_margin``, ``ota_block_phase_margin``).
   * - 24
     - The model's SFDR was the quantisation limit of the ideal codes, and neither DC nor the model's
       settling reached a test.
     - moderate
     - The model testbench prints ``ideal_sfdr_dbc`` beside ``sfdr_dbc`` and the largest bin of its own
       error after a gain and offset fit (``error_spur_dbc``). A tone with a DC offset larger than its
       harmonic tests the DC bin, and an Icarus testbench reads the model mid-step against slew and one
       time constant. A missing reference voltage fails the model testbench.
     - ``model`` at every corner, ``tests/test_spectrum.py`` and ``tests/test_model_bench.py`` (each new
       test fails with the line it guards removed).
   * - 25
     - Break-before-make was checked only outside CI.
     - minor
     - ``element_break_before_make``, a row of the project's own configuration, holds the time that two
       gates of a plate are on together to zero, and a break that is not found voids the run.
     - ``element`` at every corner in ``signoff run signoff/jordac_element.toml``, the element
       cell's own configuration, where the row moved when its locked file was copied; it stays
       pending there until the cell is drawn.
   * - 26
     - supply_current averaged the one-LSB codes only, and PH1 and PH2 carried wire estimates only.
     - minor
     - tran prints the average over the codes and over the whole sequence with both full-scale steps,
       and holds the row to the larger. Each phase drives a sky130_fd_sc_hd__clkbuf_1 input.
     - ``tran`` at tt (``supply_current``).
   * - 27
     - startup, loop and noise read device currents inside the OTA and bias, which extraction
       renumbers, so the rows would fail once those blocks are drawn.
     - serious
     - startup and the bias testbench read IBN and IBP at the top level's nets through a replica of
       one termination behind a unity VCVS. loop reads the OTA's supply at its own source and its
       TAILP and TAILN nets, which the OTA's layout must label. noise checks resistor noise on
       jordac_fb's reset resistor. Old and new figures side by side are in the design notes.
     - ``startup``, ``loop`` and ``noise`` at every corner, with the extracted OTA and bias since both
       were drawn. Their layouts label TAILP, TAILN, KICK and the nodeset nets of the OTA, and VN, VP
       and VR of the bias. ``kick`` probes device currents and runs with ``--schematic``.
   * - 28
     - With CF in the array, model_step's copy of jordac_fb would read no charge and both model rows
       would fail.
     - moderate
     - The array testbench steps both held outputs by 0.5 V after the element steps and reads CF,
       wiring included, and the model testbench takes CF from there.
     - ``array`` and ``model`` at every corner (``cfp_ff``, ``cfn_ff``, ``cf_pf``).
   * - 29
     - A multi-tone figure on a longer grid would show quantisation, and on a coherent 256-sample
       grid the ideal codes leave the worst non-tone bin 59 to 65 dB under the smallest tone.
     - moderate
     - Five tones on the 256-sample grid (bins 3, 7, 12, 25 and 51) with no second- or third-order
       product on a tone. The model testbench prints ``multitone_ideal_spur_dbc`` beside
       ``multitone_spur_dbc``, which is read on the error after a gain and offset fit, and the
       transistor record is compared with the model on that error, bin by bin.
     - ``model`` at every corner, ``make multitone`` (``doc/multitone.md``) and
       ``tests/test_multitone.py``.
   * - 30
     - Drawing a block would drop the route estimates that it carried for its neighbours.
     - minor
     - The bias, VG and output route estimates moved into cells/jordac.spice, and the benches that
       assemble blocks themselves (loop, noise, ota, model) carry the same loads. The OTA and bias
       lost only their own wiring estimates when they were drawn.
     - ``tran``, ``dnl``, ``loop`` and ``noise`` at every corner.
   * - 31
     - Without a fit, the span and finite-gain error of the model would stand as a -58 dBc line at the
       carrier of its error spectrum.
     - minor
     - A least-squares fit of gain and offset to the codes before the error spectrum.
     - ``model`` at every corner and ``tests/test_spectrum.py``.
   * - R6
     - The 100 us ramp never scored in bias_startup, because its bias is up before VDD reaches
       1.62 V.
     - minor
     - startup prints the slow ramp's own figures from the start of the ramp, with the supply reached
       then, and bias_startup stays timed from 1.62 V on the worse ramp, which is the 1 us ramp.
     - ``startup`` at every corner (``slow_start_us``, ``half_slow_us``).
   * - R7
     - The documents said that RSTA is released three periods after rst_n rises, and the model's c_vg
       comment claimed all capacitance on VG.
     - minor
     - Corrected: the fourth PH1 edge, three to four periods, and CF with the array's charge
       capacitance.
     - ``benches/logic_tb.sv`` checks the release sequence cycle by cycle.

Review of the repairs and of the element and clock generator plan
------------------------------------------------------------------

After the repairs and CF landed, the design was read again against its netlists, testbenches,
layout, waveforms and datasheet (rows 32 to 38), and a reviewer read the plan to draw the element
cell and the clock generator by hand calculation (rows 39 to 43).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The drift testbench read CF through jordac_fb's VG ammeter after CF had moved into the array,
       so the datasheet gave CF as 1.29e-07 pF and a reset interval of 2.8e-07 s at 37 C, and CF
       leaked into the unit and bridge-share figures.
     - serious
     - CF, the unit and the bridge share each have their own ac run through the array's VG ammeter,
       and drift.py stops on a CF outside 30 to 50 units. The datasheet gives 3.7 s at 37 C and 30 ms
       at 85 C (ff_hot).
     - ``make drift``; ``tests/test_drift.py`` on a record with CF in the array and on the garbled one.
   * - 33
     - Over 20 draws at ff_hot the kick's trip came within 0.068 of the CMFB tail's running share,
       with KICK at 121 mV while running.
     - serious
     - A new detector compares the output common mode with a tap of VCM on a PMOS pair whose sense
       side lifts the tap, so it snaps with hysteresis. Over 20 draws at each of tt, ss_cold and
       ff_hot KICK stays under 40 mV while running (0.26 V under its trip at worst), the trip lies at
       least 122 mV of common mode under the running level, and KICK reaches VDD from the dead state
       (design notes, Start-up detector). In tran KICK peaks at 64 mV after PARK falls at ff_hot,
       against 164 mV before.
     - ``make kick`` (three corners, 20 draws each, recorded in the design notes); tran and dnl void
       a run where KICK rises above 0.2 V after PARK falls.
   * - 34
     - A full-scale step first drives the output about 0.65 V differential the wrong way, and no
       figure said so.
     - moderate
     - tran prints the peak and the area of the excursion against the step for both full-scale steps
       and the midscale carry; the datasheet gives them with their cause.
     - ``tran`` at every corner (glitch_up, glitch_down and glitch_carry, mV and pV s);
       ``tests/test_measure.py``.
   * - 35
     - model_step.sp released reset with the plates at code 0, so code 1023 was a double full-scale
       step and the model's slew came out about 4% low.
     - moderate
     - The plates sit on VCM through reset and move to code 0 before the step. The slew at tt moved
       from 41.3 V/us to 42.6 V/us.
     - ``model`` at every corner.
   * - 36
     - The bridge lost its strap and the guard below it, while Cc was still read against a strapped
       unit's own-plate figure.
     - moderate
     - Cc is read against a lone unit drawn as the bridge is (2.801 fF), and a grounded met3 strip
       guards the site below the bridge: Cc 0.0003 fF, Cp 9.935 fF, LSB feeds 0.022 fF.
     - ``make extract`` and ``tests/test_extraction.py``.
   * - 37
     - The array testbench stepped both held outputs together when it read CF.
     - minor
     - OUTP steps up and OUTN down. CF is unchanged (0 fF of own-side coupling in this layout).
     - ``array`` at every corner; ``tests/test_array_post.py`` fails a record with both outputs
       stepping together.
   * - 38
     - c_vg left out the OTA's input capacitance and VG's capacitance to ground, so tau and the
       finite-gain term were about 5% short.
     - minor
     - An ac run of the extracted array gives VG's whole capacitance with the plates and outputs
       held, and the model's ac run of the extracted OTA its input capacitance at 1 MHz: 4.26 pF at
       tt against 4.03 pF.
     - ``model`` at every corner (c_vg_pf, c_vg_quiet_pf, ota_cin_pf); ``tests/test_model_bench.py``.
   * - 39
     - No row of the specification can see the element cell alone: a plate settles in a few ns of a
       250 ns step whatever its wiring.
     - serious
     - The element's configuration holds the project's own rows on its own testbench at every corner,
       on the extracted cell.
     - ``signoff run signoff/jordac_element.toml``.
   * - 40
     - Resizing the old kick could not reach its margin at both ends: lifting the worst ff_hot draw
       would push ss_cold past a share of 1.0.
     - serious
     - The detector senses the output common mode against a resistor ratio with a matched pair, so
       its trip spreads over 0.57 V to 0.65 V of common mode across corners and 20 draws each.
     - ``make kick``; startup_draws, three draws at ss_cold on the 100 us ramp, in jordac.
   * - 41
     - Fingers would add about 56 CPU minutes to CI.
     - serious
     - One finger a schematic device; the extracted cell keeps its 32 devices.
     - Each testbench's printed run_s and the CI total in the README.
   * - 42
     - The model's circuit fault would vanish once the element is simulated extracted, and its gates
       would not fit the cell.
     - moderate
     - The fault is a slip in the element's script and schematic alike, sized to fit the cell.
     - The fault element_vrefp_gate_weak on model_agreement at every corner.
   * - 43
     - Equal plate routes are impossible: one route of an off-axis cell is about 150 um longer.
     - minor
     - Same metal, not the same length. Every plate in cells/jordac.spice carries the longest
       route's estimate, 20 fF, and the element testbench loads its 16-unit plate with it.
     - ``element`` at every corner (settle16_ns); the assembled core's extraction, when it is drawn.

Repairs of the first cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop testbench tied the 72 bottom plates to VCM through 300 Ohm, so resistors stood in
       for the element cells.
     - moderate
     - The plates are driven through jordac_element cells at code 512 with PARK low, running and in
       reset, with double injection. The margins moved by 0.03 degrees or less.
     - ``loop`` at every corner; the loop fault (a Miller capacitor drawn at unit size) fails
       ``ota_phase_margin`` at every corner.
   * - R2
     - The noise testbench said that the bias currents were noiseless bench sources while it used
       jordac_bias.
     - minor
     - The comment now says that the OTA runs from jordac_bias, so the bias noise is in the estimate.
     - ``noise`` at every corner.
   * - R3
     - offset_mv was the mean of the two end levels, not the midscale output.
     - moderate
     - offset_mv is the level midway between codes 511 and 512, from the measured weights.
     - ``tests/test_measure.py`` (ideal weights and one heavy element in each position around
       midscale, with known offsets); ``midscale_offset`` over 20 samples.
   * - R4
     - bias_startup was timed on a separate bias copy loaded by stand-in mirrors.
     - moderate
     - IBN and IBP are read in the OTA terminations of each core's own jordac_bias, and must settle
       to 95% of their final values.
     - ``startup`` at every corner, both ramps, and ``bias`` (``bias_block_startup``) on the
       extracted bias in ``signoff/jordac_bias.toml``.
   * - R5
     - A clean clone's CI took 155 CPU minutes on a quiet machine and 242 on a loaded one.
     - serious
     - tran and dnl solve with KLU and a 10 ns step limit: 3.4 and 4.6 times faster in side-by-side
       runs at tt, every figure within 0.006 of its margin of the earlier decks.
     - Each testbench prints ``run_s`` and ``.ci/run`` prints the total; the README records it.

Crossed corners
---------------

Each block's testbench ran once at eight crossings of process, supply, temperature and passives
(``doc/crossings.md``). One block missed its own budget; no row of the specification failed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At fs, 1.62 V and 85 C the OTA gives 64.4 dB against its 66 dB budget, and 6 dB less at
       VCM ± 0.4 V, because its CMFB loads and second-stage PMOS run short of headroom.
     - moderate
     - None taken. Longer CMFB loads with retrimmed fixed loads reach 67.6 dB but lose 6.1 dB at
       VCM ± 0.4 V and move the output common mode, and a wider second stage or a lower cascode bias
       costs gain (four attempts in the design notes). The loop margins hold there (79.8 and 79.4 degrees),
       and the model with ff_hot's parameters, where the OTA gives 64.0 dB at VCM ± 0.4 V, reads an
       SFDR of 81.7 dBc.
     - ``make crossings`` (ota and loop at fs_hot); listed in ``signoff/pending``. With the drawn OTA
       the ota testbench gives 63.88 dB there and the loop margins 78.9 and 72.4 degrees.
   * - C2
     - bias_startup read its PMOS current with the wrong sign in the OTA terminations, so the
       half-current crossing was never found and the row gave no value, at the crossings and at the
       locked corners alike.
     - serious
     - The PMOS currents are summed as ngspice reports them.
     - ``startup`` at every corner and at the eight crossings (0.23 to 0.46 us).

