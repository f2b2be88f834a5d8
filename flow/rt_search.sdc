# rt_search: timing constraints for the stock ORFS sky130hd flow (flow/run_flow.sh) and for the
# final timing of its routed layout (flow/sta.tcl).
#
# The clock is the bench's 20 MHz clock (reactancetrim: architecture and budgets, section
# "Calibration"). Budgets at the ports, counted from the clock port:
# - outputs (bank, fine, bypass, sample, latch, done, cal_fail): the same section gives a code's
#   settling 5 ns for the logic and the level shifters together. The level shifter's delay is at
#   most 1.9 ns at the corners' crossings (Crossings: each block's shortest bench at the corners'
#   crossings, table lshift), so the logic gets 3 ns from the clock port to its output pins, and
#   the outside needs the other 47 ns of the period. The receivers (level shifters, DAC and bank
#   switches, hold switch, comparator) are not clocked by clk: the hold budget is 0 ns.
# - cmp comes from the comparator's SR latch, which changes only after this block's own latch
#   output has risen: at least 1 ns after the clock edge (a register's clock-to-output and the
#   comparator's regeneration), and settled by half a period.
# - rst_n is the macro's RST_N, which the host releases in step with clk: at least 1 ns after a
#   rising edge and at least 10 ns before the next (the whole-circuit calibration bench releases
#   it 12.5 ns before one). Recovery and removal of the registers' asynchronous resets are timed
#   against that window.
# Each input is driven by a kit buffer (sky130_fd_sc_hd__buf_2, as the whole-circuit benches drive
# CLK and RST_N); each output sees 10 fF (a level shifter's input and its wire).
# A 5% on-chip variation derate, early and late, on cells and nets (reactancetrim: specification,
# section "The check"); clock uncertainty 0.2 ns for setup and 0.05 ns for hold.

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk cmp rst_n}]
set_load 0.010 $outputs

set_input_delay -clock clk -max [expr {$period / 2.0}] [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]
set_input_delay -clock clk -max [expr {$period - 10.0}] [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {$period - 3.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
