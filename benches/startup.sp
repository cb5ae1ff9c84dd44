JORDAC start-up of a whole core in reset from 1 us and 100 us supply ramps and with late references

.include ../cells/jordac.spice
.include ../cells/jordac_element.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_clkgen.spice

* SUPPLY RAMPS
VFAST sfast 0 PWL(0 0 1u {vdd})
RFAST sfast vddf 1
VSLOW sslow 0 PWL(0 0 100u {vdd})
RSLOW sslow vdds 1
VLATE slate 0 PWL(0 0 1u {vdd})
RLATE slate vddl 1

* REFERENCES FROM T = 0
VREFP refp_source 0 {vrefp}
RREFP refp_source refp_r 50
LREFP refp_r refp 1n
VREFN refn_source 0 {vrefn}
RREFN refn_source refn_r 50
LREFN refn_r refn 1n
VVCM cm_source 0 {vcm}
RVCM cm_source cm_r 50
LVCM cm_r cm 1n

* REFERENCES 10 US BEHIND THE SUPPLY
* The chip's bandgap comes up after its supply, so this core sees VDD first and the references
* after, with the same ramp and source impedance.
VREFPL refpl_source 0 PWL(0 0 10u 0 11u {vrefp})
RREFPL refpl_source refpl_r 50
LREFPL refpl_r refpl 1n
VREFNL refnl_source 0 PWL(0 0 10u 0 11u {vrefn})
RREFNL refnl_source refnl_r 50
LREFNL refnl_r refnl 1n
VVCML cml_source 0 PWL(0 0 10u 0 11u {vcm})
RVCML cml_source cml_r 50
LVCML cml_r cml 1n

* WHOLE CORES IN RESET
* Each core has PARK and RSTA tied to its supply and the clock held low. With the outputs and VG
* starting at 0 V the OTA must still reach VCM.
XCOREF vddf 0 refp refn cm 0 ph1f ph2f
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ vddf vddf outpf outnf jordac
XCORES vdds 0 refp refn cm 0 ph1s ph2s
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ vdds vdds outps outns jordac
XCOREL vddl 0 refpl refnl cml 0 ph1l ph2l
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ vddl vddl outpl outnl jordac

* TERMINATION REPLICAS
* The bias is read at the IBN and IBP nets of each core's top level, never inside the OTA or the
* bias, so that the bench still measures once those blocks are drawn. Each net is the gate of a
* diode-connected termination in the OTA, and a replica of one termination unit sees the same
* gate voltage through a unity VCVS that does not load the net. The replica's current is then
* the termination's at every instant and corner, so 95% of its final value is 95% of the final
* bias current. The replicas must keep the sizes of the OTA's terminations.
ERNF rnf 0 xcoref.ibn 0 1
XRNF rnf rnf 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ERNS rns 0 xcores.ibn 0 1
XRNS rns rns 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ERSF rsf 0 vddf 0 1
ERPF rpf 0 xcoref.ibp 0 1
XRPF rpf rpf rsf rsf sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ERSS rss 0 vdds 0 1
ERPS rps 0 xcores.ibp 0 1
XRPS rps rps rss rss sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INJECTION CAPACITORS AND TIA INPUT MODELS
VTIA tia_bias 0 0.9
CINJPF outpf tiapf 2p
RTIAPF tiapf tia_bias 300
CTIAPF tiapf 0 2p
CINJNF outnf tianf 2p
RTIANF tianf tia_bias 300
CTIANF tianf 0 2p
CINJPS outps tiaps 2p
RTIAPS tiaps tia_bias 300
CTIAPS tiaps 0 2p
CINJNS outns tians 2p
RTIANS tians tia_bias 300
CTIANS tians 0 2p
CINJPL outpl tiapl 2p
RTIAPL tiapl tia_bias 300
CTIAPL tiapl 0 2p
CINJNL outnl tianl 2p
RTIANL tianl tia_bias 300
CTIANL tianl 0 2p

* SOLVER
* KLU factors the cores several times faster than Sparse 1.3, with the same figures.
.option klu

.control
set num_threads=1
save v(vddf) v(vdds) v(vddl) v(cm) v(cml)
save v(outpf) v(outnf) v(outps) v(outns) v(outpl) v(outnl)
save v(xcoref.vgp) v(xcoref.vgn) v(xcores.vgp) v(xcores.vgn) v(xcorel.vgp) v(xcorel.vgn)
save ernf#branch erns#branch erpf#branch erps#branch
tran 10n 125u 0 50n

* TERMINATION CURRENTS
let ibn_fast_i = -ernf#branch
let ibn_slow_i = -erns#branch
let ibp_fast_i = erpf#branch
let ibp_slow_i = erps#branch

