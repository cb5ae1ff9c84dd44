.subckt jordac_bias IBN IBP VDD VSS

* BETA-MULTIPLIER CORE
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA unit, moderate inversion
XM2A VP VN VR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units
XM2B VP VN VR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2C VP VN VR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2D VP VN VR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same W as the output units, whose model bin a W = 4 half would leave
XM4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XR1 VR VSS VSS sky130_fd_pr__res_high_po_0p69 l=58 $ 28 kohm sets 10 uA out at tt

* START-UP
XMS1A SU VN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on VN so the pull-up starves once the core runs
XMS1B ST VN SU VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2 ST VN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 VP ST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRRORS
XMP1 IBN VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 4 units, 10 uA
XMP2 IBN VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP3 IBN VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP4 IBN VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN1 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, 10 uA
XMN2 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
