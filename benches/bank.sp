* bank: rt_bank alone at 2.14 GHz; capacitance and Q of every code, off share, linearity, and the
* settling of T's capacitance after the bits change
* Two copies of rt_bank, A and B, each on its own tank node (TA, TB), each fed from its own
* source at DC vdd through 50 ohm; the bank's current is read in a 0 V source in series and the
* voltage at T itself, so the source's impedance drops out of Y = I/V. Each copy's six bits come
* from its own six rt_lshift (on their own vdd33 supply), whose inputs are 1.8 V (vdd) sources
* through 500 ohm (about a sky130_fd_sc_hd__buf_2) with 0.2 ns edges, shared by A and B. Each
* copy's VDD33 is its own vdd33 source through a 1 nH, 0.1 ohm bond wire; VDD18 through the same.
* 1. .ac at 2.14 GHz (copy A) at every code 0..63 (code by the shifters' inputs' DC values; the
*    off units' drains at their operating point): c_code0_pf, q_code0 (all off), c_code63_pf,
*    q_code63 (all on: every unit's on Q, the lossless wire loads aside), per single bit i on:
*    c_pf_biti and q_biti, dc_ff_biti (its increment over code 0) and ratio_biti (increment
*    over 2^i times bit 0's); s_off = C(0)/C(63) (what T still sees of the bank all off, over
*    all on, wire loads counted as off share); lsb_ff = (C(63) - C(0))/63;
*    dnl_lsb = the largest |C(k+1) - C(k) - lsb| over the 63 steps, in lsb; inl_lsb likewise
*    against the straight line through codes 0 and 63.
* 2. transient: code 31 until 5 ns, 32 from 5 ns, 31 from 55 ns (all bits toggle: 31 or 32
*    units open each time), to 105 ns. TA carries a 0.2 V-peak tone at 2.14 GHz (the
*    calibration's level on T) on top of vdd, TB none: the difference of the two copies'
*    currents and voltages is the tone's response alone, with the switching transients
*    cancelled. T's capacitance is read each period of the tone (single-bin correlation over
*    exactly one period, 100 samples of the linearised waveform): C = Im(I/V)/w.
*    Edges: where S5 of copy A crosses vdd33/2 (te_up, te_down). Final value: the mean over the
*    periods in the last 5 ns before the next code change (the end of a 50 ns clock).
*    t_settle_up_ns, t_settle_down_ns: after the edge, the end of the last period whose C lies
*    more than lsb/8 from the final value; t_settle_ns the larger. err10_up_ff, err10_down_ff:
*    C 10 ns after the edge less the final value (the subthreshold creep of the drains);
*    ctran_minus_ac_ff: the final C at code 32 less the .ac value at code 32 (drains at the
*    tone's level and 45 ns old against their operating point).
*    i33_peak_ma: the largest current copy A draws from VDD33 (pull-ups, while the switches
*    open); q33_up_pc: its charge from VDD33 over the clock after the 31 -> 32 edge;
*    i33_end_na: its mean current over the last 5 ns, 50 ns after the 32 -> 31 edge (the opened
*    drains' creep, falling as 1/t; there is no static path).
.param aprobe = 0.2
.csparam vddc = {vdd}
.csparam v33h = {vdd33/2}
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33A s33a 0 dc {vdd33}
L33A s33a b33a 1n
R33A b33a vdd33a 0.1
V33B s33b 0 dc {vdd33}
L33B s33b b33b 1n
R33B b33b vdd33b 0.1
* shifters' own 3.3 V supply
V33L vdd33l 0 dc {vdd33}
* ---- bit inputs (1.8 V logic): code 31 until 5 ns, 32 from 5 ns, 31 from 55 ns; DC value for .ac
VA0 a0s 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 55n 0 55.2n {vdd})
VA1 a1s 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 55n 0 55.2n {vdd})
VA2 a2s 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 55n 0 55.2n {vdd})
VA3 a3s 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 55n 0 55.2n {vdd})
VA4 a4s 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 55n 0 55.2n {vdd})
VA5 a5s 0 dc 0 pwl(0 0 5n 0 5.2n {vdd} 55n {vdd} 55.2n 0)
RA0 a0s a0 500
RA1 a1s a1 500
RA2 a2s a2 500
RA3 a3s a3 500
RA4 a4s a4 500
RA5 a5s a5 500
* ---- copy A: shifters, bank, tank node with the tone (.ac source and the 0.2 V probe)
XLA0 a0 s0a yb0a vdd18 vdd33l 0 rt_lshift
XLA1 a1 s1a yb1a vdd18 vdd33l 0 rt_lshift
XLA2 a2 s2a yb2a vdd18 vdd33l 0 rt_lshift
XLA3 a3 s3a yb3a vdd18 vdd33l 0 rt_lshift
XLA4 a4 s4a yb4a vdd18 vdd33l 0 rt_lshift
XLA5 a5 s5a yb5a vdd18 vdd33l 0 rt_lshift
VTA tas 0 dc {vdd} ac 1 sin({vdd} {aprobe} 2.14e9)
RTA tas taa 50
VMA taa ta dc 0
XBA ta s5a s4a s3a s2a s1a s0a vdd18 vdd33a 0 rt_bank
* ---- copy B: the same without the tone
XLB0 a0 s0b yb0b vdd18 vdd33l 0 rt_lshift
XLB1 a1 s1b yb1b vdd18 vdd33l 0 rt_lshift
XLB2 a2 s2b yb2b vdd18 vdd33l 0 rt_lshift
XLB3 a3 s3b yb3b vdd18 vdd33l 0 rt_lshift
XLB4 a4 s4b yb4b vdd18 vdd33l 0 rt_lshift
XLB5 a5 s5b yb5b vdd18 vdd33l 0 rt_lshift
VTB tbs 0 dc {vdd}
RTB tbs tbb 50
VMB tbb tb dc 0
XBB tb s5b s4b s3b s2b s1b s0b vdd18 vdd33b 0 rt_bank
.save v(ta) v(tb) i(vma) i(vmb) v(s5a) i(v33a)
.control
set num_threads=1
* vectors made before the first analysis live in the const plot and outlast each analysis
let w = 2*pi*2.14e9
let per = 1/2.14e9
let ts = per/100
let cv = vector(64)
let qv = vector(64)
let code = 0
let b = 0
let va = 0
let yy = 0
let lsb_ff = 0
let thr = 0
let cf = 0
let te = 0
let t_settle_up_ns = 0
let t_settle_down_ns = 0
let err10_up_ff = 0
let err10_down_ff = 0
let ctran_minus_ac_ff = 0
let tu = 0
let tdn = 0
let i33_peak_ma = 0
let q33_up_pc = 0
let i33_end_na = 0
* ---- 1. .ac at every code
while code < 64
  let b = code - 2*floor(code/2)
  let va = b*vddc
  alter va0 dc = $&va
  let b = floor(code/2) - 2*floor(code/4)
  let va = b*vddc
  alter va1 dc = $&va
  let b = floor(code/4) - 2*floor(code/8)
  let va = b*vddc
  alter va2 dc = $&va
  let b = floor(code/8) - 2*floor(code/16)
  let va = b*vddc
  alter va3 dc = $&va
  let b = floor(code/16) - 2*floor(code/32)
  let va = b*vddc
  alter va4 dc = $&va
  let b = floor(code/32)
  let va = b*vddc
  alter va5 dc = $&va
  ac lin 1 2.14e9 2.14e9
  let yy = i(vma)/v(ta)
  let cv[code] = imag(yy)/w
  let qv[code] = imag(yy)/real(yy)
  destroy all
  let code = code + 1
