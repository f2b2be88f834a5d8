* lshift: rt_lshift delay and static current
* A from a 1.8 V (vdd) pulse with 0.2 ns edges through 500 ohm (about a sky130_fd_sc_hd__buf_2
* output). Each of Y and YB carries the real gate load of one coarse code bit of rt_dac
* (16 nfet W 12 + 16 pfet W 80 gates of 5 V devices, L 0.5, channels held at 1.2 V) and a 100 fF
* kit MIM (7 x 7 um) for the wire. Delays from A at vdd/2 to Y, YB at vdd33/2.
v18 vdd18 0 dc {vdd}
v33 vdd33 0 dc {vdd33}
va as 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
ra as a 500
vmid mid 0 dc 1.2
* load pfet wells on their own 3.3 V source so their junction leakage is not counted
vwl vwl 0 dc {vdd33}
xls a y yb vdd18 vdd33 0 rt_lshift
* load on Y
xly_n mid y mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=192 l=0.5 nf=16 ad=27.84 as=31.32 pd=200.64 ps=225.72
xly_p mid y mid vwl sky130_fd_pr__pfet_g5v0d10v5 w=1280 l=0.5 nf=16 ad=185.6 as=208.8 pd=1288.64 ps=1449.72
xcy y 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* load on YB
xlyb_n mid yb mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=192 l=0.5 nf=16 ad=27.84 as=31.32 pd=200.64 ps=225.72
xlyb_p mid yb mid vwl sky130_fd_pr__pfet_g5v0d10v5 w=1280 l=0.5 nf=16 ad=185.6 as=208.8 pd=1288.64 ps=1449.72
xcyb yb 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.save v(a) v(y) v(yb) i(v18) i(v33)
.csparam v33h={vdd33/2}
.csparam v18h={vdd/2}
.control
set num_threads=1
tran 5p 40n
meas tran tyr trig v(a) val=$&v18h rise=1 targ v(y) val=$&v33h rise=1
meas tran tyf trig v(a) val=$&v18h fall=1 targ v(y) val=$&v33h fall=1
meas tran tybf trig v(a) val=$&v18h rise=1 targ v(yb) val=$&v33h fall=1
meas tran tybr trig v(a) val=$&v18h fall=1 targ v(yb) val=$&v33h rise=1
meas tran yhi find v(y) at=11n
meas tran ylo find v(y) at=21.5n
meas tran i33h avg i(v33) from=10n to=11.5n
meas tran i33l avg i(v33) from=20n to=21.5n
meas tran i18h avg i(v18) from=10n to=11.5n
meas tran i18l avg i(v18) from=20n to=21.5n
let dmax = tyr
if tyf > dmax
  let dmax = tyf
end
if tybf > dmax
  let dmax = tybf
end
if tybr > dmax
  let dmax = tybr
end
let dns = dmax*1e9
let ish = (abs(i33h) + abs(i18h))*1e9
let isl = (abs(i33l) + abs(i18l))*1e9
let ist = ish
if isl > ist
  let ist = isl
end
let d1 = tyr*1e9
let d2 = tyf*1e9
let d3 = tybr*1e9
let d4 = tybf*1e9
echo "delay_y_rise_ns = $&d1"
echo "delay_y_fall_ns = $&d2"
echo "delay_yb_rise_ns = $&d3"
echo "delay_yb_fall_ns = $&d4"
echo "delay_ns = $&dns"
echo "y_high_v = $&yhi"
echo "y_low_v = $&ylo"
echo "i_static_na = $&ist"
.endc
.end
