* cal: the whole macro on transistors calibrating its own tank, logic acting (d_cosim, Icarus).
* A deck of the cal command bench (benches/cal_post.py fills @...@ and runs it, then the .ac).
* Stimulus (benches/whole_run.inc, shared with the model's whole run): the transient begins at the
* DC operating point with both supplies up (through bond wires into the macro's own decoupling)
* and RST_N low; RST_N (through a kit buffer) is released at t_rel; the 20 MHz clock from a 50
* ohm source through a kit buffer; the tone from a 50 ohm source, RFOUT into 50 ohm. Each tone is
* pre-warped for the trapezoidal rule (the product's frame): the search sees the tank as it is.
* The logic's reset codes reach the bank and the fine DAC at once (its outputs are 0 at the
* operating point): VB settles from the step from code 0 to the reset code 32 before the release
* (vb_pre_drift_mv).
* Power-up from zero supplies is the startup bench's (the datasheet sets the release at least
* 1.7 us after the supplies).
* After DONE (bypass open, final code held by the logic) the same transient, with no rebuilt
* circuit (DR8), steps the tone through 7 frequencies, f0 x (1 + k x 2.5%), k = -3..3, t_seg
* each from t_lead after DONE, and ends there.
* Printed here: done_ns (DONE from the release of RST_N), power_mw (both supplies, averaged over
* 20 to 80 ns after DONE, tone on) and the guards of the ending (DR8 and the settling of the final
* code): ct_guard_mv, the largest gap between a tap CT1..CT4 of the chain and the buffer's output
* VB at the end of the calibration, and ct_drift_mv, CT1's move over the frequency steps (both
* from means over whole periods of the tone). Written for the post: the logic's levels, the
* steps' timing and tones, v(T) and v(RFOUT).
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @STDCELLS@
.param f0 = @F0@
* f0: the carrier, 2.14 GHz; make cal-msb sets it to the bank's MSB boundary (signoff --at f0=...)
.include @STIM@
.save v(xmac.xcore.t) v(rfout) v(done) v(calfail) v(tmr) v(xmac.xcore.vb) i(v18) i(v33)
+ v(xmac.xcore.ct1) v(xmac.xcore.ct2) v(xmac.xcore.ct3) v(xmac.xcore.ct4)
+ v(xmac.k5) v(xmac.k4) v(xmac.k3) v(xmac.k2) v(xmac.k1) v(xmac.k0)
+ v(xmac.f5) v(xmac.f4) v(xmac.f3) v(xmac.f2) v(xmac.f1) v(xmac.f0)
+ v(xmac.bypl) v(xmac.smpl) v(xmac.latch)
+ v(xmac.xcore.vdet) v(xmac.xcore.vheld) v(xmac.cmp)
.control
set num_threads=1
* the transient ends with the last frequency step (TMR at tv7), or at t_limit after the release
* with no DONE (then DONE's measure fails and the run is void)
let tmax = trel + tlimit
stop when v(tmr) > $&tv7
tran $&hstep $&tmax 0 $&hstep
rusage time tranpoints traniter
* VB settled before the release: its move over the last 100 ns (means over 30 carrier periods
* ending 100 ns before t_rel and at t_rel)
let t_r1 = trel - 30/f0v
let t_r2 = trel - 100n
let t_r0 = t_r2 - 30/f0v
meas tran vb_r0 avg v(xmac.xcore.vb) from=$&t_r0 to=$&t_r2
meas tran vb_r1 avg v(xmac.xcore.vb) from=$&t_r1 to=$&trel
let vb_pre_drift_mv = abs(vb_r1 - vb_r0)*1e3
echo "vb_pre_drift_mv = $&vb_pre_drift_mv"
meas tran t_done when v(done)=0.9 rise=1
meas tran t_sw when v(tmr)=$&tv0 rise=1
let done_ns = (t_done - trel)*1e9
echo "done_ns = $&done_ns"
let t_p0 = t_done + 20n
let t_p1 = t_done + 80n
meas tran i18 avg i(v18) from=$&t_p0 to=$&t_p1
meas tran i33 avg i(v33) from=$&t_p0 to=$&t_p1
let power_mw = -(i18*vdd18v + i33*vdd33v)*1e3
echo "power_mw = $&power_mw"
* the logic's levels 1 ns before the steps, for benches/cal_post.py (read there bit by bit)
let t_end = t_sw - 1n
meas tran k5 find v(xmac.k5) at=$&t_end
meas tran k4 find v(xmac.k4) at=$&t_end
meas tran k3 find v(xmac.k3) at=$&t_end
meas tran k2 find v(xmac.k2) at=$&t_end
meas tran k1 find v(xmac.k1) at=$&t_end
meas tran k0 find v(xmac.k0) at=$&t_end
meas tran f5 find v(xmac.f5) at=$&t_end
meas tran f4 find v(xmac.f4) at=$&t_end
meas tran f3 find v(xmac.f3) at=$&t_end
meas tran f2 find v(xmac.f2) at=$&t_end
meas tran f1 find v(xmac.f1) at=$&t_end
meas tran f0 find v(xmac.f0) at=$&t_end
meas tran vfail find v(calfail) at=$&t_end
meas tran bypl find v(xmac.bypl) at=$&t_end
meas tran smpl find v(xmac.smpl) at=$&t_end
meas tran latch find v(xmac.latch) at=$&t_end
meas tran vdone find v(done) at=$&t_end
* the operating point the transient began from (every logic output at 0), against which the
* .ac's deck checks its own
let vb_op = v(xmac.xcore.vb)[0]
let i33_op = i(v33)[0]
print vdd18v > cal_codes.txt
print k5 >> cal_codes.txt
print k4 >> cal_codes.txt
print k3 >> cal_codes.txt
print k2 >> cal_codes.txt
print k1 >> cal_codes.txt
print k0 >> cal_codes.txt
print f5 >> cal_codes.txt
print f4 >> cal_codes.txt
print f3 >> cal_codes.txt
print f2 >> cal_codes.txt
print f1 >> cal_codes.txt
print f0 >> cal_codes.txt
print vfail >> cal_codes.txt
print bypl >> cal_codes.txt
print smpl >> cal_codes.txt
print latch >> cal_codes.txt
print vdone >> cal_codes.txt
print vb_op >> cal_codes.txt
print i33_op >> cal_codes.txt
* CT carries a share of the tone: its DC is the mean over whole periods (30 periods of
* the carrier before the steps; 18 periods of the last step, f0 x 1.075, at the end)
let t_a = t_end - 30/f0v
meas tran vb_e avg v(xmac.xcore.vb) from=$&t_a to=$&t_end
meas tran vc1_e avg v(xmac.xcore.ct1) from=$&t_a to=$&t_end
meas tran vc2_e avg v(xmac.xcore.ct2) from=$&t_a to=$&t_end
meas tran vc3_e avg v(xmac.xcore.ct3) from=$&t_a to=$&t_end
meas tran vc4_e avg v(xmac.xcore.ct4) from=$&t_a to=$&t_end
* the worst of the four taps
let g1 = abs(vc1_e - vb_e)
let g2 = abs(vc2_e - vb_e)
let g3 = abs(vc3_e - vb_e)
let g4 = abs(vc4_e - vb_e)
let gw = g1
if g2 > gw
  let gw = g2
end
if g3 > gw
  let gw = g3
end
if g4 > gw
  let gw = g4
end
let ct_guard_mv = gw*1e3
echo "ct_guard_mv = $&ct_guard_mv"
let t_z = t_sw + 7*tseg
let t_b = t_z - 18/(f0v*1.075)
meas tran vct_s avg v(xmac.xcore.ct1) from=$&t_b to=$&t_z
let ct_drift_mv = abs(vct_s - vc1_e)*1e3
echo "ct_drift_mv = $&ct_drift_mv"
let t_sweep_ns = t_sw*1e9
echo "t_sweep_ns = $&t_sweep_ns"
* for the post (print keeps every digit, echo six): the steps' start and length, the source
* amplitude, DONE's time, the carrier, the step h, and the tones applied (the carrier's, then the 7
* steps'); then time, v(T), v(RFOUT) at the transient's own points
print t_sw > cal_sweep_info.txt
print tseg >> cal_sweep_info.txt
print acal >> cal_sweep_info.txt
print t_done >> cal_sweep_info.txt
print f0v >> cal_sweep_info.txt
print hstep >> cal_sweep_info.txt
print fsc >> cal_sweep_info.txt
print fs1 >> cal_sweep_info.txt
print fs2 >> cal_sweep_info.txt
print fs3 >> cal_sweep_info.txt
print fs4 >> cal_sweep_info.txt
print fs5 >> cal_sweep_info.txt
print fs6 >> cal_sweep_info.txt
print fs7 >> cal_sweep_info.txt
wrdata cal_sweep.txt v(xmac.xcore.t) v(rfout)
.endc
.end
