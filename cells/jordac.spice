.subckt jordac VDD VSS VREFP VREFN VCM CLK PH1 PH2
+ TH30 TH29 TH28 TH27 TH26 TH25 TH24 TH23 TH22 TH21 TH20 TH19 TH18 TH17 TH16 TH15 TH14 TH13 TH12 TH11 TH10 TH9 TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0
+ LB4 LB3 LB2 LB1 LB0
+ PARK RSTA OUTP OUTN

* CLOCK AND BIAS
XCLK CLK PH1 PH2 VDD VSS jordac_clkgen
XBIAS IBN IBP VDD VSS jordac_bias

* AMPLIFIER AND FEEDBACK
XOTA VGP VGN OUTP OUTN VCM IBN IBP VDD VSS jordac_ota
XFB VGP VGN OUTP OUTN RSTA RSTAB VDD VSS jordac_fb

* ARRAY
XARRAY
+ BOTP35 BOTP34 BOTP33 BOTP32 BOTP31 BOTP30 BOTP29 BOTP28 BOTP27 BOTP26 BOTP25 BOTP24 BOTP23 BOTP22 BOTP21 BOTP20 BOTP19 BOTP18
+ BOTP17 BOTP16 BOTP15 BOTP14 BOTP13 BOTP12 BOTP11 BOTP10 BOTP9 BOTP8 BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0
+ BOTN35 BOTN34 BOTN33 BOTN32 BOTN31 BOTN30 BOTN29 BOTN28 BOTN27 BOTN26 BOTN25 BOTN24 BOTN23 BOTN22 BOTN21 BOTN20 BOTN19 BOTN18
+ BOTN17 BOTN16 BOTN15 BOTN14 BOTN13 BOTN12 BOTN11 BOTN10 BOTN9 BOTN8 BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0
+ VGP VGN OUTP OUTN VCM RSTA VSS jordac_array

* ELEMENTS
XTH0 TH0 PARK PARKB VREFP VREFN VCM BOTP0 BOTN0 VDD VSS jordac_element
XTH1 TH1 PARK PARKB VREFP VREFN VCM BOTP1 BOTN1 VDD VSS jordac_element
XTH2 TH2 PARK PARKB VREFP VREFN VCM BOTP2 BOTN2 VDD VSS jordac_element
XTH3 TH3 PARK PARKB VREFP VREFN VCM BOTP3 BOTN3 VDD VSS jordac_element
XTH4 TH4 PARK PARKB VREFP VREFN VCM BOTP4 BOTN4 VDD VSS jordac_element
XTH5 TH5 PARK PARKB VREFP VREFN VCM BOTP5 BOTN5 VDD VSS jordac_element
XTH6 TH6 PARK PARKB VREFP VREFN VCM BOTP6 BOTN6 VDD VSS jordac_element
XTH7 TH7 PARK PARKB VREFP VREFN VCM BOTP7 BOTN7 VDD VSS jordac_element
XTH8 TH8 PARK PARKB VREFP VREFN VCM BOTP8 BOTN8 VDD VSS jordac_element
XTH9 TH9 PARK PARKB VREFP VREFN VCM BOTP9 BOTN9 VDD VSS jordac_element
XTH10 TH10 PARK PARKB VREFP VREFN VCM BOTP10 BOTN10 VDD VSS jordac_element
XTH11 TH11 PARK PARKB VREFP VREFN VCM BOTP11 BOTN11 VDD VSS jordac_element
XTH12 TH12 PARK PARKB VREFP VREFN VCM BOTP12 BOTN12 VDD VSS jordac_element
XTH13 TH13 PARK PARKB VREFP VREFN VCM BOTP13 BOTN13 VDD VSS jordac_element
XTH14 TH14 PARK PARKB VREFP VREFN VCM BOTP14 BOTN14 VDD VSS jordac_element
XTH15 TH15 PARK PARKB VREFP VREFN VCM BOTP15 BOTN15 VDD VSS jordac_element
XTH16 TH16 PARK PARKB VREFP VREFN VCM BOTP16 BOTN16 VDD VSS jordac_element
XTH17 TH17 PARK PARKB VREFP VREFN VCM BOTP17 BOTN17 VDD VSS jordac_element
XTH18 TH18 PARK PARKB VREFP VREFN VCM BOTP18 BOTN18 VDD VSS jordac_element
XTH19 TH19 PARK PARKB VREFP VREFN VCM BOTP19 BOTN19 VDD VSS jordac_element
XTH20 TH20 PARK PARKB VREFP VREFN VCM BOTP20 BOTN20 VDD VSS jordac_element
XTH21 TH21 PARK PARKB VREFP VREFN VCM BOTP21 BOTN21 VDD VSS jordac_element
XTH22 TH22 PARK PARKB VREFP VREFN VCM BOTP22 BOTN22 VDD VSS jordac_element
XTH23 TH23 PARK PARKB VREFP VREFN VCM BOTP23 BOTN23 VDD VSS jordac_element
XTH24 TH24 PARK PARKB VREFP VREFN VCM BOTP24 BOTN24 VDD VSS jordac_element
XTH25 TH25 PARK PARKB VREFP VREFN VCM BOTP25 BOTN25 VDD VSS jordac_element
XTH26 TH26 PARK PARKB VREFP VREFN VCM BOTP26 BOTN26 VDD VSS jordac_element
XTH27 TH27 PARK PARKB VREFP VREFN VCM BOTP27 BOTN27 VDD VSS jordac_element
XTH28 TH28 PARK PARKB VREFP VREFN VCM BOTP28 BOTN28 VDD VSS jordac_element
XTH29 TH29 PARK PARKB VREFP VREFN VCM BOTP29 BOTN29 VDD VSS jordac_element
XTH30 TH30 PARK PARKB VREFP VREFN VCM BOTP30 BOTN30 VDD VSS jordac_element
XLB0 LB0 PARK PARKB VREFP VREFN VCM BOTP31 BOTN31 VDD VSS jordac_element
XLB1 LB1 PARK PARKB VREFP VREFN VCM BOTP32 BOTN32 VDD VSS jordac_element
XLB2 LB2 PARK PARKB VREFP VREFN VCM BOTP33 BOTN33 VDD VSS jordac_element
XLB3 LB3 PARK PARKB VREFP VREFN VCM BOTP34 BOTN34 VDD VSS jordac_element
XLB4 LB4 PARK PARKB VREFP VREFN VCM BOTP35 BOTN35 VDD VSS jordac_element

