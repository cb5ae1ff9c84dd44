# CLOCKS
# ph1 and ph2 come from one non-overlap generator, so every crossing between them is timed.
set period 1000.0
create_clock -name ph1 -period $period [get_ports ph1]
create_clock -name ph2 -period $period -waveform [list [expr {$period / 2}] $period] [get_ports ph2]

# ph2 rises half a period after ph1 only to within the generator's gap of up to 10 ns.
set_clock_uncertainty -setup 10.0 -from [get_clocks ph1] -to [get_clocks ph2]

# PORT LOADS
set_input_transition 0.5 [all_inputs]
set_load 0.05 [get_ports {th[*] lb[*]}]
# park and rsta run past all 36 elements.
set_load 0.2 [get_ports {park rsta}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set at_ph1 [at_mean_arrival ph1]
set at_ph2 [at_mean_arrival ph2]

set_input_delay {*}$at_ph1 -max [expr {0.2 * $period}] [get_ports {code[*] rst_n}]
set_input_delay {*}$at_ph1 -min 0.0 [get_ports {code[*] rst_n}]

# The array must see each new code within 20 ns of ph2 rising, a small part of its settling time.
set output_budget 20.0
set_output_delay {*}$at_ph2 -max [expr {$period - $output_budget}] [get_ports {th[*] lb[*] park}]
set_output_delay {*}$at_ph2 -min 0.0 [get_ports {th[*] lb[*] park}]
set_output_delay {*}$at_ph1 -max [expr {$period - $output_budget}] [get_ports rsta]
set_output_delay {*}$at_ph1 -min 0.0 [get_ports rsta]

# ASYNCHRONOUS RESET
# rst_n asserts park and rsta through one gate at any time, so only their registered paths are timed.
set_false_path -from [get_ports rst_n] -to [get_ports {park rsta}]