end
let c_code0_pf = cv[0]*1e12
let q_code0 = qv[0]
let c_code63_pf = cv[63]*1e12
let q_code63 = qv[63]
echo "c_code0_pf = $&c_code0_pf"
echo "q_code0 = $&q_code0"
echo "c_code63_pf = $&c_code63_pf"
echo "q_code63 = $&q_code63"
let lsb_ff = (cv[63] - cv[0])/63*1e15
let s_off = cv[0]/cv[63]
echo "s_off = $&s_off"
echo "lsb_ff = $&lsb_ff"
foreach k 0 1 2 3 4 5
  let n = 2^$k
  let cb = cv[n]*1e12
  let qb = qv[n]
  let db = (cv[n] - cv[0])*1e15
  let rb = (cv[n] - cv[0])/(n*(cv[1] - cv[0]))
  echo "c_pf_bit$k = $&cb"
  echo "q_bit$k = $&qb"
  echo "dc_ff_bit$k = $&db"
  echo "ratio_bit$k = $&rb"
end
let dnl_lsb = 0
let inl_lsb = 0
let k = 0
while k < 63
  let d = abs((cv[k+1] - cv[k])*1e15/lsb_ff - 1)
  if d > dnl_lsb
    let dnl_lsb = d
  end
  let e = abs(((cv[k] - cv[0])*1e15 - k*lsb_ff)/lsb_ff)
  if e > inl_lsb
    let inl_lsb = e
  end
  let k = k + 1
