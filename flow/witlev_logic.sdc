# witlev_logic at 40 MHz

create_clock -name clk -period 25 [get_ports clk]

set comparators [get_ports {therm[*] t0}]
set settings [get_ports {bnd_mpm[*] bnd_hpm[*] hold[*]}]
set outputs [get_ports {code[*] mode[*] trim[*] half busy fault}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets count from the mean clock arrival at the registers, which is the
# ideal edge until the tree is built and a register's clock pin after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparators' SR latches settle within 4 ns of the rising edge, and
# code and the calibration capture them on the falling edge.
set_input_delay {*}$outside -max 4.0 $comparators
set_input_delay {*}$outside -min 0.3 $comparators

# mode boundaries and hold count from the PA controller's registers
set_input_delay {*}$outside -max 5.0 $settings
set_input_delay {*}$outside -min 0.3 $settings

# PA controller's setup and wiring on the same clock, and the trim DAC's
# settling before the next decision
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Reset asserts at any time and is released through the two-register
# synchroniser, so it keeps a bound on its delay and no hold check.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cal comes from the transceiver on no clock of ours and enters a
# two-register synchroniser, so like reset it keeps a bound on its delay and
# no hold check
set_input_delay {*}$outside 0 [get_ports cal]
set_max_delay 10 -ignore_clock_latency -from [get_ports cal]
set_false_path -hold -from [get_ports cal]
