JORDAC OTA block bench

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_array.spice

* Four copies of the OTA, each with its own supply and VCM source: OL open loop, SW open loop
* at full output swing, FS full-scale step in the capacitive feedback loop and
* SU start-up in the reset configuration. Bias currents come from bench
* sources fed by their own supply, so the OTA supply current is read alone.
* In OL, SW and FS the feedback capacitors and array are kit MIM units made
* with m, so their equivalent capacitance tracks the cap corner. SU uses
* jordac_array, which holds CF, with jordac_fb's reset paths across it.

* SUPPLIES AND REFERENCES
VBIASSUP vbias 0 {vdd}
VDDOL vddsrc_ol 0 {vdd}
RDDOL vddsrc_ol vdd_ol 1
VDDSW vddsrc_sw 0 {vdd}
RDDSW vddsrc_sw vdd_sw 1
VDDFS vddsrc_fs 0 {vdd}
RDDFS vddsrc_fs vdd_fs 1
VDDSU vddsrc_su 0 pwl(0 0 100u {vdd})
RDDSU vddsrc_su vdd_su 1
VCMOL vcmsrc_ol 0 {vcm}
RCMOL vcmsrc_ol vcmr_ol 50
LCMOL vcmr_ol vcm_ol 1n
VCMSW vcmsrc_sw 0 {vcm}
RCMSW vcmsrc_sw vcmr_sw 50
LCMSW vcmr_sw vcm_sw 1n
VCMFS vcmsrc_fs 0 {vcm}
RCMFS vcmsrc_fs vcmr_fs 50
LCMFS vcmr_fs vcm_fs 1n
VCMSU vcmsrc_su 0 {vcm}
RCMSU vcmsrc_su vcmr_su 50
LCMSU vcmr_su vcm_su 1n
VTIA tia 0 0.9

* OPEN LOOP
* DC feedback through 1 GH keeps the outputs at their operating point, and 1 F
* couples the AC drive into the inputs. The phase margin is read at unity
* feedback, a harder case than the feedback factor of about 0.5 in the DAC.
IBNOL vbias ibn_ol 10u
IBPOL ibp_ol 0 10u
VCMPINOL vcmpinsrc_ol 0 dc {vcm} ac 0
RCMPINOL vcmpinsrc_ol vcmpin_ol 50
XOTAOL inp_ol inn_ol outp_ol outn_ol vcmpin_ol ibn_ol ibp_ol vdd_ol 0 jordac_ota
LFBPOL outn_ol inp_ol 1G
LFBNOL outp_ol inn_ol 1G
CACPOL inp_ol drivep 1
CACNOL inn_ol driven 1
VDRIVEP drivep 0 dc {vcm} ac 0.5
VDRIVEN driven 0 dc {vcm} ac -0.5
XCFPOL outn_ol vgp_ol sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=40
XCFNOL outp_ol vgn_ol sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=40
XCAPOL vgp_ol vcm_ol sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32
XCANOL vgn_ol vcm_ol sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32
RVGPOL vgp_ol vcm_ol 1G
RVGNOL vgn_ol vcm_ol 1G
CINJPOL outp_ol tiap_ol 2p
CINJNOL outn_ol tian_ol 2p
RTIAPOL tiap_ol tia 300
RTIANOL tian_ol tia 300
CTIAPOL tiap_ol 0 2p
CTIANOL tian_ol 0 2p
CWIBNOL ibn_ol 0 30f $ route estimates of the top level
CWIBPOL ibp_ol 0 30f
CWVGPOL vgp_ol 0 10f
CWVGNOL vgn_ol 0 10f
CWOUTPOL outp_ol 0 20f
CWOUTNOL outn_ol 0 20f

