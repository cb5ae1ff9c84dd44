JORDAC loop gain of the OTA with feedback network, array, element cells and load

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_element.spice

* One core is measured in both configurations. RSTA and PARK are low for the
* running loop and its transient cross-check, then rst_level raises both, as
* the reset sequencer does, and the ac analyses are repeated in reset. This
* keeps the transient to one core.

.param t_dm=100n t_cm=1u t_edge=1n rst_level=0

* SUPPLIES AND REFERENCES
* The OTA and the bias each have their own supply source, so that their
* currents are read at their ports.
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VDDOTA vddota_source 0 {vdd}
RDDOTA vddota_source vddota 1
VDDBIAS vddbias_source 0 {vdd}
RDDBIAS vddbias_source vddbias 1
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp_r 50
LREFP vrefp_r vrefp 1n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn_r 50
LREFN vrefn_r vrefn 1n
VCM vcm_source 0 {vcm}
RCM vcm_source vcm_r 50
LCM vcm_r vcm 1n

* OTA COMMON-MODE REFERENCE
* The OTA VCM pin has its own source, which carries the ac drive of the
* common-mode loop measurement and a 10 mV step for its transient cross-check.
VCMPIN vcmpin_source 0 dc {vcm} ac 0 pwl(0 {vcm} {t_cm} {vcm} {t_cm + t_edge} {vcm + 0.01})
RCMPIN vcmpin_source vcmpin_r 50
LCMPIN vcmpin_r vcmpin 1n

* BIAS
XBIAS ibn ibp vddbias 0 jordac_bias

* RESET AND PARK THROUGH LOGIC OUTPUT CELLS
VRSTA rsta_in 0 dc {rst_level}
XBRSTA rsta_in 0 0 vdd vdd rsta sky130_fd_sc_hd__buf_2
XRSTAB rsta 0 0 vdd vdd rstab sky130_fd_sc_hd__inv_1
VPARK park_in 0 dc {rst_level}
XBPARK park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_4
XPARKB park 0 0 vdd vdd parkb sky130_fd_sc_hd__inv_4
CWPARK park 0 60f $ wire estimate
CWPARKB parkb 0 60f $ wire estimate

* ELEMENT INPUTS THROUGH LOGIC OUTPUT CELLS
* Midscale code 512 holds the first 16 slots of the switching order high
* (slots 5, 6, 8 to 10, 12, 14 to 18, 20 to 22, 24 and 25) and the LSB bits
* low. Slot 19, seventeenth in the order, rises at t_dm for a 32 LSB
* differential step.
VHIGH high_in 0 {vdd}
VLOW low_in 0 0
VSTEP step_in 0 pwl(0 0 {t_dm} 0 {t_dm + t_edge} {vdd})
XBTH0 low_in 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
XBTH1 low_in 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
XBTH2 low_in 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
XBTH3 low_in 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
XBTH4 low_in 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
XBTH5 high_in 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
XBTH6 high_in 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
XBTH7 low_in 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
XBTH8 high_in 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
XBTH9 high_in 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
XBTH10 high_in 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
XBTH11 low_in 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
XBTH12 high_in 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
XBTH13 low_in 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
XBTH14 high_in 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
XBTH15 high_in 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
XBTH16 high_in 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
XBTH17 high_in 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
XBTH18 high_in 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
XBTH19 step_in 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
XBTH20 high_in 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
XBTH21 high_in 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
XBTH22 high_in 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
XBTH23 low_in 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
XBTH24 high_in 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
XBTH25 high_in 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
XBTH26 low_in 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
XBTH27 low_in 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
XBTH28 low_in 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
XBTH29 low_in 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
XBTH30 low_in 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2
XBLB0 low_in 0 0 vdd vdd lb0 sky130_fd_sc_hd__buf_2
XBLB1 low_in 0 0 vdd vdd lb1 sky130_fd_sc_hd__buf_2
XBLB2 low_in 0 0 vdd vdd lb2 sky130_fd_sc_hd__buf_2
XBLB3 low_in 0 0 vdd vdd lb3 sky130_fd_sc_hd__buf_2
XBLB4 low_in 0 0 vdd vdd lb4 sky130_fd_sc_hd__buf_2

