* bank_ron: the bank switch's figures per um of width, from which rt_bank's unit is sized
* One nfet_g5v0d10v5, W 20 um, L 0.5 um, nf 2 (the unit's layout: D one shared strip), body and
* source on ground, .ac at 2.14 GHz into its drain from a 50 ohm source (the current is read in
* a 0 V source in series, the voltage at the drain itself):
*   on:  gate at vdd33 through 200 ohm (about rt_lshift's output), drain at 0 V DC:
*        ron_ohm_um = Re(1/Y) x W, the triode resistance at VGS = VDD33
*   off: gate at 0 V through 200 ohm, drain at 1.8 V (a reference level; rt_bank's D sits near
*        2.1 to 2.8 V): cd_ff_um = Im(Y)/w/W, the drain's capacitance (overlap, junction)
*        cd_nojunc_ff_um: the same device with zero junction areas (overlap and fringe only)
*   rc_ps = ron x cd: the switch's figure of merit; s_off/(1 - s_off) = w x rc x Q_on
vg1 g1s 0 dc {vdd33}
rg1 g1s g1 200
vs1 d1s 0 dc 0 ac 1
rs1 d1s d1a 50
vm1 d1a d1 dc 0
xm1 d1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vg2 g2s 0 dc 0
rg2 g2s g2 200
vs2 d2s 0 dc 1.8 ac 1
rs2 d2s d2a 50
vm2 d2a d2 dc 0
xm2 d2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vs3 d3s 0 dc 1.8 ac 1
rs3 d3s d3a 50
vm3 d3a d3 dc 0
xm3 d3 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=0 as=0 pd=0 ps=0
.control
set num_threads=1
ac lin 1 2.14e9 2.14e9
let w = 2*pi*2.14e9
let y1 = i(vm1)/v(d1)
let y2 = i(vm2)/v(d2)
let y3 = i(vm3)/v(d3)
let ron_ohm_um = real(1/y1)*20
let cd_ff_um = imag(y2)/w/20*1e15
let cd_nojunc_ff_um = imag(y3)/w/20*1e15
let rc_ps = real(1/y1)*imag(y2)/w*1e12
echo "ron_ohm_um = $&ron_ohm_um"
echo "cd_ff_um = $&cd_ff_um"
echo "cd_nojunc_ff_um = $&cd_nojunc_ff_um"
echo "rc_ps = $&rc_ps"
.endc
.end
