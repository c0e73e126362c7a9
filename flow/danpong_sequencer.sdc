# danpong_sequencer constraints, on ports and leaf pins only

create_clock -name clk -period 625 [get_ports CLK]
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD and CORE_RST are asynchronous. They open the switches through gates alone and reach
# the flops through the clock gate and the reset synchroniser, so no path from them is timed.
set_false_path -from [get_ports {PD CORE_RST}]

# outputs into the driver channels, settled within a clock period
# 20 fF is about one channel's input, the gate of a 4 um and the source of an 8 um hv nMOS.
set_output_delay -clock clk 0 [all_outputs]
set_load 0.02 [all_outputs]