XTH0 th0 park parkb vrefp vrefn vcm botp0 botn0 vdd 0 jordac_element
XTH1 th1 park parkb vrefp vrefn vcm botp1 botn1 vdd 0 jordac_element
XTH2 th2 park parkb vrefp vrefn vcm botp2 botn2 vdd 0 jordac_element
XTH3 th3 park parkb vrefp vrefn vcm botp3 botn3 vdd 0 jordac_element
XTH4 th4 park parkb vrefp vrefn vcm botp4 botn4 vdd 0 jordac_element
XTH5 th5 park parkb vrefp vrefn vcm botp5 botn5 vdd 0 jordac_element
XTH6 th6 park parkb vrefp vrefn vcm botp6 botn6 vdd 0 jordac_element
XTH7 th7 park parkb vrefp vrefn vcm botp7 botn7 vdd 0 jordac_element
XTH8 th8 park parkb vrefp vrefn vcm botp8 botn8 vdd 0 jordac_element
XTH9 th9 park parkb vrefp vrefn vcm botp9 botn9 vdd 0 jordac_element
XTH10 th10 park parkb vrefp vrefn vcm botp10 botn10 vdd 0 jordac_element
XTH11 th11 park parkb vrefp vrefn vcm botp11 botn11 vdd 0 jordac_element
XTH12 th12 park parkb vrefp vrefn vcm botp12 botn12 vdd 0 jordac_element
XTH13 th13 park parkb vrefp vrefn vcm botp13 botn13 vdd 0 jordac_element
XTH14 th14 park parkb vrefp vrefn vcm botp14 botn14 vdd 0 jordac_element
XTH15 th15 park parkb vrefp vrefn vcm botp15 botn15 vdd 0 jordac_element
XTH16 th16 park parkb vrefp vrefn vcm botp16 botn16 vdd 0 jordac_element
XTH17 th17 park parkb vrefp vrefn vcm botp17 botn17 vdd 0 jordac_element
XTH18 th18 park parkb vrefp vrefn vcm botp18 botn18 vdd 0 jordac_element
XTH19 th19 park parkb vrefp vrefn vcm botp19 botn19 vdd 0 jordac_element
XTH20 th20 park parkb vrefp vrefn vcm botp20 botn20 vdd 0 jordac_element
XTH21 th21 park parkb vrefp vrefn vcm botp21 botn21 vdd 0 jordac_element
XTH22 th22 park parkb vrefp vrefn vcm botp22 botn22 vdd 0 jordac_element
XTH23 th23 park parkb vrefp vrefn vcm botp23 botn23 vdd 0 jordac_element
XTH24 th24 park parkb vrefp vrefn vcm botp24 botn24 vdd 0 jordac_element
XTH25 th25 park parkb vrefp vrefn vcm botp25 botn25 vdd 0 jordac_element
XTH26 th26 park parkb vrefp vrefn vcm botp26 botn26 vdd 0 jordac_element
XTH27 th27 park parkb vrefp vrefn vcm botp27 botn27 vdd 0 jordac_element
XTH28 th28 park parkb vrefp vrefn vcm botp28 botn28 vdd 0 jordac_element
XTH29 th29 park parkb vrefp vrefn vcm botp29 botn29 vdd 0 jordac_element
XTH30 th30 park parkb vrefp vrefn vcm botp30 botn30 vdd 0 jordac_element
XLB0 lb0 park parkb vrefp vrefn vcm botp31 botn31 vdd 0 jordac_element
XLB1 lb1 park parkb vrefp vrefn vcm botp32 botn32 vdd 0 jordac_element
XLB2 lb2 park parkb vrefp vrefn vcm botp33 botn33 vdd 0 jordac_element
XLB3 lb3 park parkb vrefp vrefn vcm botp34 botn34 vdd 0 jordac_element
XLB4 lb4 park parkb vrefp vrefn vcm botp35 botn35 vdd 0 jordac_element

* CORE
XOTA inp inn outp outn vcmpin ibn ibp vddota 0 jordac_ota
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

