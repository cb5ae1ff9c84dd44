JORDAC loop gain of the OTA with feedback network, array and load

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_bias.spice

* Two copies of the core: RUN with RSTA low and RST with RSTA high. Each has
* its own supply, reference and OTA VCM source so that the copies do not
* couple through a shared source impedance.

* SUPPLIES AND REFERENCES
VDDRUN vddsrc_run 0 {vdd}
RDDRUN vddsrc_run vdd_run 1
VDDRST vddsrc_rst 0 {vdd}
RDDRST vddsrc_rst vdd_rst 1
VCMRUN vcmsrc_run 0 {vcm}
RCMRUN vcmsrc_run vcmr_run 50
LCMRUN vcmr_run vcm_run 1n
VCMRST vcmsrc_rst 0 {vcm}
RCMRST vcmsrc_rst vcmr_rst 50
LCMRST vcmr_rst vcm_rst 1n

* BIAS
XBIASRUN ibn_run ibp_run vdd_run 0 jordac_bias
XBIASRST ibn_rst ibp_rst vdd_rst 0 jordac_bias

* OTA COMMON-MODE REFERENCE
* The VCM pin of each OTA has its own source, which carries the AC drive of the
* common-mode loop measurement and a small step for its transient cross-check.
VCMPINRUN vcmpinsrc_run 0 dc {vcm} ac 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm+0.01})
RCMPINRUN vcmpinsrc_run vcmpin_run 50
VCMPINRST vcmpinsrc_rst 0 dc {vcm} ac 0
RCMPINRST vcmpinsrc_rst vcmpin_rst 50

* RESET CONTROL
VRSTARUN rsta_run 0 0
VRSTABRUN rstab_run vdd_run 0
VRSTARST rsta_rst vdd_rst 0
VRSTABRST rstab_rst 0 0

* RUNNING COPY
XOTARUN inp_run inn_run outp_run outn_run vcmpin_run ibn_run ibp_run vdd_run 0 jordac_ota
XFBRUN vgp_run vgn_run outp_run outn_run rsta_run rstab_run vdd_run 0 jordac_fb
XARRAYRUN
+ botp35_run botp34_run botp33_run botp32_run botp31_run botp30_run botp29_run botp28_run botp27_run botp26_run botp25_run botp24_run botp23_run botp22_run botp21_run botp20_run botp19_run botp18_run botp17_run botp16_run botp15_run botp14_run botp13_run botp12_run botp11_run botp10_run botp9_run botp8_run botp7_run botp6_run botp5_run botp4_run botp3_run botp2_run botp1_run botp0_run
+ botn35_run botn34_run botn33_run botn32_run botn31_run botn30_run botn29_run botn28_run botn27_run botn26_run botn25_run botn24_run botn23_run botn22_run botn21_run botn20_run botn19_run botn18_run botn17_run botn16_run botn15_run botn14_run botn13_run botn12_run botn11_run botn10_run botn9_run botn8_run botn7_run botn6_run botn5_run botn4_run botn3_run botn2_run botn1_run botn0_run
+ vgp_run vgn_run vcm_run rsta_run 0 jordac_array

* Middlebrook injection between the array's VG node and the OTA input, anti-phase on the two sides
VINJPRUN inp_run vgp_run dc 0 ac 0.5
VINJNRUN inn_run vgn_run dc 0 ac -0.5
* The current sources carry the second injection of the exact loop gain.
IINJPRUN 0 vgp_run dc 0 ac 0
IINJNRUN 0 vgn_run dc 0 ac 0

* VG has no DC path with RSTA low, so a bench resistor sets its operating point.
* It is 1 Gohm rather than 1 Tohm because about 0.5 pA of junction and gate
* leakage at ff_hot pulls VG 0.45 V low through 1 Tohm. Its pole sits near 40 Hz.
RVGPRUN vgp_run vcm_run 1G
RVGNRUN vgn_run vcm_run 1G

