# kensel_bist: 50 MHz, memory side held to the macro's pins
set period 20.0
create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# a macro pin and its wire
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]

# once the tree is built, port delays count from the registers' mean clock
# arrival, where the macro's clock pin is taken to be
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

set control [get_ports {start reset_n}]
set status [get_ports {done fail fail_address[*] fail_bit[*]}]
set memory [get_ports {ce we address[*] data[*]}]

set_input_delay {*}$outside -max [expr {0.2 * $period}] $control
set_input_delay {*}$outside -min 0.0 $control

# the macro's slow read access, and its output hold at ff, 1.98 V, -40 C
set_input_delay {*}$outside -max 6.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 1.6 [get_ports {q[*]}]

# the macro's setup 1.0 ns and hold 0.1 ns at its pins
set_output_delay {*}$outside -max 1.0 $memory
set_output_delay {*}$outside -min -0.1 $memory

set_output_delay {*}$outside -max [expr {0.2 * $period}] $status
set_output_delay {*}$outside -min 0.0 $status
