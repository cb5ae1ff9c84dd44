JORDAC two-phase clock generator at 1 MHz

.include ../cells/jordac_clkgen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The load buffers have their own supply, so idd_ua is the generator alone.
VDD sdd 0 {vdd}
RDD sdd vdd 1
VDDL vddl 0 {vdd}

* CLOCK SOURCE
VCLK sclk 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
RCLK sclk lclk 50
LCLK lclk clk 1n

XDUT clk ph1 ph2 vdd 0 jordac_clkgen

* LOGIC INPUT LOADS
CL1 ph1 0 20f
CL2 ph2 0 20f
XB1 ph1 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2
XB2 ph2 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_2

* REFERENCES
* Not used by the clock generator, present so that every corner parameter is read.
VREFP refp 0 {vrefp}
RREFP refp 0 1meg
VREFN refn 0 {vrefn}
RREFN refn 0 1meg
VVCM cm 0 {vcm}
RVCM cm 0 1meg

.control
set num_threads=1
save v(vdd) v(ph1) v(ph2) i(vdd)

* A tight truncation tolerance resolves the 0.15 ns edges while the step
* opens up to 0.2 ns between them.
option trtol=1
tran 5p 4.1u 0 200p

meas tran supply avg v(vdd) from=1.1u to=4.1u
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* GAPS AT HALF SUPPLY, CYCLES 2 AND 3
meas tran ph1_fall_2 when v(ph1)=$&half fall=1 td=1.1u
meas tran ph2_rise_2 when v(ph2)=$&half rise=1 td=1.1u
meas tran ph2_fall_2 when v(ph2)=$&half fall=1 td=1.1u
meas tran ph1_rise_2 when v(ph1)=$&half rise=1 td=1.1u
meas tran ph1_fall_3 when v(ph1)=$&half fall=1 td=2.1u
meas tran ph2_rise_3 when v(ph2)=$&half rise=1 td=2.1u
meas tran ph2_fall_3 when v(ph2)=$&half fall=1 td=2.1u
meas tran ph1_rise_3 when v(ph1)=$&half rise=1 td=2.1u
let gap12_ns = min(ph2_rise_2 - ph1_fall_2, ph2_rise_3 - ph1_fall_3)*1e9
let gap21_ns = min(ph1_rise_2 - ph2_fall_2, ph1_rise_3 - ph2_fall_3)*1e9
let gap_min_ns = min(gap12_ns, gap21_ns)
let gap_max_ns = max(max(ph2_rise_2 - ph1_fall_2, ph2_rise_3 - ph1_fall_3), max(ph1_rise_2 - ph2_fall_2, ph1_rise_3 - ph2_fall_3))*1e9

* EDGES, 10 TO 90 PERCENT
meas tran ph1_rise_low when v(ph1)=$&low rise=1 td=2.1u
meas tran ph1_rise_high when v(ph1)=$&high rise=1 td=2.1u
meas tran ph1_fall_high when v(ph1)=$&high fall=1 td=2.1u
meas tran ph1_fall_low when v(ph1)=$&low fall=1 td=2.1u
meas tran ph2_rise_low when v(ph2)=$&low rise=1 td=2.1u
meas tran ph2_rise_high when v(ph2)=$&high rise=1 td=2.1u
meas tran ph2_fall_high when v(ph2)=$&high fall=1 td=2.1u
meas tran ph2_fall_low when v(ph2)=$&low fall=1 td=2.1u
let rise_ns = max(ph1_rise_high - ph1_rise_low, ph2_rise_high - ph2_rise_low)*1e9
let fall_ns = max(ph1_fall_low - ph1_fall_high, ph2_fall_low - ph2_fall_high)*1e9

* SUPPLY CURRENT OVER THREE CYCLES
meas tran idd avg i(vdd) from=1.1u to=4.1u
let idd_ua = -idd*1e6

print gap12_ns gap21_ns gap_min_ns gap_max_ns rise_ns fall_ns idd_ua
rusage all
.endc

.end
