JORDAC model_step: slew of the OTA in the full-scale step

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_array.spice

* A full-scale step in the closed loop with its bias cell. The array's bottom plates are tied together
* behind 10 ohm, the parallel on-resistance of the element switches.

* SUPPLIES AND REFERENCES
VDDFS vddsrc_fs 0 {vdd}
RDDFS vddsrc_fs vdd_fs 1
VCMSRC vcmsrc 0 {vcm}
RCM vcmsrc vcm_r 50
LCM vcm_r vcm 1n
VTIA tia 0 0.9

* FULL-SCALE STEP
* Reset holds CF empty until 50 ns with the plates on VCM, as PARK holds them in the chip. The
* plates move to code 0 at 100 ns, to code 1023 at 300 ns and back at 800 ns.
.param t_code=100n t_up=300n t_down=800n t_edge=1n
XBIASFS ibn_fs ibp_fs vdd_fs 0 jordac_bias
VRSTFS rsta_fs 0 PWL(0 {vdd} 50n {vdd} 51n 0)
VRSTBFS rstab_fs 0 PWL(0 0 50n 0 51n {vdd})
XOTAFS vgp_fs vgn_fs outp_fs outn_fs vcm ibn_fs ibp_fs vdd_fs 0 jordac_ota
XFBFS vgp_fs vgn_fs outp_fs outn_fs rsta_fs rstab_fs vdd_fs 0 jordac_fb
XARRAYFS
+ plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs
+ plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs plp_fs
+ pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs
+ pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs pln_fs
+ vgp_fs vgn_fs outp_fs outn_fs vcm rsta_fs 0 jordac_array
VPLP plpsrc_fs 0 PWL(0 {vcm} {t_code} {vcm} {t_code + t_edge} {vrefn} {t_up} {vrefn} {t_up + t_edge} {vrefp} {t_down} {vrefp} {t_down + t_edge} {vrefn})
VPLN plnsrc_fs 0 PWL(0 {vcm} {t_code} {vcm} {t_code + t_edge} {vrefp} {t_up} {vrefp} {t_up + t_edge} {vrefn} {t_down} {vrefn} {t_down + t_edge} {vrefp})
RPLP plpsrc_fs plp_fs 10
RPLN plnsrc_fs pln_fs 10
CINJPFS outp_fs tiap_fs 2p
CINJNFS outn_fs tian_fs 2p
RTIAPFS tiap_fs tia 300
RTIANFS tian_fs tia 300
CTIAPFS tiap_fs 0 2p
CTIANFS tian_fs 0 2p

* ROUTES BETWEEN BLOCKS
* The same estimates as in the top level, which this testbench does not include.
CWIBNFS ibn_fs 0 30f
CWIBPFS ibp_fs 0 30f
CWVGPFS vgp_fs 0 10f
CWVGNFS vgn_fs 0 10f
CWOUTPFS outp_fs 0 20f
CWOUTNFS outn_fs 0 20f

* The nodesets start the bias, OTA and floating LSB nodes near their reset solution, as in the loop
* testbench. Without them the operating point of the extracted OTA did not converge at ss_cold.
.nodeset v(xarrayfs.lsbp)={vcm} v(xarrayfs.lsbn)={vcm} v(vgp_fs)={vcm} v(vgn_fs)={vcm}
.nodeset v(outp_fs)={vcm} v(outn_fs)={vcm}
.nodeset v(ibn_fs)=0.63 v(ibp_fs)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotafs.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xotafs.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)}
.nodeset v(xotafs.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xotafs.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xotafs.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xotafs.sense)={vcm}
.nodeset v(xotafs.tailp)=0.27 v(xotafs.tailn)=0.27 v(xotafs.vcasn)=0.99 v(xotafs.kick)=0

* SOLVER
.option klu

.control
set num_threads=1
tran 0.1n 1.3u 0 0.2n
let vod_fs = v(outp_fs) - v(outn_fs)
wrdata model_step.dat vod_fs
rusage all
.endc

.end
