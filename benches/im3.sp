* im3: the stack's IM3 in the macro's tank against a single varactor of equal capacitance (DR7)
* Three copies of the macro's tank, side by side in one transient, each with its own rt_driver
* (biased, input terminated by 50 ohm, no signal), rt_tank (coil, tap C1 into 50 ohm, decap),
* rt_detector on T, and a tuning element:
*   copy S: rt_stack, CT from rt_vbuf's VB through R_ct (bypass on until t_byp, then off)
*   copy 1: one nfet_g5v0d10v5 varactor, as 4 equal parallel parts (gate at T; source, drain and
*           body at its own centre node, which is decoupled by 20 pF of MIM and biased from the
*           same VB through the same kind of
*           200 kohm res_xhigh_po): a single varactor at the same gate-to-channel bias, its width
*           w1 set by .ac so its tank peaks within 0.3% of the stack's
*   copy M: a MIM capacitor (the floor), side wm set the same way
* The buffer's input VTAP is set by .ac bisection so that copy S peaks at 2.14 GHz.
* Two tones, 2.135 and 2.145 GHz (two sine sources in series, the first also the .ac source),
* reach each T through 1 kohm; each source's level is set from the .ac transfer and corrected
* twice from short transients (a single-bin correlation at each tone) so that each tone is
* 0.5 V (+-2%) at T. ct_drift_mv: CT's mean over the window's second beat period against its first. The final transient runs 320 ns; benches/im3_post.py takes the coherent
* 200 ns window from 110 ns (427 and 429 periods), checks the tone levels and prints
* im3_stack_dbc, im3_single_dbc, floor_dbc, improvement_db (single minus stack), and refuses a
* value unless the floor lies 10 dB under the stack.
.param w1 = 800
.param wm = 20
.param a_s = 0.5
.param a_1 = 0.5
.param a_m = 0.5
.param t_byp = 60n
.param vtap_p = 1.35
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
XB vdd18 vdd33 0 nbdrv vcas nbdet nbcmp nbbuf rt_bias
VTP vtps 0 dc {vtap_p}
RTP vtps vtap 10k
XBUF vtap vb nbbuf vdd33 0 rt_vbuf
* bypass: on until t_byp (CT settles on VB), then off; from a 1.8 V source through rt_lshift
VBY byl0 0 dc {vdd} pwl(0 {vdd} {t_byp} {vdd} {t_byp+0.2n} 0)
RBY byl0 byl 1k
XLB byl byp bypb vdd18 vdd33 0 rt_lshift
* ---- copy S: the stack
RINS rfins 0 50
XDS rfins ts nbdrv vcas vdd18 0 rt_driver
XTS ts rfouts vdd18 0 rt_tank
RLS rfouts 0 50
XSS ts vdd18 cts vb byp bypb vdd33 0 rt_stack
XETS ts vdets nbdet vdd33 0 rt_detector
VTAS gsa 0 dc 0 ac 1 sin(0 {a_s} 2.135e9)
VTBS gs gsa dc 0 sin(0 {a_s} 2.145e9)
RTS gs ts 1k
* ---- copy 1: a single varactor
RIN1 rfin1 0 50
XD1 rfin1 t1 nbdrv vcas vdd18 0 rt_driver
XT1 t1 rfout1 vdd18 0 rt_tank
RL1 rfout1 0 50
XV1a ct1 t1 ct1 ct1 sky130_fd_pr__nfet_g5v0d10v5 w={w1/4} l=1 nf={max(1, floor(w1/64))}
+ ad={0.29*w1/8} as={0.29*w1/8} pd={w1/4} ps={w1/4}
XV1b ct1 t1 ct1 ct1 sky130_fd_pr__nfet_g5v0d10v5 w={w1/4} l=1 nf={max(1, floor(w1/64))}
+ ad={0.29*w1/8} as={0.29*w1/8} pd={w1/4} ps={w1/4}
XV1c ct1 t1 ct1 ct1 sky130_fd_pr__nfet_g5v0d10v5 w={w1/4} l=1 nf={max(1, floor(w1/64))}
+ ad={0.29*w1/8} as={0.29*w1/8} pd={w1/4} ps={w1/4}
XV1d ct1 t1 ct1 ct1 sky130_fd_pr__nfet_g5v0d10v5 w={w1/4} l=1 nf={max(1, floor(w1/64))}
+ ad={0.29*w1/8} as={0.29*w1/8} pd={w1/4} ps={w1/4}
XR1 vb ct1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=30
XCD1 ct1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XE1 t1 vdet1 nbdet vdd33 0 rt_detector
VTA1 g1a 0 dc 0 ac 1 sin(0 {a_1} 2.135e9)
VTB1 g1 g1a dc 0 sin(0 {a_1} 2.145e9)
RT1 g1 t1 1k
* ---- copy M: the MIM floor
RINM rfinm 0 50
XDM rfinm tm nbdrv vcas vdd18 0 rt_driver
XTM tm rfoutm vdd18 0 rt_tank
RLM rfoutm 0 50
XCM tm vdd18 sky130_fd_pr__cap_mim_m3_1 w={wm} l={wm}
XEM tm vdetm nbdet vdd33 0 rt_detector
VTAM gma 0 dc 0 ac 1 sin(0 {a_m} 2.135e9)
VTBM gm gma dc 0 sin(0 {a_m} 2.145e9)
RTM gm tm 1k
.nodeset v(xb.vp)=2.0 v(nbdrv)=0.8 v(xb.su)=0
.save v(ts) v(t1) v(tm) v(cts) v(ct1) v(vb)
.control
set num_threads=1
* vectors made before the first analysis live in the const plot and outlast each analysis
let lo = 0
let hi = 0
let n = 0
let mid = 0
let vtap_set = 0
let w1v = 0
let wmv = 0
let fs_ghz = 0
let d1_pct = 0
let dm_pct = 0
let hs = 0
let h1 = 0
let hm = 0
let as_v = 0
let a1_v = 0
let am_v = 0
let ct_drift_mv = 0
let k = 0
* ---- 1. VTAP for a 2.14 GHz stack peak (bisection, 10 steps), tones off
let lo = 0.7
let hi = 2.0
let n = 0
while n < 10
  let mid = (lo + hi)/2
  alter vtp dc = $&mid
  ac lin 141 1.8e9 2.5e9
  meas ac fs max_at vm(ts)
  if fs < 2.14e9
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let vtap_set = (lo + hi)/2
alterparam vtap_p = $&vtap_set
* ---- 2. widths of the single device and the MIM for peaks within 0.3% of the stack's
let w1v = 800
let wmv = 20
let n = 0
while n < 6
  alterparam w1 = $&w1v
  alterparam wm = $&wmv
  reset
  ac lin 701 1.8e9 2.5e9
  meas ac fs max_at vm(ts)
  meas ac f1 max_at vm(t1)
  meas ac fm max_at vm(tm)
