* cal: the whole macro on transistors calibrating its own tank, logic acting (d_cosim, Icarus)
* Start: the transient begins at the DC operating point with both supplies up (through bond wires,
* 1 nH and 0.1 ohm, into the macro's own decoupling) and RST_N low. The logic's reset codes reach
* the bank and the fine DAC at once (its outputs are 0 at the operating point, and the bypass
* closes): VB, moved by the step from code 0 to the reset code 32, is within 0.3 mV of where it
* ends 300 ns later at tt and ff_hot and within 0.4 mV at 400 ns at ss_cold, the slowest (9 mV off
* at 200 ns; copies of this bench with RST_N held). RST_N (through a kit buffer) is released at
* t_rel = 500 ns (within 0.2 mV at all three by 480 ns). Power-up from zero supplies
* is the startup bench's: after a 100 ns ramp the fine DAC is ready (VTAP within 5 mV of this
* operating point) at 1.08 / 1.29 / 1.07 us (tt / ss_cold / ff_hot), and a release before that
* lets the search run on a DAC still slewing (failure notes); the datasheet sets the release at
* least 1.7 us after the supplies. (Ramped from zero with the release at 1.5 us, as before, the
* first 1.5 us took 40% of the run.) The 20 MHz clock comes from a 50 ohm source through a kit
* buffer with real edges; the tone comes from a 50 ohm source; RFOUT is loaded by 50 ohm.
* After DONE (bypass open, final code held by the logic) the same transient, with no rebuilt
* circuit (DR8), steps the tone through 7 frequencies, f0 x (1 + k x 2.5%), k = -3..3,
* 16 ns each; benches/cal_post.py takes the tone's amplitude at T and RFOUT in the last 8 ns of
* each step (single-bin DFT), fits the tank's resonance and prints peak_ghz and gain_db.
* Printed here: done_ns (DONE from the release of RST_N), power_mw (both supplies, averaged over
* 20 to 80 ns after DONE, tone on), bank_final and fine_final (the calibrated codes), cal_fail,
* and the guards of the ending (DR8 and the settling of the final code): ct_guard_mv, the
* largest gap between a tap CT1..CT4 of the chain and the buffer's output VB at the end of the
* calibration, and ct_drift_mv, CT1's move over the frequency steps (both from means over whole
* periods of the tone).
.param t_rel = 500n
.param t_sw = 2450n
.param t_seg = 16n
.param f0 = 2.14e9
* f0: the carrier, 2.14 GHz; make cal-msb sets it to the bank's MSB boundary (signoff --at f0=...)
.param a_cal = 0.045
* source EMF amplitude (V): about 0.2 V peak at T at resonance
* ---- supplies through bond wires
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
* ---- clock: 20 MHz, 0.2 ns edges, 50 ohm source, kit buffer on the macro's VDD18
VCK ck0 0 dc 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 24.8n 50n)
RCK ck0 ck1 50
XBCK ck1 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
* ---- reset: released at t_rel
VRS rs0 0 dc 0 pwl(0 0 {t_rel} 0 {t_rel+0.2n} {vdd})
RRS rs0 rs1 50
XBRS rs1 0 0 vdd18 vdd18 rstn sky130_fd_sc_hd__buf_2
* ---- tone: 50 ohm source. Calibration tone at f0 until t_sw, then 7 frequency steps.
BRF rf0 0 V = {a_cal} * sin(2*pi*(
+ (time < t_sw) ? f0 :
+ (time < t_sw + t_seg) ? f0*0.925 :
+ (time < t_sw + 2*t_seg) ? f0*0.95 :
+ (time < t_sw + 3*t_seg) ? f0*0.975 :
+ (time < t_sw + 4*t_seg) ? f0 :
+ (time < t_sw + 5*t_seg) ? f0*1.025 :
+ (time < t_sw + 6*t_seg) ? f0*1.05 : f0*1.075) * time)
RRF rf0 rfin 50
RLOAD rfout 0 50
* ---- the macro
XMAC rfin rfout vdd18 vdd33 0 clk rstn done calfail reactancetrim
.include $ROOT/circuits/reactancetrim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* operating-point hints (as in the span bench and the model's whole run): the bias and the fine
* DAC's loops in their started state, the comparator's SR latch in a defined one
.nodeset v(xmac.xcore.xbias.vp)=2.0 v(xmac.xcore.nb_drv)=0.8 v(xmac.xcore.xbias.su)=0
.nodeset v(xmac.xcore.xdac.va)=0.7 v(xmac.xcore.xdac.vb_)=0.7 v(xmac.xcore.xdac.e2)=0.64
.nodeset v(xmac.xcore.xdac.out)=1.1 v(xmac.xcore.xdac.pg)={vdd33-1.17}
.nodeset v(xmac.xcore.xdac.pc)={vdd33-1.36} v(xmac.xcore.xdac.nn)=1.0 v(xmac.xcore.xdac.nk)=1.25
.nodeset v(xmac.xcore.xdac.x)={vdd33-1.43} v(xmac.xcore.xdac.sns)={vdd33}
.nodeset v(xmac.xcore.xdac.sq)={vdd-0.65} v(xmac.xcore.xdac.tq)={vdd+0.44}
.nodeset v(xmac.xcore.xdac.sb)={vdd-0.65} v(xmac.xcore.xdac.t63)={vdd+0.44}
.nodeset v(xmac.xcore.xcmp.q)=0 v(xmac.xcore.xcmp.qb)={vdd}
.save v(xmac.xcore.t) v(rfout) v(done) v(calfail) v(xmac.xcore.vb) i(v18) i(v33)
+ v(xmac.xcore.ct1) v(xmac.xcore.ct2) v(xmac.xcore.ct3) v(xmac.xcore.ct4)
+ v(xmac.k5) v(xmac.k4) v(xmac.k3) v(xmac.k2) v(xmac.k1) v(xmac.k0)
+ v(xmac.f5) v(xmac.f4) v(xmac.f3) v(xmac.f2) v(xmac.f1) v(xmac.f0)
+ v(xmac.xcore.vdet) v(xmac.xcore.vheld) v(xmac.cmp)
* Integration: trapezoidal at a 25 ps step (18.7 points a period of 2.14 GHz). A fixed step warps
* a tank's resonance: trapezoidal reads it 0.92% low here, gear (second order) 3.4% low, and gear
* also damps the tank (tools/integration_check.py, its tests hold this bench's warp under 1%).
* With gear at 25 ps the search chose codes that truly resonated about 3.4% above the carrier and
* the bench's own peak read hid it (failure notes); 12.5 ps trapezoidal (0.23%) more than doubles
* the run.
* Truncation tolerance: ngspice lowers trtol from 7 to 1 wherever XSPICE A devices sit in a
* circuit (here the bridges and d_cosim, which hold no charge of their own). With 1, each clock
* edge through the kit buffers cut the step to 0.05 to 0.5 ps for about 0.3 ns (860 steps of
* about 7 Newton iterations at the first edge after the release, tt, a copy of this bench), and
* the edges cost more than the tone. xtrtol = 7 (SPICE's usual tolerance) stopped the ff_hot run
* at 787.5 ns, a clock edge's breakpoint (timestep too small: Newton failed there at any step);
* xtrtol = 3 and 5 and abstol 1e-11 each passed it (copies to 800 ns, 340 to 366 s), and 3, the
* tightest, is kept; the 25 ps maximum step still sets the step on the tone. The bench as it was
* before (ramped from zero,
* released at 1.5 us) with xtrtol = 7 at tt against trtol 1 (the clean-clone run of 830f613): the
* same codes (18, 46), DONE time and power; peak 2.14504 against 2.1471 GHz (-0.10%), gain 7.225
* against 7.232 dB, ct_guard 0.459 against 0.558 mV; 431,904 Newton iterations in all.
.options method=trap klu xtrtol=3
.csparam tsw = {t_sw}
.csparam tseg = {t_seg}
.csparam trel = {t_rel}
.csparam vdd18v = {vdd}
.csparam vdd33v = {vdd33}
.csparam acal = {a_cal}
.csparam f0v = {f0}
.control
set num_threads=1
let tstop = tsw + 7*tseg
tran 25p $&tstop 0 25p
meas tran t_done when v(done)=0.9 rise=1
let done_ns = (t_done - trel)*1e9
echo "done_ns = $&done_ns"
* benches/cal_post.py refuses a value unless DONE came 80 ns before the steps
let t_p0 = t_done + 20n
let t_p1 = t_done + 80n
meas tran i18 avg i(v18) from=$&t_p0 to=$&t_p1
meas tran i33 avg i(v33) from=$&t_p0 to=$&t_p1
let power_mw = -(i18*vdd18v + i33*vdd33v)*1e3
echo "power_mw = $&power_mw"
let t_end = tsw - 1n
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
* each bit read as 0 or 1 (rounded against VDD18)
let bank_final = floor((k5*32 + k4*16 + k3*8 + k2*4 + k1*2 + k0)/vdd18v + 0.5)
let fine_final = floor((f5*32 + f4*16 + f3*8 + f2*4 + f1*2 + f0)/vdd18v + 0.5)
echo "bank_final = $&bank_final"
echo "fine_final = $&fine_final"
meas tran vfail find v(calfail) at=$&t_end
let cal_fail = floor(vfail/vdd18v + 0.5)
echo "cal_fail = $&cal_fail"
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
let t_b = tstop - 18/(f0v*1.075)
meas tran vct_s avg v(xmac.xcore.ct1) from=$&t_b to=$&tstop
let ct_drift_mv = abs(vct_s - vc1_e)*1e3
echo "ct_drift_mv = $&ct_drift_mv"
let t_sweep_ns = tsw*1e9
echo "t_sweep_ns = $&t_sweep_ns"
* for benches/cal_post.py: the steps' timing, the source amplitude, DONE's time and the carrier
* (written before linearize, which makes a new plot), then time, v(T), v(RFOUT)
echo "$&tsw $&tseg $&acal $&t_done $&f0v" > cal_sweep_info.txt
linearize v(xmac.xcore.t) v(rfout)
wrdata cal_sweep.txt v(xmac.xcore.t) v(rfout)
.endc
.end
