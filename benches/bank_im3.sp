* bank_im3: rt_bank's own IM3 at two 0.5 V-peak tones on T (2.135 and 2.145 GHz), in dBc of its
* own current, with all units off (code 0), all on (code 63) and half (code 32)
* T (node tk) is fed at DC vdd from two sine sources in series (the first also the .ac source)
* through 50 ohm; the bank's current is read in a 0 V source in series. The bits come from six
* rt_lshift (on their own vdd33 supply) whose inputs sit at 0 or vdd through 500 ohm; VDD18 and
* the bank's VDD33 come through a 1 nH, 0.1 ohm bond wire each. Run time: about 40 s a state with
* the bank's merged view (1.7 minutes with its 63 units; signoff sim at tt, 2026-12-25).
* Per state: the tones' source levels are set from the .ac transfer to T so that each tone is
* 0.5 V peak at T; a 240 ns transient (2.5 ps steps); a coherent 200 ns window from 40 ns (427
* and 429 periods of the tones, 425 and 431 of the products) gives by single-bin correlation
* the phasors of T's voltage V and the bank's current I at f1, f2, 2f1 - f2 and 2f2 - f1.
* The source's 50 ohm turns the bank's own products into some voltage at T, to which the
* bank's linear admittance answers; that part is removed as a phasor: I_own(f) = I(f) - Y(f) V(f)
* with Y(f) = G + jwC from the mean of the two tones' I/V (large-signal, at the tones' level).
* Prints, per state (suffix code0: all off, code63: all on, code32: half):
*   im3_dbc_codeN: the larger of |I_own(2f1 - f2)| and |I_own(2f2 - f1)| over the mean of
*              |I(f1)| and |I(f2)| (dB); im3_raw_dbc_codeN the same from I alone (no removal)
*   tone_dev_pct_codeN: the larger deviation of the two tones at T from 0.5 V, %
*   cbig_pf_codeN: the bank's capacitance at the tones' level (from the mean Y above)
*   vdmin_v_codeN, vdmax_v_codeN: the range of the drain nodes D of one unit of bit 5 and the
*     unit of bit 0 (in code 32 one is on, the other off)
*   ymax_v_codeN: the highest level of those units' pull-up nodes Y (the pfets' drains), to
*     hold against VDD33 (vdd33 is printed too) for the pfet's drain junction
* and im3_worst_dbc, the largest of the three.
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 0
.param b5 = 0
.param a1 = 0.5
.param a2 = 0.5
.csparam vdd33c = {vdd33}
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33A s33a 0 dc {vdd33}
L33A s33a b33a 1n
R33A b33a vdd33a 0.1
V33L vdd33l 0 dc {vdd33}
VA0 a0s 0 dc {b0*vdd}
VA1 a1s 0 dc {b1*vdd}
VA2 a2s 0 dc {b2*vdd}
VA3 a3s 0 dc {b3*vdd}
VA4 a4s 0 dc {b4*vdd}
VA5 a5s 0 dc {b5*vdd}
RA0 a0s a0 500
RA1 a1s a1n 500
RA2 a2s a2n 500
RA3 a3s a3n 500
RA4 a4s a4n 500
RA5 a5s a5n 500
XLA0 a0 s0 yb0 vdd18 vdd33l 0 rt_lshift
XLA1 a1n s1 yb1 vdd18 vdd33l 0 rt_lshift
XLA2 a2n s2 yb2 vdd18 vdd33l 0 rt_lshift
XLA3 a3n s3 yb3 vdd18 vdd33l 0 rt_lshift
XLA4 a4n s4 yb4 vdd18 vdd33l 0 rt_lshift
XLA5 a5n s5 yb5 vdd18 vdd33l 0 rt_lshift
VT1 tg1 0 dc {vdd} ac 1 sin({vdd} {a1} 2.135e9)
VT2 tg tg1 dc 0 sin(0 {a2} 2.145e9)
RT tg ta0 50
VM ta0 tk dc 0
XB tk s5 s4 s3 s2 s1 s0 vdd18 vdd33a 0 rt_bank
.save v(tk) i(vm) v(xb.xu5a.d) v(xb.xu5a.y) v(xb.xu0.d) v(xb.xu0.y)
.control
set num_threads=1
option reltol=1e-5
* vectors made before the first analysis live in the const plot and outlast each analysis
let f1 = 2.135e9
let f2 = 2.145e9
let h1 = 0
let h2 = 0
let lv1 = 0
let lv2 = 0
let im3_worst_dbc = -300
let vdmin_v = 0
let vdmax_v = 0
let ymax_v = 0
let st = 0
foreach code 0 63 32
  let st = $code
  let b = st - 2*floor(st/2)
  alterparam b0 = $&b
  let b = floor(st/2) - 2*floor(st/4)
  alterparam b1 = $&b
  let b = floor(st/4) - 2*floor(st/8)
  alterparam b2 = $&b
  let b = floor(st/8) - 2*floor(st/16)
  alterparam b3 = $&b
  let b = floor(st/16) - 2*floor(st/32)
  alterparam b4 = $&b
  let b = floor(st/32)
  alterparam b5 = $&b
  alterparam a1 = 0.5
  alterparam a2 = 0.5
  reset