* OPEN LOOP AT FULL SWING
* The sources in the DC feedback hold the outputs at 0.4 V and 1.2 V with the
* inputs at VCM.
IBNSW vbias ibn_sw 10u
IBPSW ibp_sw 0 10u
XOTASW inp_sw inn_sw outp_sw outn_sw vcm_sw ibn_sw ibp_sw vdd_sw 0 jordac_ota
VSWP inp_sw fbp_sw 0.4
VSWN inn_sw fbn_sw -0.4
LFBPSW outn_sw fbp_sw 1G
LFBNSW outp_sw fbn_sw 1G
CACPSW inp_sw drivep 1
CACNSW inn_sw driven 1
XCFPSW outn_sw vgp_sw sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=40
XCFNSW outp_sw vgn_sw sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=40
XCAPSW vgp_sw vcm_sw sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32
XCANSW vgn_sw vcm_sw sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32
RVGPSW vgp_sw vcm_sw 1G
RVGNSW vgn_sw vcm_sw 1G
CINJPSW outp_sw tiap_sw 2p
CINJNSW outn_sw tian_sw 2p
RTIAPSW tiap_sw tia 300
RTIANSW tian_sw tia 300
CTIAPSW tiap_sw 0 2p
CTIANSW tian_sw 0 2p
CWIBNSW ibn_sw 0 30f $ route estimates of the top level
CWIBPSW ibp_sw 0 30f
CWVGPSW vgp_sw 0 10f
CWVGNSW vgn_sw 0 10f
CWOUTPSW outp_sw 0 20f
CWOUTNSW outn_sw 0 20f

* FULL-SCALE STEP
* Array plates step from VCM to the references and back through 10 ohm, the
* parallel switches of 32 units. VG has a 1 Gohm bench path to VCM.
IBNFS vbias ibn_fs 10u
IBPFS ibp_fs 0 10u
XOTAFS vgp_fs vgn_fs outp_fs outn_fs vcm_fs ibn_fs ibp_fs vdd_fs 0 jordac_ota
XCFPFS vgp_fs outn_fs sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=40
XCFNFS vgn_fs outp_fs sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=40
XCAPFS vgp_fs platep sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32
XCANFS vgn_fs platen sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=32
RVGPFS vgp_fs vcm_fs 1G
RVGNFS vgn_fs vcm_fs 1G
VPLATEP platesrcp 0 pwl(0 {vcm} 100n {vcm} 101n {vrefp} 600n {vrefp} 601n {vcm})
VPLATEN platesrcn 0 pwl(0 {vcm} 100n {vcm} 101n {vrefn} 600n {vrefn} 601n {vcm})
RPLATEP platesrcp platep 10
RPLATEN platesrcn platen 10
CINJPFS outp_fs tiap_fs 2p
CINJNFS outn_fs tian_fs 2p
RTIAPFS tiap_fs tia 300
RTIANFS tian_fs tia 300
CTIAPFS tiap_fs 0 2p
CTIANFS tian_fs 0 2p
CWIBNFS ibn_fs 0 30f $ route estimates of the top level
CWIBPFS ibp_fs 0 30f
CWVGPFS vgp_fs 0 10f
CWVGNFS vgn_fs 0 10f
CWOUTPFS outp_fs 0 20f
CWOUTNFS outn_fs 0 20f

* START-UP IN RESET
* The supply and bias ramp from 0 over 100 us with RSTA high, so VG, the
* outputs and the first stage all start at 0 V.
IBNSU vbias ibn_su pwl(0 0 100u 10u)
IBPSU ibp_su 0 pwl(0 0 100u 10u)
XOTASU vgp_su vgn_su outp_su outn_su vcm_su ibn_su ibp_su vdd_su 0 jordac_ota
XFBSU vgp_su vgn_su outp_su outn_su vdd_su 0 vdd_su 0 jordac_fb
* Every plate sits on VCM, as the element cells hold them while PARK is high.
XARRAYSU
+ vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su
+ vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su
+ vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su
+ vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su vcm_su
+ vgp_su vgn_su outp_su outn_su vcm_su vdd_su 0 jordac_array
CINJPSU outp_su tiap_su 2p
CINJNSU outn_su tian_su 2p
RTIAPSU tiap_su tia 300
RTIANSU tian_su tia 300
CTIAPSU tiap_su 0 2p
CTIANSU tian_su 0 2p
CWIBNSU ibn_su 0 30f $ route estimates of the top level
CWIBPSU ibp_su 0 30f
CWVGPSU vgp_su 0 10f
CWVGNSU vgn_su 0 10f
CWOUTPSU outp_su 0 20f
CWOUTNSU outn_su 0 20f

