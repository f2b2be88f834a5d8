* comp: rt_comp (preamp + StrongARM + SR latch): offset, kickback into INP/INN, decision time, current
* INP: stand-in of rt_detector's output, 8 kohm into its RC ladder (0.4 pF, 2 kohm, 0.2 pF,
* 4 kohm, 0.1 pF), kit res_high_po and MIM caps. INN: 1 pF kit MIM cap (VHELD) charged to the
* common mode through a kit nfet_g5v0d10v5 switch that opens 8 ns before LATCH rises and closes
* 6 ns after it falls. Common mode = VDET of the corner, tied to the corner's supply:
* 0.71 V at 1.62 V (ss_cold), 1.0 V at 1.8 V (tt), 1.3 V at 1.98 V (ff_hot).
* NB_CMP from a diode-connected nfet_01v8 W 1 L 1 fed about 10 uA by a res_high_po from its own
* 1.8 V supply (so i_vdd18_ua is the comparator's alone). LATCH through a sky130_fd_sc_hd__buf_2
* (0.2..0.5 ns edges at its input); CMP loaded by a sky130_fd_sc_hd__buf_1 input.
* Run 1 (offset): LATCH every 20 ns (high 10 ns), VHELD held from 16 ns on, INP's source ramps
* -3 mV -> +3 mV over 60 decisions (0.1 mV each); offset_mv = |V(INP)-V(INN)| at the node
* at the first decision giving CMP = 1, less half a step.
* Run 2 (timing of the macro: LATCH high 50 ns, low 100 ns): INP's source alternates
* threshold - 1 mV / + 1 mV from one decision to the next (switch pedestal on VHELD taken out).
* Figures from the 2nd (CMP 0 -> 1) and 3rd (1 -> 0) decisions, worst of the two:
* kick_err_mv = largest |change of V(INP)-V(INN)| from LATCH rising (50 % at the pin) to the
* decision (first StrongARM output through VDD18/2); vheld_kick_mv = |change of VHELD| 45 ns
* and 53 ns after LATCH rises (after the decision and after the reset edge) against just
* before it; vheld_peak_mv = largest |change| in that window; t_decide_ns = LATCH (50 %) to
* CMP (50 %) at 1 mV overdrive (printed as measured at the nodes 1 ns before LATCH); i_vdd18_ua = mean VDD18 current over two cycles,
* i_static_ua = mean over 80 ns of reset.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd18 vdd18 0 dc {vdd}
vdlog vdlog 0 dc {vdd}
vdbias vdbias 0 dc {vdd}
* NB_CMP reference: res_high_po w 1 l 288 (about 94 kohm) into the diode, (1.8 - 0.86) V / 94 k
xrb vdbias nbcmp 0 sky130_fd_pr__res_high_po w=1 l=288
xmref nbcmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm cm 0 dc {0.71 + (vdd - 1.62)*1.64}
vd inps cm pulse(-3m 3m 30n 1200n 1n 10u 20u)
* detector stand-in: 8 kohm (w 1 l 23.5), 0.4 pF, 2 kohm (w 1 l 5), 0.2 pF, 4 kohm (w 1 l 11), 0.1 pF
xr0 inps n1 0 sky130_fd_pr__res_high_po w=1 l=23.5
xc0 n1 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xr1 n1 n2 0 sky130_fd_pr__res_high_po w=1 l=5
xc1 n2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2 n2 inp 0 sky130_fd_pr__res_high_po w=1 l=11
xc2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
* VHELD: 1 pF, switch W 4 L 0.5 driven by a 3.3 V PWL-like pulse with 2 ns edges
vsg sg 0 pulse({vdd33} 0 14n 2n 2n 10u 20u)
xsw cm sg inn 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vlin lin 0 pulse(0 {vdd} 19.5n 0.2n 0.2n 9.8n 20n)
xbl lin 0 0 vdlog vdlog latchc sky130_fd_sc_hd__buf_2
xcmp inp inn latchc cmp nbcmp vdd18 0 rt_comp
xld cmp 0 0 vdlog vdlog cmpb sky130_fd_sc_hd__buf_1
.ic v(xcmp.q)=0
.save v(inp) v(inn) v(cm) v(cmp) v(latchc) i(vdd18) v(xcmp.outa) v(xcmp.outb) v(xcmp.om) v(xcmp.op) v(nbcmp) v(xcmp.ptail) v(xcmp.pm) v(xcmp.pp) v(inps)
.csparam vh={vdd33}
.csparam vs={vdd}
.control
set num_threads=1
* ---- run 0: VHELD's pedestal from the switch opening, to centre the ramp on it
tran 20p 19n 0 50p
meas tran vinn0 find v(inn) at=19n
let ped = vinn0 - v(cm)[0]
let ped_mv = ped*1000
echo "switch_pedestal_mv = $&ped_mv"
set pedv = "$&ped"
* DC difference between INP and its source (leakage through the 14 kohm ladder)
let dinpv = v(inp) - v(inps)
meas tran dinp find dinpv at=19n
let dinp_mv = dinp*1000
echo "inp_dc_error_mv = $&dinp_mv"
set dinps = "$&dinp"
let r1lo = ped - 3m
let r1hi = ped + 3m
alter @vd[pulse] = [ $&r1lo $&r1hi 30n 1200n 1n 10u 20u ]
* ---- run 1: offset
tran 20p 1240n 0 50p
meas tran vnb find v(nbcmp) at=25n
meas tran vtl find v(xcmp.ptail) at=25n
meas tran vom find v(xcmp.om) at=25n
echo "nb_cmp_v = $&vnb"
echo "preamp_tail_v = $&vtl"
echo "preamp_out_v = $&vom"
meas tran tl0 when v(latchc)=0.9 rise=1 from=15n
meas tran tflip when v(cmp)=0.9 rise=1 from=25n
let k = floor((tflip - tl0)/20n)
let te = tl0 + 20n*k - 0.2n
let vdiff1 = v(inp) - v(inn)
meas tran vdf find vdiff1 at=te
let vthr = vdf - 0.05m
let offset_mv = abs(vthr)*1000
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&vthr"
set vthv = "$&vthr"
* ---- run 2: the macro's timing
let vlo = $vthv + $pedv - $dinps - 1m
let vhi = $vthv + $pedv - $dinps + 1m
alter @vd[pulse] = [ $&vlo $&vhi 170n 1n 1n 149n 300n ]
alter @vlin[pulse] = [ 0 $&vs 99.5n 0.5n 0.5n 49.5n 150n ]
alter @vsg[pulse] = [ $&vh 0 90n 2n 2n 62n 150n ]
tran 20p 620n 0 50p
meas tran tl2 when v(latchc)=0.9 rise=1 from=240n
meas tran tl3 when v(latchc)=0.9 rise=1 from=390n
meas tran tc2 when v(cmp)=0.9 rise=1 from=240n
meas tran tc3 when v(cmp)=0.9 fall=1 from=390n
let tdr = (tc2 - tl2)*1e9
let tdf = (tc3 - tl3)*1e9
let t_decide_ns = tdr
if tdf > tdr
  let t_decide_ns = tdf
end
echo "t_decide_rise_ns = $&tdr"
echo "t_decide_fall_ns = $&tdf"
echo "t_decide_ns = $&t_decide_ns"
let vdiff = v(inp) - v(inn)
meas tran od2 find vdiff at=249n
meas tran od3 find vdiff at=399n
let od2_mv = (od2 - $vthv)*1000
let od3_mv = (od3 - $vthv)*1000
echo "overdrive_rise_mv = $&od2_mv"
echo "overdrive_fall_mv = $&od3_mv"
* decision 2: kick on V(INP)-V(INN) up to the decision, VHELD after it
let tb2 = tl2 - 0.3n
meas tran d02 find vdiff at=tb2
meas tran h02 find v(inn) at=tb2
meas tran tda2 when v(xcmp.outa)=0.9 fall=1 from=tl2
meas tran tdb2 when v(xcmp.outb)=0.9 fall=1 from=tl2
let tdc2 = tda2
if tdb2 < tda2
  let tdc2 = tdb2
end
let ked2 = abs(vdiff - d02)
meas tran ke2 max ked2 from=tl2 to=tdc2
let t452 = tl2 + 45n
let t532 = tl2 + 53n
meas tran h452 find v(inn) at=t452
meas tran h532 find v(inn) at=t532
let hed2 = abs(v(inn) - h02)
meas tran hp2 max hed2 from=tl2 to=t532
let r452 = abs(h452 - h02)
let r532 = abs(h532 - h02)
* decision 3: kick on V(INP)-V(INN) up to the decision, VHELD after it
let tb3 = tl3 - 0.3n
meas tran d03 find vdiff at=tb3
meas tran h03 find v(inn) at=tb3
meas tran tda3 when v(xcmp.outa)=0.9 fall=1 from=tl3
meas tran tdb3 when v(xcmp.outb)=0.9 fall=1 from=tl3
let tdc3 = tda3
if tdb3 < tda3
  let tdc3 = tdb3
end
let ked3 = abs(vdiff - d03)
meas tran ke3 max ked3 from=tl3 to=tdc3
let t453 = tl3 + 45n
let t533 = tl3 + 53n
meas tran h453 find v(inn) at=t453
meas tran h533 find v(inn) at=t533
let hed3 = abs(v(inn) - h03)
meas tran hp3 max hed3 from=tl3 to=t533
let r453 = abs(h453 - h03)
let r533 = abs(h533 - h03)
let kmax = ke2
if ke3 > kmax
  let kmax = ke3
end
let hmax = r452
if r532 > hmax
  let hmax = r532
end
if r453 > hmax
  let hmax = r453
end
if r533 > hmax
  let hmax = r533
end
let pmax = hp2
if hp3 > pmax
  let pmax = hp3
end
let kick_err_mv = kmax*1000
let vheld_kick_mv = hmax*1000
let vheld_peak_mv = pmax*1000
echo "kick_err_mv = $&kick_err_mv"
echo "vheld_kick_mv = $&vheld_kick_mv"
echo "vheld_peak_mv = $&vheld_peak_mv"
meas tran iavg avg i(vdd18) from=175n to=475n
meas tran ist avg i(vdd18) from=160n to=240n
let i_vdd18_ua = abs(iavg)*1e6
let i_static_ua = abs(ist)*1e6
echo "i_vdd18_ua = $&i_vdd18_ua"
echo "i_static_ua = $&i_static_ua"
.endc
.end
