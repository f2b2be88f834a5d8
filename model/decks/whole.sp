* model bench, whole circuit: the macro on transistors calibrating itself (logic acting through
* d_cosim, Icarus), as the cal bench does it, but started from its operating point: both supplies
* are up at t = 0 and the operating point is solved (the fine DAC's loops from the same hints as
* the span bench), so the fine DAC starts settled; RST_N is released at 500 ns, as in the cal
* bench (37.5 ns after a rising edge of the clock; VB has settled from the step to the reset code,
* which took up to 400 ns at ss_cold). Supplies through bond wires (1 nH, 0.1
* ohm); the 20 MHz clock and the reset from 50 ohm sources through kit buffers; the tone from a 50
* ohm source (the cal bench's 0.045 V EMF, about 0.2 V peak at T); RFOUT into 50 ohm.
* Integration: @METHOD@ with steps of at most @TSTEP@ (model/bench.py gives the reason: gear at
* 25 ps reads the tank's resonance about 3.3% low), and xtrtol = 3 as in the cal bench (ngspice
* lowers trtol to 1 for XSPICE devices, which cut the step at every clock edge; 7 stopped the
* cal bench's ff_hot run at a clock edge).
* After DONE the same transient steps the tone through 7 frequencies, f0 x (1 + k x 2.5%),
* k = -3..3, 16 ns each, from t_sw; model/bench.py fits the tank's resonance to the tone's
* amplitude at T in the last 8 ns of each step (tools/rtmeas.py), as benches/cal_post.py does.
.param t_rel = 500n
.param t_sw = @TSW@
.param t_seg = 16n
.param f0 = 2.14e9
.param a_cal = 0.045
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @STDCELLS@
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
VCK ck0 0 dc 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 24.8n 50n)
RCK ck0 ck1 50
XBCK ck1 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
VRS rs0 0 dc 0 pwl(0 0 {t_rel} 0 {t_rel+0.2n} {vdd})
RRS rs0 rs1 50
XBRS rs1 0 0 vdd18 vdd18 rstn sky130_fd_sc_hd__buf_2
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
XMAC rfin rfout vdd18 vdd33 0 clk rstn done calfail reactancetrim
* operating-point hints: the bias and the fine DAC's loops (as in the span bench), the
* comparator's SR latch in a defined state
.nodeset v(xmac.xcore.xbias.vp)=2.0 v(xmac.xcore.nb_drv)=0.8 v(xmac.xcore.xbias.su)=0
.nodeset v(xmac.xcore.xdac.va)=0.7 v(xmac.xcore.xdac.vb_)=0.7 v(xmac.xcore.xdac.e2)=0.64
.nodeset v(xmac.xcore.xdac.out)=1.1 v(xmac.xcore.xdac.pg)={vdd33-1.17}
.nodeset v(xmac.xcore.xdac.pc)={vdd33-1.36} v(xmac.xcore.xdac.nn)=1.0 v(xmac.xcore.xdac.nk)=1.25
.nodeset v(xmac.xcore.xdac.x)={vdd33-1.43} v(xmac.xcore.xdac.sns)={vdd33}
.nodeset v(xmac.xcore.xdac.sq)={vdd-0.65} v(xmac.xcore.xdac.tq)={vdd+0.44}
.nodeset v(xmac.xcore.xdac.sb)={vdd-0.65} v(xmac.xcore.xdac.t63)={vdd+0.44}
.nodeset v(xmac.xcore.xcmp.q)=0 v(xmac.xcore.xcmp.qb)={vdd}
.save v(xmac.xcore.t) v(rfout) v(done) v(calfail) v(xmac.xcore.vb) v(xmac.latch)
+ v(xmac.k5) v(xmac.k4) v(xmac.k3) v(xmac.k2) v(xmac.k1) v(xmac.k0)
+ v(xmac.f5) v(xmac.f4) v(xmac.f3) v(xmac.f2) v(xmac.f1) v(xmac.f0)
+ v(xmac.xcore.vdet) v(xmac.xcore.vheld) v(xmac.cmp)
.options method=@METHOD@ klu xtrtol=3
.csparam tsw = {t_sw}
.csparam tseg = {t_seg}
.csparam trel = {t_rel}
.csparam acal = {a_cal}
.csparam f0v = {f0}
.csparam vdd18v = {vdd}
.control
set num_threads=1
let tstop = tsw + 7*tseg
tran @TSTEP@ $&tstop 0 @TSTEP@
meas tran t_done when v(done)=0.9 rise=1
echo "$&tsw $&tseg $&acal $&t_done $&f0v $&trel" > whole_info.txt
* each trial: the codes of its two members (1 ns before the second member is loaded, and 1 ns
* before the latch) and the comparator after the decision, for the model's trace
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
  let bka = floor((k5a*32 + k4a*16 + k3a*8 + k2a*4 + k1a*2 + k0a)/vdd18v + 0.5)
  let fna = floor((f5a*32 + f4a*16 + f3a*8 + f2a*4 + f1a*2 + f0a)/vdd18v + 0.5)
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
  let bkb = floor((k5b*32 + k4b*16 + k3b*8 + k2b*4 + k1b*2 + k0b)/vdd18v + 0.5)
  let fnb = floor((f5b*32 + f4b*16 + f3b*8 + f2b*4 + f1b*2 + f0b)/vdd18v + 0.5)
  meas tran cm find v(xmac.cmp) at=$&tc
  let cb = floor(cm/vdd18v + 0.5)
  meas tran vdl find v(xmac.xcore.vdet) at=$&tb
  meas tran vhl find v(xmac.xcore.vheld) at=$&tb
  let dmv = (vdl - vhl)*1000
  echo "trial $&k $&bka $&fna $&bkb $&fnb $&cb $&dmv" >> whole_trials.txt
  let k = k + 1
end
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
let bank_final = floor((k5*32 + k4*16 + k3*8 + k2*4 + k1*2 + k0)/vdd18v + 0.5)
let fine_final = floor((f5*32 + f4*16 + f3*8 + f2*4 + f1*2 + f0)/vdd18v + 0.5)
meas tran vfail find v(calfail) at=$&t_end
let cal_fail = floor(vfail/vdd18v + 0.5)
echo "$&bank_final $&fine_final $&cal_fail" > whole_final.txt
linearize v(xmac.xcore.t) v(rfout)
wrdata whole_sweep.txt v(xmac.xcore.t) v(rfout)
.endc
.end