* INJECTION CAPACITORS INTO THE TIA INPUT MODEL
CINJPRUN outp_run tiap_run 2p
CINJNRUN outn_run tian_run 2p
RTIAPRUN tiap_run tia_run 300
RTIANRUN tian_run tia_run 300
CTIAPRUN tiap_run 0 2p
CTIANRUN tian_run 0 2p
VTIARUN tia_run 0 0.9

* Plates at VCM through the switch on-resistance. Thermometer slot 0 steps from
* VCM to the references for the transient cross-check.
VSTEPP stepp 0 pwl(0 {vcm} 100n {vcm} 101n {vrefp})
VSTEPN stepn 0 pwl(0 {vcm} 100n {vcm} 101n {vrefn})
RPLP0RUN botp0_run stepp 300
RPLP1RUN botp1_run vcm_run 300
RPLP2RUN botp2_run vcm_run 300
RPLP3RUN botp3_run vcm_run 300
RPLP4RUN botp4_run vcm_run 300
RPLP5RUN botp5_run vcm_run 300
RPLP6RUN botp6_run vcm_run 300
RPLP7RUN botp7_run vcm_run 300
RPLP8RUN botp8_run vcm_run 300
RPLP9RUN botp9_run vcm_run 300
RPLP10RUN botp10_run vcm_run 300
RPLP11RUN botp11_run vcm_run 300
RPLP12RUN botp12_run vcm_run 300
RPLP13RUN botp13_run vcm_run 300
RPLP14RUN botp14_run vcm_run 300
RPLP15RUN botp15_run vcm_run 300
RPLP16RUN botp16_run vcm_run 300
RPLP17RUN botp17_run vcm_run 300
RPLP18RUN botp18_run vcm_run 300
RPLP19RUN botp19_run vcm_run 300
RPLP20RUN botp20_run vcm_run 300
RPLP21RUN botp21_run vcm_run 300
RPLP22RUN botp22_run vcm_run 300
RPLP23RUN botp23_run vcm_run 300
RPLP24RUN botp24_run vcm_run 300
RPLP25RUN botp25_run vcm_run 300
RPLP26RUN botp26_run vcm_run 300
RPLP27RUN botp27_run vcm_run 300
RPLP28RUN botp28_run vcm_run 300
RPLP29RUN botp29_run vcm_run 300
RPLP30RUN botp30_run vcm_run 300
RPLP31RUN botp31_run vcm_run 300
RPLP32RUN botp32_run vcm_run 300
RPLP33RUN botp33_run vcm_run 300
RPLP34RUN botp34_run vcm_run 300
RPLP35RUN botp35_run vcm_run 300
RPLN0RUN botn0_run stepn 300
RPLN1RUN botn1_run vcm_run 300
RPLN2RUN botn2_run vcm_run 300
RPLN3RUN botn3_run vcm_run 300
RPLN4RUN botn4_run vcm_run 300
RPLN5RUN botn5_run vcm_run 300
RPLN6RUN botn6_run vcm_run 300
RPLN7RUN botn7_run vcm_run 300
RPLN8RUN botn8_run vcm_run 300
RPLN9RUN botn9_run vcm_run 300
RPLN10RUN botn10_run vcm_run 300
RPLN11RUN botn11_run vcm_run 300
RPLN12RUN botn12_run vcm_run 300
RPLN13RUN botn13_run vcm_run 300
RPLN14RUN botn14_run vcm_run 300
RPLN15RUN botn15_run vcm_run 300
RPLN16RUN botn16_run vcm_run 300
RPLN17RUN botn17_run vcm_run 300
RPLN18RUN botn18_run vcm_run 300
RPLN19RUN botn19_run vcm_run 300
RPLN20RUN botn20_run vcm_run 300
RPLN21RUN botn21_run vcm_run 300
RPLN22RUN botn22_run vcm_run 300
RPLN23RUN botn23_run vcm_run 300
RPLN24RUN botn24_run vcm_run 300
RPLN25RUN botn25_run vcm_run 300
RPLN26RUN botn26_run vcm_run 300
RPLN27RUN botn27_run vcm_run 300
RPLN28RUN botn28_run vcm_run 300
RPLN29RUN botn29_run vcm_run 300
RPLN30RUN botn30_run vcm_run 300
RPLN31RUN botn31_run vcm_run 300
RPLN32RUN botn32_run vcm_run 300
RPLN33RUN botn33_run vcm_run 300
RPLN34RUN botn34_run vcm_run 300
RPLN35RUN botn35_run vcm_run 300

