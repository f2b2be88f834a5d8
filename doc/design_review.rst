reactancetrim: cases of the second review that held for the plan
================================================================

The second review read the plan and the specification; nothing was simulated in it. Each case
below held for the plan as written. Its state in the design is given with the run that shows it.

1. A wrong early decision could not be undone
----------------------------------------------
A plain binary search over the code keeps every decision. When the carrier lies just below a
major code boundary, the first wide pair can favour the upper code (on a curved C-V the
resonant capacitance lies nearer one side), and the later trials can only move down from there:
the result ends a little over 2% high. The rows sample few carriers, so they can pass while such
parts fail.

*In the design:* rtl/rt_search.sv takes overlapping signed steps from code 128
(40, 28, 20, 14, 10, 7, 4, 2, 1, 1: each step is at most the sum of the steps after it), so a
later trial can reverse an early one; ten trials of three clocks end within 2 us (DONE 1614 ns
after reset in the cal run at tt). *Still to build:* the logic's bench around the model, with
carriers on both sides of every major code boundary (pending: logic_bench).

2. The last pair's spacing is too small for the comparator's offset
--------------------------------------------------------------------
With a loaded Q near 4.65 and a 0.2 V tone, the pair's difference moves far less than the plan's
6 mV a code near balance (1.7 mV a code at D = 2 with 0.5% steps), so an allowed 2 mV offset
moves the result by several codes; smaller steps make it worse. Five mismatch samples cannot
show the 3-sigma case.

*In the design:* the last pairs are DMIN = 8 codes either side (about +-1.4% of the carrier at
the steepest slope of the tt C-V, 0.17% a code near the carrier), not 2 to 4. *Still open:*
setting the last spacing by frequency (about +-3% at the flattest carrier slope over the
corners) needs the model's curvature error; the peak with the comparator's offset forced to
+-3 sigma is not run (pending: model, peak_mismatch).

3. Gain and IM3 belong to the extracted core
--------------------------------------------
The specification binds gain and IM3 to the extracted core, but the plan judged both on
schematics in the models configuration, with the only extracted configuration holding one row
on the stack alone. Wiring resistance and unequal capacitance of the drawn halves could cut the
IM3 improvement while every locked row passes.

*In the design:* not built yet. The gain and im3 rows stand in the pending list with the reason
that the core is not drawn; when it is, the cal and im3 benches load rt_stack's extracted
netlist at every corner (pending: drawn_core, gain, im3).

4. DONE could come before the final code settles
------------------------------------------------
The plan gave no clock between loading the final code and opening the bypass, so the natural
logic loads the code, opens the bypass and raises DONE on one edge, leaving CT to settle through
R_ct for microseconds while the peak, measured at a forced and settled operating point, still
passes.

*In the design:* rt_search loads the final code with the bypass on, holds it for one full
clock, opens the bypass on the next edge and raises DONE one clock after that. The cal bench
measures the peak in the same transient after DONE (no forced operating point) and prints
ct_guard_mv, CT against the buffer's output at the end of calibration, held by the project's
row ct_guard (at most 1/4 LSB, 1.2 mV). That row fails at every corner (5.3 to 11.2 mV, means over whole
periods of the tone, tt 7.5 mV): CT has not reached the buffer's output when the bypass opens,
which fits the centre tap's settling residual after a clock (DR1). The case stands open in the
pending list.
