JORDAC bias start-up on the OTA's terminations from 1 us and 100 us supply ramps

.include ../cells/jordac_bias.spice
.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_array.spice

* Each ramp powers one bias and the OTA that it feeds, held in reset by jordac_fb's reset paths
* across the CF of a jordac_array whose plates sit on VCM. The bias is read at its IBN and IBP
* ports as in the whole-core startup testbench, through replicas of the OTA's termination units
* that see each port's voltage through a unity VCVS.

* SUPPLY RAMPS
VFAST sfast 0 PWL(0 0 1u {vdd})
RFAST sfast vddf 1
VSLOW sslow 0 PWL(0 0 100u {vdd})
RSLOW sslow vdds 1

* COMMON-MODE REFERENCE
VVCM cm_source 0 {vcm}
RVCM cm_source cm_r 50
LVCM cm_r cm 1n
VTIA tia_bias 0 0.9

* 1 US RAMP
XBIASF ibnf ibpf vddf 0 jordac_bias
XOTAF vgpf vgnf outpf outnf cm ibnf ibpf vddf 0 jordac_ota
XFBF vgpf vgnf outpf outnf vddf 0 vddf 0 jordac_fb
XARRAYF
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ vgpf vgnf outpf outnf cm vddf 0 jordac_array
CWIBNF ibnf 0 30f $ route estimates of the top level
CWIBPF ibpf 0 30f
CWVGPF vgpf 0 10f
CWVGNF vgnf 0 10f
CWOUTPF outpf 0 20f
CWOUTNF outnf 0 20f
CINJPF outpf tiapf 2p
RTIAPF tiapf tia_bias 300
CTIAPF tiapf 0 2p
CINJNF outnf tianf 2p
RTIANF tianf tia_bias 300
CTIANF tianf 0 2p

* TERMINATION REPLICAS
ERNF rnf 0 ibnf 0 1
XRNF rnf rnf 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ERSF rsf 0 vddf 0 1
ERPF rpf 0 ibpf 0 1
XRPF rpf rpf rsf rsf sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 100 US RAMP
XBIASS ibns ibps vdds 0 jordac_bias
XOTAS vgps vgns outps outns cm ibns ibps vdds 0 jordac_ota
XFBS vgps vgns outps outns vdds 0 vdds 0 jordac_fb
XARRAYS
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ vgps vgns outps outns cm vdds 0 jordac_array
CWIBNS ibns 0 30f $ route estimates of the top level
CWIBPS ibps 0 30f
CWVGPS vgps 0 10f
CWVGNS vgns 0 10f
CWOUTPS outps 0 20f
CWOUTNS outns 0 20f
CINJPS outps tiaps 2p
RTIAPS tiaps tia_bias 300
CTIAPS tiaps 0 2p
CINJNS outns tians 2p
RTIANS tians tia_bias 300
CTIANS tians 0 2p
ERNS rns 0 ibns 0 1
XRNS rns rns 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ERSS rss 0 vdds 0 1
ERPS rps 0 ibps 0 1
XRPS rps rps rss rss sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.option klu

.control
set num_threads=1
save v(vddf) v(vdds) v(cm) v(outpf) v(outnf) v(outps) v(outns)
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
* From 1.618 V, 2 mV short of 1.62 V, because at ss_cold the ramp ends at 1.62 V.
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

* OTA IN RESET
* The load is only right if the OTA it biases came up too.
meas tran vcm_end avg v(cm) from=120u to=125u
meas tran out_0 avg v(outpf) from=120u to=125u
meas tran out_1 avg v(outnf) from=120u to=125u
meas tran out_2 avg v(outps) from=120u to=125u
meas tran out_3 avg v(outns) from=120u to=125u
let load_error_mv = 1e3*max(max(abs(out_0 - vcm_end), abs(out_1 - vcm_end)), max(abs(out_2 - vcm_end), abs(out_3 - vcm_end)))
print load_error_mv
if load_error_mv > 50
  echo "ERROR: an OTA on the bias under test did not bring its outputs to VCM"
end
rusage all
.endc

.end
