* stack_cv: rt_stack alone, the chain's capacitance at T at 2.14 GHz at the two ends of the fine
* window's reach: VB = VDD18 (Vgb 0, next to the C-V minimum) and VB = VDD18 + 0.5 V (the depletion
* flank); every other port at its DC level, bypass off (BYP = 0, BYP_B = VDD33). The wells'
* junctions are the extraction's (Magic's p-well to deep n-well and deep n-well to substrate
* area capacitors), each once.
* T is driven through 50 ohm (an .ac probe) and held at VDD18 (the coil's DC path); C at T is
* Im(I/V(T))/w with I the current into T. VB comes from a 200 ohm source (the buffer's output).
* Prints c_lo_ff, c_hi_ff (fF), ratio, and tap_err_mv: the largest |V(CTk) - V(VB)| of either
* operating point (the 200 kohm tap resistors can give a false operating point).
.csparam vdd18v={vdd}
vt tsrc 0 dc {vdd} ac 1
rt tsrc t 50
vdd18 vdd18 0 dc {vdd}
vdd33 vdd33 0 dc {vdd33}
vvb vbsrc 0 dc {vdd}
rvb vbsrc vb 200
vbyp byp 0 dc 0
vbypb bypb 0 dc {vdd33}
xdut t vdd18 vb byp bypb vdd33 0 ct1 ct2 ct3 ct4 dn1 dn2 dn3 dn4 rt_stack
.save v(t) i(vt) v(vb) v(ct1) v(ct2) v(ct3) v(ct4)
.control
set num_threads=1
let w = 2*pi*2.14e9
let vlo = vdd18v
let vhi = vdd18v + 0.5
* VB at VDD18: operating point (tap check), then C at T
alter vvb dc = vlo
op
let tmax = abs(v(ct1) - v(vb))
let e = abs(v(ct2) - v(vb))
if e > tmax
  let tmax = e
end
let e = abs(v(ct3) - v(vb))
if e > tmax
  let tmax = e
end
let e = abs(v(ct4) - v(vb))
if e > tmax
  let tmax = e
end
set tap_lo = "$&tmax"
ac lin 1 2.14e9 2.14e9
let clo = -imag(i(vt)/v(t))/w*1e15
set clo_s = "$&clo"
* VB at VDD18 + 0.5 V
alter vvb dc = vhi
op
let tmax = abs(v(ct1) - v(vb))
let e = abs(v(ct2) - v(vb))
if e > tmax
  let tmax = e
end
let e = abs(v(ct3) - v(vb))
if e > tmax
  let tmax = e
end
let e = abs(v(ct4) - v(vb))
if e > tmax
  let tmax = e
end
if $tap_lo > tmax
  let tmax = $tap_lo
end
let tap_mv = tmax*1000
set tap_s = "$&tap_mv"
ac lin 1 2.14e9 2.14e9
let chi = -imag(i(vt)/v(t))/w*1e15
let ratio = chi/$clo_s
echo "c_lo_ff = $clo_s"
echo "c_hi_ff = $&chi"
echo "ratio = $&ratio"
echo "tap_err_mv = $tap_s"
.endc
.end
