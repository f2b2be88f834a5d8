* model bench, device C-V: one device of the chain as drawn (nfet_g5v0d10v5, 2 units of W 520
* L 1, 25 fingers of 20.8 um each, each finger a copy (m = mult = 25) as the extraction's fingers
* are simulated (tools/merge_fingers.py); source, drain and body on the channel node CH), its
* gate G on VDD18 and CH from a swept source: the gate-to-channel voltage
* v = VDD18 - V(CH) from -1.6 to +1.6 V in 20 mV steps; at each, C = Im(I) / w of a 1 V AC probe on
* G at 2.14 GHz. Printed to device_cv.txt as v and C (F).
.include @HEADER@
.include @NETLIST@
.csparam v18 = {vdd}
vg g 0 dc {vdd} ac 1
vch ch 0 dc {vdd}
xda ch g ch ch sky130_fd_pr__nfet_g5v0d10v5 w=20.8 l=1 ad=4.628 as=4.628 pd=31.64 ps=31.64 mult=25 m=25
xdb ch g ch ch sky130_fd_pr__nfet_g5v0d10v5 w=20.8 l=1 ad=4.628 as=4.628 pd=31.64 ps=31.64 mult=25 m=25
.control
set num_threads=1
let w = 2*pi*2.14e9
let k = 0
while k < 161
  let vgc = -1.6 + 0.02*k
  let vchv = v18 - vgc
  alter vch dc = $&vchv
  ac lin 1 2.14e9 2.14e9
  let c = abs(imag(i(vg)))/w
  echo "$&vgc $&c" >> device_cv.txt
  destroy all
  let k = k + 1
end
.endc
.end
