* im3: the stack's own IM3 in the macro's tank against a single varactor of equal capacitance
* (design review DR7 and DR12; the element's own products, R5 of the second round)
* Two copies of the macro's tank side by side in one transient, each with its own rt_driver
* (biased, input terminated by 50 ohm, no signal), rt_tank (coil, tap C1 into 50 ohm, decap),
* rt_bank in the same state, rt_detector on T, and a tuning element behind a 0 V source that
* reads its current:
*   copy S: rt_stack, its taps from the fine DAC and buffer (rt_dac, rt_vbuf) at the forced fine
*           code fcode (parameter, 0 by default: the window's bottom; the project's row
*           im3_window_ends runs 63, its top), bypass on
*           until t_byp, then off
*   copy 1: one nfet_g5v0d10v5 varactor (gate at T; source, drain and body on its own centre
*           node, decoupled by 20 pF of MIM and biased from the same VB through the same kind of
*           200 kohm res_xhigh_po): a single varactor at the same gate-to-channel bias, its width
*           w1 set by .ac so that its tank peaks within 0.3% of the stack's
* The bank code is set by .ac (successive approximation on its 6 bits) so that copy S peaks
* nearest 2.14 GHz at the forced fine code.
* Two tones, 2.135 and 2.145 GHz (two sine sources in series, the first also the .ac source),
* reach each T through 1 kohm; each source's level is set from the .ac transfer and corrected
* once from a 210 ns transient (more below) so that each tone is 0.5 V (+-2%) at T. The final
* transient runs 320 ns (gear integration); benches/im3_post.py takes
* the coherent 200 ns window from 110 ns (427 and 429 periods), checks the tone levels and prints
* each element's own products (its current less its linear response to what the driver and the
* detector put on T), improvement_db (single minus stack) and the floor seen through the stack.
* Printed here: bank_code, fs_peak_ghz, single_peak_off_pct, w_single_um, vb_v, ct_drift_mv
* (CT1's mean over the window's second beat period against its first), ac_level_err_pct (the
* largest tone error at the .ac's levels, in the 210 ns transient), final_runs (1, or 2 where
* the final transient was corrected once more).
.param fcode = 0
.param bcode = 32
.param w1 = 260
.param a_s = 0.5
.param a_1 = 0.5
.param t_byp = 60n
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
XB vdd18 vdd33 0 nbdrv vcas nbdet nbcmp nbbuf rt_bias
* ---- the fine code: 3.3 V complementary levels through 1 kohm (as from rt_lshift)
VD5 d5s 0 dc {vdd33*(floor(fcode/32) - 2*floor(fcode/64))}
RD5 d5s d5 1k
VDB5 db5s 0 dc {vdd33*(1 - (floor(fcode/32) - 2*floor(fcode/64)))}
RDB5 db5s db5 1k
VD4 d4s 0 dc {vdd33*(floor(fcode/16) - 2*floor(fcode/32))}
RD4 d4s d4 1k
VDB4 db4s 0 dc {vdd33*(1 - (floor(fcode/16) - 2*floor(fcode/32)))}
RDB4 db4s db4 1k
VD3 d3s 0 dc {vdd33*(floor(fcode/8) - 2*floor(fcode/16))}
RD3 d3s d3 1k
VDB3 db3s 0 dc {vdd33*(1 - (floor(fcode/8) - 2*floor(fcode/16)))}
RDB3 db3s db3 1k
VD2 d2s 0 dc {vdd33*(floor(fcode/4) - 2*floor(fcode/8))}
RD2 d2s d2 1k
VDB2 db2s 0 dc {vdd33*(1 - (floor(fcode/4) - 2*floor(fcode/8)))}
RDB2 db2s db2 1k
VD1 d1s 0 dc {vdd33*(floor(fcode/2) - 2*floor(fcode/4))}
RD1 d1s d1 1k
VDB1 db1s 0 dc {vdd33*(1 - (floor(fcode/2) - 2*floor(fcode/4)))}
RDB1 db1s db1 1k
VD0 d0s 0 dc {vdd33*(floor(fcode/1) - 2*floor(fcode/2))}
RD0 d0s d0 1k
VDB0 db0s 0 dc {vdd33*(1 - (floor(fcode/1) - 2*floor(fcode/2)))}
RDB0 db0s db0 1k
XDAC d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 vtap vdd18 vdd33 0 nbbuf nbvb rt_dac
XBUF vtap vb nbvb vdd33 0 rt_vbuf
* ---- bypass: on until t_byp (the taps settle on VB), then off; from a 1.8 V source through rt_lshift
VBY byl0 0 dc {vdd} pwl(0 {vdd} {t_byp} {vdd} {t_byp+0.2n} 0)
RBY byl0 byl 1k
XLB byl byp bypb vdd18 vdd33 0 rt_lshift
* ---- the bank state bcode: 3.3 V levels through 1 kohm into each copy's bank
VS5 s5s 0 dc {vdd33*(floor(bcode/32) - 2*floor(bcode/64))}
RSS5 s5s ss5 1k
RS15 s5s s15 1k
VS4 s4s 0 dc {vdd33*(floor(bcode/16) - 2*floor(bcode/32))}
RSS4 s4s ss4 1k
RS14 s4s s14 1k
VS3 s3s 0 dc {vdd33*(floor(bcode/8) - 2*floor(bcode/16))}
RSS3 s3s ss3 1k
RS13 s3s s13 1k
VS2 s2s 0 dc {vdd33*(floor(bcode/4) - 2*floor(bcode/8))}
RSS2 s2s ss2 1k
RS12 s2s s12 1k
VS1 s1s 0 dc {vdd33*(floor(bcode/2) - 2*floor(bcode/4))}
RSS1 s1s ss1 1k
RS11 s1s s11 1k
VS0 s0s 0 dc {vdd33*(floor(bcode/1) - 2*floor(bcode/2))}
RSS0 s0s ss0 1k
RS10 s0s s10 1k
* ---- copy S: the stack
RINS rfins 0 50
XDS rfins ts nbdrv vcas vdd18 0 rt_driver
XTS ts rfouts vdd18 0 rt_tank
RLS rfouts 0 50
XKS ts ss5 ss4 ss3 ss2 ss1 ss0 vdd18 vdd33 0 rt_bank
VIS ts tse dc 0
XSS tse vdd18 vb byp bypb vdd33 0 cts1 cts2 cts3 cts4 dns1 dns2 dns3 dns4 rt_stack
XETS ts vdets nbdet vdd33 0 rt_detector
VTAS gsa 0 dc 0 ac 1 sin(0 {a_s} 2.135e9)
VTBS gs gsa dc 0 sin(0 {a_s} 2.145e9)
RTS gs ts 1k
* ---- copy 1: a single varactor
RIN1 rfin1 0 50
XD1 rfin1 t1 nbdrv vcas vdd18 0 rt_driver
XT1 t1 rfout1 vdd18 0 rt_tank
RL1 rfout1 0 50
XK1 t1 s15 s14 s13 s12 s11 s10 vdd18 vdd33 0 rt_bank
VI1 t1 t1e dc 0
* its fingers as copies (m = mult = the finger count, about 16 um each), as the chain's fingers
* are simulated (tools/merge_fingers.py): the kit's model holds one body resistance per instance
XV1 ct1 t1e ct1 ct1 sky130_fd_pr__nfet_g5v0d10v5 w={w1/max(1, floor(w1/16))} l=1
+ ad={0.29*w1/2/max(1, floor(w1/16))} as={0.29*w1/2/max(1, floor(w1/16))}
+ pd={w1/max(1, floor(w1/16))} ps={w1/max(1, floor(w1/16))}
+ mult={max(1, floor(w1/16))} m={max(1, floor(w1/16))}
XR1 vb ct1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=30
XCD1 ct1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XE1 t1 vdet1 nbdet vdd33 0 rt_detector
VTA1 g1a 0 dc 0 ac 1 sin(0 {a_1} 2.135e9)
VTB1 g1 g1a dc 0 sin(0 {a_1} 2.145e9)
RT1 g1 t1 1k
.nodeset v(xb.vp)=2.0 v(nbdrv)=0.8 v(xb.su)=0
* operating-point hints for the fine DAC's loops (as in the vbuf bench)
.nodeset v(xdac.va)=0.7 v(xdac.vb_)=0.7 v(xdac.e2)=0.64 v(xdac.out)=1.1 v(xdac.pg)={vdd33-1.17}
.nodeset v(xdac.pc)={vdd33-1.36} v(xdac.nn)=1.0 v(xdac.nk)=1.25 v(xdac.x)={vdd33-1.43} v(xdac.sns)={vdd33}
.nodeset v(xdac.sq)={vdd-0.65} v(xdac.tq)={vdd+0.44} v(xdac.sb)={vdd-0.65} v(xdac.t63)={vdd+0.44}
.save v(ts) v(t1) i(vis) i(vi1) v(cts1) v(vb)
.options method=gear klu
.control
set num_threads=1
* vectors made before the first analysis live in the const plot and outlast each analysis
let b = 0
let bt = 0
let k = 0
let fsb = 0
let fsn = 0
let w1v = 260
let fs_ghz = 0
let d1_pct = 0
let hs = 0
let h1 = 0
let as_v = 0
let a1_v = 0
let ct_drift_mv = 0
let vb_v = 0
let n = 0
let final_runs = 0
let cs = 0
let c1c = 0
let ac_level_err_pct = 0
* ---- 1. the bank code: successive approximation for the largest code whose peak stays above
* 2.14 GHz (a higher code is more capacitance), then the nearer of it and the next code
let k = 5
while k >= 0
  let bt = b + 2^k
  alterparam bcode = $&bt
  reset
  ac lin 141 1.8e9 2.5e9
  meas ac fs max_at vm(ts)
  if fs > 2.14e9
    let b = bt
  end
  let k = k - 1
