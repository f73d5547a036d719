current_design sauqpll_ctrl

# cnt_clk is the oscillator over 8, and the benches drive it up to 4.95 GHz
set reference_period 4000
set prescaler_period 1600

# the register bus is launched by the host's own register on the reference,
# no earlier than 100 ps after the edge
set port_budget [expr {0.2 * $reference_period}]
set port_hold 100

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name cnt_clk -period $prescaler_period [get_ports cnt_clk]
set_clock_uncertainty 20 [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# synchronous ports
set bus_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk -max $port_budget $bus_inputs
set_input_delay -clock clk -min $port_hold $bus_inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n, bias_rdy and lock_sample enter two-flop synchronisers, and cnt_lsb
# is read only after the gate's closing has passed one, so each gets a
# one-cycle bound and no hold check
set quiet_inputs [get_ports {rst_n bias_rdy lock_sample cnt_lsb[*]}]
set_input_delay -clock clk 0 $quiet_inputs
set_max_delay -ignore_clock_latency $reference_period -from $quiet_inputs
set_false_path -hold -from $quiet_inputs

# the wrap count is read in the clk domain only after the same synchroniser
set_max_delay -ignore_clock_latency $reference_period -from [get_clocks cnt_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk]

# cnt_clr reaches the wrap counter's clear while cnt_clk is parked
set_max_delay -ignore_clock_latency $reference_period -from [get_clocks clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt_clk]
