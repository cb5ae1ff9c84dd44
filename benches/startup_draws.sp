JORDAC startup_draws: a core in reset from a 100 us supply ramp, for mismatch draws at ss_cold

.include ../cells/jordac.spice
.include ../cells/jordac_element.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_clkgen.spice

* The slow ramp is the one on which a core without its start-up kick stays dead, so each draw runs
* that core alone. PARK and RSTA are tied to the supply and the clock is held low.
VSUPPLY supply_source 0 PWL(0 0 100u {vdd})
RSUPPLY supply_source vdd 1
VREFP refp_source 0 {vrefp}
RREFP refp_source refp_r 50
LREFP refp_r refp 1n
VREFN refn_source 0 {vrefn}
RREFN refn_source refn_r 50
LREFN refn_r refn 1n
VVCM cm_source 0 {vcm}
RVCM cm_source cm_r 50
LVCM cm_r cm 1n
XCORE vdd 0 refp refn cm 0 ph1 ph2
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ vdd vdd outp outn jordac
VTIA tia_bias 0 0.9
CINJP outp tiap 2p
RTIAP tiap tia_bias 300
CTIAP tiap 0 2p
CINJN outn tian 2p
RTIAN tian tia_bias 300
CTIAN tian 0 2p

.option klu

.control
set num_threads=1
save v(vdd) v(cm) v(outp) v(outn) v(xcore.vgp) v(xcore.vgn) v(xcore.xota.kick)
* A 100 ns step cap gives the figures of a 50 ns cap to 0.01 mV in half the CPU time.
tran 10n 110u 0 100n
meas tran vcm_end avg v(cm) from=105u to=110u
meas tran outp_end avg v(outp) from=105u to=110u
meas tran outn_end avg v(outn) from=105u to=110u
meas tran vgp_end avg v(xcore.vgp) from=105u to=110u
meas tran vgn_end avg v(xcore.vgn) from=105u to=110u
let core_error_mv = 1e3*max(max(abs(outp_end - vcm_end), abs(outn_end - vcm_end)), max(abs(vgp_end - vcm_end), abs(vgn_end - vcm_end)))

* The OTA's offset reaches the outputs in reset and moves each draw apart, so the row reads the
* common modes, which a dead core would leave near 0 V.
let cm_error_mv = 1e3*max(abs((outp_end + outn_end)/2 - vcm_end), abs((vgp_end + vgn_end)/2 - vcm_end))

* Time at which both outputs last came within 50 mV of VCM, from the start of the ramp
let output_error = max(abs(v(outp) - vcm_end), abs(v(outn) - vcm_end))
meas tran alive_at when output_error=0.05 cross=last
let alive_us = 1e6*alive_at
meas tran kick_end max v(xcore.xota.kick) from=105u to=110u
let kick_end_mv = 1e3*kick_end
print cm_error_mv core_error_mv alive_us kick_end_mv
rusage all
.endc

.end