* INJECTION
* Middlebrook injection between the array's VG node and the OTA input, anti-phase
* on the two sides. The current sources carry the second injection of the exact loop gain.
VINJP inp vgp dc 0 ac 0.5
VINJN inn vgn dc 0 ac -0.5
IINJP 0 vgp dc 0 ac 0
IINJN 0 vgn dc 0 ac 0

* VG has no DC path with RSTA low, so a bench resistor sets its operating point.
* It is 1 Gohm rather than 1 Tohm because about 0.5 pA of junction and gate
* leakage at ff_hot pulls VG 0.45 V low through 1 Tohm. Its pole sits near 40 Hz.
RVGP vgp vcm 1G
RVGN vgn vcm 1G

* INJECTION CAPACITORS INTO THE TIA INPUT MODEL
CINJP outp tiap 2p
CINJN outn tian 2p
RTIAP tiap tia 300
RTIAN tian tia 300
CTIAP tiap 0 2p
CTIAN tian 0 2p
VTIA tia 0 0.9

* SOLVER
* Every ac analysis solves the operating point again. From a cold start each
* solve fell back to gmin stepping, about 11 s with the element cells in place.
* The nodesets start the bias and OTA nodes near their solution, so Newton
* converges directly. The PMOS-side guesses are fitted to the three corners,
* where the supply and the PMOS threshold move together. At ff_hot the
* break-before-make loops of the element cells also need a start, which
* their code gives. Every driver node of the element cells and each logic
* output cell gets its level from the code and rst_level, because the OTA's
* own configuration simulates the kit's extracted logic cells, and with
* fewer guesses every solve there, in reset too, fell back to gmin stepping.
* KLU factors this matrix faster than the default solver, and the deck has no
* noise analysis, which KLU breaks.
.nodeset v(vgp)={vcm} v(vgn)={vcm} v(inp)={vcm} v(inn)={vcm} v(outp)={vcm} v(outn)={vcm}
.nodeset v(ibn)=0.63 v(ibp)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xota.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xota.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)}
.nodeset v(xota.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xota.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xota.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xota.sense)={vcm}
.nodeset v(xota.tailp)=0.27 v(xota.tailn)=0.27 v(xota.vcasn)=0.99 v(xota.kick)=0
.nodeset v(xota.trip)={6*vcm/11}
.nodeset v(xth5.one_p)={rst_level} v(xth6.one_p)={rst_level} v(xth8.one_p)={rst_level} v(xth9.one_p)={rst_level} v(xth10.one_p)={rst_level} v(xth12.one_p)={rst_level} v(xth14.one_p)={rst_level} v(xth15.one_p)={rst_level}
.nodeset v(xth16.one_p)={rst_level} v(xth17.one_p)={rst_level} v(xth18.one_p)={rst_level} v(xth20.one_p)={rst_level} v(xth21.one_p)={rst_level} v(xth22.one_p)={rst_level} v(xth24.one_p)={rst_level} v(xth25.one_p)={rst_level}
.nodeset v(xth0.one_p)={vdd} v(xth1.one_p)={vdd} v(xth2.one_p)={vdd} v(xth3.one_p)={vdd} v(xth4.one_p)={vdd} v(xth7.one_p)={vdd} v(xth11.one_p)={vdd} v(xth13.one_p)={vdd}
.nodeset v(xth19.one_p)={vdd} v(xth23.one_p)={vdd} v(xth26.one_p)={vdd} v(xth27.one_p)={vdd} v(xth28.one_p)={vdd} v(xth29.one_p)={vdd} v(xth30.one_p)={vdd} v(xlb0.one_p)={vdd}
.nodeset v(xlb1.one_p)={vdd} v(xlb2.one_p)={vdd} v(xlb3.one_p)={vdd} v(xlb4.one_p)={vdd}
.nodeset v(xth0.one_n)=0 v(xth0.zero_n)={vdd - rst_level} v(xth0.zero_p)={rst_level} v(xth0.park_n)={rst_level} v(xth0.park_p)={vdd - rst_level} v(xth1.one_n)=0
.nodeset v(xth1.zero_n)={vdd - rst_level} v(xth1.zero_p)={rst_level} v(xth1.park_n)={rst_level} v(xth1.park_p)={vdd - rst_level} v(xth2.one_n)=0 v(xth2.zero_n)={vdd - rst_level}
.nodeset v(xth2.zero_p)={rst_level} v(xth2.park_n)={rst_level} v(xth2.park_p)={vdd - rst_level} v(xth3.one_n)=0 v(xth3.zero_n)={vdd - rst_level} v(xth3.zero_p)={rst_level}
.nodeset v(xth3.park_n)={rst_level} v(xth3.park_p)={vdd - rst_level} v(xth4.one_n)=0 v(xth4.zero_n)={vdd - rst_level} v(xth4.zero_p)={rst_level} v(xth4.park_n)={rst_level}
.nodeset v(xth4.park_p)={vdd - rst_level} v(xth5.one_n)={vdd - rst_level} v(xth5.zero_n)=0 v(xth5.zero_p)={vdd} v(xth5.park_n)={rst_level} v(xth5.park_p)={vdd - rst_level}
.nodeset v(xth6.one_n)={vdd - rst_level} v(xth6.zero_n)=0 v(xth6.zero_p)={vdd} v(xth6.park_n)={rst_level} v(xth6.park_p)={vdd - rst_level} v(xth7.one_n)=0
.nodeset v(xth7.zero_n)={vdd - rst_level} v(xth7.zero_p)={rst_level} v(xth7.park_n)={rst_level} v(xth7.park_p)={vdd - rst_level} v(xth8.one_n)={vdd - rst_level} v(xth8.zero_n)=0
.nodeset v(xth8.zero_p)={vdd} v(xth8.park_n)={rst_level} v(xth8.park_p)={vdd - rst_level} v(xth9.one_n)={vdd - rst_level} v(xth9.zero_n)=0 v(xth9.zero_p)={vdd}
.nodeset v(xth9.park_n)={rst_level} v(xth9.park_p)={vdd - rst_level} v(xth10.one_n)={vdd - rst_level} v(xth10.zero_n)=0 v(xth10.zero_p)={vdd} v(xth10.park_n)={rst_level}
.nodeset v(xth10.park_p)={vdd - rst_level} v(xth11.one_n)=0 v(xth11.zero_n)={vdd - rst_level} v(xth11.zero_p)={rst_level} v(xth11.park_n)={rst_level} v(xth11.park_p)={vdd - rst_level}
.nodeset v(xth12.one_n)={vdd - rst_level} v(xth12.zero_n)=0 v(xth12.zero_p)={vdd} v(xth12.park_n)={rst_level} v(xth12.park_p)={vdd - rst_level} v(xth13.one_n)=0
.nodeset v(xth13.zero_n)={vdd - rst_level} v(xth13.zero_p)={rst_level} v(xth13.park_n)={rst_level} v(xth13.park_p)={vdd - rst_level} v(xth14.one_n)={vdd - rst_level} v(xth14.zero_n)=0
.nodeset v(xth14.zero_p)={vdd} v(xth14.park_n)={rst_level} v(xth14.park_p)={vdd - rst_level} v(xth15.one_n)={vdd - rst_level} v(xth15.zero_n)=0 v(xth15.zero_p)={vdd}
.nodeset v(xth15.park_n)={rst_level} v(xth15.park_p)={vdd - rst_level} v(xth16.one_n)={vdd - rst_level} v(xth16.zero_n)=0 v(xth16.zero_p)={vdd} v(xth16.park_n)={rst_level}
.nodeset v(xth16.park_p)={vdd - rst_level} v(xth17.one_n)={vdd - rst_level} v(xth17.zero_n)=0 v(xth17.zero_p)={vdd} v(xth17.park_n)={rst_level} v(xth17.park_p)={vdd - rst_level}
.nodeset v(xth18.one_n)={vdd - rst_level} v(xth18.zero_n)=0 v(xth18.zero_p)={vdd} v(xth18.park_n)={rst_level} v(xth18.park_p)={vdd - rst_level} v(xth19.one_n)=0
.nodeset v(xth19.zero_n)={vdd - rst_level} v(xth19.zero_p)={rst_level} v(xth19.park_n)={rst_level} v(xth19.park_p)={vdd - rst_level} v(xth20.one_n)={vdd - rst_level} v(xth20.zero_n)=0
.nodeset v(xth20.zero_p)={vdd} v(xth20.park_n)={rst_level} v(xth20.park_p)={vdd - rst_level} v(xth21.one_n)={vdd - rst_level} v(xth21.zero_n)=0 v(xth21.zero_p)={vdd}
.nodeset v(xth21.park_n)={rst_level} v(xth21.park_p)={vdd - rst_level} v(xth22.one_n)={vdd - rst_level} v(xth22.zero_n)=0 v(xth22.zero_p)={vdd} v(xth22.park_n)={rst_level}
.nodeset v(xth22.park_p)={vdd - rst_level} v(xth23.one_n)=0 v(xth23.zero_n)={vdd - rst_level} v(xth23.zero_p)={rst_level} v(xth23.park_n)={rst_level} v(xth23.park_p)={vdd - rst_level}
.nodeset v(xth24.one_n)={vdd - rst_level} v(xth24.zero_n)=0 v(xth24.zero_p)={vdd} v(xth24.park_n)={rst_level} v(xth24.park_p)={vdd - rst_level} v(xth25.one_n)={vdd - rst_level}
.nodeset v(xth25.zero_n)=0 v(xth25.zero_p)={vdd} v(xth25.park_n)={rst_level} v(xth25.park_p)={vdd - rst_level} v(xth26.one_n)=0 v(xth26.zero_n)={vdd - rst_level}
.nodeset v(xth26.zero_p)={rst_level} v(xth26.park_n)={rst_level} v(xth26.park_p)={vdd - rst_level} v(xth27.one_n)=0 v(xth27.zero_n)={vdd - rst_level} v(xth27.zero_p)={rst_level}
.nodeset v(xth27.park_n)={rst_level} v(xth27.park_p)={vdd - rst_level} v(xth28.one_n)=0 v(xth28.zero_n)={vdd - rst_level} v(xth28.zero_p)={rst_level} v(xth28.park_n)={rst_level}
.nodeset v(xth28.park_p)={vdd - rst_level} v(xth29.one_n)=0 v(xth29.zero_n)={vdd - rst_level} v(xth29.zero_p)={rst_level} v(xth29.park_n)={rst_level} v(xth29.park_p)={vdd - rst_level}
.nodeset v(xth30.one_n)=0 v(xth30.zero_n)={vdd - rst_level} v(xth30.zero_p)={rst_level} v(xth30.park_n)={rst_level} v(xth30.park_p)={vdd - rst_level} v(xlb0.one_n)=0
.nodeset v(xlb0.zero_n)={vdd - rst_level} v(xlb0.zero_p)={rst_level} v(xlb0.park_n)={rst_level} v(xlb0.park_p)={vdd - rst_level} v(xlb1.one_n)=0 v(xlb1.zero_n)={vdd - rst_level}
.nodeset v(xlb1.zero_p)={rst_level} v(xlb1.park_n)={rst_level} v(xlb1.park_p)={vdd - rst_level} v(xlb2.one_n)=0 v(xlb2.zero_n)={vdd - rst_level} v(xlb2.zero_p)={rst_level}
.nodeset v(xlb2.park_n)={rst_level} v(xlb2.park_p)={vdd - rst_level} v(xlb3.one_n)=0 v(xlb3.zero_n)={vdd - rst_level} v(xlb3.zero_p)={rst_level} v(xlb3.park_n)={rst_level}
.nodeset v(xlb3.park_p)={vdd - rst_level} v(xlb4.one_n)=0 v(xlb4.zero_n)={vdd - rst_level} v(xlb4.zero_p)={rst_level} v(xlb4.park_n)={rst_level} v(xlb4.park_p)={vdd - rst_level}
.nodeset v(th0)=0 v(th1)=0 v(th2)=0 v(th3)=0 v(th4)=0 v(th5)={vdd} v(th6)={vdd} v(th7)=0
.nodeset v(th8)={vdd} v(th9)={vdd} v(th10)={vdd} v(th11)=0 v(th12)={vdd} v(th13)=0 v(th14)={vdd} v(th15)={vdd}
.nodeset v(th16)={vdd} v(th17)={vdd} v(th18)={vdd} v(th20)={vdd} v(th21)={vdd} v(th22)={vdd} v(th23)=0 v(th24)={vdd}
.nodeset v(th25)={vdd} v(th26)=0 v(th27)=0 v(th28)=0 v(th29)=0 v(th30)=0 v(th19)=0 v(lb0)=0
.nodeset v(lb1)=0 v(lb2)=0 v(lb3)=0 v(lb4)=0
.nodeset v(park)={rst_level} v(parkb)={vdd - rst_level} v(rsta)={rst_level} v(rstab)={vdd - rst_level}
.options klu