* RESET COPY
XOTARST inp_rst inn_rst outp_rst outn_rst vcmpin_rst ibn_rst ibp_rst vdd_rst 0 jordac_ota
XFBRST vgp_rst vgn_rst outp_rst outn_rst rsta_rst rstab_rst vdd_rst 0 jordac_fb
XARRAYRST
+ botp35_rst botp34_rst botp33_rst botp32_rst botp31_rst botp30_rst botp29_rst botp28_rst botp27_rst botp26_rst botp25_rst botp24_rst botp23_rst botp22_rst botp21_rst botp20_rst botp19_rst botp18_rst botp17_rst botp16_rst botp15_rst botp14_rst botp13_rst botp12_rst botp11_rst botp10_rst botp9_rst botp8_rst botp7_rst botp6_rst botp5_rst botp4_rst botp3_rst botp2_rst botp1_rst botp0_rst
+ botn35_rst botn34_rst botn33_rst botn32_rst botn31_rst botn30_rst botn29_rst botn28_rst botn27_rst botn26_rst botn25_rst botn24_rst botn23_rst botn22_rst botn21_rst botn20_rst botn19_rst botn18_rst botn17_rst botn16_rst botn15_rst botn14_rst botn13_rst botn12_rst botn11_rst botn10_rst botn9_rst botn8_rst botn7_rst botn6_rst botn5_rst botn4_rst botn3_rst botn2_rst botn1_rst botn0_rst
+ vgp_rst vgn_rst vcm_rst rsta_rst 0 jordac_array

VINJPRST inp_rst vgp_rst dc 0 ac 0.5
VINJNRST inn_rst vgn_rst dc 0 ac -0.5
IINJPRST 0 vgp_rst dc 0 ac 0
IINJNRST 0 vgn_rst dc 0 ac 0

* INJECTION CAPACITORS INTO THE TIA INPUT MODEL
CINJPRST outp_rst tiap_rst 2p
CINJNRST outn_rst tian_rst 2p
RTIAPRST tiap_rst tia_rst 300
RTIANRST tian_rst tia_rst 300
CTIAPRST tiap_rst 0 2p
CTIANRST tian_rst 0 2p
VTIARST tia_rst 0 0.9

