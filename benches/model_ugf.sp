JORDAC model_ugf: unity-gain frequency of the OTA with its real load

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_array.spice

* The array's bottom plates are tied together behind 10 ohm, the parallel on-resistance of the
* element switches. Its LSB reset switch is off, as when running.

* SUPPLIES AND REFERENCES
VDDAC vddsrc_ac 0 {vdd}
RDDAC vddsrc_ac vdd_ac 1
VCMSRC vcmsrc 0 {vcm}
RCM vcmsrc vcm_r 50
LCM vcm_r vcm 1n
VTIA tia 0 0.9

* OPEN LOOP WITH ITS LOAD
* 1 GH closes the loop at DC only, and 1 F couples the drive into the inputs. CF and the array
* load the outputs as in the DAC, with VG on 1 Gohm to VCM.
XBIASAC ibn_ac ibp_ac vdd_ac 0 jordac_bias
XOTAAC inp_ac inn_ac outp_ac outn_ac vcm ibn_ac ibp_ac vdd_ac 0 jordac_ota
LFBPAC outn_ac inp_ac 1G
LFBNAC outp_ac inn_ac 1G
CACPAC inp_ac drivep 1
CACNAC inn_ac driven 1
VDRIVEP drivep 0 dc {vcm} ac 0.5
VDRIVEN driven 0 dc {vcm} ac -0.5
XFBAC vgp_ac vgn_ac outp_ac outn_ac 0 vdd_ac vdd_ac 0 jordac_fb
RVGPAC vgp_ac vcm 1G
RVGNAC vgn_ac vcm 1G
XARRAYAC
+ plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac
+ plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac plp_ac
+ pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac
+ pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac pln_ac
+ vgp_ac vgn_ac outp_ac outn_ac vcm 0 0 jordac_array
RPLPAC plp_ac vcm 10
RPLNAC pln_ac vcm 10
CINJPAC outp_ac tiap_ac 2p
CINJNAC outn_ac tian_ac 2p
RTIAPAC tiap_ac tia 300
RTIANAC tian_ac tia 300
CTIAPAC tiap_ac 0 2p
CTIANAC tian_ac 0 2p

* ROUTES BETWEEN BLOCKS
* The same estimates as in the top level, which this testbench does not include.
CWIBNAC ibn_ac 0 30f
CWIBPAC ibp_ac 0 30f
CWVGPAC vgp_ac 0 10f
CWVGNAC vgn_ac 0 10f
CWOUTPAC outp_ac 0 20f
CWOUTNAC outn_ac 0 20f

* The nodesets start the bias, OTA and floating LSB nodes near their solution, as in the loop testbench.
.nodeset v(xarrayac.lsbp)={vcm} v(xarrayac.lsbn)={vcm} v(vgp_ac)={vcm} v(vgn_ac)={vcm}
.nodeset v(inp_ac)={vcm} v(inn_ac)={vcm} v(outp_ac)={vcm} v(outn_ac)={vcm}
.nodeset v(ibn_ac)=0.63 v(ibp_ac)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotaac.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotaac.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)}
.nodeset v(xotaac.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotaac.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xotaac.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xotaac.sense)={vcm}
.nodeset v(xotaac.tailp)=0.27 v(xotaac.tailn)=0.27 v(xotaac.vcasn)=0.99 v(xotaac.kick)=0

.control
set num_threads=1
ac dec 50 1k 1G
let gain = mag((v(outp_ac) - v(outn_ac))/(v(inp_ac) - v(inn_ac)))
meas ac ugf when gain=1 fall=1
let ugf_mhz = ugf/1e6

* Input capacitance of each side at 1 MHz, where the closed loop settles, Miller share included
let input_admittance = -i(vdrivep)/v(inp_ac)
let input_capacitance = imag(input_admittance)/(2*pi*frequency)
meas ac ota_cin FIND input_capacitance AT=1e6
let ota_cin_pf = 1e12*ota_cin
print ugf_mhz ota_cin_pf
rusage all
.endc

.end
