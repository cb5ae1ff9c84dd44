JORDAC multitone: one segment of the multi-tone record on the transistor DAC core

.include ../cells/jordac.spice
.include ../cells/jordac_element.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_clkgen.spice

* ELEMENT INPUTS
* The segment's drive file sits beside the deck. It holds the PWL sources of RSTA, PARK, TH[30:0] and
* LB[4:0] in the decoder's order, one code a microsecond from the fall of PARK, and t_stop.
.include multitone_drive.sp

* SUPPLY AND REFERENCES
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp_r 50
LREFP vrefp_r vrefp 1n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn_r 50
LREFN vrefn_r vrefn 1n
VCM vcm_source 0 {vcm}
RCM vcm_source vcm_r 50
LCM vcm_r vcm 1n

* LOGIC OUTPUT CELLS
* The clock is held low: with no logic the generator only loads the supply.
VCLK clk 0 0
XBRSTA rsta_in 0 0 vdd vdd rsta sky130_fd_sc_hd__buf_2
XBPARK park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_4
XBTH0 th0_in 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
XBTH1 th1_in 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
XBTH2 th2_in 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
XBTH3 th3_in 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
XBTH4 th4_in 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
XBTH5 th5_in 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
XBTH6 th6_in 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
XBTH7 th7_in 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
XBTH8 th8_in 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
XBTH9 th9_in 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
XBTH10 th10_in 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
XBTH11 th11_in 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
XBTH12 th12_in 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
XBTH13 th13_in 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
XBTH14 th14_in 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
XBTH15 th15_in 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
XBTH16 th16_in 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
XBTH17 th17_in 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
XBTH18 th18_in 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
XBTH19 th19_in 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
XBTH20 th20_in 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
XBTH21 th21_in 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
XBTH22 th22_in 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
XBTH23 th23_in 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
XBTH24 th24_in 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
XBTH25 th25_in 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
XBTH26 th26_in 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
XBTH27 th27_in 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
XBTH28 th28_in 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
XBTH29 th29_in 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
XBTH30 th30_in 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2
XBLB0 lb0_in 0 0 vdd vdd lb0 sky130_fd_sc_hd__buf_2
XBLB1 lb1_in 0 0 vdd vdd lb1 sky130_fd_sc_hd__buf_2
XBLB2 lb2_in 0 0 vdd vdd lb2 sky130_fd_sc_hd__buf_2
XBLB3 lb3_in 0 0 vdd vdd lb3 sky130_fd_sc_hd__buf_2
XBLB4 lb4_in 0 0 vdd vdd lb4 sky130_fd_sc_hd__buf_2

* DAC CORE
XDUT vdd 0 vrefp vrefn vcm clk ph1 ph2
+ th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ lb4 lb3 lb2 lb1 lb0
+ park rsta outp outn jordac

* INJECTION CAPACITORS AND TIA INPUT MODEL
VTIA tia_bias 0 0.9
CINJP outp tiap 2p
RTIAP tiap tia_bias 300
CTIAP tiap 0 2p
CINJN outn tian 2p
RTIAN tian tia_bias 300
CTIAN tian 0 2p

* SOLVER
* Each level is read 2 ns before the next code, on a flat part where a 25 ns step limit moved the
* levels by less than 0.002 LSB against a 10 ns limit, at three quarters of its CPU time.
.option klu

.control
set num_threads=1
save outp outn park vdd xdut.xota.kick
tran 5n $&t_stop 0 25n

* START-UP KICK
meas tran vdd_start FIND v(vdd) AT=0
let park_half = vdd_start/2
meas tran park_fall WHEN v(park)=park_half FALL=1
meas tran kick_running MAX v(xdut.xota.kick) FROM=park_fall TO=$&t_stop
let kick_mv = 1000*kick_running
print kick_mv
if kick_running > 0.2
  echo "ERROR: the OTA's start-up kick rose to $&kick_mv mV after PARK fell"
end

let vod = v(outp) - v(outn)
wrdata multitone.dat vod
rusage all
.endc

.end
