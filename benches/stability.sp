* stability: the driver's Edwards-Sinsky mu factor with its tank, and rt_vbuf's loop
* Part 1: reactancetrim_core (driver, tank, bank, stack, detector, DAC, buffer, level shifters,
* bias) between two 50 ohm ports (RFIN port 1, RFOUT port 2), bypass off, .sp from 0.1 to 10 GHz
* with every code bit low (bank 0, fine 0: least capacitance) and every bit high (63, 63);
* mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21; mu_min is the least
* over frequency and both states (mu > 1: unconditionally stable); mu_1to4_min the least from
* 1 to 4 GHz alone (the band around the carrier; at 0.1 GHz the series tap makes port 2 nearly
* lossless and mu sits at its edge of 1).
* Part 2: rt_vbuf's loop gain at the fine DAC's mid code, broken by a series AC source between its
* output VB and its inverting input (rt_vbuf_core), loaded by the real rt_stack (T and VDD18 at
* the supply), with the bypass on (BYP high) and off; the phase
* margin at unity gain, the smaller of the two (the vbuf bench runs codes 0 and 63).
* Prints mu_min, mu_min_code0, mu_min_code63, mu_1to4_min, vbuf_pm_deg, vbuf_pm_on_deg, vbuf_pm_off_deg.
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
VK5 k5s 0 dc 0
RK5 k5s k5 1k
VK4 k4s 0 dc 0
RK4 k4s k4 1k
VK3 k3s 0 dc 0
RK3 k3s k3 1k
VK2 k2s 0 dc 0
RK2 k2s k2 1k
VK1 k1s 0 dc 0
RK1 k1s k1 1k
VK0 k0s 0 dc 0
RK0 k0s k0 1k
VF5 f5s 0 dc 0
RF5 f5s f5 1k
VF4 f4s 0 dc 0
RF4 f4s f4 1k
VF3 f3s 0 dc 0
RF3 f3s f3 1k
VF2 f2s 0 dc 0
RF2 f2s f2 1k
VF1 f1s 0 dc 0
RF1 f1s f1 1k
VF0 f0s 0 dc 0
RF0 f0s f0 1k
VBY byl 0 dc 0
VSM sml 0 dc 0
VLA lat 0 dc 0
XC rfin rfout vdd18 vdd33 0 k5 k4 k3 k2 k1 k0 f5 f4 f3 f2 f1 f0 byl sml lat cmpo reactancetrim_core
.include $ROOT/circuits/reactancetrim.spice
* ---- part 2: buffer loops, bypass on (1) and off (2), at the fine DAC's mid code (32): rt_dac
* gives VTAP and the buffer's bias NB_VB (NB_BUF from its own rt_bias, XB2, as in the macro), bits
* at 3.3 V levels through 1 kohm
VPF0 pf0s 0 dc {vdd33*0}
RPF0 pf0s pf0 1k
VPFB0 pfb0s 0 dc {vdd33*1}
RPFB0 pfb0s pfb0 1k
VPF1 pf1s 0 dc {vdd33*0}
RPF1 pf1s pf1 1k
VPFB1 pfb1s 0 dc {vdd33*1}
RPFB1 pfb1s pfb1 1k
VPF2 pf2s 0 dc {vdd33*0}
RPF2 pf2s pf2 1k
VPFB2 pfb2s 0 dc {vdd33*1}
RPFB2 pfb2s pfb2 1k
VPF3 pf3s 0 dc {vdd33*0}
RPF3 pf3s pf3 1k
VPFB3 pfb3s 0 dc {vdd33*1}
RPFB3 pfb3s pfb3 1k
VPF4 pf4s 0 dc {vdd33*0}
RPF4 pf4s pf4 1k
VPFB4 pfb4s 0 dc {vdd33*1}
RPFB4 pfb4s pfb4 1k
VPF5 pf5s 0 dc {vdd33*1}
RPF5 pf5s pf5 1k
VPFB5 pfb5s 0 dc {vdd33*0}
RPFB5 pfb5s pfb5 1k
XB2 vdd18 vdd33 0 nbdrv2 vcas2 nbdet2 nbcmp2 nbuf2 rt_bias
XD2 pf5 pf4 pf3 pf2 pf1 pf0 pfb5 pfb4 pfb3 pfb2 pfb1 pfb0 vtp vdd18 vdd33 0 nbuf2 nbvb2 rt_dac
XO1 vtp vinn1 vb1 nbvb2 vdd33 0 rt_vbuf_core
VINJ1 vinn1 vb1 dc 0 ac 1
XS1 vdd18 vdd18 vb1 vdd33 0 vdd33 0 c11 c12 c13 c14 n11 n12 n13 n14 rt_stack
XO2 vtp vinn2 vb2 nbvb2 vdd33 0 rt_vbuf_core
VINJ2 vinn2 vb2 dc 0 ac 1
XS2 vdd18 vdd18 vb2 0 vdd33 vdd33 0 c21 c22 c23 c24 n21 n22 n23 n24 rt_stack
* operating-point hints for rt_dac's loops (as in the vbuf bench)
.nodeset v(xd2.va)=0.7 v(xd2.vb_)=0.7 v(xd2.e2)=0.64 v(xd2.out)=1.1 v(xd2.pg)={vdd33-1.17}
.nodeset v(xd2.pc)={vdd33-1.36} v(xd2.nn)=1.0 v(xd2.nk)=1.25 v(xd2.x)={vdd33-1.43}
.nodeset v(xd2.sq)={vdd-0.65} v(xd2.tq)={vdd+0.44} v(xd2.sb)={vdd-0.65} v(xd2.t63)={vdd+0.44}
.nodeset v(xc.xdac.va)=0.7 v(xc.xdac.vb_)=0.7 v(xc.xdac.e2)=0.64 v(xc.xdac.out)=1.1
.nodeset v(xc.xdac.pg)={vdd33-1.17} v(xc.xdac.pc)={vdd33-1.36} v(xc.xdac.nn)=1.0 v(xc.xdac.nk)=1.25
.nodeset v(xc.xdac.x)={vdd33-1.43} v(xc.xdac.sns)={vdd33} v(xc.xdac.sq)={vdd-0.65} v(xc.xdac.tq)={vdd+0.44}
.nodeset v(xc.xdac.sb)={vdd-0.65} v(xc.xdac.t63)={vdd+0.44}
.nodeset v(xc.xbias.vp)=2.0 v(xc.nb_drv)=0.8 v(xc.xbias.su)=0 v(xb2.vp)=2.0 v(nbdrv2)=0.8 v(xb2.su)=0
.csparam vddv = {vdd}
.control
set num_threads=1
let n = 0
let mu0 = 0
let mu1 = 0
let mub0 = 0
let mub1 = 0
let mu_band = 0
while n < 2
  let v = n*vddv
  alter vk5 dc = $&v
  alter vk4 dc = $&v
  alter vk3 dc = $&v
  alter vk2 dc = $&v
  alter vk1 dc = $&v
  alter vk0 dc = $&v
  alter vf5 dc = $&v
  alter vf4 dc = $&v
  alter vf3 dc = $&v
  alter vf2 dc = $&v
  alter vf1 dc = $&v
  alter vf0 dc = $&v
  sp lin 200 0.1e9 10e9
  let dlt = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - dlt*conj(s_1_1)) + mag(s_1_2*s_2_1))
  meas sp mum min mu
  meas sp mub min mu from=1e9 to=4e9
  if n = 0
    let mu0 = mum
    let mub0 = mub
  else
    let mu1 = mum
    let mub1 = mub
  end
  let n = n + 1
end
let mu_min = mu0
if mu1 < mu0
  let mu_min = mu1
end
let mu_band = mub0
if mub1 < mub0
  let mu_band = mub1
end
echo "mu_min_code0 = $&mu0"
echo "mu_min_code63 = $&mu1"
echo "mu_min = $&mu_min"
echo "mu_1to4_min = $&mu_band"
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
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pmw = pm1
if pm2 < pm1
  let pmw = pm2
end
echo "vbuf_pm_on_deg = $&pm1"
echo "vbuf_pm_off_deg = $&pm2"
echo "vbuf_pm_deg = $&pmw"
.endc
.end
