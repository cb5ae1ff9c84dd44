.subckt jordac_element D PARK PARKB VREFP VREFN VCM BOTP BOTN VDD VSS

* P PLATE GATES
XPHIN VREFP one_n BOTP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak half at 1.3 V, helps the first half of the swing
XPHIP VREFP one_p BOTP VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 units to 10 mV in about 6 ns at ss_cold
XPLON VREFN zero_n BOTP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPLOP VREFN zero_p BOTP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak half at 0.3 V
XPCMN VCM park_n BOTP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both halves weak at 0.8 V, sized for ss_cold
XPCMP VCM park_p BOTP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* N PLATE GATES
XNHIN VREFP zero_n BOTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHIP VREFP zero_p BOTN VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNLON VREFN one_n BOTN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLOP VREFN one_p BOTN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCMN VCM park_n BOTN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCMP VCM park_p BOTN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BREAK-BEFORE-MAKE DRIVER
* A gate turns on only after the gates it must not overlap have turned off. The one stack
* returns through park_n, so it waits for the park gate as well as for zero_p. Waits on zero_n
* and park_n lead the inverters that finish those gates, so three of the six breaks rest on
* the stacks being slower than the inverters.
* The device next to a waiting output is a wait device, or is on with a discharged node behind
* it, so that charge sharing cannot lift the output.

* ONE DRIVER
XOPD one_p D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPK one_p PARKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOWZ one_p zero_p one_stack1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to set the break
XOND one_stack1 D one_stack2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONK one_stack2 PARKB park_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the stack off park_n while it floats
XOIN one_n one_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOIP one_n one_p VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ at L=0.15 the off current is 57 nA/um at ff_hot

* ZERO DRIVER
XZND zero_n D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZNK zero_n PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZWO one_off one_n VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ shared with the park stack
XZPD zero_stack1 D one_off VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZPK zero_stack2 PARK zero_stack1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XZWK zero_n park_n zero_stack2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XZIN zero_p zero_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZIP zero_p zero_n VDD VDD sky130_fd_pr__pfet_01v8 W=3.3 L=0.25 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* PARK DRIVER
XKN park_n PARKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ also sinks the one stack
XKPK park_stack PARKB one_off VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKWZ park_n zero_n park_stack VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKIN park_p park_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKIP park_p park_n VDD VDD sky130_fd_pr__pfet_01v8 W=4.2 L=0.25 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ fast, the zero and one stacks race it

.ends