* CONTROL COMPLEMENTS
XPARKB PARK VSS VSS VDD VDD PARKB sky130_fd_sc_hd__inv_4 $ 36 elements on PARKB
XRSTAB RSTA VSS VSS VDD VDD RSTAB sky130_fd_sc_hd__inv_1
CWPARK PARK VSS 60f $ wire estimate, runs past 36 elements
CWPARKB PARKB VSS 60f $ wire estimate
CWPH1 PH1 VSS 20f $ wire estimate to the logic
CWPH2 PH2 VSS 20f $ wire estimate to the logic

* ROUTES BETWEEN BLOCKS
CWIBN IBN VSS 30f $ wire estimate, bias to OTA
CWIBP IBP VSS 30f $ wire estimate, bias to OTA
CWVGP VGP VSS 10f $ wire estimate, array to OTA and reset path
CWVGN VGN VSS 10f $ wire estimate
CWOUTP OUTP VSS 20f $ wire estimate, OTA to CF, reset path and output pin
CWOUTN OUTN VSS 20f $ wire estimate

* PLATE ROUTES
* Every plate carries the longest route's estimate, cell to unit under the array, since the routes
* are not drawn yet. Each cell feeds mirror-image ports in the two halves, so one of its routes is
* up to about 150 um longer than the other.
CWBOTP0 BOTP0 VSS 20f $ wire estimate, the longest route
CWBOTP1 BOTP1 VSS 20f $ wire estimate
CWBOTP2 BOTP2 VSS 20f $ wire estimate
CWBOTP3 BOTP3 VSS 20f $ wire estimate
CWBOTP4 BOTP4 VSS 20f $ wire estimate
CWBOTP5 BOTP5 VSS 20f $ wire estimate
CWBOTP6 BOTP6 VSS 20f $ wire estimate
CWBOTP7 BOTP7 VSS 20f $ wire estimate
CWBOTP8 BOTP8 VSS 20f $ wire estimate
CWBOTP9 BOTP9 VSS 20f $ wire estimate
CWBOTP10 BOTP10 VSS 20f $ wire estimate
CWBOTP11 BOTP11 VSS 20f $ wire estimate
CWBOTP12 BOTP12 VSS 20f $ wire estimate
CWBOTP13 BOTP13 VSS 20f $ wire estimate
CWBOTP14 BOTP14 VSS 20f $ wire estimate
CWBOTP15 BOTP15 VSS 20f $ wire estimate
CWBOTP16 BOTP16 VSS 20f $ wire estimate
CWBOTP17 BOTP17 VSS 20f $ wire estimate
CWBOTP18 BOTP18 VSS 20f $ wire estimate
CWBOTP19 BOTP19 VSS 20f $ wire estimate
CWBOTP20 BOTP20 VSS 20f $ wire estimate
CWBOTP21 BOTP21 VSS 20f $ wire estimate
CWBOTP22 BOTP22 VSS 20f $ wire estimate
CWBOTP23 BOTP23 VSS 20f $ wire estimate
CWBOTP24 BOTP24 VSS 20f $ wire estimate
CWBOTP25 BOTP25 VSS 20f $ wire estimate
CWBOTP26 BOTP26 VSS 20f $ wire estimate
CWBOTP27 BOTP27 VSS 20f $ wire estimate
CWBOTP28 BOTP28 VSS 20f $ wire estimate
CWBOTP29 BOTP29 VSS 20f $ wire estimate
CWBOTP30 BOTP30 VSS 20f $ wire estimate
CWBOTP31 BOTP31 VSS 20f $ wire estimate
CWBOTP32 BOTP32 VSS 20f $ wire estimate
CWBOTP33 BOTP33 VSS 20f $ wire estimate
CWBOTP34 BOTP34 VSS 20f $ wire estimate
CWBOTP35 BOTP35 VSS 20f $ wire estimate
CWBOTN0 BOTN0 VSS 20f $ wire estimate
CWBOTN1 BOTN1 VSS 20f $ wire estimate
CWBOTN2 BOTN2 VSS 20f $ wire estimate
CWBOTN3 BOTN3 VSS 20f $ wire estimate
CWBOTN4 BOTN4 VSS 20f $ wire estimate
CWBOTN5 BOTN5 VSS 20f $ wire estimate
CWBOTN6 BOTN6 VSS 20f $ wire estimate
CWBOTN7 BOTN7 VSS 20f $ wire estimate
CWBOTN8 BOTN8 VSS 20f $ wire estimate
CWBOTN9 BOTN9 VSS 20f $ wire estimate
CWBOTN10 BOTN10 VSS 20f $ wire estimate
CWBOTN11 BOTN11 VSS 20f $ wire estimate
CWBOTN12 BOTN12 VSS 20f $ wire estimate
CWBOTN13 BOTN13 VSS 20f $ wire estimate
CWBOTN14 BOTN14 VSS 20f $ wire estimate
CWBOTN15 BOTN15 VSS 20f $ wire estimate
CWBOTN16 BOTN16 VSS 20f $ wire estimate
CWBOTN17 BOTN17 VSS 20f $ wire estimate
CWBOTN18 BOTN18 VSS 20f $ wire estimate
CWBOTN19 BOTN19 VSS 20f $ wire estimate
CWBOTN20 BOTN20 VSS 20f $ wire estimate
CWBOTN21 BOTN21 VSS 20f $ wire estimate
CWBOTN22 BOTN22 VSS 20f $ wire estimate
CWBOTN23 BOTN23 VSS 20f $ wire estimate
CWBOTN24 BOTN24 VSS 20f $ wire estimate
CWBOTN25 BOTN25 VSS 20f $ wire estimate
CWBOTN26 BOTN26 VSS 20f $ wire estimate
CWBOTN27 BOTN27 VSS 20f $ wire estimate
CWBOTN28 BOTN28 VSS 20f $ wire estimate
CWBOTN29 BOTN29 VSS 20f $ wire estimate
CWBOTN30 BOTN30 VSS 20f $ wire estimate
CWBOTN31 BOTN31 VSS 20f $ wire estimate
CWBOTN32 BOTN32 VSS 20f $ wire estimate
CWBOTN33 BOTN33 VSS 20f $ wire estimate
CWBOTN34 BOTN34 VSS 20f $ wire estimate
CWBOTN35 BOTN35 VSS 20f $ wire estimate
.ends jordac
