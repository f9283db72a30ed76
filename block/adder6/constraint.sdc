# anvil_adder6: one clock; the figures of reports/block.md are at this period
current_design anvil_adder6
set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * 0.2}] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [all_outputs]
