JORDAC tran: whole circuit with the logic in d_cosim

.include ../cells/jordac.spice
.include ../cells/jordac_element.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_clkgen.spice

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

* CLOCK AND RESET
VCLK clk_source 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK clk_source clk_r 50
LCLK clk_r clk 1n
VRST rst_source 0 PWL(0 0 100n 0 101n {vdd})

* LOGIC
* The logic returns park and rsta inverted, so a bridge output at its low default before the first
* event still reads as reset through the output inverters.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p
* Icarus runs one model a process, so the code sequence and the logic share one.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tran_codes.vvp"]
ACLOCKS [rst_source ph2 ph1] [d_rst_n d_ph2 d_ph1] to_digital
ALOGIC [d_rst_n d_ph2 d_ph1] [d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23 d_th22 d_th21 d_th20 d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13 d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0  d_rsta_n d_park_n d_lb4 d_lb3 d_lb2 d_lb1 d_lb0] logic
ABRIDGE [d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23 d_th22 d_th21 d_th20 d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13 d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0 d_rsta_n d_park_n d_lb4 d_lb3 d_lb2 d_lb1 d_lb0] [a_th30 a_th29 a_th28 a_th27 a_th26 a_th25 a_th24 a_th23 a_th22 a_th21 a_th20 a_th19 a_th18 a_th17 a_th16 a_th15 a_th14 a_th13 a_th12 a_th11 a_th10 a_th9 a_th8 a_th7 a_th6 a_th5 a_th4 a_th3 a_th2 a_th1 a_th0 a_rsta_n a_park_n a_lb4 a_lb3 a_lb2 a_lb1 a_lb0] to_analog

* LOGIC OUTPUT CELLS
XBTH0 a_th0 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
XBTH1 a_th1 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
XBTH2 a_th2 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
XBTH3 a_th3 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
XBTH4 a_th4 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
XBTH5 a_th5 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
XBTH6 a_th6 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
XBTH7 a_th7 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
XBTH8 a_th8 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
XBTH9 a_th9 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
XBTH10 a_th10 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
XBTH11 a_th11 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
XBTH12 a_th12 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
XBTH13 a_th13 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
XBTH14 a_th14 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
XBTH15 a_th15 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
XBTH16 a_th16 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
XBTH17 a_th17 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
XBTH18 a_th18 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
XBTH19 a_th19 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
XBTH20 a_th20 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
XBTH21 a_th21 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
XBTH22 a_th22 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
XBTH23 a_th23 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
XBTH24 a_th24 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
XBTH25 a_th25 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
XBTH26 a_th26 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
XBTH27 a_th27 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
XBTH28 a_th28 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
XBTH29 a_th29 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
XBTH30 a_th30 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2
XBLB0 a_lb0 0 0 vdd vdd lb0 sky130_fd_sc_hd__buf_2
XBLB1 a_lb1 0 0 vdd vdd lb1 sky130_fd_sc_hd__buf_2
XBLB2 a_lb2 0 0 vdd vdd lb2 sky130_fd_sc_hd__buf_2
XBLB3 a_lb3 0 0 vdd vdd lb3 sky130_fd_sc_hd__buf_2
XBLB4 a_lb4 0 0 vdd vdd lb4 sky130_fd_sc_hd__buf_2
XBPARK a_park_n 0 0 vdd vdd park sky130_fd_sc_hd__inv_4
XBRSTA a_rsta_n 0 0 vdd vdd rsta sky130_fd_sc_hd__inv_2

* CLOCK TREE LOAD
* Each phase drives the first buffer of the logic's clock tree.
XCKPH1 ph1 0 0 vdd vdd ph1_tree sky130_fd_sc_hd__clkbuf_1
XCKPH2 ph2 0 0 vdd vdd ph2_tree sky130_fd_sc_hd__clkbuf_1

* DAC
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

* OPERATING POINT
* The nodesets start the bias, OTA and floating LSB nodes near their reset solution, as in the loop
* testbench. Without them the operating point of the extracted OTA did not converge at ss_cold.
.nodeset v(xdut.xarray.lsbp)={vcm} v(xdut.xarray.lsbn)={vcm} v(xdut.vgp)={vcm} v(xdut.vgn)={vcm}
.nodeset v(outp)={vcm} v(outn)={vcm}
.nodeset v(xdut.ibn)=0.63 v(xdut.ibp)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xdut.xota.stagep)={vdd - 0.7 + 0.55*(vdd - 1.8)} v(xdut.xota.stagen)={vdd - 0.7 + 0.55*(vdd - 1.8)}
.nodeset v(xdut.xota.loadbias)={vdd - 0.72 + 0.55*(vdd - 1.8)}
.nodeset v(xdut.xota.cmgate)={vdd - 0.77 + 0.5*(vdd - 1.8)} v(xdut.xota.cmref)={vdd - 0.77 + 0.3*(vdd - 1.8)} v(xdut.xota.sense)={vcm}
.nodeset v(xdut.xota.tailp)=0.27 v(xdut.xota.tailn)=0.27 v(xdut.xota.vcasn)=0.99 v(xdut.xota.kick)=0

* SOLVER
* KLU factors this matrix several times faster than Sparse 1.3. Most time points fall in the 25 ns
* after each clock edge, so the 10 ns step limit only thins the flat stretches between edges.
.option klu

.control
set num_threads=1
save outp outn ph1 ph2 rsta park vdd vdd#branch vrefp#branch vrefn#branch vcm#branch xdut.xota.kick
tran 5n 17u 0 10n

* RESET STATE AT THE OPERATING POINT
meas tran rsta_start FIND v(rsta) AT=0
meas tran vdd_start FIND v(vdd) AT=0
if rsta_start < vdd_start/2
  echo ERROR: RSTA is not high at t = 0
end

* SUPPLY CURRENT
* The one-LSB codes alone, and the whole sequence from the first code with both full-scale steps.
* The row holds the larger.
meas tran idd_codes_average AVG vdd#branch FROM=9u TO=17u
meas tran idd_full_average AVG vdd#branch FROM=4u TO=17u
let idd_codes_ua = -idd_codes_average*1e6
let idd_full_ua = -idd_full_average*1e6
let idd_ua = idd_codes_ua
if idd_full_ua > idd_codes_ua
  let idd_ua = idd_full_ua
end
print idd_codes_ua idd_full_ua idd_ua

* START-UP KICK
* The OTA's start-up path must stay off once the core runs. A kick after PARK falls would pull both
* first-stage outputs down in the middle of a code, so such a run is void.
let park_half = vdd_start/2
meas tran park_fall WHEN v(park)=park_half FALL=1
meas tran kick_running MAX v(xdut.xota.kick) FROM=park_fall TO=17u
let kick_mv = 1000*kick_running
print kick_mv
if kick_running > 0.2
  echo "ERROR: the OTA's start-up kick rose to $&kick_mv mV after PARK fell"
end

* REFERENCE CURRENTS
* Averages from 4 us, over the full-scale step up and down and the codes 508 to 515. The charge
* drawn follows the code changes, so these hold for this sequence only.
meas tran irefp_average AVG vrefp#branch FROM=4u TO=17u
meas tran irefn_average AVG vrefn#branch FROM=4u TO=17u
meas tran ivcm_average AVG vcm#branch FROM=4u TO=17u
let irefp_ua = -irefp_average*1e6
let irefn_ua = -irefn_average*1e6
let ivcm_ua = -ivcm_average*1e6
print irefp_ua irefn_ua ivcm_ua

let vod = v(outp) - v(outn)
wrdata tran.dat vod v(ph2) v(ph1)
rusage all
.endc

.end