end
alterparam bcode = $&b
reset
ac lin 701 1.8e9 2.5e9
meas ac fs max_at vm(ts)
let fsb = fs
if b < 63
  let bt = b + 1
  alterparam bcode = $&bt
  reset
  ac lin 701 1.8e9 2.5e9
  meas ac fs max_at vm(ts)
  let fsn = fs
  if abs(fsn - 2.14e9) < abs(fsb - 2.14e9)
    let b = bt
  end
end
alterparam bcode = $&b
* ---- 2. the single device's width for a peak within 0.3% of the stack's (the element is
* about a sixth of the tank's capacitance: dw/w = -12 df/f)
let n = 0
while n < 6
  alterparam w1 = $&w1v
  reset
  ac lin 701 1.8e9 2.5e9
  meas ac fs max_at vm(ts)
  meas ac f1 max_at vm(t1)
  let w1v = w1v*(1 + 10*(f1/fs - 1))
  let n = n + 1
end
alterparam w1 = $&w1v
reset
ac lin 701 1.8e9 2.5e9
meas ac fs max_at vm(ts)
meas ac f1 max_at vm(t1)
let fs_ghz = fs/1e9
let d1_pct = abs(f1/fs - 1)*100
* ---- 3. tone levels: 0.5 V at T from the small-signal transfer (1 kohm source), then corrected
ac lin 1 2.14e9 2.14e9
let hs = mag(v(ts))
let h1 = mag(v(t1))
let as_v = 0.5/hs
let a1_v = 0.5/h1
alterparam a_s = $&as_v
alterparam a_1 = $&a1_v
reset
* the levels' large-signal correction: the transfer at T taken as H(A) = H0 (1 + c A^2) (H0 the
* .ac's; c from a transient's mean tone level at its amplitude A), solved for 0.5 V by ten fixed-
* point steps. First from a short transient, the final one's first 210 ns (tones over 110..210 ns,
* the first beat period of the post's window: a single-bin correlation at each tone over one beat
* period, so the other tone does not leak into it), then the final transient (320 ns; the post's
* window, 110..310 ns); where a tone of it lies more than 1% from 0.5 V, corrected once more from
* it and run again (the post still holds each to 2%)
let k = 0
while k < 3
  if k < 1
    tran 10p 210n 0 10p
    linearize v(ts) v(t1)
    let msk = (time ge 110e-9)*(time lt 210e-9)
  else
    tran 10p 320n 0 10p
    let final_runs = k
    wrdata im3_wave.txt v(ts) i(vis) v(t1) i(vi1)
