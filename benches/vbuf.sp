* vbuf: rt_vbuf's loop gain (bypass on and off) and its reach, at codes 0 and 63 of the real rt_dac
* rt_dac at the code under test (bits at 3.3 V levels through 1 kohm; NB_BUF from a
* diode-connected nfet_g5v0d10v5 W 2 L 2 fed about 10 uA by a kit resistor) gives VTAP and NB_VB.
* The block itself (rt_vbuf, VINN tied to VB inside) drives a real rt_stack with the bypass on:
* its VB against VTAP at codes 0 and 63 (vbuf_err_code0_mv, vbuf_err_code63_mv) and its current.
* Loop gain: two copies of the OTA (rt_vbuf_core, the devices rt_vbuf uses) with VINN = VB + vinj
* (AC 1 V), T = -v(vb) / v(vinn), each loaded by a real rt_stack (T and VDD18 on the VDD18 supply):
* copy 1 with the bypass on (BYP at VDD33, BYP_B 0), copy 2 with it off; the same VTAP feeds all.
* Phase margins at code 0 and code 63, each state; vbuf_pm_deg the worst of the four.
* vb_reach_mv: how far VB falls short of VTAP beyond the buffer's 15 mV error allowance (about
* 2 LSB, against the window's 75 mV tolerance at each end), at code 63 (VB below VTAP) and code 0
* (VB above VTAP), the larger; 0 when VB reaches. Run at the opposite-supply crossings with
* --at vdd=1.98 --at vdd33=2.97 and --at vdd=1.62 --at vdd33=3.63.
.csparam v33={vdd33}
v18 vdd18 0 dc {vdd}
vsup vdd33 0 dc {vdd33}
vsb vdd33 vdd33b dc 0
vs1 vdd33 vs1n dc 0
vs2 vdd33 vs2n dc 0
vf0 f0s 0 dc 0
vfb0 fb0s 0 dc {vdd33}
rf0 f0s f0 1k
rfb0 fb0s fb0 1k
vf1 f1s 0 dc 0
vfb1 fb1s 0 dc {vdd33}
rf1 f1s f1 1k
rfb1 fb1s fb1 1k
vf2 f2s 0 dc 0
vfb2 fb2s 0 dc {vdd33}
rf2 f2s f2 1k
rfb2 fb2s fb2 1k
vf3 f3s 0 dc 0
vfb3 fb3s 0 dc {vdd33}
rf3 f3s f3 1k
rfb3 fb3s fb3 1k
vf4 f4s 0 dc 0
vfb4 fb4s 0 dc {vdd33}
rf4 f4s f4 1k
rfb4 fb4s fb4 1k
vf5 f5s 0 dc 0
vfb5 fb5s 0 dc {vdd33}
rf5 f5s f5 1k
rfb5 fb5s fb5 1k
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* operating-point hints for rt_dac's loops (without them each .op falls back to gmin stepping)
.nodeset v(xdac.va)=0.7 v(xdac.vb_)=0.7 v(xdac.e2)=0.64 v(xdac.out)=1.1 v(xdac.pg)={vdd33-1.17}
.nodeset v(xdac.pc)={vdd33-1.36} v(xdac.nn)=1.0 v(xdac.nk)=1.25 v(xdac.x)={vdd33-1.43} v(xdac.sns)={vdd33}
.nodeset v(xdac.sq)={vdd-0.65} v(xdac.tq)={vdd+0.44} v(xdac.sb)={vdd-0.65} v(xdac.t63)={vdd+0.44}
xdac f5 f4 f3 f2 f1 f0 fb5 fb4 fb3 fb2 fb1 fb0 vtap vdd18 vdd33 0 nbuf nbvb rt_dac
* the block, closed loop, bypass on
xb0 vtap vb0 nbvb vdd33b 0 rt_vbuf
xs0 vdd18 vdd18 vb0 vdd33 0 vdd33 0 xs0_ct1 xs0_ct2 xs0_ct3 xs0_ct4 xs0_dn1 xs0_dn2 xs0_dn3 xs0_dn4 rt_stack
* loop-gain copies
xo1 vtap vinn1 vb1 nbvb vs1n 0 rt_vbuf_core
vinj1 vinn1 vb1 dc 0 ac 1
xs1 vdd18 vdd18 vb1 vdd33 0 vdd33 0 xs1_ct1 xs1_ct2 xs1_ct3 xs1_ct4 xs1_dn1 xs1_dn2 xs1_dn3 xs1_dn4 rt_stack
xo2 vtap vinn2 vb2 nbvb vs2n 0 rt_vbuf_core
vinj2 vinn2 vb2 dc 0 ac 1
xs2 vdd18 vdd18 vb2 0 vdd33 vdd33 0 xs2_ct1 xs2_ct2 xs2_ct3 xs2_ct4 xs2_dn1 xs2_dn2 xs2_dn3 xs2_dn4 rt_stack
.save v(vtap) v(vb0) v(vb1) v(vinn1) v(vb2) v(vinn2) i(vsb)
.control
set num_threads=1
let pmw = 180
let reach = 0
let e = 0
let lv = 0
let lb = 0
let code = 0
let lv = 0*v33
let lb = v33 - lv
alter vf0 dc = $&lv
alter vfb0 dc = $&lb
let lv = 0*v33
let lb = v33 - lv
alter vf1 dc = $&lv
alter vfb1 dc = $&lb
let lv = 0*v33
let lb = v33 - lv
alter vf2 dc = $&lv
alter vfb2 dc = $&lb
let lv = 0*v33
let lb = v33 - lv
alter vf3 dc = $&lv
alter vfb3 dc = $&lb
let lv = 0*v33
let lb = v33 - lv
alter vf4 dc = $&lv
alter vfb4 dc = $&lb
let lv = 0*v33
let lb = v33 - lv
alter vf5 dc = $&lv
alter vfb5 dc = $&lb
  op
  let vt = v(vtap)
  let vbv = v(vb0)
  let err = (v(vb0) - v(vtap))*1e3
  let ib = abs(i(vsb))*1e6
  echo "vtap_code0_v = $&vt"
  echo "vb_code0_v = $&vbv"
  echo "vbuf_err_code0_mv = $&err"
  echo "i_vbuf_vdd33_code0_ua = $&ib"
  if 1 = 1
    let e = err - 15
  else
    let e = -err - 15
  end
  if e > reach
    let reach = e
  end
  destroy all
  ac dec 40 1e3 10e9
  let t1 = -v(vb1)/v(vinn1)
  let t2 = -v(vb2)/v(vinn2)
  let m1 = db(t1)
  let m2 = db(t2)
  let p1 = 180/pi*cph(t1)
  let p2 = 180/pi*cph(t2)
  meas ac ugf1 when m1=0 fall=1
  meas ac ugf2 when m2=0 fall=1
  meas ac ph1 find p1 at=ugf1
  meas ac ph2 find p2 at=ugf2
  meas ac g1 find m1 at=1e3
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let u1 = ugf1/1e6
  let u2 = ugf2/1e6
  let gdc = g1
  echo "vbuf_pm_on_code0_deg = $&pm1"
  echo "vbuf_pm_off_code0_deg = $&pm2"
  echo "vbuf_ugf_on_code0_mhz = $&u1"
  echo "vbuf_ugf_off_code0_mhz = $&u2"
  echo "vbuf_gain_code0_db = $&gdc"
  if pm1 < pmw
    let pmw = pm1
  end
  if pm2 < pmw
    let pmw = pm2
  end
  destroy all

