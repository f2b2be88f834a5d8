* rt_vbuf: 3.3 V unity-gain buffer for the chain's taps, always on (nfet input)
* VTAP: from rt_dac (gate load only), 1.45 to 2.6 V over the corners and the opposite-supply
* crossings (VTAP = VDD18 - Vgs_R + V0 + code W / 63). VB: to the chain's four taps through their
* bypass transmission gates (about 3.5 pF each, calibration) or through their 200 kohm each (use).
* NB_VB: gate of rt_dac's nfet_g5v0d10v5 W 1 L 2 diode carrying the DAC's bandgap current (about
* 4.8 uA), so the tail follows that current, not the constant-gm reference.
* One stage, nfet-input 5-transistor OTA in unity feedback, no Miller capacitor: the load is the
* dominant pole, with the bypass on (about 14 pF) and off (CC, about 2 pF, and the taps behind
* 200 kohm). An nfet input reaches VB 2.6 V with VDD33 2.97 V (the pfet-input follower it
* replaces topped out near 1.64 V): the pfet load needs only VSD(sat) about 0.2 V above VB, and
* the input pair's drains sit at VDD33 - VSG(load), within a threshold of its gates at VB.
* The lowest VB, 1.45 V (ss, -40 C, VDD18 1.62 V), leaves the tail about 0.35 V of VDS.
* VDD33 about 0.82 mA at tt (vbuf bench).
* rt_vbuf_core is the same OTA with its inverting input brought out (VINN) for the loop-gain
* benches; rt_vbuf ties VINN to VB.
.subckt rt_vbuf_core VTAP VINN VB NB_VB VDD33 VSS
* tail: 160 times rt_dac's NB_VB diode (W 1 L 2 at about 4.8 uA): W 160 L 2 in 40 fingers of 4 um,
* about 0.8 mA at tt (0.7 / 0.9 mA with the resistor corner at ss_cold / ff_hot);
* slew about 60 V/us into 14 pF, so the largest step (0.43 V, code 0 to 63) slews in about 7 ns
XMT TL NB_VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=40 ad=23.2 as=23.2 pd=171.6 ps=171.6
* input pair W 120 L 1 (6 fingers of 20 um) at 3.3 uA/um: gm/ID about 8.5 (nfet_g5v0d10v5_L1_tt),
* gm about 3.4 mS a side, so tau = C / gm is about 4 ns into 14 pF; L 1 for gds/ID 0.03 /V (L 0.5
* would be 0.3 /V and cost the loop most of its gain); bodies at VSS
XM1 N1 VTAP TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=20.3 pd=123.5 ps=144.1
XM2 VB VINN TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=20.3 pd=123.5 ps=144.1
* pfet mirror load W 720 L 1.5 (36 fingers of 20 um) at 0.56 uA/um: gm/ID about 11, VSD(sat)
* about 0.15 V, VSG about 1.15 V. L 1.5 for gain: at the top of the window with VDD33 2.97 V (VB
* 2.52 V, ff) VB sat 18 mV under VTAP with a W 320 L 1 load, 11 mV with this one (vbuf bench);
* mirror pole gm / (2 pi 2 Cgg) near 0.25 GHz, phase margin with the bypass off still 83 deg
XM3 N1 N1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=720 l=1.5 nf=36 ad=104.4 as=107.3 pd=748.4 ps=769.2
XM4 VB N1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=720 l=1.5 nf=36 ad=104.4 as=107.3 pd=748.4 ps=769.2
* output capacitor 32 x 32 um MIM (about 2 pF): the dominant pole with the bypass off (the taps
* sit behind 200 kohm), UGF near gm / (2 pi 2.5 pF) with the output's junctions
XCC VB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends rt_vbuf_core

.subckt rt_vbuf VTAP VB NB_VB VDD33 VSS
* the OTA in unity feedback: inverting input at VB
XCORE VTAP VB VB NB_VB VDD33 VSS rt_vbuf_core
.ends rt_vbuf
