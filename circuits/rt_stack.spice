* rt_stack: the fine tuning element of reactancetrim (the drawn core)
* An anti-series chain of 8 inversion-mode varactors (nfet_g5v0d10v5, L 1 um), gates outside:
*
*   T =G| D1 |CT1| D2 |G= G2 =G| D3 |CT2| D4 |G= G3 =G| D5 |CT3| D6 |G= G4 =G| D7 |CT4| D8 |G= VDD18
*
* Each pair (D1 D2, D3 D4, D5 D6, D7 D8) has its source, drain and body on its own tap CTk, in its
* own isolated p-well over its own deep n-well. Every device sees Vgb = VDD18 - VB at DC and about
* an eighth of T's swing (a chain of N equal anti-series devices is the pair at 2/N of the tone,
* the architecture's Revision 2), so its own third order falls by about 40 log10(4) = 24 dB from
* a pair's at the same bias.
* Bias: the fine DAC's window sits on the depletion flank of the C-V, from just above the chain's
* C minimum (VB about VDD18 - 0.05 V at tt, - 0.2 V at ss_cold, + 0.1 V at ff_hot) to about 0.5 V
* above it; C rises with VB there (0.588 to 0.653 pF at T from VB = VDD18 to VDD18 + 0.5 V at
* tt, a ratio of 1.11: stack_cv, extracted).
* Taps: each CTk to VB through its own R_ct (res_xhigh_po, about 200 kohm: the tap's 10 MHz
* reactance with about 3 pF on it is 5 kohm, so R_ct is 40 times it; the high impedance at the
* envelope frequency keeps the even-order cancellation) and its own bypass transmission gate
* (on while calibration runs, BYP = 1, BYP_B = 0, so a code settles within tens of ns).
* Inner gate nodes G2, G3, G4: each to VDD18 through its own res_xhigh_po (the same 200 kohm) and
* its own bypass transmission gate to VDD18 during calibration (their R-C is otherwise near a
* microsecond). Both gate lines are slowed by a resistor each, and each deep n-well is held at
* VDD33 while the bypass is on (below).
* Junctions: the wells' junctions (each p-well to its deep n-well, each deep n-well to the
* substrate) are no drawn devices; the extraction carries them as Magic's area capacitors, once.
* circuits/rt_wells.spice holds the kit's junctions for the junction view alone
* (tools/junction_view.py).
* Each deep n-well is bootstrapped: tied to VDD33 through its own res_xhigh_po (about 50 kohm),
* so at RF and at the envelope it floats and the p-well junction sits in series with the smaller
* deep n-well to substrate junction. Measured (copies of the im3 bench, own products at tt,
* Vgb -0.1 V): 36 dB of improvement with the wells bootstrapped, 27 dB with each well tied to
* VDD33 (4 units a device).
* Ports: T VDD18 VB BYP BYP_B VDD33 VSS, and the taps CT1..CT4 and the deep n-wells DN1..DN4
* (for the benches' probes and the junction view).
.subckt rt_stack T VDD18 VB BYP BYP_B VDD33 VSS CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4
* ---- devices: each 2 units of W 520 um (25 fingers of 20.8 um), L 1 um: 1040 um^2 a device.
* L 1: the overlap is a third of C at L 0.5, so the C-V's depletion flank is deeper. The C-V
* minimum at 2.14 GHz is about 1.72 fF/um^2 at tt (one device's C-V), so a device is about
* 1.8 pF there. W 520 rather than the first W 400 (0.45 pF at T): the fine window's span in
* frequency grows with the chain's share of the tank, and at W 400 it was 1.14 coarse steps at
* ss_cold on the schematic (1.26 at W 480, 1.36 at W 520; span bench), while the span's high end
* at ss_cold leaves room. A larger chain (W 625, fingers of 25 um) gave 1.605 coarse steps at
* ss_cold, but its taps settle more slowly behind the bypass gates at ss_cold (settle bench
* ct_guard_mv 24.6 -> 39.9 mV; the failure notes). Junction areas as Magic extracts the drawn
* unit (layout/rt_stack.py: each finger has a 0.30 x 20.8 um n+ band beside a butted p+ strip
* and half a 0.29 um plain strip; perimeters count the gate and butted edges): about
* 115.7 um^2 and 791 um a side a unit; they sit at zero bias (S/D and body all on the tap), so
* they change nothing electrically.
* pair 1 (tap CT1): D1 gate at T, D2 gate at G2
XD1A CT1 T CT1 CT1 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD1B CT1 T CT1 CT1 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD2A CT1 G2 CT1 CT1 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD2B CT1 G2 CT1 CT1 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
* pair 2 (tap CT2): D3 gate at G2, D4 gate at G3
XD3A CT2 G2 CT2 CT2 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD3B CT2 G2 CT2 CT2 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD4A CT2 G3 CT2 CT2 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD4B CT2 G3 CT2 CT2 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
* pair 3 (tap CT3): D5 gate at G3, D6 gate at G4
XD5A CT3 G3 CT3 CT3 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD5B CT3 G3 CT3 CT3 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD6A CT3 G4 CT3 CT3 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD6B CT3 G4 CT3 CT3 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
* pair 4 (tap CT4): D7 gate at G4, D8 gate at VDD18 (the tank's AC ground)
XD7A CT4 G4 CT4 CT4 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD7B CT4 G4 CT4 CT4 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD8A CT4 VDD18 CT4 CT4 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
XD8B CT4 VDD18 CT4 CT4 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=25 ad=115.7 as=115.7 pd=791 ps=791
* ---- isolation: each tap's p-well over its own deep n-well DNk; each deep n-well to VDD33
* through res_xhigh_po w 0.35 l 9 (about 50 kohm: with about 1.3 pF on DNk the time constant is
* 65 ns, so the wells settle within the 200 ns between the supplies' ramp and the release of
* reset; at 10 MHz the well still sees 4 times its own reactance, and the chain's IM3 improvement
* read the same, 39.0 dB at tt and vbo 0.25 V, with 50 kohm as with 0.86 Mohm)
XRD1 VDD33 DN1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9
XRD2 VDD33 DN2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9
XRD3 VDD33 DN3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9
XRD4 VDD33 DN4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9
* ---- tap resistors: res_xhigh_po, w 0.35 um, l 30 um (about 2 kohm/sq: about 200 kohm)
XRC1 VB CT1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
XRC2 VB CT2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
XRC3 VB CT3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
XRC4 VB CT4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
* ---- inner gate resistors to VDD18: the same 200 kohm
XRG2 VDD18 G2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
XRG3 VDD18 G3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
XRG4 VDD18 G4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
* ---- bypass gate lines: BYP and BYP_B reach every bypass gate (and the deep n-well holds) through
* a res_xhigh_po of about 200 kohm each (w 0.35 l 30), BYPI and BYP_BI inside the block; with the
* gates' own capacitance each line ramps over some tens of ns, so the gates open slowly and their
* channels' charge leaves through VB (the buffer's low impedance) rather than into the taps, and
* both lines ramp together, whatever skew rt_lshift leaves between Y and YB.
XRBY BYP BYPI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
XRBYB BYP_B BYP_BI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=30
* ---- tap bypasses: 5 V transmission gates, 3.3 V gates, nfet W 5 and pfet W 6 at L 0.5, bodies
* at VSS and VDD33. Sized in copies of the settle and cv_chain benches (schematic; ct_guard_mv
* 100 ns after each opening, and the chain's C at T with the bypass on against off at
* mid-window, c_on_vs_off_mid_pct), at tt / ss_cold / ff_hot, with the gate lines and deep n-well
* holds here:
*   W 20 / 20, inner nfet W 20 (the first drawn core): 14.2 mV at tt, +11.1% at tt
*   W 10 / 12, inner W 10 / 12: 1.21 / 2.13 / 1.88 mV, +0.3 / +0.0 / +0.9% with 500 ohm in series
*   W 5 / 6, inner W 4 / 5 (built): 0.82 / 1.50 / 1.06 mV, +1.5 / +0.7 / +2.6%
*   W 4 / 5 and W 3 / 4: 0.96 / 1.79 / 0.96 and 1.21 / 2.07 / 1.09 mV
* The smaller the gates, the less charge they leave on a tap, and the slower a code settles
* (16-code step: 1.3 / 3.6 / 0.7 LSB left 45 ns after the edge, settle bench; a fine LSB is
* about 0.01% of the carrier). Dummies beside the gates made the guard worse at every corner
* (5.5 mV with half-size dummies): the slow opening already sends most of the charge to VB.
XBN1 VB BYPI CT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP1 VB BYP_BI CT1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN2 VB BYPI CT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP2 VB BYP_BI CT2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN3 VB BYPI CT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP3 VB BYP_BI CT3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN4 VB BYPI CT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP4 VB BYP_BI CT4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- inner gate bypasses to VDD18: transmission gates, nfet W 4 (gate BYPI) and pfet W 5 (gate
* BYP_BI), L 0.5: an nfet alone (the first drawn core's W 20) left its channel's charge on G2..G4
* when it opened, and the taps followed the gates down (G 25 to 30 mV low, taps 13 to 25 mV, a
* copy of the settle bench at tt); the pfet's charge of the other sign balances it
XBG2 VDD18 BYPI G2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBGP2 VDD18 BYP_BI G2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBG3 VDD18 BYPI G3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBGP3 VDD18 BYP_BI G3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBG4 VDD18 BYPI G4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBGP4 VDD18 BYP_BI G4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- deep n-well holds: a pfet W 2 L 0.5 from VDD33 to each DNk, gate BYP_BI (on while the
* bypass is on), a few kohm: at 2.14 GHz far above the reactance of the deep n-well's junction
* to the substrate (about 0.2 kohm), so the well still floats at RF, but it holds DNk at VDD33
* through the code steps. Without it each DNk followed the taps' steps through the p-well
* junction (+0.25 V on a 0 to 63 step) and was still relaxing through its 50 kohm 200 ns later
* (66 mV); once the taps floated, that relaxation pulled them (9 to 14 mV 100 ns after the
* opening, a copy of the settle bench at tt)
XSDN1 DN1 BYP_BI VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDN2 DN2 BYP_BI VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDN3 DN3 BYP_BI VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDN4 DN4 BYP_BI VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- wire loads: none here. The block is drawn (layout/rt_stack.py); its wiring comes from the
* layout's extraction (signoff/rt_stack.toml, and the layout key of the macro's configuration),
* and an ideal capacitor here would fail its LVS.
.ends rt_stack