* FINAL CURRENTS
meas tran ibn_fast avg ibn_fast_i from=120u to=125u
meas tran ibp_fast avg ibp_fast_i from=120u to=125u
meas tran ibn_slow avg ibn_slow_i from=120u to=125u
meas tran ibp_slow avg ibp_slow_i from=120u to=125u

* SUPPLY CROSSINGS
* Timed from 1.618 V, 2 mV short of 1.62 V, because at ss_cold the ramp ends
* at 1.62 V and the cell supply then stays a few uV below it.
meas tran supply_fast when v(vddf)=1.618 rise=1
meas tran supply_slow when v(vdds)=1.618 rise=1

* SETTLING TO 95 PERCENT
let error_ibn_fast = abs(ibn_fast_i/ibn_fast - 1)
let error_ibp_fast = abs(ibp_fast_i/ibp_fast - 1)
let error_ibn_slow = abs(ibn_slow_i/ibn_slow - 1)
let error_ibp_slow = abs(ibp_slow_i/ibp_slow - 1)
meas tran settle_ibn_fast when error_ibn_fast=0.05 cross=last
meas tran settle_ibp_fast when error_ibp_fast=0.05 cross=last
meas tran settle_ibn_slow when error_ibn_slow=0.05 cross=last
meas tran settle_ibp_slow when error_ibp_slow=0.05 cross=last

* HALF CURRENT ON THE SLOW RAMP
meas tran half_ibn_slow when ibn_slow_i=0.5*ibn_slow rise=1
meas tran half_ibp_slow when ibp_slow_i=0.5*ibp_slow rise=1

* FIGURES
* bias_start_us, the row's figure, times both ramps from the supply crossing and takes the worse.
* A current that settles before its crossing scores zero, which the 100 us ramp does at every
* corner, because its bias is up by about 1.45 V. That ramp therefore has its own figures, timed
* from the start of the ramp (VDD leaving 0 V) and given with the supply reached by then:
* slow_start_us to 95% of the final current and half_slow_us to 50%.
let start_fast_us = max((max(settle_ibn_fast, settle_ibp_fast) - supply_fast)*1e6, 0)
let start_slow_us = max((max(settle_ibn_slow, settle_ibp_slow) - supply_slow)*1e6, 0)
let bias_start_us = max(start_fast_us, start_slow_us)
let slow_start_s = max(settle_ibn_slow, settle_ibp_slow)
let slow_start_us = slow_start_s*1e6
meas tran slow_start_vdd find v(vdds) at=$&slow_start_s
let half_slow_s = max(half_ibn_slow, half_ibp_slow)
let half_slow_us = half_slow_s*1e6
meas tran half_slow_vdd find v(vdds) at=$&half_slow_s
let ibn_ua = ibn_fast*1e6
* The OTA's IBP termination is two replica units.
let ibp_ua = ibp_fast*2e6
print bias_start_us start_fast_us start_slow_us slow_start_us slow_start_vdd half_slow_us half_slow_vdd ibn_ua ibp_ua
if half_slow_us >= 100
  echo "ERROR: slow-ramp bias current below 50% when the supply stopped rising"
end

* CORES OUT OF RESET STATE
meas tran vcm_end avg v(cm) from=120u to=125u
meas tran vcm_late_end avg v(cml) from=120u to=125u
meas tran core_0 avg v(outpf) from=120u to=125u
meas tran core_1 avg v(outnf) from=120u to=125u
meas tran core_2 avg v(xcoref.vgp) from=120u to=125u
meas tran core_3 avg v(xcoref.vgn) from=120u to=125u
meas tran core_4 avg v(outps) from=120u to=125u
meas tran core_5 avg v(outns) from=120u to=125u
meas tran core_6 avg v(xcores.vgp) from=120u to=125u
meas tran core_7 avg v(xcores.vgn) from=120u to=125u
meas tran core_8 avg v(outpl) from=120u to=125u
meas tran core_9 avg v(outnl) from=120u to=125u
meas tran core_10 avg v(xcorel.vgp) from=120u to=125u
meas tran core_11 avg v(xcorel.vgn) from=120u to=125u
let core_error_fast = max(max(abs(core_0 - vcm_end), abs(core_1 - vcm_end)), max(abs(core_2 - vcm_end), abs(core_3 - vcm_end)))
let core_error_slow = max(max(abs(core_4 - vcm_end), abs(core_5 - vcm_end)), max(abs(core_6 - vcm_end), abs(core_7 - vcm_end)))
let core_error_late = max(max(abs(core_8 - vcm_late_end), abs(core_9 - vcm_late_end)), max(abs(core_10 - vcm_late_end), abs(core_11 - vcm_late_end)))
let core_error_mv = 1e3*max(max(core_error_fast, core_error_slow), core_error_late)
let late_error_mv = 1e3*core_error_late
print core_error_mv late_error_mv
if core_error_mv > 50
  echo "ERROR: a core powered up in reset did not bring VG and its outputs to VCM"
end
rusage all
.endc

.end