.control
set num_threads=1

* RUNNING CONFIGURATION, OPERATING POINT
op
let supply = v(vdd)
set supply_keep = "$&supply"
let vg_offset_mv = 1000*max(abs(v(vgp)-v(vcm)), abs(v(vgn)-v(vcm)))
* Tail and supply checks
* The tail is read at its named nodes. Pulling VG down through the bench path
* took the tail current to 80% of three times IBN with the tail nodes at 66,
* 75 and 92 mV at ss_cold, tt and ff_hot, so both must sit above 100 mV.
* Every OTA branch mirrors IBN or IBP, so by the mirror ratios the OTA draws
* 22.1 times IBN from its supply and the bias 1.5 times, a ratio of 14.7. That
* ratio catches a dead OTA or bias, but it fell only to 0.92 of design in the
* same sweep, so it is no tail check.
let tail_run_mv = 1000*min(v(xota.tailp), v(xota.tailn))
let ota_run = -1e6*i(vddota)
let bias_run = -1e6*i(vddbias)
let supply_ratio_run = ota_run/(14.7*bias_run)
set vg_offset_keep = "$&vg_offset_mv"
set tail_run_keep = "$&tail_run_mv"
set ota_run_keep = "$&ota_run"
set bias_run_keep = "$&bias_run"
set supply_ratio_run_keep = "$&supply_ratio_run"
let plate_error_mv = 1000*max(abs(v(botp5)-v(botn5)-v(vrefp)+v(vrefn)), abs(v(botp0)-v(botn0)+v(vrefp)-v(vrefn)))
set plate_error_keep = "$&plate_error_mv"

