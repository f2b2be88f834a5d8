# rt_search: timing constraints for the stock ORFS sky130hd flow (flow/run_flow.sh) and for the
# final timing of its routed layout (flow/sta.tcl).

# the 20 MHz calibration clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set outputs [all_outputs]

# inputs driven by a kit buffer, as the whole-circuit benches drive CLK and RST_N; each output
# sees a level shifter's input and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk cmp rst_n}]
set_load 0.010 $outputs

# cmp changes only after this block's latch output rises (at least 1 ns: clock to output and the
# comparator's regeneration) and is settled 10 ns after that edge (latch out within 3 ns, the
# comparator's decision within 2.9 ns at 1 mV at the crossings); captured at the falling edge
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]
# rst_n is asynchronous: it resets at once through the synchroniser, whose release is timed
# inside (the delay is a placeholder for the false path)
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# outputs: a code settles in 5 ns for the logic and the level shifters together, of which the
# level shifter takes at most 1.9 ns: 3 ns from the clock port to the pins; the receivers are not
# clocked by clk (hold budget 0 ns)
set_output_delay -clock clk -max [expr {$period - 3.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# 5% on-chip variation, early and late, on cells and nets (reactancetrim: specification, section
# "The check")
set_timing_derate -early 0.95
set_timing_derate -late 1.05
