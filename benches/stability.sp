* stability: the driver's Edwards-Sinsky mu factor with its tank, and rt_vbuf's loop
* Part 1: reactancetrim_core (driver, tank, stack, detector, DAC, buffer, level shifters, bias) between two
* 50 ohm ports (RFIN port 1, RFOUT port 2), bypass off, .sp from 0.1 to 10 GHz at codes 0 and 255;
* mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21; mu_min is the least
* over frequency and both codes (mu > 1: unconditionally stable).
* Part 2: rt_vbuf's loop gain, broken by a series AC source between its output VB and its
* inverting input (rt_vbuf_core), loaded by the real rt_stack (T and VDD18 at the supply), with
* the bypass on (BYP high) and off; the phase margin at unity gain, the smaller of the two.
* Prints mu_min, mu_min_code0, mu_min_code255, vbuf_pm_deg, vbuf_pm_on_deg, vbuf_pm_off_deg.
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
VC7 c7s 0 dc 0
VC6 c6s 0 dc 0
VC5 c5s 0 dc 0
VC4 c4s 0 dc 0
VC3 c3s 0 dc 0
VC2 c2s 0 dc 0
VC1 c1s 0 dc 0
VC0 c0s 0 dc 0
RC7 c7s c7 1k
RC6 c6s c6 1k
RC5 c5s c5 1k
RC4 c4s c4 1k
RC3 c3s c3 1k
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k
VBY byl 0 dc 0
VSM sml 0 dc 0
VLA lat 0 dc 0
XC rfin rfout vdd18 vdd33 0 c7 c6 c5 c4 c3 c2 c1 c0 byl sml lat cmpo reactancetrim_core
.include $ROOT/circuits/reactancetrim.spice
* ---- part 2: buffer loops, bypass on (1) and off (2); bias from rt_bias
XB2 vdd18 vdd33 0 nbdrv2 vcas2 nbdet2 nbcmp2 nbbuf2 rt_bias
VTP vtps 0 dc {0.36*vdd33}
RTP vtps vtp 10k
XO1 vtp vinn1 vb1 nbbuf2 vdd33 0 rt_vbuf_core
VINJ1 vinn1 vb1 dc 0 ac 1
XS1 vdd18 vdd18 ct1 vb1 vdd33 0 vdd33 0 rt_stack
XO2 vtp vinn2 vb2 nbbuf2 vdd33 0 rt_vbuf_core
VINJ2 vinn2 vb2 dc 0 ac 1
XS2 vdd18 vdd18 ct2 vb2 0 vdd33 vdd33 0 rt_stack
.nodeset v(xc.xbias.vp)=2.0 v(xc.nb_drv)=0.8 v(xc.xbias.su)=0 v(xb2.vp)=2.0 v(nbdrv2)=0.8 v(xb2.su)=0
.csparam vddv = {vdd}
.control
set num_threads=1
let n = 0
let mu0 = 0
let mu1 = 0
while n < 2
  let v = n*vddv
  alter vc7 dc = $&v
  alter vc6 dc = $&v
  alter vc5 dc = $&v
  alter vc4 dc = $&v
  alter vc3 dc = $&v
  alter vc2 dc = $&v
  alter vc1 dc = $&v
  alter vc0 dc = $&v
  sp lin 200 0.1e9 10e9
  let dlt = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - dlt*conj(s_1_1)) + mag(s_1_2*s_2_1))
  meas sp mum min mu
  if n = 0
    let mu0 = mum
  else
    let mu1 = mum
  end
  let n = n + 1
end
let mu_min = mu0
if mu1 < mu0
  let mu_min = mu1
end
echo "mu_min_code0 = $&mu0"
echo "mu_min_code255 = $&mu1"
echo "mu_min = $&mu_min"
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