* RUNNING CONFIGURATION, DIFFERENTIAL LOOP, VOLTAGE INJECTION
ac dec 20 100 1G
set dm_run_plot = $curplot
let tv = -(v(vgp)-v(vgn))/(v(inp)-v(inn))
let tvmag = mag(tv)
let tvph = 180/pi*cph(tv)
meas ac dm_ugf_run when tvmag=1 fall=1
meas ac dm_ph_run find tvph when tvmag=1 fall=1
* The VG bench path removes the loop gain below about 40 Hz, so the low-frequency
* figure is the largest loop gain between 100 Hz and 100 kHz.
meas ac dm_lf_run max tvmag from=100 to=100k
set dm_pm_run_keep = "$&dm_ph_run"
set dm_lf_keep = "$&dm_lf_run"

* RUNNING CONFIGURATION, DIFFERENTIAL LOOP, CURRENT INJECTION
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 100 1G
let iy = -(i(vinjp)-i(vinjn))
let ix = 2 + (i(vinjp)-i(vinjn))
let ti = ix/iy
let tv = {$dm_run_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac exact_ugf_run when tmag=1 fall=1
meas ac exact_ph_run find tph when tmag=1 fall=1
set exact_ugf_keep = "$&exact_ugf_run"
set exact_run_keep = "$&exact_ph_run"

* RUNNING CONFIGURATION, COMMON-MODE LOOP
* H is the closed-loop gain from the OTA VCM pin to the output common mode.
* The sense divider has unity gain and the error pair has equal and opposite
* input gains, so the CMFB loop gain is H/(1-H).
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcmpin[acmag] = 1
ac dec 20 100 1G
let h = 0.5*(v(outp)+v(outn))/v(vcmpin)
let tc = h/(1-h)
let tcmag = mag(tc)
let tcph = 180/pi*cph(tc)
meas ac cm_ugf_run when tcmag=1 fall=1
meas ac cm_ph_run find tcph when tcmag=1 fall=1
set cm_ugf_keep = "$&cm_ugf_run"
set cm_run_keep = "$&cm_ph_run"

* TRANSIENT CROSS-CHECKS
* The 32 LSB differential step at t_dm and the 10 mV step of the OTA VCM pin at
* t_cm. The common-mode overshoot also carries the slow settling of the sense
* divider, whose poly capacitance makes it a little less than unity at high
* frequency, so it reads a few percent above a second-order loop of the same margin.
* A 2 ns step limit gave the same overshoots to within 0.01 percentage points at
* twice the run time, so the limit is 5 ns.
save outp outn
tran 1n 2u 0 5n
let vdiff = v(outp)-v(outn)
let vocm = 0.5*(v(outp)+v(outn))
meas tran dm_start find vdiff at=95n
meas tran dm_final find vdiff at=950n
meas tran dm_peak max vdiff from=100n to=600n
meas tran cm_start find vocm at=995n
meas tran cm_final find vocm at=1.95u
meas tran cm_peak max vocm from=1u to=1.6u
set dm_start_keep = "$&dm_start"
set dm_final_keep = "$&dm_final"
set dm_peak_keep = "$&dm_peak"
set cm_start_keep = "$&cm_start"
set cm_final_keep = "$&cm_final"
set cm_peak_keep = "$&cm_peak"
save all

* RESET CONFIGURATION, OPERATING POINT
* The reset reloads the deck, so the ac drives return to the voltage injection.
alterparam rst_level = $supply_keep
reset
op
let vg_reset_offset_mv = 1000*max(abs(v(vgp)-v(vcm)), abs(v(vgn)-v(vcm)))
let tail_rst_mv = 1000*min(v(xota.tailp), v(xota.tailn))
let ota_rst = -1e6*i(vddota)
let supply_ratio_rst = ota_rst/(-14.7e6*i(vddbias))
let rsta_v = v(rsta)
let park_v = v(park)
let plate_reset_mv = 1000*max(max(abs(v(botp5)-v(vcm)), abs(v(botn5)-v(vcm))), max(abs(v(botp0)-v(vcm)), abs(v(botn0)-v(vcm))))
set vg_reset_offset_keep = "$&vg_reset_offset_mv"
set tail_rst_keep = "$&tail_rst_mv"
set ota_rst_keep = "$&ota_rst"
set supply_ratio_rst_keep = "$&supply_ratio_rst"
set rsta_keep = "$&rsta_v"
set park_keep = "$&park_v"
set plate_reset_keep = "$&plate_reset_mv"

* RESET CONFIGURATION, DIFFERENTIAL LOOP, VOLTAGE INJECTION
ac dec 20 100 1G
set dm_rst_plot = $curplot
let tv = -(v(vgp)-v(vgn))/(v(inp)-v(inn))
let tvmag = mag(tv)
let tvph = 180/pi*cph(tv)
meas ac dm_ph_rst find tvph when tvmag=1 fall=1
set dm_pm_rst_keep = "$&dm_ph_rst"

* RESET CONFIGURATION, DIFFERENTIAL LOOP, CURRENT INJECTION
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 100 1G
let iy = -(i(vinjp)-i(vinjn))
let ix = 2 + (i(vinjp)-i(vinjn))
let ti = ix/iy
let tv = {$dm_rst_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac exact_ph_rst find tph when tmag=1 fall=1
set exact_rst_keep = "$&exact_ph_rst"

* RESET CONFIGURATION, COMMON-MODE LOOP
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcmpin[acmag] = 1
ac dec 20 100 1G
let h = 0.5*(v(outp)+v(outn))/v(vcmpin)
let tc = h/(1-h)
let tcmag = mag(tc)
let tcph = 180/pi*cph(tc)
meas ac cm_ph_rst find tcph when tcmag=1 fall=1
set cm_rst_keep = "$&cm_ph_rst"

* OPERATING POINT CHECKS
let vg_offset_mv = $vg_offset_keep
let vg_reset_offset_mv = $vg_reset_offset_keep
let tail_mv = min($tail_run_keep, $tail_rst_keep)
let ota_idd_ua = min($ota_run_keep, $ota_rst_keep)
let bias_idd_ua = $bias_run_keep
let supply_ratio = min($supply_ratio_run_keep, $supply_ratio_rst_keep)
let plate_error_mv = $plate_error_keep
let plate_reset_mv = $plate_reset_keep
print vg_offset_mv vg_reset_offset_mv tail_mv ota_idd_ua bias_idd_ua supply_ratio plate_error_mv plate_reset_mv
if vg_offset_mv > 10
  echo "ERROR: VG of the running configuration sits $&vg_offset_mv mV from VCM, the loop is measured off its operating point"
end
if tail_mv < 100
  echo "ERROR: the OTA tail sits at $&tail_mv mV, too low to hold its current above 80% of design"
end
if supply_ratio < 0.8
  echo "ERROR: the OTA draws $&ota_idd_ua uA, below 80% of its design share of the bias current"
end
if $rsta_keep < 0.9*$supply_keep
  echo "ERROR: RSTA did not rise for the reset configuration"
end
if $park_keep < 0.9*$supply_keep
  echo "ERROR: PARK did not rise for the reset configuration"
end
if $plate_reset_keep > 10
  echo "ERROR: in reset the element cells hold the plates $plate_reset_keep mV off VCM"
end
if $plate_error_keep > 10
  echo "ERROR: the element cells hold the plates $plate_error_keep mV off their references"
end

* FIGURES
* The double-injection loop gain is exact. The voltage-injection figure is kept
* to show its error, which the OTA input capacitance causes.
* cph runs on past +-180 degrees in an unstable loop, so every margin is
* brought back into -180 to 180 degrees before the minimum is taken.
let dm_pm_run_deg = 180 + $exact_run_keep
let dm_pm_run_deg = dm_pm_run_deg - 360*floor((dm_pm_run_deg + 180)/360)
let dm_pm_reset_deg = 180 + $exact_rst_keep
let dm_pm_reset_deg = dm_pm_reset_deg - 360*floor((dm_pm_reset_deg + 180)/360)
let dm_pm_deg = min(dm_pm_run_deg, dm_pm_reset_deg)
let voltage_pm_run_deg = 180 + $dm_pm_run_keep
let voltage_pm_run_deg = voltage_pm_run_deg - 360*floor((voltage_pm_run_deg + 180)/360)
let voltage_pm_reset_deg = 180 + $dm_pm_rst_keep
let voltage_pm_reset_deg = voltage_pm_reset_deg - 360*floor((voltage_pm_reset_deg + 180)/360)
let injection_error_deg = max(abs(voltage_pm_run_deg - dm_pm_run_deg), abs(voltage_pm_reset_deg - dm_pm_reset_deg))
let cm_pm_run_deg = 180 + $cm_run_keep
let cm_pm_run_deg = cm_pm_run_deg - 360*floor((cm_pm_run_deg + 180)/360)
let cm_pm_reset_deg = 180 + $cm_rst_keep
let cm_pm_reset_deg = cm_pm_reset_deg - 360*floor((cm_pm_reset_deg + 180)/360)
let cm_pm_deg = min(cm_pm_run_deg, cm_pm_reset_deg)
let ugf_mhz = $exact_ugf_keep/1e6
let cm_ugf_mhz = $cm_ugf_keep/1e6
let dc_gain_db = db($dm_lf_keep)
let dm_step_mv = 1e3*($dm_final_keep - $dm_start_keep)
let step_overshoot_pct = max(100*($dm_peak_keep - $dm_final_keep)/($dm_final_keep - $dm_start_keep), 0)
let cm_step_overshoot_pct = max(100*($cm_peak_keep - $cm_final_keep)/($cm_final_keep - $cm_start_keep), 0)
print dm_pm_deg cm_pm_deg ugf_mhz dc_gain_db step_overshoot_pct
print dm_pm_run_deg dm_pm_reset_deg voltage_pm_run_deg voltage_pm_reset_deg injection_error_deg
print cm_pm_run_deg cm_pm_reset_deg cm_ugf_mhz cm_step_overshoot_pct dm_step_mv
rusage all
.endc
.end