* OPERATING POINT
* The nodesets start the OL, SW and FS copies near their running solution, as in the loop testbench.
* Without them the transient's operating point of the extracted OTA failed at the slow corners.
.nodeset v(outp_ol)={vcm} v(outn_ol)={vcm}
.nodeset v(xotaol.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotaol.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotaol.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotaol.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xotaol.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xotaol.sense)={vcm}
.nodeset v(xotaol.tailp)=0.27 v(xotaol.tailn)=0.27 v(xotaol.vcasn)=0.99 v(xotaol.kick)=0
.nodeset v(outp_sw)={vcm} v(outn_sw)={vcm}
.nodeset v(xotasw.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotasw.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotasw.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotasw.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xotasw.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xotasw.sense)={vcm}
.nodeset v(xotasw.tailp)=0.27 v(xotasw.tailn)=0.27 v(xotasw.vcasn)=0.99 v(xotasw.kick)=0
.nodeset v(outp_fs)={vcm} v(outn_fs)={vcm}
.nodeset v(xotafs.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotafs.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotafs.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotafs.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xotafs.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xotafs.sense)={vcm}
.nodeset v(xotafs.tailp)=0.27 v(xotafs.tailn)=0.27 v(xotafs.vcasn)=0.99 v(xotafs.kick)=0

.control
set num_threads=1

* OPERATING POINT
op
let idd_ua = -1e6*i(vddol)
let vocm_error_mv = 1000*(0.5*(v(outp_ol)+v(outn_ol)) - v(vcmpin_ol))
print idd_ua vocm_error_mv

* OPEN-LOOP GAIN
ac dec 50 1 1G
let gain = (v(outp_ol)-v(outn_ol))/(v(inp_ol)-v(inn_ol))
let gainmag = mag(gain)
let gainph = 180/pi*cph(gain)
let swing = (v(outp_sw)-v(outn_sw))/(v(inp_sw)-v(inn_sw))
meas ac gain_lf find gainmag at=1
let swingmag = mag(swing)
meas ac swing_lf find swingmag at=1
meas ac gbw when gainmag=1 fall=1
meas ac phase_gbw find gainph when gainmag=1 fall=1
set gain_keep = "$&gain_lf"
set swing_keep = "$&swing_lf"
set gbw_keep = "$&gbw"
set phase_keep = "$&phase_gbw"

