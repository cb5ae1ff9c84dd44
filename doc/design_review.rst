Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row gives the
failing case they showed, its severity, the fix that was taken and the run that covers it. Rows 13
and 14 come from a second reading of the plan. A run named here that is not built yet is listed in
``signoff/pending``.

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
     - ``dnl`` at every corner, with an estimated Cp of 5 fF in the schematic. The extracted array
       and its own row wait for the layout.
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
     - ``loop`` and ``noise`` at every corner.
   * - 6
     - A strong reset switch across CF left about 30 degrees of margin in reset.
     - moderate
     - A reset path of about 100 kOhm (res_high_po and a minimum gate), RSTA held three cycles.
     - ``loop`` runs the reset configuration and reports the worse margin.
   * - 7
     - A CMFB path transconductance equal to gm1 gave 15 to 24 degrees of CM margin.
     - moderate
     - CMFB path transconductance at most 0.4 gm1, its poles above 100 MHz.
     - ``loop`` prints ``cm_pm_deg`` at every corner.
   * - 8
     - Timed from the ramp start, a 100 us supply ramp fails start-up at every corner.
     - moderate
     - Both ramps are timed from VDD first reaching 1.62 V, and the slow ramp must pass 50% while
       VDD is still rising.
     - ``startup`` at every corner, both ramps.
   * - 9
     - Leakage mismatch between the two VG nodes drifts the output by about 55 mV/s at 85 C.
     - moderate
     - The reset interval comes from a stated leakage analysis, and reset goes in the receiver's
       idle time.
     - Datasheet section on drift (not written yet).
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
   * - 13
     - A power-up in reset with the outputs and VG near 0 V leaves the input pair off, the second
       stage off and the outputs held at 0 V, and no bench started there.
     - serious
     - A start-up path in the OTA pulls the first-stage outputs low while the output common mode is
       far below VCM, and is off in normal operation.
     - ``startup`` powers a whole core in reset on each ramp and fails unless VG and both outputs
       end within 50 mV of VCM. ``ota`` does the same for the amplifier and its feedback alone.
   * - 14
     - If the layout placed slots by the order file and the decoder switched by it too, the
       switched sequence would be the order applied twice and lose its symmetry.
     - serious
     - TH[k], BOTP[k] and BOTN[k] name physical slot k. Only the decoder applies the order, and the
       measurements sum the weights in that order.
     - ``tests/test_floorplan.py`` checks the centroid after every pair and that the order applied
       twice fails; ``tests/test_measure.py`` places a heavy slot's carry where the decoder
       switches it.
