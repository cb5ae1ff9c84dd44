JORDAC output noise estimate in the running state

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_element.spice

* ngspice has no periodic noise analysis. This is the small-signal noise of
* the held midscale code with the real switch cells on the plates, so it is an
* estimate. The OTA runs from jordac_bias, so the bias noise is included.

* SUPPLIES AND REFERENCES
VSUP vddsrc 0 {vdd}
RSUP vddsrc vdd 1
VREFPSRC vrefpsrc 0 dc {vrefp} ac 1
RREFP vrefpsrc vrefpr 50
LREFP vrefpr vrefp 1n
VREFNSRC vrefnsrc 0 {vrefn}
RREFN vrefnsrc vrefnr 50
LREFN vrefnr vrefn 1n
VCMSRC vcmsrc 0 {vcm}
RCM vcmsrc vcmr 50
LCM vcmr vcm 1n
VTIA tia 0 0.9

* BIAS
XBIAS ibn ibp vdd 0 jordac_bias

* CONTROLS
* Midscale code 512: the first 16 slots of the switching order on, LSB elements
* off, PARK low.
VDHIGH dhigh 0 {vdd}
VDLOW dlow 0 0
VPARK park 0 0
VPARKB parkb 0 {vdd}
VRSTA rsta 0 0
VRSTAB rstab 0 {vdd}

* CORE
XOTA vgp vgn outp outn vcm ibn ibp vdd 0 jordac_ota
XFB vgp vgn outp outn rsta rstab vdd 0 jordac_fb
XARRAY
+ botp35 botp34 botp33 botp32 botp31 botp30 botp29 botp28 botp27 botp26 botp25 botp24 botp23 botp22 botp21 botp20 botp19 botp18 botp17 botp16 botp15 botp14 botp13 botp12 botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn35 botn34 botn33 botn32 botn31 botn30 botn29 botn28 botn27 botn26 botn25 botn24 botn23 botn22 botn21 botn20 botn19 botn18 botn17 botn16 botn15 botn14 botn13 botn12 botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ vgp vgn outp outn vcm rsta 0 jordac_array

* ROUTES BETWEEN BLOCKS
* The same estimates as the top level's.
CWIBN ibn 0 30f $ wire estimate, bias to OTA
CWIBP ibp 0 30f $ wire estimate, bias to OTA
CWVGP vgp 0 10f $ wire estimate, array to OTA and reset path
CWVGN vgn 0 10f $ wire estimate
CWOUTP outp 0 20f $ wire estimate, OTA to CF, reset path and output pin
CWOUTN outn 0 20f $ wire estimate

