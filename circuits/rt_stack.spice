* rt_stack: the tuning element of reactancetrim (the drawn core)
* Two inversion-mode varactor halves in anti-series. Gates outside: half A's gate at the tank
* node T, half B's gate at VDD18 (the tank's AC ground). Sources, drains and body of both halves
* are the centre tap CT. The halves sit in one isolated p-well over deep n-well, with the body
* tied to CT: benches/cv_half.sp measured the plan's first choice (body at the substrate) at
* a stack C ratio of 1.65 to 1.75 over the corners, below the 1.76 the +-10% span needs with
* about 0.7 pF fixed at T, and with 0.6 fF/um^2 of gate A's charge returning through the
* substrate (single-ended at T, DR11); with the body at CT the ratio is 1.78 to 1.87 and no
* gate charge returns to the substrate.
* C falls and frequency rises as VCT rises (Vgs = VDD18 - VCT): inversion at low VCT, depletion
* near VCT = VDD18; above that the p-well accumulates and C rises again, so the DAC window ends
* below VDD18.
* CT is biased from rt_vbuf's output VB through R_ct (res_xhigh_po, about 200 kohm: 10 MHz
* reactance of CT's 6 to 12 pF is 1.3 to 2.7 kohm, so R_ct is over 70 times it; RC corner
* 65 to 130 kHz, far below the 10 MHz envelope), and through the bypass transmission gate
* while calibration runs (BYP = 1, BYP_B = 0), so each code settles in nanoseconds.
* Ports: T VDD18 CT VB BYP BYP_B VDD33 VSS
.subckt rt_stack T VDD18 CT VB BYP BYP_B VDD33 VSS
* ---- half A: gate at T. 4 units of W 400 um (25 fingers of 16 um), L 1 um: 1600 um^2 a half.
* L 1: overlap is a third of C at L 0.5 (ratio 2.0 against 1.6 there) while the channel
* resistance stays near 0.5 ohm in inversion (Q about 28 at 5.6 pF); 1600 um^2 gives about
* 2.7 pF in series at the lowest code and 1.5 pF at the highest (cv_half, tt).
* Junction areas: S/D strips of 16 um x 0.29 um (13 and 13 strips); the junctions
* sit at zero bias (S/D and body both CT).
XA1 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA2 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA3 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XA4 CT T CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
* ---- half B: gate at VDD18, equal to A (area ratio 1: even orders cancel when balanced)
XB1 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XB2 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XB3 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
XB4 CT VDD18 CT CT sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=25 ad=60.3 as=60.3 pd=121.0 ps=121.0
* ---- isolation: p-well (CT) over deep n-well (VDD33), deep n-well in the p-substrate (VSS)
* p-well about 85 x 85 um around the 8 units. Its junction to the deep n-well loads CT: the kit's
* cj 0.38 fF/um^2 at zero bias (mj 0.34, pb 0.59) gives about 0.23 fF/um^2 at the 2 V it sits
* at, 1.7 pF in all. The kit's parasitic pw2dn diode subcircuit breaks KCL in ngspice here (a DC
* current leaves CT and returns nowhere, see docs/failures.md), so the junction is an estimated
* load at its bias point; the deep n-well to substrate junction sits between VDD33 and VSS.
Cw_pw CT VDD33 1.7p
* estimated junction load: p-well to deep n-well, 7300 um^2 at about 2 V reverse
Cw_dnw VDD33 VSS 2p
* estimated junction load: deep n-well to substrate, 10000 um^2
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
