* model bench, tank: reactancetrim_core with its logic ports held by 1 kohm from DC levels (as the
* span bench), supplies through bond wires, RFIN from a 50 ohm source, RFOUT into 50 ohm. For
* each state (bank code, fine code, bypass) an operating point (VB) and an .ac of T's impedance
* from a 1 A AC probe current into T (no DC), over f0 x (0.925 .. 1.075) in 31 points (the
* frequency steps of the whole-circuit run among them); at the first state also T's response to
* the source's EMF at f0 (the driver's transfer). States from model/bench.py.
.include @HEADER@
.include @NETLIST@
.include @TOP@
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
VRF rf0 0 dc 0 ac 0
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
IPR 0 xc.t dc 0 ac 1
.nodeset v(xc.xbias.vp)=2.0 v(xc.nb_drv)=0.8 v(xc.xbias.su)=0
* operating-point hints for the fine DAC's loops (as in the vbuf bench)
.nodeset v(xc.xdac.va)=0.7 v(xc.xdac.vb_)=0.7 v(xc.xdac.e2)=0.64 v(xc.xdac.out)=1.1
.nodeset v(xc.xdac.pg)={vdd33-1.17} v(xc.xdac.pc)={vdd33-1.36} v(xc.xdac.nn)=1.0 v(xc.xdac.nk)=1.25
.nodeset v(xc.xdac.x)={vdd33-1.43} v(xc.xdac.sns)={vdd33} v(xc.xdac.sq)={vdd-0.65} v(xc.xdac.tq)={vdd+0.44}
.nodeset v(xc.xdac.sb)={vdd-0.65} v(xc.xdac.t63)={vdd+0.44}
.csparam vddv = {vdd}
.control
set num_threads=1
compose sb values @SB@
compose sf values @SF@
compose sy values @SY@
set appendwrite
let ns = length(sb)
let fa = 0.925*@F0@
let fz = 1.075*@F0@
let n = 0
while n < ns
  let b = sb[n]
  let f = sf[n]
  let y = sy[n]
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
  let v = y*vddv
  alter vby dc = $&v
  op
  let vbn = v(xc.vb)
  echo "$&b $&f $&y $&vbn" >> tank_op.txt
  ac lin 31 $&fa $&fz
  wrdata tank_ac.txt v(xc.t)
  if n = 0
    alter @ipr[acmag] = 0
    alter @vrf[acmag] = 1
    ac lin 1 @F0@ @F0@
    wrdata tank_rf.txt v(xc.t)
    alter @ipr[acmag] = 1
    alter @vrf[acmag] = 0
  end
  destroy all
  let n = n + 1
end
echo "tank_states = $&ns"
.endc
.end
