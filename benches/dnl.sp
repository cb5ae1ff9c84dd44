JORDAC dnl: element weights of the transistor DAC core

.include ../cells/jordac.spice
.include ../cells/jordac_element.spice
.include ../cells/jordac_array.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice
.include ../cells/jordac_clkgen.spice

* TIMING
* RSTA falls at 0.2 us and PARK at 0.5 us with every element at 0. After a 500 ns settled baseline
* the thermometer slots 0 to 30 and then LSB bits 0 to 4 are switched on one at a time, 250 ns a step.
.param t_rsta=0.2u t_park=0.5u t_first=1u t_step=250n t_edge=1n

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

* ELEMENT INPUTS THROUGH LOGIC OUTPUT CELLS
* The clock is held low: with no logic the generator only loads the supply.
VCLK clk 0 0
VRSTA rsta_in 0 PWL(0 {vdd} {t_rsta} {vdd} {t_rsta + t_edge} 0)
VPARK park_in 0 PWL(0 {vdd} {t_park} {vdd} {t_park + t_edge} 0)
XBRSTA rsta_in 0 0 vdd vdd rsta sky130_fd_sc_hd__buf_2
XBPARK park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_4
VTH0 th0_in 0 PWL(0 0 {t_first + 0*t_step} 0 {t_first + 0*t_step + t_edge} {vdd})
XBTH0 th0_in 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
VTH1 th1_in 0 PWL(0 0 {t_first + 1*t_step} 0 {t_first + 1*t_step + t_edge} {vdd})
XBTH1 th1_in 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
VTH2 th2_in 0 PWL(0 0 {t_first + 2*t_step} 0 {t_first + 2*t_step + t_edge} {vdd})
XBTH2 th2_in 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
VTH3 th3_in 0 PWL(0 0 {t_first + 3*t_step} 0 {t_first + 3*t_step + t_edge} {vdd})
XBTH3 th3_in 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
VTH4 th4_in 0 PWL(0 0 {t_first + 4*t_step} 0 {t_first + 4*t_step + t_edge} {vdd})
XBTH4 th4_in 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
VTH5 th5_in 0 PWL(0 0 {t_first + 5*t_step} 0 {t_first + 5*t_step + t_edge} {vdd})
XBTH5 th5_in 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
VTH6 th6_in 0 PWL(0 0 {t_first + 6*t_step} 0 {t_first + 6*t_step + t_edge} {vdd})
XBTH6 th6_in 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
VTH7 th7_in 0 PWL(0 0 {t_first + 7*t_step} 0 {t_first + 7*t_step + t_edge} {vdd})
XBTH7 th7_in 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
VTH8 th8_in 0 PWL(0 0 {t_first + 8*t_step} 0 {t_first + 8*t_step + t_edge} {vdd})
XBTH8 th8_in 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
VTH9 th9_in 0 PWL(0 0 {t_first + 9*t_step} 0 {t_first + 9*t_step + t_edge} {vdd})
XBTH9 th9_in 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
VTH10 th10_in 0 PWL(0 0 {t_first + 10*t_step} 0 {t_first + 10*t_step + t_edge} {vdd})
XBTH10 th10_in 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
VTH11 th11_in 0 PWL(0 0 {t_first + 11*t_step} 0 {t_first + 11*t_step + t_edge} {vdd})
XBTH11 th11_in 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
VTH12 th12_in 0 PWL(0 0 {t_first + 12*t_step} 0 {t_first + 12*t_step + t_edge} {vdd})
XBTH12 th12_in 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
VTH13 th13_in 0 PWL(0 0 {t_first + 13*t_step} 0 {t_first + 13*t_step + t_edge} {vdd})
XBTH13 th13_in 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
VTH14 th14_in 0 PWL(0 0 {t_first + 14*t_step} 0 {t_first + 14*t_step + t_edge} {vdd})
XBTH14 th14_in 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
VTH15 th15_in 0 PWL(0 0 {t_first + 15*t_step} 0 {t_first + 15*t_step + t_edge} {vdd})
XBTH15 th15_in 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
VTH16 th16_in 0 PWL(0 0 {t_first + 16*t_step} 0 {t_first + 16*t_step + t_edge} {vdd})
XBTH16 th16_in 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
VTH17 th17_in 0 PWL(0 0 {t_first + 17*t_step} 0 {t_first + 17*t_step + t_edge} {vdd})
XBTH17 th17_in 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
VTH18 th18_in 0 PWL(0 0 {t_first + 18*t_step} 0 {t_first + 18*t_step + t_edge} {vdd})
XBTH18 th18_in 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
VTH19 th19_in 0 PWL(0 0 {t_first + 19*t_step} 0 {t_first + 19*t_step + t_edge} {vdd})
XBTH19 th19_in 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
VTH20 th20_in 0 PWL(0 0 {t_first + 20*t_step} 0 {t_first + 20*t_step + t_edge} {vdd})
XBTH20 th20_in 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
VTH21 th21_in 0 PWL(0 0 {t_first + 21*t_step} 0 {t_first + 21*t_step + t_edge} {vdd})
XBTH21 th21_in 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
VTH22 th22_in 0 PWL(0 0 {t_first + 22*t_step} 0 {t_first + 22*t_step + t_edge} {vdd})
XBTH22 th22_in 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
VTH23 th23_in 0 PWL(0 0 {t_first + 23*t_step} 0 {t_first + 23*t_step + t_edge} {vdd})
XBTH23 th23_in 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
VTH24 th24_in 0 PWL(0 0 {t_first + 24*t_step} 0 {t_first + 24*t_step + t_edge} {vdd})
XBTH24 th24_in 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
VTH25 th25_in 0 PWL(0 0 {t_first + 25*t_step} 0 {t_first + 25*t_step + t_edge} {vdd})
XBTH25 th25_in 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
VTH26 th26_in 0 PWL(0 0 {t_first + 26*t_step} 0 {t_first + 26*t_step + t_edge} {vdd})
XBTH26 th26_in 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
VTH27 th27_in 0 PWL(0 0 {t_first + 27*t_step} 0 {t_first + 27*t_step + t_edge} {vdd})
XBTH27 th27_in 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
VTH28 th28_in 0 PWL(0 0 {t_first + 28*t_step} 0 {t_first + 28*t_step + t_edge} {vdd})
XBTH28 th28_in 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
VTH29 th29_in 0 PWL(0 0 {t_first + 29*t_step} 0 {t_first + 29*t_step + t_edge} {vdd})
XBTH29 th29_in 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
VTH30 th30_in 0 PWL(0 0 {t_first + 30*t_step} 0 {t_first + 30*t_step + t_edge} {vdd})
XBTH30 th30_in 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2
VLB0 lb0_in 0 PWL(0 0 {t_first + 31*t_step} 0 {t_first + 31*t_step + t_edge} {vdd})
XBLB0 lb0_in 0 0 vdd vdd lb0 sky130_fd_sc_hd__buf_2
VLB1 lb1_in 0 PWL(0 0 {t_first + 32*t_step} 0 {t_first + 32*t_step + t_edge} {vdd})
XBLB1 lb1_in 0 0 vdd vdd lb1 sky130_fd_sc_hd__buf_2
VLB2 lb2_in 0 PWL(0 0 {t_first + 33*t_step} 0 {t_first + 33*t_step + t_edge} {vdd})
XBLB2 lb2_in 0 0 vdd vdd lb2 sky130_fd_sc_hd__buf_2
VLB3 lb3_in 0 PWL(0 0 {t_first + 34*t_step} 0 {t_first + 34*t_step + t_edge} {vdd})
XBLB3 lb3_in 0 0 vdd vdd lb3 sky130_fd_sc_hd__buf_2
VLB4 lb4_in 0 PWL(0 0 {t_first + 35*t_step} 0 {t_first + 35*t_step + t_edge} {vdd})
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
* KLU factors this matrix several times faster than Sparse 1.3. The 10 ns step limit only binds on
* the flat part of each step, where the levels read move by less than 0.01 LSB against a 2 ns limit.
.option klu

.control
set num_threads=1
save outp outn park vdd xdut.xota.kick
* When Newton and gmin stepping both fail, as they can at ss_cold, the operating point comes from a
* 2 us transient with every source on, which settles the bias and the OTA from the nodesets.
optran 1 1 0 50n 2u 0
tran 5n 10u 0 10n

* START-UP KICK
* The OTA's start-up path must stay off once PARK has fallen, in every mismatch sample.
meas tran vdd_start FIND v(vdd) AT=0
let park_half = vdd_start/2
meas tran park_fall WHEN v(park)=park_half FALL=1
meas tran kick_running MAX v(xdut.xota.kick) FROM=park_fall TO=10u
let kick_mv = 1000*kick_running
print kick_mv
if kick_running > 0.2
  echo "ERROR: the OTA's start-up kick rose to $&kick_mv mV after PARK fell"
end

let vod = v(outp) - v(outn)
wrdata dnl.dat vod
rusage all
.endc

.end