XTH0 dlow park parkb vrefp vrefn vcm botp0 botn0 vdd 0 jordac_element
XTH1 dlow park parkb vrefp vrefn vcm botp1 botn1 vdd 0 jordac_element
XTH2 dlow park parkb vrefp vrefn vcm botp2 botn2 vdd 0 jordac_element
XTH3 dlow park parkb vrefp vrefn vcm botp3 botn3 vdd 0 jordac_element
XTH4 dlow park parkb vrefp vrefn vcm botp4 botn4 vdd 0 jordac_element
XTH5 dhigh park parkb vrefp vrefn vcm botp5 botn5 vdd 0 jordac_element
XTH6 dhigh park parkb vrefp vrefn vcm botp6 botn6 vdd 0 jordac_element
XTH7 dlow park parkb vrefp vrefn vcm botp7 botn7 vdd 0 jordac_element
XTH8 dhigh park parkb vrefp vrefn vcm botp8 botn8 vdd 0 jordac_element
XTH9 dhigh park parkb vrefp vrefn vcm botp9 botn9 vdd 0 jordac_element
XTH10 dhigh park parkb vrefp vrefn vcm botp10 botn10 vdd 0 jordac_element
XTH11 dlow park parkb vrefp vrefn vcm botp11 botn11 vdd 0 jordac_element
XTH12 dhigh park parkb vrefp vrefn vcm botp12 botn12 vdd 0 jordac_element
XTH13 dlow park parkb vrefp vrefn vcm botp13 botn13 vdd 0 jordac_element
XTH14 dhigh park parkb vrefp vrefn vcm botp14 botn14 vdd 0 jordac_element
XTH15 dhigh park parkb vrefp vrefn vcm botp15 botn15 vdd 0 jordac_element
XTH16 dhigh park parkb vrefp vrefn vcm botp16 botn16 vdd 0 jordac_element
XTH17 dhigh park parkb vrefp vrefn vcm botp17 botn17 vdd 0 jordac_element
XTH18 dhigh park parkb vrefp vrefn vcm botp18 botn18 vdd 0 jordac_element
XTH19 dlow park parkb vrefp vrefn vcm botp19 botn19 vdd 0 jordac_element
XTH20 dhigh park parkb vrefp vrefn vcm botp20 botn20 vdd 0 jordac_element
XTH21 dhigh park parkb vrefp vrefn vcm botp21 botn21 vdd 0 jordac_element
XTH22 dhigh park parkb vrefp vrefn vcm botp22 botn22 vdd 0 jordac_element
XTH23 dlow park parkb vrefp vrefn vcm botp23 botn23 vdd 0 jordac_element
XTH24 dhigh park parkb vrefp vrefn vcm botp24 botn24 vdd 0 jordac_element
XTH25 dhigh park parkb vrefp vrefn vcm botp25 botn25 vdd 0 jordac_element
XTH26 dlow park parkb vrefp vrefn vcm botp26 botn26 vdd 0 jordac_element
XTH27 dlow park parkb vrefp vrefn vcm botp27 botn27 vdd 0 jordac_element
XTH28 dlow park parkb vrefp vrefn vcm botp28 botn28 vdd 0 jordac_element
XTH29 dlow park parkb vrefp vrefn vcm botp29 botn29 vdd 0 jordac_element
XTH30 dlow park parkb vrefp vrefn vcm botp30 botn30 vdd 0 jordac_element
XLB0 dlow park parkb vrefp vrefn vcm botp31 botn31 vdd 0 jordac_element
XLB1 dlow park parkb vrefp vrefn vcm botp32 botn32 vdd 0 jordac_element
XLB2 dlow park parkb vrefp vrefn vcm botp33 botn33 vdd 0 jordac_element
XLB3 dlow park parkb vrefp vrefn vcm botp34 botn34 vdd 0 jordac_element
XLB4 dlow park parkb vrefp vrefn vcm botp35 botn35 vdd 0 jordac_element

* The VG bench path is noiseless, because its current noise would otherwise
* dominate below a few kHz and it is not part of the circuit.
RVGP vgp vcm 1G noisy=0
RVGN vgn vcm 1G noisy=0

* LOAD
CINJP outp tiap 2p
CINJN outn tian 2p
RTIAP tiap tia 300
RTIAN tian tia 300
CTIAP tiap 0 2p
CTIAN tian 0 2p

.options itl1=500 $ the operating point of the noise analysis needs more iterations than the default

* The nodesets start the bias and OTA near their running solution, as in the loop testbench, with
* the start-up detector off.
.nodeset v(vgp)={vcm} v(vgn)={vcm} v(outp)={vcm} v(outn)={vcm}
.nodeset v(ibn)=0.63 v(ibp)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xota.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xota.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)}
.nodeset v(xota.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xota.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xota.sense)={vcm}
.nodeset v(xota.tailp)=0.27 v(xota.tailn)=0.27 v(xota.kick)=0 v(xota.trip)={6*vcm/11}

.control
set num_threads=1

op
let vg_offset_mv = 1000*max(abs(v(vgp)-v(vcm)), abs(v(vgn)-v(vcm)))
print vg_offset_mv
if vg_offset_mv > 10
  echo "ERROR: VG sits $&vg_offset_mv mV from VCM, the noise is taken off its operating point"
end

noise v(outp,outn) vrefpsrc dec 20 100 500k 1
setplot noise2
let out_noise_lsb = onoise_total/1.5625m
let out_noise_uv = onoise_total*1e6
print out_noise_lsb out_noise_uv

* POLY RESISTOR NOISE
* Poly resistors must make noise. The check reads the reset resistor of
* jordac_fb at its own node, because the OTA's resistors lose their names once
* the OTA is drawn and the open reset gate hides this one from the output.
* At tt it reads 24 uV, the 4kTR of its 68 kohm over the band.
noise v(xfb.resetp, outn) vrefpsrc dec 5 100 500k 1
setplot noise4
let poly_noise_uv = 1e6*onoise_total_r.xfb.xrrstp.rbody
print poly_noise_uv
if poly_noise_uv < 10
  echo "ERROR: the res_high_po reset resistor shows no noise"
end
rusage all
.endc
.end
