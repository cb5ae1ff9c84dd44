JORDAC start-up of a whole core in reset from 1 us and 100 us supply ramps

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

* WHOLE CORES IN RESET
* Each ramp powers a whole core with PARK and RSTA tied to its supply and the clock held low.
* The bias currents are read in the OTA terminations of each core's own jordac_bias. With the
* outputs and VG starting at 0 V the OTA must still reach VCM.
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

* SOLVER
* KLU factors the two cores several times faster than Sparse 1.3, with the same figures.
.option klu

.control
set num_threads=1
save v(vddf) v(vdds) v(cm) v(outpf) v(outnf) v(outps) v(outns) v(xcoref.vgp) v(xcoref.vgn) v(xcores.vgp) v(xcores.vgn)
save @m.xcoref.xota.xmbiasn.msky130_fd_pr__nfet_01v8[id] @m.xcores.xota.xmbiasn.msky130_fd_pr__nfet_01v8[id]
save @m.xcoref.xota.xmbiasp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcoref.xota.xmbiasp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcores.xota.xmbiasp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcores.xota.xmbiasp2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 125u 0 50n

* BIAS CURRENTS IN THE OTA TERMINATIONS
let ibn_fast_i = @m.xcoref.xota.xmbiasn.msky130_fd_pr__nfet_01v8[id]
let ibn_slow_i = @m.xcores.xota.xmbiasn.msky130_fd_pr__nfet_01v8[id]
let ibp_fast_i = @m.xcoref.xota.xmbiasp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcoref.xota.xmbiasp2.msky130_fd_pr__pfet_01v8_lvt[id]
let ibp_slow_i = @m.xcores.xota.xmbiasp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcores.xota.xmbiasp2.msky130_fd_pr__pfet_01v8_lvt[id]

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
* A current that settles before its supply crossing scores zero.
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
