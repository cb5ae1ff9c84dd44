.subckt jordac_array
+ BOTP35 BOTP34 BOTP33 BOTP32 BOTP31 BOTP30 BOTP29 BOTP28 BOTP27 BOTP26 BOTP25 BOTP24 BOTP23 BOTP22 BOTP21 BOTP20 BOTP19 BOTP18
+ BOTP17 BOTP16 BOTP15 BOTP14 BOTP13 BOTP12 BOTP11 BOTP10 BOTP9 BOTP8 BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0
+ BOTN35 BOTN34 BOTN33 BOTN32 BOTN31 BOTN30 BOTN29 BOTN28 BOTN27 BOTN26 BOTN25 BOTN24 BOTN23 BOTN22 BOTN21 BOTN20 BOTN19 BOTN18
+ BOTN17 BOTN16 BOTN15 BOTN14 BOTN13 BOTN12 BOTN11 BOTN10 BOTN9 BOTN8 BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0
+ VGP VGN OUTP OUTN VCM RSTA VSS

* P SIDE THERMOMETER UNITS, SLOT k ON BOTPk
XTP0 VGP BOTP0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP1 VGP BOTP1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP2 VGP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP3 VGP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP4 VGP BOTP4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP5 VGP BOTP5 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP6 VGP BOTP6 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP7 VGP BOTP7 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP8 VGP BOTP8 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP9 VGP BOTP9 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP10 VGP BOTP10 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP11 VGP BOTP11 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP12 VGP BOTP12 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP13 VGP BOTP13 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP14 VGP BOTP14 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP15 VGP BOTP15 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP16 VGP BOTP16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP17 VGP BOTP17 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP18 VGP BOTP18 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP19 VGP BOTP19 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP20 VGP BOTP20 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP21 VGP BOTP21 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP22 VGP BOTP22 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP23 VGP BOTP23 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP24 VGP BOTP24 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP25 VGP BOTP25 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP26 VGP BOTP26 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP27 VGP BOTP27 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP28 VGP BOTP28 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP29 VGP BOTP29 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTP30 VGP BOTP30 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* P SIDE BINARY LSB UNITS
XLP0_0 LSBP BOTP31 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP1_0 LSBP BOTP32 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP1_1 LSBP BOTP32 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP2_0 LSBP BOTP33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP2_1 LSBP BOTP33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP2_2 LSBP BOTP33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP2_3 LSBP BOTP33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_0 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_1 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_2 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_3 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_4 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_5 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_6 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP3_7 LSBP BOTP34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_0 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_1 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_2 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_3 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_4 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_5 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_6 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_7 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_8 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_9 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_10 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_11 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_12 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_13 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_14 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLP4_15 LSBP BOTP35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* P SIDE BRIDGE AND LSB NODE RESET
XBP LSBP VGP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ bottom plate on VG, its substrate cap sees virtual ground
XRP LSBP RSTA VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its overlap only adds to Cp

* P SIDE FEEDBACK CAPACITOR, VGP TO OUTN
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

* N SIDE THERMOMETER UNITS, SLOT k ON BOTNk
XTN0 VGN BOTN0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN1 VGN BOTN1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN2 VGN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN3 VGN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN4 VGN BOTN4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN5 VGN BOTN5 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN6 VGN BOTN6 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN7 VGN BOTN7 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN8 VGN BOTN8 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN9 VGN BOTN9 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN10 VGN BOTN10 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN11 VGN BOTN11 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN12 VGN BOTN12 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN13 VGN BOTN13 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN14 VGN BOTN14 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN15 VGN BOTN15 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN16 VGN BOTN16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN17 VGN BOTN17 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN18 VGN BOTN18 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN19 VGN BOTN19 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN20 VGN BOTN20 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN21 VGN BOTN21 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN22 VGN BOTN22 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN23 VGN BOTN23 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN24 VGN BOTN24 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN25 VGN BOTN25 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN26 VGN BOTN26 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN27 VGN BOTN27 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN28 VGN BOTN28 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN29 VGN BOTN29 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XTN30 VGN BOTN30 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* N SIDE BINARY LSB UNITS
XLN0_0 LSBN BOTN31 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN1_0 LSBN BOTN32 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN1_1 LSBN BOTN32 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN2_0 LSBN BOTN33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN2_1 LSBN BOTN33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN2_2 LSBN BOTN33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN2_3 LSBN BOTN33 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_0 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_1 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_2 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_3 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_4 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_5 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_6 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN3_7 LSBN BOTN34 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_0 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_1 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_2 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_3 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_4 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_5 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_6 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_7 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_8 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_9 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_10 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_11 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_12 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_13 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_14 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XLN4_15 LSBN BOTN35 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* N SIDE BRIDGE AND LSB NODE RESET
XBN LSBN VGN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ bottom plate on VG, its substrate cap sees virtual ground
XRN LSBN RSTA VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its overlap only adds to Cp

* N SIDE FEEDBACK CAPACITOR, VGN TO OUTP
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
.ends jordac_array