* CT1's DC: means over whole beat periods (100 ns) either half of the window
    meas tran vct0 avg v(cts1) from=110n to=210n
    meas tran vct1 avg v(cts1) from=210n to=310n
    meas tran vbm avg v(vb) from=110n to=310n
    let ct_drift_mv = abs(vct1 - vct0)*1e3
    let vb_v = vbm
    linearize v(ts) v(t1)
    let msk = (time ge 110e-9)*(time lt 310e-9)
  end
  let nm = mean(msk)
  let c1 = msk*cos(2*pi*2.135e9*time)
  let s1 = msk*sin(2*pi*2.135e9*time)
  let c2 = msk*cos(2*pi*2.145e9*time)
  let s2 = msk*sin(2*pi*2.145e9*time)
  let xs = v(ts) - mean(msk*v(ts))/nm
  let x1 = v(t1) - mean(msk*v(t1))/nm
* each tone's amplitude: 2 x its correlation
  let es1 = 2*sqrt(mean(xs*c1)^2 + mean(xs*s1)^2)/nm
  let es2 = 2*sqrt(mean(xs*c2)^2 + mean(xs*s2)^2)/nm
  let e11 = 2*sqrt(mean(x1*c1)^2 + mean(x1*s1)^2)/nm
  let e12 = 2*sqrt(mean(x1*c2)^2 + mean(x1*s2)^2)/nm
  let em = abs(es1/0.5 - 1)
  if abs(es2/0.5 - 1) > em
    let em = abs(es2/0.5 - 1)
  end
  if abs(e11/0.5 - 1) > em
    let em = abs(e11/0.5 - 1)
  end
  if abs(e12/0.5 - 1) > em
    let em = abs(e12/0.5 - 1)
  end
  if k < 1
    let ac_level_err_pct = em*100
  end
  let k = k + 1
  if k > 1
    if em < 0.01
      let k = 3
    end
  end
  if k < 3
* c of each copy from its mean level, then A = 0.5/(H0 (1 + c A^2))
    let cs = ((es1 + es2)/(2*as_v*hs) - 1)/as_v^2
    let c1c = ((e11 + e12)/(2*a1_v*h1) - 1)/a1_v^2
    let n = 0
    while n < 10
      let as_v = 0.5/(hs*(1 + cs*as_v^2))
      let a1_v = 0.5/(h1*(1 + c1c*a1_v^2))
      let n = n + 1
    end
    alterparam a_s = $&as_v
    alterparam a_1 = $&a1_v
    reset
  end
end
echo "bank_code = $&b"
echo "fs_peak_ghz = $&fs_ghz"
echo "single_peak_off_pct = $&d1_pct"
echo "w_single_um = $&w1v"
echo "vb_v = $&vb_v"
echo "ct_drift_mv = $&ct_drift_mv"
echo "final_runs = $&final_runs"
echo "ac_level_err_pct = $&ac_level_err_pct"
.endc
.end
