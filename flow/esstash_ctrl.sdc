# Esstash controller at the slice's 6 ns cycle

create_clock -name clk -period 6.0 [get_ports clk]

set rename_inputs [get_ports {re_in[*] we_in[*] wa0[*] wa1[*] alloc_req release_req release_tag[*] restore_req restore_tag[*]}]
set rise_outputs [get_ports {re[*] alloc[*] restore[*]}]
set fall_outputs [get_ports {we[*]}]
set rename_outputs [get_ports {alloc_tag[*] full hold error}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# 5% on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets count from the mean clock arrival at the registers, which the
# slice's CLK pin and the rename stage's registers are taken to share.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The rename stage's own logic takes the first half of the cycle.
set_input_delay {*}$outside -max 3.0 $rename_inputs
set_input_delay {*}$outside -min 0.0 $rename_inputs

# rst_n is asserted at any time but released by the reset synchroniser in the
# clk domain, so its release is timed like a request (recovery and removal).
set_input_delay {*}$outside -max 3.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# The slice's read-side inputs must be valid from 0.3 ns before CLK rises until
# that edge. WE is not captured: it must be valid from 0.3 ns before CLK falls
# until 0.25 ns before the next rising edge, when the write pulse has ended.
set_output_delay {*}$outside -max 0.3 $rise_outputs
set_output_delay {*}$outside -min 0.0 $rise_outputs
set_output_delay {*}$outside -clock_fall -max 0.3 $fall_outputs
set_output_delay {*}$outside -min 0.25 -add_delay $fall_outputs

# The rename stage gives no window of its own, so its replies are held to the
# slice's.
set_output_delay {*}$outside -max 0.3 $rename_outputs
set_output_delay {*}$outside -min 0.0 $rename_outputs
