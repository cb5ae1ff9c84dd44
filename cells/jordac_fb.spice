.subckt jordac_fb VGP VGN OUTP OUTN RSTA RSTAB VDD VSS

* P SIDE RESET PATH
XMRSTNP VGP RSTA RESETP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, because a minimum standard gate is 1.6 Mohm at VCM in ss_cold
XMRSTPP VGP RSTAB RESETP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same diffusion as the NMOS on VG
XRRSTP RESETP OUTN VSS sky130_fd_pr__res_high_po W=0.35 L=85 $ 88 kohm with the gate at tt, clears CF to 0.01 LSB within 2.8 us

* N SIDE RESET PATH
XMRSTNN VGN RSTA RESETN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTPN VGN RSTAB RESETN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRSTN RESETN OUTP VSS sky130_fd_pr__res_high_po W=0.35 L=85

.ends jordac_fb