* COMMON-MODE LOOP
* H from the VCM pin to the output common mode gives the CMFB loop gain H/(1-H).
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter @vcmpinol[acmag] = 1
ac dec 50 100 1G
let h = 0.5*(v(outp_ol)+v(outn_ol))/v(vcmpin_ol)
let tcm = h/(1-h)
let tcmmag = mag(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac cm_ugf when tcmmag=1 fall=1
meas ac cm_phase find tcmph when tcmmag=1 fall=1
set cm_keep = "$&cm_phase"

* GBW AT 70% BIAS
alter @vcmpinol[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = -0.5
alter @ibnol[dc] = 7u
alter @ibpol[dc] = 7u
ac dec 50 1 1G
let gainlow = mag((v(outp_ol)-v(outn_ol))/(v(inp_ol)-v(inn_ol)))
meas ac gbw_low when gainlow=1 fall=1
set gbw_low_keep = "$&gbw_low"
alter @ibnol[dc] = 10u
alter @ibpol[dc] = 10u

* FULL-SCALE STEP
tran 0.1n 1.1u
let vdiff = v(outp_fs)-v(outn_fs)
meas tran fs_low find vdiff at=95n
meas tran fs_high find vdiff at=595n
meas tran fs_end find vdiff at=1.095u
let band = 0.5*1.5625m
let settle_up = abs(vdiff - fs_high)
let settle_down = abs(vdiff - fs_end)
meas tran up_done when settle_up=band fall=last from=101n to=595n
meas tran down_done when settle_down=band fall=last from=601n to=1.095u
meas tran p_start find v(outp_fs) at=95n
meas tran p_end find v(outp_fs) at=595n
meas tran n_start find v(outn_fs) at=95n
meas tran n_end find v(outn_fs) at=595n
let p20 = p_start + 0.2*(p_end - p_start)
let p80 = p_start + 0.8*(p_end - p_start)
let n20 = n_start + 0.2*(n_end - n_start)
let n80 = n_start + 0.8*(n_end - n_start)
meas tran p_rise20 when v(outp_fs)=p20 rise=1 from=100n to=595n
meas tran p_rise80 when v(outp_fs)=p80 rise=1 from=100n to=595n
meas tran n_fall20 when v(outn_fs)=n20 fall=1 from=100n to=595n
meas tran n_fall80 when v(outn_fs)=n80 fall=1 from=100n to=595n
meas tran p_fall80 when v(outp_fs)=p80 fall=1 from=600n to=1.095u
meas tran p_fall20 when v(outp_fs)=p20 fall=1 from=600n to=1.095u
meas tran n_rise80 when v(outn_fs)=n80 rise=1 from=600n to=1.095u
meas tran n_rise20 when v(outn_fs)=n20 rise=1 from=600n to=1.095u
let step_p = 0.6*abs(p_end - p_start)
let step_n = 0.6*abs(n_end - n_start)
let slew_p_rise = step_p/(p_rise80 - p_rise20)
let slew_n_fall = step_n/(n_fall80 - n_fall20)
let slew_p_fall = step_p/(p_fall20 - p_fall80)
let slew_n_rise = step_n/(n_rise20 - n_rise80)
let slew_rise = min(slew_p_rise, slew_n_rise)
let slew_fall = min(slew_p_fall, slew_n_fall)
let slew_worst = min(slew_rise, slew_fall)
let settle_worst = max(up_done - 101n, down_done - 601n)
let span = fs_high - fs_low
set slew_keep = "$&slew_worst"
set settle_keep = "$&settle_worst"
set span_keep = "$&span"

* START-UP
tran 20n 120u
meas tran su_vgp find v(vgp_su) at=119u
meas tran su_vgn find v(vgn_su) at=119u
meas tran su_outp find v(outp_su) at=119u
meas tran su_outn find v(outn_su) at=119u
let startup_error_mv = 1000*max(max(abs(su_vgp - v(vcm_su)[0]), abs(su_vgn - v(vcm_su)[0])), max(abs(su_outp - v(vcm_su)[0]), abs(su_outn - v(vcm_su)[0])))
* The dead state sits 0.8 V away, and 50 mV leaves room for the CMFB offset.
let startup_ok = 1
if startup_error_mv > 50
  let startup_ok = 0
  echo "ERROR: start-up in reset ends $&startup_error_mv mV from VCM"
end

* FIGURES
let dc_gain_db = db($gain_keep)
let swing_gain_db = db($swing_keep)
* The swing holds while the gain at 0.4 V and 1.2 V stays within 6 dB of the gain at VCM.
let out_swing_ok = 1
if swing_gain_db < dc_gain_db - 6
  let out_swing_ok = 0
end
let gbw_mhz = $gbw_keep/1e6
let gbw_low_bias_mhz = $gbw_low_keep/1e6
let pm_deg = 180 + $phase_keep
let cm_pm_deg = 180 + $cm_keep
let slew_v_per_us = $slew_keep/1e6
let settle_ns = $settle_keep*1e9
let fs_span_v = $span_keep
print dc_gain_db gbw_mhz pm_deg slew_v_per_us
print swing_gain_db out_swing_ok cm_pm_deg startup_ok startup_error_mv
print gbw_low_bias_mhz settle_ns fs_span_v
rusage all
.endc
.end
