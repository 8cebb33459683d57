# nutiq_ctrl timing constraints; asap7 Liberty units, so times in ps and loads in fF

# clocks
create_clock -name ref_clk -period 4000 -waveform {0 2000} [get_ports ref_clk]

# fb_clk is the ring frequency over the divider's count, 4.0 GHz / 9.6 = 416.7 MHz at the top of
# the range. Its high time is the MMD output pulse, about 3.6 ring cycles (1.135 ns at 3.2 GHz
# in the model bench's divider fit at ff), so 900 ps at 4.0 GHz.
create_clock -name fb_clk -period 2400 -waveform {0 900} [get_ports fb_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The two domains meet only through nutiq_sync, the Gray-coded fb_clk count and the two
# handshakes that hold their data words still, so no path between them is timed.
set_clock_groups -name domains -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# port electricals: logic_driver inputs of the analog blocks and their routes
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# register port and ref_clk-domain outputs, 40 % of the reference period each side
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max 1600 $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs
set ref_outputs [get_ports {reg_rdata[*] band[*] preset gear bias_start cp_trim[*] lock lms_converged cal_fail}]
set_output_delay -clock ref_clk -max 1600 $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# The lock window cell's samplers fire 100 to 150 ps after the clock edges, so in_window is taken
# as settled 400 ps after the reference edge. The logic samples it on the falling edge of ref_clk.
set_input_delay -clock ref_clk -max 400 [get_ports in_window]
set_input_delay -clock ref_clk -min 0 [get_ports in_window]

# bb_late and ring_late leave their samplers' flops on the rising edge of fb_clk, allowed five
# times the model's 30 ps clock to output
set_input_delay -clock fb_clk -max 150 [get_ports {bb_late ring_late}]
set_input_delay -clock fb_clk -min 20 [get_ports {bb_late ring_late}]

# The modulus, the DTC code and the trim word change on the falling edge of fb_clk and must be
# still before the next divider edge, which comes ahead of fb_clk by the DTC's whole delay
# (0.8 ns at ss).
set fb_outputs [get_ports {div_ratio[*] dtc_code[*] dtc_range lock_trim[*]}]
set_output_delay -clock fb_clk -max 800 $fb_outputs
set_output_delay -clock fb_clk -min 0 $fb_outputs

# The reset is asserted at once and released through each domain's own synchroniser.
set_false_path -from [get_ports rst_n]