RPLP0RST botp0_rst vcm_rst 300
RPLP1RST botp1_rst vcm_rst 300
RPLP2RST botp2_rst vcm_rst 300
RPLP3RST botp3_rst vcm_rst 300
RPLP4RST botp4_rst vcm_rst 300
RPLP5RST botp5_rst vcm_rst 300
RPLP6RST botp6_rst vcm_rst 300
RPLP7RST botp7_rst vcm_rst 300
RPLP8RST botp8_rst vcm_rst 300
RPLP9RST botp9_rst vcm_rst 300
RPLP10RST botp10_rst vcm_rst 300
RPLP11RST botp11_rst vcm_rst 300
RPLP12RST botp12_rst vcm_rst 300
RPLP13RST botp13_rst vcm_rst 300
RPLP14RST botp14_rst vcm_rst 300
RPLP15RST botp15_rst vcm_rst 300
RPLP16RST botp16_rst vcm_rst 300
RPLP17RST botp17_rst vcm_rst 300
RPLP18RST botp18_rst vcm_rst 300
RPLP19RST botp19_rst vcm_rst 300
RPLP20RST botp20_rst vcm_rst 300
RPLP21RST botp21_rst vcm_rst 300
RPLP22RST botp22_rst vcm_rst 300
RPLP23RST botp23_rst vcm_rst 300
RPLP24RST botp24_rst vcm_rst 300
RPLP25RST botp25_rst vcm_rst 300
RPLP26RST botp26_rst vcm_rst 300
RPLP27RST botp27_rst vcm_rst 300
RPLP28RST botp28_rst vcm_rst 300
RPLP29RST botp29_rst vcm_rst 300
RPLP30RST botp30_rst vcm_rst 300
RPLP31RST botp31_rst vcm_rst 300
RPLP32RST botp32_rst vcm_rst 300
RPLP33RST botp33_rst vcm_rst 300
RPLP34RST botp34_rst vcm_rst 300
RPLP35RST botp35_rst vcm_rst 300
RPLN0RST botn0_rst vcm_rst 300
RPLN1RST botn1_rst vcm_rst 300
RPLN2RST botn2_rst vcm_rst 300
RPLN3RST botn3_rst vcm_rst 300
RPLN4RST botn4_rst vcm_rst 300
RPLN5RST botn5_rst vcm_rst 300
RPLN6RST botn6_rst vcm_rst 300
RPLN7RST botn7_rst vcm_rst 300
RPLN8RST botn8_rst vcm_rst 300
RPLN9RST botn9_rst vcm_rst 300
RPLN10RST botn10_rst vcm_rst 300
RPLN11RST botn11_rst vcm_rst 300
RPLN12RST botn12_rst vcm_rst 300
RPLN13RST botn13_rst vcm_rst 300
RPLN14RST botn14_rst vcm_rst 300
RPLN15RST botn15_rst vcm_rst 300
RPLN16RST botn16_rst vcm_rst 300
RPLN17RST botn17_rst vcm_rst 300
RPLN18RST botn18_rst vcm_rst 300
RPLN19RST botn19_rst vcm_rst 300
RPLN20RST botn20_rst vcm_rst 300
RPLN21RST botn21_rst vcm_rst 300
RPLN22RST botn22_rst vcm_rst 300
RPLN23RST botn23_rst vcm_rst 300
RPLN24RST botn24_rst vcm_rst 300
RPLN25RST botn25_rst vcm_rst 300
RPLN26RST botn26_rst vcm_rst 300
RPLN27RST botn27_rst vcm_rst 300
RPLN28RST botn28_rst vcm_rst 300
RPLN29RST botn29_rst vcm_rst 300
RPLN30RST botn30_rst vcm_rst 300
RPLN31RST botn31_rst vcm_rst 300
RPLN32RST botn32_rst vcm_rst 300
RPLN33RST botn33_rst vcm_rst 300
RPLN34RST botn34_rst vcm_rst 300
RPLN35RST botn35_rst vcm_rst 300

.control
set num_threads=1

* OPERATING POINT CHECKS
op
let vg_offset_mv = 1000*max(abs(v(vgp_run)-v(vcm_run)), abs(v(vgn_run)-v(vcm_run)))
let vg_reset_offset_mv = 1000*max(abs(v(vgp_rst)-v(vcm_rst)), abs(v(vgn_rst)-v(vcm_rst)))
let tail_run = 1e6*(@m.xotarun.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xotarun.xmtailn.msky130_fd_pr__nfet_01v8[id])
let tail_rst = 1e6*(@m.xotarst.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xotarst.xmtailn.msky130_fd_pr__nfet_01v8[id])
let tail_ua = min(tail_run, tail_rst)
* The tail mirrors 3 times the IBN current, so the check also holds with jordac_bias in place.
let tail_design_run = 3e6*@m.xotarun.xmbiasn.msky130_fd_pr__nfet_01v8[id]
let tail_design_rst = 3e6*@m.xotarst.xmbiasn.msky130_fd_pr__nfet_01v8[id]
let tail_ratio = min(tail_run/tail_design_run, tail_rst/tail_design_rst)
print vg_offset_mv vg_reset_offset_mv tail_ua tail_ratio
if vg_offset_mv > 10
  echo "ERROR: VG of the running copy sits $&vg_offset_mv mV from VCM, the loop is measured off its operating point"
