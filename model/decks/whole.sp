* model bench, whole circuit: the macro on transistors calibrating itself (logic acting through
* d_cosim, Icarus) with the cal bench's stimulus (benches/whole_run.inc: from the operating point
* with both supplies up, RST_N released at t_rel, the tones pre-warped for the trapezoidal rule,
* so the product's frame). After DONE the same transient steps the tone through 7 frequencies,
* f0 x (1 + k x 2.5%), k = -3..3, t_seg each from t_lead after DONE, and ends; model/bench.py
* fits the tank's resonance to the tone's amplitude at T in the last 8 ns of each step
* (tools/rtmeas.py), as benches/cal_post.py does, and reads the codes bit by bit.
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @STDCELLS@
.param f0 = @F0@
.include @STIM@
.save v(xmac.xcore.t) v(rfout) v(done) v(calfail) v(tmr) v(xmac.xcore.vb) v(xmac.latch)
+ v(xmac.k5) v(xmac.k4) v(xmac.k3) v(xmac.k2) v(xmac.k1) v(xmac.k0)
+ v(xmac.f5) v(xmac.f4) v(xmac.f3) v(xmac.f2) v(xmac.f1) v(xmac.f0)
+ v(xmac.xcore.vdet) v(xmac.xcore.vheld) v(xmac.cmp)
.control
set num_threads=1
let tmax = trel + tlimit
stop when v(tmr) > $&tv7
tran $&hstep $&tmax 0 $&hstep
meas tran t_done when v(done)=0.9 rise=1
meas tran t_sw when v(tmr)=$&tv0 rise=1
* for model/bench.py (print keeps every digit): the steps' start and length, the source
* amplitude, DONE's time, the carrier, the release, the step h, the tones applied
print t_sw > whole_info.txt
print tseg >> whole_info.txt
print acal >> whole_info.txt
print t_done >> whole_info.txt
print f0v >> whole_info.txt
print trel >> whole_info.txt
print hstep >> whole_info.txt
print fsc >> whole_info.txt
print fs1 >> whole_info.txt
print fs2 >> whole_info.txt
print fs3 >> whole_info.txt
print fs4 >> whole_info.txt
print fs5 >> whole_info.txt
print fs6 >> whole_info.txt
print fs7 >> whole_info.txt
print vdd18v >> whole_info.txt
* each trial: the code bits of its two members (1 ns before the second member is loaded, and 1 ns
* before the latch), the comparator after the decision and VDET - VHELD, for the model's trace
let k = 1
while k <= 11
  meas tran tl when v(xmac.latch)=0.9 rise=$&k
  let ta = tl - 51n
  let tb = tl - 1n
  let tc = tl + 45n
  meas tran k5a find v(xmac.k5) at=$&ta
  meas tran k4a find v(xmac.k4) at=$&ta
  meas tran k3a find v(xmac.k3) at=$&ta
  meas tran k2a find v(xmac.k2) at=$&ta
  meas tran k1a find v(xmac.k1) at=$&ta
  meas tran k0a find v(xmac.k0) at=$&ta
  meas tran f5a find v(xmac.f5) at=$&ta
  meas tran f4a find v(xmac.f4) at=$&ta
  meas tran f3a find v(xmac.f3) at=$&ta
  meas tran f2a find v(xmac.f2) at=$&ta
  meas tran f1a find v(xmac.f1) at=$&ta
  meas tran f0a find v(xmac.f0) at=$&ta
  meas tran k5b find v(xmac.k5) at=$&tb
  meas tran k4b find v(xmac.k4) at=$&tb
  meas tran k3b find v(xmac.k3) at=$&tb
  meas tran k2b find v(xmac.k2) at=$&tb
  meas tran k1b find v(xmac.k1) at=$&tb
  meas tran k0b find v(xmac.k0) at=$&tb
  meas tran f5b find v(xmac.f5) at=$&tb
  meas tran f4b find v(xmac.f4) at=$&tb
  meas tran f3b find v(xmac.f3) at=$&tb
  meas tran f2b find v(xmac.f2) at=$&tb
  meas tran f1b find v(xmac.f1) at=$&tb
  meas tran f0b find v(xmac.f0) at=$&tb
  meas tran cm find v(xmac.cmp) at=$&tc
  meas tran vdl find v(xmac.xcore.vdet) at=$&tb
  meas tran vhl find v(xmac.xcore.vheld) at=$&tb
  let dmv = (vdl - vhl)*1000
  echo "trial $&k $&k5a $&k4a $&k3a $&k2a $&k1a $&k0a $&f5a $&f4a $&f3a $&f2a $&f1a $&f0a $&k5b $&k4b $&k3b $&k2b $&k1b $&k0b $&f5b $&f4b $&f3b $&f2b $&f1b $&f0b $&cm $&dmv" >> whole_trials.txt
  let k = k + 1
end
* the code bits and CAL_FAIL 1 ns before the steps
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
echo "$&k5 $&k4 $&k3 $&k2 $&k1 $&k0 $&f5 $&f4 $&f3 $&f2 $&f1 $&f0 $&vfail" > whole_final.txt
wrdata whole_sweep.txt v(xmac.xcore.t) v(rfout)
.endc
.end
