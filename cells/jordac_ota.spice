.subckt jordac_ota INP INN OUTP OUTN VCM IBN IBP VDD VSS

* BIAS TERMINATIONS
XMBIASN IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS unit, 10 uA
XMBIASP1 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS unit, 5 uA, feeds only VCASN
XMBIASP2 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT PAIR AND SPLIT TAIL
* The resistor between the two tail sources cuts Gm to a third without a DC
* drop, so Cc can be small for the GBW and the slew rate per side (I/2Cc)
* stays above 10 V/us.
XMTAILP1 TAILP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two fingers a tail, as drawn
XMTAILP2 TAILP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMTAILN1 TAILN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMTAILN2 TAILN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMINP1 STAGEP INP TAILP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, leaves the tail 0.22 V at ss_cold
XMINP2 STAGEP INP TAILP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ halves of a common-centroid quad
XMINN1 STAGEN INN TAILN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN2 STAGEN INN TAILN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRDEGEN TAILP TAILN VSS sky130_fd_pr__res_high_po W=0.35 L=11.5 $ 12 kohm

* FIRST STAGE LOADS
* About half of each load is fixed and half follows the CMFB, so the CMFB path
* transconductance is near a quarter of the input pair's. The fixed half is
* mirrored from IBN, like the tail, so that a ratio error between IBN and IBP
* does not move the output common mode.
XMLOADREF LOADREF IBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLOADCASC LOADBIAS VCASN LOADREF VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds XMLOADREF near the tail's drain voltage at every supply
XMLOADDIODE LOADBIAS LOADBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLOADP1 STAGEP LOADBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 9.6 um a side, trimmed to center the output common mode
XMLOADP2 STAGEP LOADBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMLOADN1 STAGEN LOADBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMLOADN2 STAGEN LOADBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMCMLOADP STAGEP CMGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.25 L=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ small gate keeps the CMGATE pole above 100 MHz
XMCMLOADN STAGEN CMGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.25 L=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* SECOND STAGE
XMOUTP1 OUTP STAGEP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=27 L=1.2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 54 um a side
XMOUTP2 OUTP STAGEP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=27 L=1.2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMOUTN1 OUTN STAGEN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=27 L=1.2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMOUTN2 OUTN STAGEN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=27 L=1.2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMSINKP1 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units, 80 uA into about 3.5 pF
XMSINKP2 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKP3 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKP4 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKP5 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKP6 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKP7 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKP8 CASCP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN1 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN2 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN3 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN4 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN5 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN6 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN7 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINKN8 CASCN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SINK CASCODE
* The sink needs a cascode for DC gain because nfet_01v8 output resistance
* hardly grows with L. The gain holds with an output at 0.4 V.
XMCASCP1 OUTP VCASN CASCP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um a side
XMCASCP2 OUTP VCASN CASCP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASCN1 OUTN VCASN CASCN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASCN2 OUTN VCASN CASCN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASBIAS VCASN IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCASDIODE VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.0 V

* MILLER COMPENSATION
XRZP STAGEP ZEROP VSS sky130_fd_pr__res_high_po W=0.35 L=12 $ 13 kohm, zero near the unity-gain frequency
XRZN STAGEN ZERON VSS sky130_fd_pr__res_high_po W=0.35 L=12
XCCP ZEROP OUTP sky130_fd_pr__cap_mim_m3_1 W=19 L=19 $ bottom plate on the output
XCCN ZERON OUTN sky130_fd_pr__cap_mim_m3_1 W=19 L=19

* CMFB SENSE
XRSP OUTP SENSE VSS sky130_fd_pr__res_high_po W=0.35 L=1000 $ 1 Mohm, over 5 times the 180 kohm of XMOUTP
XRSN OUTN SENSE VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCSP0 SENSE OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 4 units per side swamp the 50 fF of poly and gate on SENSE
XCSP1 SENSE OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSP2 SENSE OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSP3 SENSE OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSN0 SENSE OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSN1 SENSE OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSN2 SENSE OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSN3 SENSE OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* CMFB ERROR AMPLIFIER
XMCMTAILS CMTAILS IBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCMTAILR CMTAILR IBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRCMDEGEN CMTAILS CMTAILR VSS sky130_fd_pr__res_high_po W=0.35 L=25 $ 26 kohm, halves the CMFB gain
XMCMSENSE CMGATE SENSE CMTAILS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMREF CMREF VCM CMTAILR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMDIODE CMGATE CMGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCMREFDIODE CMREF CMREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* START-UP
* With VG and the outputs near 0 V the input pair is off and the loads hold the
* first stage at VDD, a stable dead state that the CMFB cannot leave. A comparator
* of the output common mode (SENSE) against 6/11 of VCM raises KICK, which pulls
* both first-stage outputs low. The trip rests on a resistor ratio and a matched
* pair, so it does not spread across corners, and a running core sits 0.12 V to
* 0.16 V of common mode above it.
* The sense side's drain lifts TRIP by up to about 0.4 V while it conducts, so the
* comparator snaps and lets go only above 0.6 V, where the input pair carries its
* tail at every corner. A plain comparator let the kick hold the core half started
* at ss_cold, with the pair starved and KICK part on.
XMDETTAIL DETTAIL IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.8 L=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1.5 uA
XMDETSENSE TRIP SENSE DETTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS pair in weak inversion, so the snap has a loop gain near 3
XMDETREF DETMIR TRIP DETTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDETDIODE DETMIR DETMIR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKICKSINK KICK DETMIR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the reference side, so a running KICK sits near 0 V
XMKICKSRC KICK IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.9 L=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ half the tail, KICK rises to VDD when dead
XRTRIPTOP VCM TRIP VSS sky130_fd_pr__res_high_po W=0.35 L=500 $ 5 of 11 segments, 280 kohm seen from TRIP
XRTRIPLOW TRIP VSS VSS sky130_fd_pr__res_high_po W=0.35 L=600 $ 0.7 uA from VCM
XMKICKP STAGEP KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKICKN STAGEN KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends jordac_ota
