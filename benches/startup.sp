JORDAC start-up of the bias and of a whole core in reset from 1 us and 100 us supply ramps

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

* BIAS COPIES
XFAST ibnf ibpf vddf 0 jordac_bias
XSLOW ibns ibps vdds 0 jordac_bias

* OTA INPUT MIRROR STAND-INS
VINF ibnf tnf 0
XTNF tnf tnf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIPF tpf ibpf 0
XTPF tpf tpf vddf vddf sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VINS ibns tns 0
XTNS tns tns 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIPS tps ibps 0
XTPS tps tps vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WHOLE CORES IN RESET
* Each ramp also powers a whole core with PARK and RSTA tied to its supply and the clock held low.
* With the outputs and VG starting at 0 V the OTA must still reach VCM.
VREFP refp_source 0 {vrefp}
RREFP refp_source refp_r 50
LREFP refp_r refp 1n
VREFN refn_source 0 {vrefn}
RREFN refn_source refn_r 50
LREFN refn_r refn 1n
VVCM cm_source 0 {vcm}
RVCM cm_source cm_r 50
LVCM cm_r cm 1n
XCOREF vddf 0 refp refn cm 0 ph1f ph2f
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ vddf vddf outpf outnf jordac
XCORES vdds 0 refp refn cm 0 ph1s ph2s
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ vdds vdds outps outns jordac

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

.control
set num_threads=1
save v(vddf) v(vdds) i(vinf) i(vipf) i(vins) i(vips) v(cm) v(outpf) v(outnf) v(outps) v(outns) v(xcoref.vgp) v(xcoref.vgn) v(xcores.vgp) v(xcores.vgn)
tran 10n 125u 0 50n

* FINAL CURRENTS
meas tran ibn_fast avg i(vinf) from=120u to=125u
meas tran ibp_fast avg i(vipf) from=120u to=125u
meas tran ibn_slow avg i(vins) from=120u to=125u
meas tran ibp_slow avg i(vips) from=120u to=125u

* SUPPLY CROSSINGS
* Timed from 1.618 V, 2 mV short of 1.62 V, because at ss_cold the ramp ends
* at 1.62 V and the cell supply then stays a few uV below it.
meas tran supply_fast when v(vddf)=1.618 rise=1
meas tran supply_slow when v(vdds)=1.618 rise=1

* SETTLING TO 95 PERCENT
let error_ibn_fast = abs(i(vinf)/ibn_fast - 1)
let error_ibp_fast = abs(i(vipf)/ibp_fast - 1)
let error_ibn_slow = abs(i(vins)/ibn_slow - 1)
let error_ibp_slow = abs(i(vips)/ibp_slow - 1)
meas tran settle_ibn_fast when error_ibn_fast=0.05 cross=last
meas tran settle_ibp_fast when error_ibp_fast=0.05 cross=last
meas tran settle_ibn_slow when error_ibn_slow=0.05 cross=last
meas tran settle_ibp_slow when error_ibp_slow=0.05 cross=last

* HALF CURRENT ON THE SLOW RAMP
meas tran half_ibn_slow when i(vins)=0.5*ibn_slow rise=1
meas tran half_ibp_slow when i(vips)=0.5*ibp_slow rise=1

* FIGURES
* A copy that settles before its supply crossing scores zero.
let start_fast_us = max((max(settle_ibn_fast, settle_ibp_fast) - supply_fast)*1e6, 0)
let start_slow_us = max((max(settle_ibn_slow, settle_ibp_slow) - supply_slow)*1e6, 0)
let bias_start_us = max(start_fast_us, start_slow_us)
let half_slow_us = max(half_ibn_slow, half_ibp_slow)*1e6
let ibn_ua = ibn_fast*1e6
let ibp_ua = ibp_fast*1e6
print bias_start_us start_fast_us start_slow_us half_slow_us ibn_ua ibp_ua
if half_slow_us >= 100
  echo "ERROR: slow-ramp bias current below 50% when the supply stopped rising"
end

* CORES OUT OF RESET STATE
meas tran vcm_end avg v(cm) from=120u to=125u
meas tran core_0 avg v(outpf) from=120u to=125u
meas tran core_1 avg v(outnf) from=120u to=125u
meas tran core_2 avg v(xcoref.vgp) from=120u to=125u
meas tran core_3 avg v(xcoref.vgn) from=120u to=125u
meas tran core_4 avg v(outps) from=120u to=125u
meas tran core_5 avg v(outns) from=120u to=125u
meas tran core_6 avg v(xcores.vgp) from=120u to=125u
meas tran core_7 avg v(xcores.vgn) from=120u to=125u
let core_error_fast = max(max(abs(core_0 - vcm_end), abs(core_1 - vcm_end)), max(abs(core_2 - vcm_end), abs(core_3 - vcm_end)))
let core_error_slow = max(max(abs(core_4 - vcm_end), abs(core_5 - vcm_end)), max(abs(core_6 - vcm_end), abs(core_7 - vcm_end)))
let core_error_mv = 1e3*max(core_error_fast, core_error_slow)
print core_error_mv
if core_error_mv > 50
  echo "ERROR: a core powered up in reset did not bring VG and its outputs to VCM"
end
rusage all
.endc

.end
