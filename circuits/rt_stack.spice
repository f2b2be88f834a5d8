* rt_stack: the tuning element of reactancetrim (the drawn core)
* Two inversion-mode varactor halves in anti-series, unequal: half A (gate at the tank node T)
* 2192 um^2, half B (gate at VDD18, the tank's AC ground) 1200 um^2. Sources, drains and body of
* both halves are the centre tap CT, in one isolated p-well over deep n-well.
* The isolated p-well with the body at CT: benches/cv_half.sp measured the plan's first choice
* (body at the substrate) at a stack C ratio of 1.65 to 1.75 over the corners, with 0.6 fF/um^2
* of gate A's charge returning through the substrate in depletion (single-ended at T, DR11); with
* the body at CT the ratio is 1.78 to 1.87 and no gate charge returns to the substrate.
* C falls and frequency rises as VCT rises (Vgs = VDD18 - VCT); above VCT = VDD18 the p-well
* accumulates and C rises again, so the DAC window ends near VDD18.
* IM3 (benches/im3.sp, 2 x 0.5 V at T): the stack's IM3 is set mainly by where the 2.14 GHz
* bias sits on the C-V. Near VCT 1.5 V each half swings into the C-V minimum (Vgs about 0.05 V),
* where dC/dV changes sign, and the curvature is large; the CT junction sets that bias through
* the series C. A : B = 1.83 pulls the bias down to VTAP 1.48 V, near-balances the RF split
* (C_A about C_B + C_pw) and keeps f_low at 1.909 GHz (span, tt); f_high 2.301 GHz.
* CT is biased from rt_vbuf's output VB through R_ct (res_xhigh_po, about 200 kohm; CT carries
* about 5.6 pF at the carrier code, 10 MHz reactance 2.8 kohm: R_ct about 70 times it), and
* through the bypass transmission gate while calibration runs (BYP = 1, BYP_B = 0).
* Ports: T VDD18 CT VB BYP BYP_B VDD33 VSS
.subckt rt_stack T VDD18 CT VB BYP BYP_B VDD33 VSS
* ---- half A: gate at T. 5 units of W 400 um (25 fingers of 16 um), L 1 um, plus one of W 192
* (12 fingers of 16 um): 2192 um^2, the larger half so that C_A is near C_B + C_pw at the bias.
* Junction areas: S/D strips of 16 um x 0.29 um; junctions at zero bias (S/D and body both CT).
XA1 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA2 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA3 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA4 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA5 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XAH CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=192 l=1 nf=12 ad=27.84 as=32.48 pd=195.5 ps=228.1
* ---- half B: gate at VDD18. 3 units of W 400 L 1: 1200 um^2, smaller than A by about the
* p-well junction's share at CT; with A it keeps code 0 below 1.926 GHz
XB1 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XB2 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XB3 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
* ---- isolation: p-well (CT) over deep n-well (VDD33), deep n-well in the p-substrate (VSS)
* Footprint of a W 400 unit with its S/D strips: 16 um x (25 x 1 + 26 x 0.29) um = 521 um^2;
* 8.5 unit footprints x 1.15 for the well's margin: p-well about 5090 um^2. The kit's cj
* 0.38 fF/um^2 at zero bias (mj 0.34, pb 0.59) gives about 0.23 fF/um^2 at the 2 V it sits at:
* 1.17 pF (area term only). The kit's pw2dn diode breaks KCL in ngspice (docs/failures.md), so
* the junction is an estimated linear load at its bias point; its own C-V is not modelled.
Cw_pw CT VDD33 1.171p
* estimated junction load: p-well to deep n-well, 5090 um^2 at about 2 V reverse
Cw_dnw VDD33 VSS 0.662p
* estimated junction load: deep n-well to substrate, about 6600 um^2 at 3.3 V reverse (0.1 fF/um^2)
* ---- centre-tap resistor: res_xhigh_po, w 0.35 um, l 30 um (about 2 kohm/sq: about 200 kohm)
XRCT VB CT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
* ---- bypass: 5 V transmission gate, 3.3 V gates. W 20 um, L 0.5 um each: a few hundred ohm
* across VCT 0.6 to 2 V, so tau into 12 pF stays near 2 ns.
XBN VB BYP CT VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBP VB BYP_B CT VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- estimated wire loads
Cw_t T VSS 30f
* estimated wire load: 30 fF, T's strap across the stack to the tank
Cw_ct CT VSS 20f
* estimated wire load: 20 fF, CT's strap to the bypass and R_ct
.ends rt_stack