* ---- tone levels from the .ac transfer to T
  ac lin 1 2.135e9 2.135e9
  let h1 = mag(v(tk))
  ac lin 1 2.145e9 2.145e9
  let h2 = mag(v(tk))
  let lv1 = 0.5/h1
  let lv2 = 0.5/h2
  destroy all
  alterparam a1 = $&lv1
  alterparam a2 = $&lv2
  reset
  tran 2.5p 240n 0 2.5p
  meas tran d5lo min v(xb.xu5a.d) from=40n to=240n
  meas tran d5hi max v(xb.xu5a.d) from=40n to=240n
  meas tran y5hi max v(xb.xu5a.y) from=40n to=240n
  meas tran d0lo min v(xb.xu0.d) from=40n to=240n
  meas tran d0hi max v(xb.xu0.d) from=40n to=240n
  meas tran y0hi max v(xb.xu0.y) from=40n to=240n
  let vdmin_v = d5lo
  if d0lo < vdmin_v
    let vdmin_v = d0lo
  end
  let vdmax_v = d5hi
  if d0hi > vdmax_v
    let vdmax_v = d0hi
  end
  let ymax_v = y5hi
  if y0hi > ymax_v
    let ymax_v = y0hi
  end
  linearize v(tk) i(vm)
  let n0 = 16000
  let n1 = 16000 + 80000 - 1
  let tw = time[n0,n1]
  let xv = v(tk)[n0,n1]
  let xi = i(vm)[n0,n1]
* phasors at the four frequencies: X = 2 mean(x cos) - j 2 mean(x sin)
  let c1 = cos(2*pi*f1*tw)
  let s1 = sin(2*pi*f1*tw)
  let vr1 = 2*mean(xv*c1)
  let vi1 = -2*mean(xv*s1)
  let ir1 = 2*mean(xi*c1)
  let ii1 = -2*mean(xi*s1)
  let c1 = cos(2*pi*f2*tw)
  let s1 = sin(2*pi*f2*tw)
  let vr2 = 2*mean(xv*c1)
  let vi2 = -2*mean(xv*s1)
  let ir2 = 2*mean(xi*c1)
  let ii2 = -2*mean(xi*s1)
  let fl = 2*f1 - f2
  let c1 = cos(2*pi*fl*tw)
  let s1 = sin(2*pi*fl*tw)
  let vrl = 2*mean(xv*c1)
  let vil = -2*mean(xv*s1)
  let irl = 2*mean(xi*c1)
  let iil = -2*mean(xi*s1)
  let fh = 2*f2 - f1
  let c1 = cos(2*pi*fh*tw)
  let s1 = sin(2*pi*fh*tw)
  let vrh = 2*mean(xv*c1)
  let vih = -2*mean(xv*s1)
  let irh = 2*mean(xi*c1)
  let iih = -2*mean(xi*s1)
* the tones' admittance Y = I/V, mean of the two: G and C
  let d1 = vr1*vr1 + vi1*vi1
  let gy1 = (ir1*vr1 + ii1*vi1)/d1
  let by1 = (ii1*vr1 - ir1*vi1)/d1
  let d2 = vr2*vr2 + vi2*vi2
  let gy2 = (ir2*vr2 + ii2*vi2)/d2
  let by2 = (ii2*vr2 - ir2*vi2)/d2
  let gg = (gy1 + gy2)/2
  let cc = (by1/(2*pi*f1) + by2/(2*pi*f2))/2
* own products: I - (G + j w C) V
  let bl = 2*pi*fl*cc
  let orl = irl - (gg*vrl - bl*vil)
  let oil = iil - (gg*vil + bl*vrl)
  let bh = 2*pi*fh*cc
  let orh = irh - (gg*vrh - bh*vih)
  let oih = iih - (gg*vih + bh*vrh)
  let ifund = (sqrt(ir1*ir1 + ii1*ii1) + sqrt(ir2*ir2 + ii2*ii2))/2
  let ol = sqrt(orl*orl + oil*oil)
  let oh = sqrt(orh*orh + oih*oih)
  let om = ol
  if oh > om
    let om = oh
  end
  let rl = sqrt(irl*irl + iil*iil)
  let rh = sqrt(irh*irh + iih*iih)
  let rm = rl
  if rh > rm
    let rm = rh
  end
  let im3 = 20*log10(om/ifund)
  let im3raw = 20*log10(rm/ifund)
  let e1 = abs(sqrt(d1)/0.5 - 1)*100
  let e2 = abs(sqrt(d2)/0.5 - 1)*100
  let tdev = e1
  if e2 > tdev
    let tdev = e2
  end
  let cbig = cc*1e12
  echo "im3_dbc_code$code = $&im3"
  echo "im3_raw_dbc_code$code = $&im3raw"
  echo "tone_dev_pct_code$code = $&tdev"
  echo "cbig_pf_code$code = $&cbig"
  echo "vdmin_v_code$code = $&vdmin_v"
  echo "vdmax_v_code$code = $&vdmax_v"
  echo "ymax_v_code$code = $&ymax_v"
  if im3 > im3_worst_dbc
    let im3_worst_dbc = im3
  end
  destroy all
end
echo "vdd33 = $&vdd33c"
echo "im3_worst_dbc = $&im3_worst_dbc"
.endc
.end
