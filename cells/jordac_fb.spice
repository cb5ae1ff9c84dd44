.subckt jordac_fb VGP VGN OUTP OUTN RSTA RSTAB VDD VSS

* P SIDE FEEDBACK CAPACITOR
XCFP0 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP1 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP2 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP3 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP4 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP5 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP6 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP7 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP8 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP9 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP10 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP11 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP12 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP13 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP14 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP15 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP16 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP17 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP18 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP19 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP20 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP21 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP22 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP23 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP24 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP25 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP26 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP27 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP28 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP29 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP30 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP31 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP32 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP33 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP34 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP35 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP36 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP37 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP38 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFP39 VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* N SIDE FEEDBACK CAPACITOR
XCFN0 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN1 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN2 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN3 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN4 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN5 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN6 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN7 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN8 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN9 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN10 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN11 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN12 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN13 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN14 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN15 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN16 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN17 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN18 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN19 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN20 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN21 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN22 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN23 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN24 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN25 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN26 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN27 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN28 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN29 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN30 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN31 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN32 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN33 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN34 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN35 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN36 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN37 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN38 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCFN39 VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* P SIDE RESET PATH
XMRSTNP VGP RSTA RESETP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, because a minimum standard gate is 1.6 Mohm at VCM in ss_cold
XMRSTPP VGP RSTAB RESETP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same diffusion as the NMOS on VG
XRRSTP RESETP OUTN VSS sky130_fd_pr__res_high_po W=0.35 L=85 $ 88 kohm with the gate at tt, clears CF to 0.01 LSB within 2.8 us

* N SIDE RESET PATH
XMRSTNN VGN RSTA RESETN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTPN VGN RSTAB RESETN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRSTN RESETN OUTP VSS sky130_fd_pr__res_high_po W=0.35 L=85

* WIRING
* Each unit of the drawn array carries about 2.8 fF between its plates besides the MIM itself, and CF
* will be drawn from the same unit, so each CF carries 40 times that here to keep the span.
CWCFP VGP OUTN 112f $ estimate, 40 units of 2.8 fF
CWCFN VGN OUTP 112f $ estimate, 40 units of 2.8 fF
CWVGP VGP VSS 10f $ wire estimate
CWVGN VGN VSS 10f $ wire estimate
CWOUTP OUTP VSS 20f $ wire estimate
CWOUTN OUTN VSS 20f $ wire estimate
.ends jordac_fb
