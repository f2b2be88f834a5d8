* msb_freq: the carrier at the bank's MSB boundary, for the calibration run at that boundary
* (design review DR15; make cal-msb). The core as in the span bench (reactancetrim_core, its logic
* ports held by 1 kohm from DC levels, tone from 50 ohm, RFOUT into 50 ohm, supplies through bond
* wires), the bypasses on (the state calibration runs in), fine code 32 (where the search parks
* the fine DAC during the coarse trials). The peak of |v(T)| by a coarse .ac (5 MHz) and a fine
* one (0.5 MHz) around it, at bank codes 31 and 32.
* Printed: f_b31_ghz, f_b32_ghz and f_msb_ghz, their mean: a carrier there sits on the boundary
* between the two codes.
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
VRF rf0 0 dc 0 ac 1
RRF rf0 rfin 50
RLOAD rfout 0 50
VK5 k5s 0 dc 0
VK4 k4s 0 dc 0
VK3 k3s 0 dc 0
VK2 k2s 0 dc 0
VK1 k1s 0 dc 0
VK0 k0s 0 dc 0
VF5 f5s 0 dc 0
VF4 f4s 0 dc 0
VF3 f3s 0 dc 0
VF2 f2s 0 dc 0
VF1 f1s 0 dc 0
VF0 f0s 0 dc 0
RK5 k5s k5 1k
RK4 k4s k4 1k
RK3 k3s k3 1k
RK2 k2s k2 1k
RK1 k1s k1 1k
RK0 k0s k0 1k
RF5 f5s f5 1k
RF4 f4s f4 1k
RF3 f3s f3 1k
RF2 f2s f2 1k
RF1 f1s f1 1k
RF0 f0s f0 1k
VBY byl 0 dc 0
VSM sml 0 dc 0
VLA lat 0 dc 0
XC rfin rfout vdd18 vdd33 0 k5 k4 k3 k2 k1 k0 f5 f4 f3 f2 f1 f0 byl sml lat cmpo reactancetrim_core
.include $ROOT/circuits/reactancetrim.spice
.nodeset v(xc.xbias.vp)=2.0 v(xc.nb_drv)=0.8 v(xc.xbias.su)=0
* operating-point hints for the fine DAC's loops (as in the vbuf bench)
.nodeset v(xc.xdac.va)=0.7 v(xc.xdac.vb_)=0.7 v(xc.xdac.e2)=0.64 v(xc.xdac.out)=1.1
.nodeset v(xc.xdac.pg)={vdd33-1.17} v(xc.xdac.pc)={vdd33-1.36} v(xc.xdac.nn)=1.0 v(xc.xdac.nk)=1.25
.nodeset v(xc.xdac.x)={vdd33-1.43} v(xc.xdac.sns)={vdd33} v(xc.xdac.sq)={vdd-0.65} v(xc.xdac.tq)={vdd+0.44}
.nodeset v(xc.xdac.sb)={vdd-0.65} v(xc.xdac.t63)={vdd+0.44}
.csparam vddv = {vdd}
.control
set num_threads=1
* the bypasses on, as while calibration runs
alter vby dc = $&vddv
* the states: b then f
compose sb values 31 32
compose sf values 32 32
let fpk = vector(2)
let fa = 0
let fb = 0
let n = 0
while n < 2
  let b = sb[n]
  let f = sf[n]
  let r = b
  let x = floor(r/32)
  let r = r - 32*x
  let v = x*vddv
  alter vk5 dc = $&v
  let x = floor(r/16)
  let r = r - 16*x
  let v = x*vddv
  alter vk4 dc = $&v
  let x = floor(r/8)
  let r = r - 8*x
  let v = x*vddv
  alter vk3 dc = $&v
  let x = floor(r/4)
  let r = r - 4*x
  let v = x*vddv
  alter vk2 dc = $&v
  let x = floor(r/2)
  let r = r - 2*x
  let v = x*vddv
  alter vk1 dc = $&v
  let v = r*vddv
  alter vk0 dc = $&v
  let r = f
  let x = floor(r/32)
  let r = r - 32*x
  let v = x*vddv
  alter vf5 dc = $&v
  let x = floor(r/16)
  let r = r - 16*x
  let v = x*vddv
  alter vf4 dc = $&v
  let x = floor(r/8)
  let r = r - 8*x
  let v = x*vddv
  alter vf3 dc = $&v
  let x = floor(r/4)
  let r = r - 4*x
  let v = x*vddv
  alter vf2 dc = $&v
  let x = floor(r/2)
  let r = r - 2*x
  let v = x*vddv
  alter vf1 dc = $&v
  let v = r*vddv
  alter vf0 dc = $&v
  ac lin 301 1.4e9 2.9e9
  meas ac fc max_at vm(xc.t)
  let fa = fc - 5e6
  let fb = fc + 5e6
  ac lin 21 $&fa $&fb
  meas ac ff max_at vm(xc.t)
  let fpk[n] = ff
  let fg = ff/1e9
  echo "# bank $&b fine $&f: peak $&fg GHz"
  let n = n + 1
end
let f_b31_ghz = fpk[0]/1e9
let f_b32_ghz = fpk[1]/1e9
let f_msb_ghz = (f_b31_ghz + f_b32_ghz)/2
echo "f_b31_ghz = $&f_b31_ghz"
echo "f_b32_ghz = $&f_b32_ghz"
echo "f_msb_ghz = $&f_msb_ghz"
.endc
.end
