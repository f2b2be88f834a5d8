* rt_vbuf: 3.3 V unity-gain buffer for the varactor centre tap, always on.
* VTAP: 0.54..1.98 V from rt_dac (gate load only, about 0.15 pF). VB: to CT through the bypass
* transmission gate into the stack's 6..12 pF (calibration) or through its 200 kohm R_ct (use).
* NB_BUF: gate of rt_bias's nfet_g5v0d10v5 L 2 reference (W 2 um carries 10 uA).
* One stage, PMOS-input 5-transistor OTA in unity feedback (no second stage, no Miller
* capacitor): the load capacitance is the dominant pole, so the loop is stable with the bypass
* on (about 13 pF) and off (the 0.6 pF MIM at VB). The input pair is small (L 0.5, W 216 um,
* about 0.15 pF) so the DAC's fine string (up to about 30 kohm) charges it in a few ns and the
* tail's swing kicks little charge back into VTAP. VDD33 about 0.58 mA at tt.
* rt_vbuf_core is the same OTA with its inverting input brought out (VINN) for the loop-gain
* benches; rt_vbuf ties VINN to VB.
.subckt rt_vbuf_core VTAP VINN VB NB_BUF VDD33 VSS
* bias mirror input: two fingers of the NB_BUF reference's W 2, L 2: 20 uA
XMNR PD NB_BUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pfet diode for the tail mirror: gm/ID 10 at L 1 (pfet_g5v0d10v5_L1_tt, 0.93 uA/um): W 20 for
* 20 uA; VSD(sat) about 0.2 V
XMPD PD PD VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail: 28 fingers of the diode's 20 um: 560 uA, slew about 40 V/us into 14 pF; headroom
* VDD33 - VTAP - VSG(pair) stays above 0.2 V for codes up to about 200 at ss_cold
XMPT TL PD VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=560 l=1 nf=28 ad=81.2 as=87 pd=568.12 ps=608.7
* input pair, bodies at the tail (no body effect, low VSG near the top of the window):
* gm/ID 11.5 at L 0.5 (pfet_g5v0d10v5_L0.5_tt, 1.3 uA/um): W 216 for 280 uA, gm about 3.2 mS,
* tau = C/gm about 4 ns into 13 pF; Cgg 0.66 fF/um: about 0.14 pF at VTAP (a W 336 pair was
* tried: its larger kick into VTAP during slewing cost more than its gm gained)
XM1 N1 VTAP TL TL sky130_fd_pr__pfet_g5v0d10v5 w=216 l=0.5 nf=12 ad=31.32 as=36.54 pd=219.48 ps=256.06
XM2 VB VINN TL TL sky130_fd_pr__pfet_g5v0d10v5 w=216 l=0.5 nf=12 ad=31.32 as=36.54 pd=219.48 ps=256.06
* nfet mirror load: gm/ID 10 at L 1 (nfet_g5v0d10v5_L1_tt, 2.06 uA/um): W 136 for 280 uA;
* mirror pole gm/(2 pi 2 Cgg) = 2.8 mS / (2 pi 0.55 pF) near 0.8 GHz, far above the loop's
* UGF (the pole-zero doublet costs under 20 deg); gds/ID 0.03 /V against the pair's 0.27 /V
XM3 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=136 l=1 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9
XM4 VB N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=136 l=1 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9
* output capacitor 17 x 17 um MIM (about 0.6 pF): with the bypass off (200 kohm to CT) it is the
* dominant pole, UGF near gm/(2 pi 1.1 pF) with the parasitics (phase margin: vbuf bench); kept
* small so it adds little to the 13 pF the loop drives with the bypass on
XCC VB VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends rt_vbuf_core

.subckt rt_vbuf VTAP VB NB_BUF VDD33 VSS
* the OTA in unity feedback: inverting input at VB
XCORE VTAP VB VB NB_BUF VDD33 VSS rt_vbuf_core
.ends rt_vbuf
