* vbuf: rt_vbuf loop gain, loop broken at the inverting input (voltage injection into a gate)
* Four copies of the OTA (rt_vbuf_core, the same devices rt_vbuf uses), each with
* VINN = VB + vinj (AC 1 V) so T = -v(vb)/v(vinn), each loaded by the real rt_stack (T and VDD18
* at the VDD18 supply, BYP/BYP_B at 3.3 V levels):
*  1: bypass on,  VTAP = 0.36*VDD33 (mid window)
*  2: bypass off, VTAP = 0.36*VDD33
*  3: bypass on,  VTAP = 0.52*VDD33 (near code 240: least stack capacitance)
*  4: bypass off, VTAP = 0.52*VDD33
* VTAP from a source with 10 kohm (about the DAC's output resistance).
* Bias NB_BUF from a diode-connected nfet_g5v0d10v5 W 2 L 2 fed about 10 uA by a kit resistor.
v18 vdd18 0 dc {vdd}
vsup vdd33 0 dc {vdd33}
* the copies' supplies through their own 0 V sources
vs1 vdd33 vs1n dc 0
vs2 vdd33 vs2n dc 0
vs3 vdd33 vs3n dc 0
vs4 vdd33 vs4n dc 0
vs5 vdd33 vs5n dc 0
vinm vtapms 0 dc {0.36*vdd33}
rinm vtapms vtapm 10k
vinh vtaphs 0 dc {0.52*vdd33}
rinh vtaphs vtaph 10k
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the block itself (rt_vbuf, VINN tied to VB inside) for its DC offset and supply current,
* bypass on into the stack
xb5 vtapm vb5 nbuf vs5n 0 rt_vbuf
xs5 vdd18 vdd18 ct5 vb5 vdd33 0 vdd33 0 rt_stack
* 1: bypass on, mid window
xo1 vtapm vinn1 vb1 nbuf vs1n 0 rt_vbuf_core
vinj1 vinn1 vb1 dc 0 ac 1
xs1 vdd18 vdd18 ct1 vb1 vdd33 0 vdd33 0 rt_stack
* 2: bypass off, mid window
xo2 vtapm vinn2 vb2 nbuf vs2n 0 rt_vbuf_core
vinj2 vinn2 vb2 dc 0 ac 1
xs2 vdd18 vdd18 ct2 vb2 0 vdd33 vdd33 0 rt_stack
* 3: bypass on, top of window
xo3 vtaph vinn3 vb3 nbuf vs3n 0 rt_vbuf_core
vinj3 vinn3 vb3 dc 0 ac 1
xs3 vdd18 vdd18 ct3 vb3 vdd33 0 vdd33 0 rt_stack
* 4: bypass off, top of window
xo4 vtaph vinn4 vb4 nbuf vs4n 0 rt_vbuf_core
vinj4 vinn4 vb4 dc 0 ac 1
xs4 vdd18 vdd18 ct4 vb4 0 vdd33 vdd33 0 rt_stack
.save v(vb5) v(vtapm) v(vtaph) v(nbuf) i(vs5) v(vb1) v(vinn1) v(vb2) v(vinn2) v(vb3) v(vinn3) v(vb4) v(vinn4) v(ct1) v(ct2) v(ct3) v(ct4)
.control
set num_threads=1
op
let ivdd = abs(i(vs5))*1e6
let vnb = v(nbuf)
let vbdc = v(vb5)
let voff = abs(v(vb5) - v(vtapm))*1e3
let vct1 = v(ct1)
let vct4 = v(ct4)
echo "nbuf_v = $&vnb"
echo "vb_dc_v = $&vbdc"
echo "ct_dc_mid_v = $&vct1"
echo "ct_dc_top_off_v = $&vct4"
echo "vbuf_offset_mv = $&voff"
echo "i_vdd33_ua = $&ivdd"
ac dec 40 100 10e9
let t1 = -v(vb1)/v(vinn1)
let t2 = -v(vb2)/v(vinn2)
let t3 = -v(vb3)/v(vinn3)
let t4 = -v(vb4)/v(vinn4)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let m4 = db(t4)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
let p4 = 180/pi*cph(t4)
meas ac ugf1 when m1=0 fall=1
meas ac ugf2 when m2=0 fall=1
meas ac ugf3 when m3=0 fall=1
meas ac ugf4 when m4=0 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac ph3 find p3 at=ugf3
meas ac ph4 find p4 at=ugf4
meas ac g1 find m1 at=100
meas ac g3 find m3 at=100
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
let pm4 = 180 + ph4
let pmon = pm1
if pm3 < pmon
  let pmon = pm3
end
let pmoff = pm2
if pm4 < pmoff
  let pmoff = pm4
end
let pmw = pmon
if pmoff < pmw
  let pmw = pmoff
end
let ugfm = ugf1/1e6
let ugfo = ugf2/1e6
let ugfmt = ugf3/1e6
let ugfot = ugf4/1e6
let tau = 1e9/(2*pi*ugf1)
let taut = 1e9/(2*pi*ugf3)
echo "vbuf_pm_on_mid_deg = $&pm1"
echo "vbuf_pm_off_mid_deg = $&pm2"
echo "vbuf_pm_on_top_deg = $&pm3"
echo "vbuf_pm_off_top_deg = $&pm4"
echo "vbuf_pm_on_deg = $&pmon"
echo "vbuf_pm_off_deg = $&pmoff"
echo "vbuf_pm_deg = $&pmw"
echo "vbuf_ugf_on_mhz = $&ugfm"
echo "vbuf_ugf_off_mhz = $&ugfo"
echo "vbuf_ugf_on_top_mhz = $&ugfmt"
echo "vbuf_ugf_off_top_mhz = $&ugfot"
echo "vbuf_tau_on_ns = $&tau"
echo "vbuf_tau_on_top_ns = $&taut"
echo "vbuf_gain_db = $&g1"
echo "vbuf_gain_top_db = $&g3"
.endc
.end
