* rt_vbuf: 3.3 V unity-gain buffer for the varactor centre tap, always on.
* VTAP: 0.6..2.0 V from rt_dac (gate load only). VB: to CT through the bypass switch into 4..12 pF
* (calibration) or through about 0.3 Mohm (use). NB_BUF: gate of rt_bias's nfet_g5v0d10v5 L 2
* reference (W 2 um carries 10 uA). One stage, PMOS-input 5-transistor OTA in unity feedback,
* compensated by its load plus a 1 pF MIM at VB for the bypass-off case. VDD33 about 0.23 mA.
* rt_vbuf_core is the same OTA with its inverting input brought out (VINN) for the loop-gain
* bench; rt_vbuf ties VINN to VB.
.subckt rt_vbuf_core VTAP VINN VB NB_BUF VDD33 VSS
* bias mirror input: same device and size as the NB_BUF reference (W 2, L 2): 10 uA
XMNR PD NB_BUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet diode for the tail mirror: gm/ID 13 at L 1 (pfet_g5v0d10v5_L1_tt, 0.42 uA/um): W 24 for 10 uA,
* VSD(sat) about 0.15 V so the tail stays saturated near the top of the input range
XMPD PD PD VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail: 24 fingers of the diode's 24 um: 240 uA (slew 20 V/us into 12 pF)
XMPT TL PD VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=576 l=1 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
* input pair, bodies at the tail (no body effect, keeps VSG low for inputs up to 2.0 V):
* gm/ID 15 at L 1 (pfet_g5v0d10v5_L1_tt, 0.27 uA/um): W 400 for 120 uA, gm about 1.7 mS;
* L 1 for gds/ID 0.07 /V, gain above 40 dB with the L 2 nfet mirror
XM1 N1 VTAP TL TL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
XM2 VB VINN TL TL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
* nfet mirror load: gm/ID 10 at L 2 (nfet_g5v0d10v5_L2_tt, 0.83 uA/um): W 144 for 120 uA;
* L 2 for gds/ID 0.0075 /V (gain); mirror pole about gm/(2 pi 2 Cgg) = 1.2 mS / 1.2 pF,
* near 0.16 GHz, above the loop's UGF with the bypass on and off
XM3 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=144 l=2 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
XM4 VB N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=144 l=2 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
* output capacitor 22 x 22 um MIM (about 1 pF): with the bypass off (0.3 Mohm load) it sets
* the UGF near gm/(2 pi 1.3 pF) (with the parasitics), below the mirror pole; with the bypass on
* it is small against the 4..12 pF load
XCC VB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends rt_vbuf_core

.subckt rt_vbuf VTAP VB NB_BUF VDD33 VSS
* the OTA in unity feedback: inverting input at VB
XCORE VTAP VB VB NB_BUF VDD33 VSS rt_vbuf_core
.ends rt_vbuf
