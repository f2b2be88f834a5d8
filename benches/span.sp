* span: small-signal tuning span of the tank (driver, tank, stack, detector load, DAC, buffer)
* at the lowest (0) and highest (255) codes, bypass off (the state in use). The tone comes from a
* 50 ohm source at RFIN, RFOUT is loaded by 50 ohm, supplies through bond wires (1 nH, 0.1 ohm).
* The peak of |v(T)| is found by a coarse .ac (5 MHz) and a fine one (0.5 MHz) around it.
* Prints f_low_ghz (code 0: most capacitance) and f_high_ghz (code 255).
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
VRF rf0 0 dc 0 ac 1
RRF rf0 rfin 50
RLOAD rfout 0 50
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
.nodeset v(xc.xbias.vp)=2.0 v(xc.nb_drv)=0.8 v(xc.xbias.su)=0
.csparam vddv = {vdd}
.control
set num_threads=1
let n = 0
let fl = 0
let fh = 0
while n < 2
  let b = 255*n
  let bit7 = floor(b/128)
  let r = b - 128*bit7
  let bit6 = floor(r/64)
  let r = r - 64*bit6
  let bit5 = floor(r/32)
  let r = r - 32*bit5
  let bit4 = floor(r/16)
  let r = r - 16*bit4
  let bit3 = floor(r/8)
  let r = r - 8*bit3
  let bit2 = floor(r/4)
  let r = r - 4*bit2
  let bit1 = floor(r/2)
  let bit0 = r - 2*bit1
  let v7 = bit7*vddv
  let v6 = bit6*vddv
  let v5 = bit5*vddv
  let v4 = bit4*vddv
  let v3 = bit3*vddv
  let v2 = bit2*vddv
  let v1 = bit1*vddv
  let v0 = bit0*vddv
  alter vc7 dc = $&v7
  alter vc6 dc = $&v6
  alter vc5 dc = $&v5
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  ac lin 281 1.5e9 2.9e9
  meas ac fc max_at vm(xc.t)
  let f1 = fc - 5e6
  let f2 = fc + 5e6
  ac lin 21 $&f1 $&f2
  meas ac ff max_at vm(xc.t)
  let fg = ff/1e9
  echo "# code $&b: peak $&fg GHz"
  if n = 0
    let fl = fg
  else
    let fh = fg
  end
  let n = n + 1
end
echo "f_low_ghz = $&fl"
echo "f_high_ghz = $&fh"
.endc
.end
