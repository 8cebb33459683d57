# Routed nutiq_ctrl timed again with fb_clk at FB_PERIOD and FB_HIGH (ps), run by make flow-rates
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Redefining the clock by name keeps the delays, groups and uncertainty that refer to it.
create_clock -name fb_clk -period $::env(FB_PERIOD) -waveform [list 0 $::env(FB_HIGH)] [get_ports fb_clk]
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
    puts "fb_clk at $::env(FB_PERIOD) ps, $corner corner"
    report_checks -path_delay max -corner $corner -path_group fb_clk -group_path_count 3 -format end
    report_checks -path_delay max -corner $corner -path_group fb_clk -to [all_registers -data_pins -clock fb_clk] \
        -group_path_count 3 -format end
}