* the element is about half the tank's capacitance: dC/C = 2 x (2 df/f)
  let w1v = w1v*(1 + 4*(f1/fs - 1))
  let wmv = wmv*sqrt(1 + 4*(fm/fs - 1))
  let n = n + 1
end
alterparam w1 = $&w1v
alterparam wm = $&wmv
reset
ac lin 701 1.8e9 2.5e9
meas ac fs max_at vm(ts)
meas ac f1 max_at vm(t1)
meas ac fm max_at vm(tm)
let fs_ghz = fs/1e9
let d1_pct = abs(f1/fs - 1)*100
let dm_pct = abs(fm/fs - 1)*100
* ---- 3. tone levels: 0.5 V at T from the small-signal transfer (1 kohm source), then once corrected
ac lin 1 2.14e9 2.14e9
let hs = mag(v(ts))
let h1 = mag(v(t1))
let hm = mag(v(tm))
let as_v = 0.5/hs
let a1_v = 0.5/h1
let am_v = 0.5/hm
alterparam a_s = $&as_v
alterparam a_1 = $&a1_v
alterparam a_m = $&am_v
reset
* two corrections, each from the tones' amplitudes over 60..160 ns (a single-bin correlation
* at each tone; the window is 1/(10 MHz), so the other tone does not leak into it)
let k = 0
while k < 2
  tran 10p 160n 0 10p
  linearize v(ts) v(t1) v(tm)
  let msk = time ge 60e-9
  let nm = mean(msk)
  let c1 = msk*cos(2*pi*2.135e9*time)
  let s1 = msk*sin(2*pi*2.135e9*time)
  let c2 = msk*cos(2*pi*2.145e9*time)
  let s2 = msk*sin(2*pi*2.145e9*time)
  let xs = v(ts) - mean(msk*v(ts))/nm
  let x1 = v(t1) - mean(msk*v(t1))/nm
  let xm = v(tm) - mean(msk*v(tm))/nm
  let es = (sqrt(mean(xs*c1)^2 + mean(xs*s1)^2) + sqrt(mean(xs*c2)^2 + mean(xs*s2)^2))/nm
  let e1 = (sqrt(mean(x1*c1)^2 + mean(x1*s1)^2) + sqrt(mean(x1*c2)^2 + mean(x1*s2)^2))/nm
  let em = (sqrt(mean(xm*c1)^2 + mean(xm*s1)^2) + sqrt(mean(xm*c2)^2 + mean(xm*s2)^2))/nm
* es is the mean of the two tones' amplitudes (2 x correlation / 2 tones)
  let as_v = as_v*0.5/es
  let a1_v = a1_v*0.5/e1
  let am_v = am_v*0.5/em
  alterparam a_s = $&as_v
  alterparam a_1 = $&a1_v
  alterparam a_m = $&am_v
  reset
  let k = k + 1
end
tran 10p 320n 0 10p
wrdata im3_wave.txt v(ts) v(t1) v(tm)
* CT's DC: means over whole beat periods (100 ns) either half of the window
meas tran vct0 avg v(cts) from=110n to=210n
meas tran vct1 avg v(cts) from=210n to=310n
let ct_drift_mv = abs(vct1 - vct0)*1e3
echo "vtap_set_v = $&vtap_set"
echo "fs_peak_ghz = $&fs_ghz"
echo "single_peak_off_pct = $&d1_pct"
echo "mim_peak_off_pct = $&dm_pct"
echo "w_single_um = $&w1v"
echo "ct_drift_mv = $&ct_drift_mv"
.endc
.end