end
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
* ---- 2. transient: settling of T's capacitance after the bits change
* the transient's operating point takes the sources' DC values: code 31, as the waveforms at 0
let va = vddc
alter va0 dc = $&va
alter va1 dc = $&va
alter va2 dc = $&va
alter va3 dc = $&va
alter va4 dc = $&va
alter va5 dc = 0
tran $&ts 105n 0 $&ts
meas tran te_up when v(s5a)=$&v33h rise=1
meas tran te_down when v(s5a)=$&v33h fall=1
meas tran i33min min i(v33a) from=0 to=105n
meas tran q33 integ i(v33a) from=5n to=55n
meas tran i33s avg i(v33a) from=100n to=105n
let i33_peak_ma = -i33min*1e3
let q33_up_pc = -q33*1e12
let i33_end_na = -i33s*1e9
let tu = te_up
let tdn = te_down
linearize v(ta) v(tb) i(vma) i(vmb)
let dv = v(ta) - v(tb)
let di = i(vma) - i(vmb)
let vc = dv*cos(w*time)
let vs = dv*sin(w*time)
let ic = di*cos(w*time)
let is = di*sin(w*time)
let nw = floor(length(dv)/100) - 1
let cw = vector(nw)
let tw = vector(nw)
let k = 0
while k < nw
  let i1 = k*100
  let i2 = k*100 + 99
  let a1 = mean(vc[i1,i2])
  let a2 = mean(vs[i1,i2])
  let a3 = mean(ic[i1,i2])
  let a4 = mean(is[i1,i2])
* phasors X = 2(avg(x cos) - j avg(x sin)); Y = I/V, Im(Y) = (a1 a4 - a3 a2)/(a1^2 + a2^2) x (-1)
  let cw[k] = -(a1*a4 - a3*a2)/(a1*a1 + a2*a2)/w
  let tw[k] = (k + 1)*per
  let k = k + 1
end
let thr = lsb_ff*1e-15/8
* edge up (31 -> 32): final value over 50..55 ns
let cf = mean(cw*(tw ge 50e-9)*(tw le 55e-9))/mean((tw ge 50e-9)*(tw le 55e-9))
let ctran_minus_ac_ff = (cf - cv[32])*1e15
let k = 0
let tl = tu
let e10 = 0
while k < nw
  if tw[k] > tu
    if tw[k] < 55e-9
      if abs(cw[k] - cf) > thr
        let tl = tw[k]
      end
      if tw[k] - per < tu + 10e-9
        let e10 = cw[k] - cf
      end
    end
  end
  let k = k + 1
end
let t_settle_up_ns = (tl - tu)*1e9
let err10_up_ff = e10*1e15
* edge down (32 -> 31): final value over 100..105 ns
let cf = mean(cw*(tw ge 100e-9))/mean(tw ge 100e-9)
let k = 0
let tl = tdn
let e10 = 0
while k < nw
  if tw[k] > tdn
    if abs(cw[k] - cf) > thr
      let tl = tw[k]
    end
    if tw[k] - per < tdn + 10e-9
      let e10 = cw[k] - cf
    end
  end
  let k = k + 1
end
let t_settle_down_ns = (tl - tdn)*1e9
let err10_down_ff = e10*1e15
let t_settle_ns = t_settle_up_ns
if t_settle_down_ns > t_settle_ns
  let t_settle_ns = t_settle_down_ns
end
let te_up_ns = tu*1e9
let te_down_ns = tdn*1e9
echo "te_up_ns = $&te_up_ns"
echo "te_down_ns = $&te_down_ns"
echo "t_settle_up_ns = $&t_settle_up_ns"
echo "t_settle_down_ns = $&t_settle_down_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "err10_up_ff = $&err10_up_ff"
echo "err10_down_ff = $&err10_down_ff"
echo "ctran_minus_ac_ff = $&ctran_minus_ac_ff"
echo "i33_peak_ma = $&i33_peak_ma"
echo "q33_up_pc = $&q33_up_pc"
echo "i33_end_na = $&i33_end_na"
.endc
.end
