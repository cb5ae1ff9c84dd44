JORDAC model_transfer: static transfer of the OTA from a slow sweep

.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice

* The outputs feed back to the inputs through VX, so vod follows 2 VX and vid is the input that holds
* it. The input common mode stays at VCM, and the bias comes from the bias cell.
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 50
XBIAS ibn ibp vdd 0 jordac_bias
* VX ramps up and back down over 1 ms each way. The OTA needs about 15 uV of input to follow the ramp,
* and the mean of the two sweeps cancels it. A DC sweep needs stepping at every point here.
VX vx 0 PWL(0 -0.47 10u -0.47 1.01m 0.47 2.01m -0.47)
EXP inp outn vx 0 1
EXN inn outp vx 0 -1
XOTA inp inn outp outn vcm ibn ibp vdd 0 jordac_ota

* At ss_cold the operating point with the outputs 0.94 V apart is found only from these starting values.
.nodeset v(inp)={vcm} v(inn)={vcm} v(outp)={vcm - 0.47} v(outn)={vcm + 0.47}
.nodeset v(ibn)=0.63 v(ibp)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xota.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xota.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)}
.nodeset v(xota.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xota.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xota.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xota.sense)={vcm}
.nodeset v(xota.tailp)=0.27 v(xota.tailn)=0.27 v(xota.vcasn)=0.99 v(xota.kick)=0

.control
set num_threads=1

* vid is a few hundred microvolts on nodes near 0.8 V.
option reltol=1e-5 vntol=1e-9
tran 1u 2.01m 10u 1u
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata model_transfer.dat vid vod
rusage all
.endc

.end