let lv = 1*v33
let lb = v33 - lv
alter vf0 dc = $&lv
alter vfb0 dc = $&lb
let lv = 1*v33
let lb = v33 - lv
alter vf1 dc = $&lv
alter vfb1 dc = $&lb
let lv = 1*v33
let lb = v33 - lv
alter vf2 dc = $&lv
alter vfb2 dc = $&lb
let lv = 1*v33
let lb = v33 - lv
alter vf3 dc = $&lv
alter vfb3 dc = $&lb
let lv = 1*v33
let lb = v33 - lv
alter vf4 dc = $&lv
alter vfb4 dc = $&lb
let lv = 1*v33
let lb = v33 - lv
alter vf5 dc = $&lv
alter vfb5 dc = $&lb
  op
  let vt = v(vtap)
  let vbv = v(vb0)
  let err = (v(vb0) - v(vtap))*1e3
  let ib = abs(i(vsb))*1e6
  echo "vtap_code63_v = $&vt"
  echo "vb_code63_v = $&vbv"
  echo "vbuf_err_code63_mv = $&err"
  echo "i_vbuf_vdd33_code63_ua = $&ib"
  if 1 = 0
    let e = err - 15
  else
    let e = -err - 15
  end
  if e > reach
    let reach = e
  end
  destroy all
  ac dec 40 1e3 10e9
  let t1 = -v(vb1)/v(vinn1)
  let t2 = -v(vb2)/v(vinn2)
  let m1 = db(t1)
  let m2 = db(t2)
  let p1 = 180/pi*cph(t1)
  let p2 = 180/pi*cph(t2)
  meas ac ugf1 when m1=0 fall=1
  meas ac ugf2 when m2=0 fall=1
  meas ac ph1 find p1 at=ugf1
  meas ac ph2 find p2 at=ugf2
  meas ac g1 find m1 at=1e3
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let u1 = ugf1/1e6
  let u2 = ugf2/1e6
  let gdc = g1
  echo "vbuf_pm_on_code63_deg = $&pm1"
  echo "vbuf_pm_off_code63_deg = $&pm2"
  echo "vbuf_ugf_on_code63_mhz = $&u1"
  echo "vbuf_ugf_off_code63_mhz = $&u2"
  echo "vbuf_gain_code63_db = $&gdc"
  if pm1 < pmw
    let pmw = pm1
  end
  if pm2 < pmw
    let pmw = pm2
  end
  destroy all

echo "vbuf_pm_deg = $&pmw"
echo "vb_reach_mv = $&reach"
.endc
.end
