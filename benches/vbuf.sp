* vbuf: rt_vbuf loop gain, loop broken at the inverting input (voltage injection into a gate)
* Two copies of the OTA (rt_vbuf_core, the same devices rt_vbuf uses) at VTAP = 0.36*VDD33
* (mid window), each with VINN = VB + vinj (AC 1 V) so T = -v(vb)/v(vinn):
*  on : VB -> bypass transmission gate (kit nfet + pfet g5v0d10v5 W 20 L 0.5, gates on) -> 12 pF
*  off: VB -> 0.3 Mohm res_xhigh_po -> 12 pF, the same transmission gate beside it, gates off
* Bias NB_BUF from a diode-connected nfet_g5v0d10v5 W 2 L 2 fed about 10 uA by a kit resistor.
vsup vdd33 0 dc {vdd33}
* each OTA's supply through its own 0 V source to measure its current
vs1 vdd33 vs1n dc 0
vs2 vdd33 vs2n dc 0
* input from a source with 10 kohm (about the DAC's output resistance)
vin vtaps 0 dc {0.36*vdd33}
rin vtaps vtap 10k
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the block itself (rt_vbuf, VINN tied to VB inside) for its DC offset and supply current,
* bypass on into 12 pF
vs3 vdd33 vs3n dc 0
xb3 vtap vb3 nbuf vs3n 0 rt_vbuf
xsn3 vb3 vdd33 ct3 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp3 vb3 0 ct3 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc3 ct3 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
* bypass on
xo1 vtap vinn1 vb1 nbuf vs1n 0 rt_vbuf_core
vinj1 vinn1 vb1 dc 0 ac 1
xsn1 vb1 vdd33 ct1 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp1 vb1 0 ct1 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc1 ct1 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
* bypass off
xo2 vtap vinn2 vb2 nbuf vs2n 0 rt_vbuf_core
vinj2 vinn2 vb2 dc 0 ac 1
xsn2 vb2 0 ct2 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp2 vb2 vdd33 ct2 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.3 Mohm: 2 kohm/sq xhigh poly, w 1 um, l 142 um
xr2 vb2 ct2 0 sky130_fd_pr__res_xhigh_po w=1 l=142
xc2 ct2 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.save v(vb3) i(vs3) v(vb1) v(vinn1) v(vb2) v(vinn2) v(vtap) v(nbuf) i(vs1) i(vs2) v(ct2) v(ct1)
.control
set num_threads=1
op
let ivdd = abs(i(vs3))*1e6
let vnb = v(nbuf)
let vbdc = v(vb3)
let voff = abs(v(vb3) - v(vtap))*1e3
echo "nbuf_v = $&vnb"
echo "vb_dc_v = $&vbdc"
echo "vbuf_offset_mv = $&voff"
echo "i_vdd33_ua = $&ivdd"
ac dec 40 100 10e9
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
meas ac g1 find m1 at=100
meas ac g2 find m2 at=100
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pmw = pm1
if pm2 < pm1
  let pmw = pm2
end
let ugfm = ugf1/1e6
let ugfo = ugf2/1e6
let tau = 1e9/(2*pi*ugf1)
echo "vbuf_pm_on_deg = $&pm1"
echo "vbuf_pm_off_deg = $&pm2"
echo "vbuf_pm_deg = $&pmw"
echo "vbuf_ugf_on_mhz = $&ugfm"
echo "vbuf_ugf_off_mhz = $&ugfo"
echo "vbuf_tau_on_ns = $&tau"
echo "vbuf_gain_db = $&g1"
.endc
.end
