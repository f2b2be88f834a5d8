* detector: rt_detector on a 2.14 GHz tone from the tank's 125 ohm, amplitude steps of 20%
* Tone: T's DC from {vdd}, amplitude 0.2 V peak, then 0.24 V (+20%) at 50 ns, back to 0.2 V
* at 80 ns, 0.16 V (-20%) at 110 ns; each amplitude edge 1 ns (about the tank's own
* 1.5 ns envelope time constant at Q 10). VDET is loaded by the real rt_hold (holding) and
* rt_comp (in reset). NB_DET from a diode-connected nfet_g5v0d10v5 W 2 L 2 fed with 10 uA.
* Figures: vdet_v (at 0.2 V peak), slope_mv_per_pct (0.16 to 0.24 V peak), track_up_ns,
* track_down_ns (from the step's start to within 1 mV of the final level), ripple_mv (peak
* to peak on VDET at 0.2 V peak), cin_ff (at T, small signal at the idle operating point),
* i_vdd33_ua (detector's supply current at 0.2 V peak).
vdd18 vdd18 0 dc {vdd}
vdd33 vdd33 0 dc {vdd33}
vdetsup vdd33d 0 dc {vdd33}
* bias reference (model of rt_bias's NB_DET branch)
ibias vdd33 nbdet dc 10u
xmref nbdet nbdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tone generator: behavioural stimulus (bench only), 125 ohm tank resistance in series
btone tb 0 v = {vdd} + pwl(time, 0,0, 2n,0.2, 50n,0.2, 51n,0.24, 80n,0.24, 81n,0.2, 110n,0.2, 111n,0.16, 150n,0.16) * sin(2*3.14159265*2.14e9*time)
vac tsrc tb dc 0 ac 1
rsrc tsrc t 125
vm t tdet dc 0
xdet tdet vdet nbdet vdd33d 0 rt_detector
* next stages: rt_hold holding (sample off), rt_comp in reset
vsh sh 0 dc 0
vshb shb 0 dc {vdd33}
vlat lat 0 dc 0
xhold vdet sh shb vheld vdd33 0 rt_hold
xcmp vdet vheld lat cmp nbcmp vdd18 0 rt_comp
* NB_CMP for the comparator's preamp: a diode-connected nfet_01v8 W 1 L 1 fed 10 uA from VDD18
xrcb vdd18 nbcmp 0 sky130_fd_pr__res_xhigh_po w=1 l=55
xmcb nbcmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(t) v(vdet) v(xdet.vpk) i(vm) i(vdetsup)
.control
set num_threads=1
tran 5p 140n 0 5p
meas tran v20 avg v(vdet) from=45n to=50n
meas tran v24 avg v(vdet) from=75n to=80n
meas tran v20b avg v(vdet) from=105n to=110n
meas tran v16 avg v(vdet) from=135n to=140n
meas tran vmax20 max v(vdet) from=45n to=50n
meas tran vmin20 min v(vdet) from=45n to=50n
meas tran idet avg i(vdetsup) from=45n to=50n
let vhi = v24 - 1m
meas tran tu when v(vdet)=vhi cross=last from=50n to=80n
let vlo = v16 + 1m
meas tran td when v(vdet)=vlo cross=last from=110n to=140n
let vdet_v = v20
let slope_mv_per_pct = (v24 - v16)/40*1000
let track_up_ns = (tu - 50n)*1e9
let track_down_ns = (td - 110n)*1e9
let ripple_mv = (vmax20 - vmin20)*1000
let i_vdd33_ua = abs(idet)*1e6
let vpk20 = v20
echo "vdet_v = $&vdet_v"
echo "slope_mv_per_pct = $&slope_mv_per_pct"
echo "track_up_ns = $&track_up_ns"
echo "track_down_ns = $&track_down_ns"
echo "ripple_mv = $&ripple_mv"
echo "i_vdd33_ua = $&i_vdd33_ua"
echo "vdet_016_v = $&v16"
echo "vdet_024_v = $&v24"
echo "vdet_020b_v = $&v20b"
ac lin 1 2.14e9 2.14e9
let cin = imag(i(vm)/v(t))/(2*3.14159265*2.14e9)*1e15
let cin_ff = mag(cin)
echo "cin_ff = $&cin_ff"
.endc
.end