end
if tail_ratio < 0.8
  echo "ERROR: OTA tail current is $&tail_ua uA, below 80% of three times its IBN current"
end

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
ac dec 50 100 1G
let tv_run = -(v(vgp_run)-v(vgn_run))/(v(inp_run)-v(inn_run))
let tv_rst = -(v(vgp_rst)-v(vgn_rst))/(v(inp_rst)-v(inn_rst))
let tvmag_run = mag(tv_run)
let tvmag_rst = mag(tv_rst)
let tvph_run = 180/pi*cph(tv_run)
let tvph_rst = 180/pi*cph(tv_rst)
meas ac dm_ugf_run when tvmag_run=1 fall=1
meas ac dm_ph_run find tvph_run when tvmag_run=1 fall=1
meas ac dm_ugf_rst when tvmag_rst=1 fall=1
meas ac dm_ph_rst find tvph_rst when tvmag_rst=1 fall=1
* The VG bench path removes the loop gain below about 40 Hz, so the low-frequency
* figure is the largest loop gain between 100 Hz and 100 kHz.
meas ac dm_lf_run max tvmag_run from=100 to=100k
set dm_ugf_keep = "$&dm_ugf_run"
set dm_pm_run_keep = "$&dm_ph_run"
set dm_pm_rst_keep = "$&dm_ph_rst"
set dm_lf_keep = "$&dm_lf_run"
let tv_keep_run = tv_run
let tv_keep_rst = tv_rst

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter @vinjprun[acmag] = 0
alter @vinjnrun[acmag] = 0
alter @vinjprst[acmag] = 0
alter @vinjnrst[acmag] = 0
alter @iinjprun[acmag] = 1
alter @iinjnrun[acmag] = -1
alter @iinjprst[acmag] = 1
alter @iinjnrst[acmag] = -1
ac dec 50 100 1G
let iy_run = -(i(vinjprun)-i(vinjnrun))
let ix_run = 2 + (i(vinjprun)-i(vinjnrun))
let iy_rst = -(i(vinjprst)-i(vinjnrst))
let ix_rst = 2 + (i(vinjprst)-i(vinjnrst))
let ti_run = ix_run/iy_run
let ti_rst = ix_rst/iy_rst
let tv_run = ac1.tv_keep_run
let tv_rst = ac1.tv_keep_rst
let t_run = (tv_run*ti_run - 1)/(tv_run + ti_run + 2)
let t_rst = (tv_rst*ti_rst - 1)/(tv_rst + ti_rst + 2)
let tmag_run = mag(t_run)
let tmag_rst = mag(t_rst)
let tph_run = 180/pi*cph(t_run)
let tph_rst = 180/pi*cph(t_rst)
meas ac exact_ugf_run when tmag_run=1 fall=1
meas ac exact_ph_run find tph_run when tmag_run=1 fall=1
meas ac exact_ph_rst find tph_rst when tmag_rst=1 fall=1
set exact_ugf_keep = "$&exact_ugf_run"
set exact_run_keep = "$&exact_ph_run"
set exact_rst_keep = "$&exact_ph_rst"

