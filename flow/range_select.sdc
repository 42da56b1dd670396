set period 25.0
create_clock -name clk_decide -period $period [get_ports clk_decide]
set_clock_uncertainty 0.1 [get_clocks clk_decide]

# comparator decisions settle 0.8 ns before clk_decide
set_input_delay [expr {$period - 0.8}] -clock clk_decide [delete_from_list [all_inputs] [get_ports clk_decide]]

# the flip waits for a valid select, so the selects get 3 ns and the buffer still has 20 ns before the adc samples
set_output_delay [expr {$period - 3.0}] -clock clk_decide [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