* COMMON-MODE LOOP
* H is the closed-loop gain from the OTA VCM pin to the output common mode.
* The sense divider has unity gain and the error pair has equal and opposite
* input gains, so the CMFB loop gain is H/(1-H).
alter @iinjprun[acmag] = 0
alter @iinjnrun[acmag] = 0
alter @iinjprst[acmag] = 0
alter @iinjnrst[acmag] = 0
alter @vcmpinrun[acmag] = 1
alter @vcmpinrst[acmag] = 1
ac dec 50 100 1G
let h_run = 0.5*(v(outp_run)+v(outn_run))/v(vcmpin_run)
let h_rst = 0.5*(v(outp_rst)+v(outn_rst))/v(vcmpin_rst)
let tc_run = h_run/(1-h_run)
let tc_rst = h_rst/(1-h_rst)
let tcmag_run = mag(tc_run)
let tcmag_rst = mag(tc_rst)
let tcph_run = 180/pi*cph(tc_run)
let tcph_rst = 180/pi*cph(tc_rst)
meas ac cm_ugf_run when tcmag_run=1 fall=1
meas ac cm_ph_run find tcph_run when tcmag_run=1 fall=1
meas ac cm_ph_rst find tcph_rst when tcmag_rst=1 fall=1
set cm_ugf_keep = "$&cm_ugf_run"
set cm_run_keep = "$&cm_ph_run"
set cm_rst_keep = "$&cm_ph_rst"

* TRANSIENT CROSS-CHECKS
* A 32 LSB differential step at 100 ns and a 10 mV step of the OTA VCM pin at
* 1 us. The common-mode overshoot also carries the slow settling of the sense
* divider, whose poly capacitance makes it a little less than unity at high
* frequency, so it reads a few percent above a second-order loop of the same margin.
tran 0.2n 2u
let vdiff = v(outp_run)-v(outn_run)
let vocm = 0.5*(v(outp_run)+v(outn_run))
meas tran dm_start find vdiff at=95n
meas tran dm_final find vdiff at=950n
meas tran dm_peak max vdiff from=100n to=600n
meas tran cm_start find vocm at=995n
meas tran cm_final find vocm at=1.95u
meas tran cm_peak max vocm from=1u to=1.6u

* FIGURES
* The double-injection loop gain is exact. The voltage-injection figure is kept
* to show its error, which the OTA input capacitance causes.
let dm_pm_run_deg = 180 + $exact_run_keep
let dm_pm_reset_deg = 180 + $exact_rst_keep
let dm_pm_deg = dm_pm_run_deg
if dm_pm_reset_deg < dm_pm_run_deg
  let dm_pm_deg = dm_pm_reset_deg
end
let voltage_pm_run_deg = 180 + $dm_pm_run_keep
let voltage_pm_reset_deg = 180 + $dm_pm_rst_keep
let injection_error_deg = max(abs(voltage_pm_run_deg - dm_pm_run_deg), abs(voltage_pm_reset_deg - dm_pm_reset_deg))
let cm_pm_run_deg = 180 + $cm_run_keep
let cm_pm_reset_deg = 180 + $cm_rst_keep
let cm_pm_deg = cm_pm_run_deg
if cm_pm_reset_deg < cm_pm_run_deg
  let cm_pm_deg = cm_pm_reset_deg
end
let ugf_mhz = $exact_ugf_keep/1e6
let cm_ugf_mhz = $cm_ugf_keep/1e6
let dc_gain_db = db($dm_lf_keep)
let step_overshoot_pct = 100*(dm_peak - dm_final)/(dm_final - dm_start)
if step_overshoot_pct < 0
  let step_overshoot_pct = 0
end
let cm_step_overshoot_pct = 100*(cm_peak - cm_final)/(cm_final - cm_start)
if cm_step_overshoot_pct < 0
  let cm_step_overshoot_pct = 0
end
print dm_pm_deg cm_pm_deg ugf_mhz dc_gain_db step_overshoot_pct
print dm_pm_run_deg dm_pm_reset_deg voltage_pm_run_deg voltage_pm_reset_deg injection_error_deg
print cm_pm_run_deg cm_pm_reset_deg cm_ugf_mhz cm_step_overshoot_pct
rusage all
.endc
.end
