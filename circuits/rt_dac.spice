* rt_dac: 6-bit fine tuning DAC whose window follows the chain's C minimum
* VTAP = S + V0 + code * W / 63, with S = VDD18 - Vgs_R, Vgs_R the Vgs of a replica of the chain's
* device (nfet_g5v0d10v5, L 1) at a low current density with its gate at VDD18, and V0 and W made
* by a bandgap-referenced current in a resistor string, so that neither follows a supply, the
* threshold or the temperature. rt_vbuf copies VTAP to VB (unity gain), so
* VB - VDD18 = V0 - Vgs_R + code * W / 63.
* Why this form: the chain's C minimum (VB - VDD18) sits at -0.05 / -0.21 / +0.09 V at tt /
* ss_cold / ff_hot (cv_chain bench), and Vgs_R + minimum at 30 nA/um is 0.654 / 0.646 / 0.674 V
* (nfet_g5v0d10v5_L1 tables), so a constant V0 near 0.735 V puts code 0 about 0.075 V above the
* minimum at every corner, and W 0.425 V puts code 63 about 0.5 V above it. V0 and W taken as
* ratios of VDD33 would move +-10% with VDD33 (+-0.07 V on V0), which the window's 0.15 V at
* code 0 cannot take at the opposite-supply crossings (ff with VDD33 2.97 V put code 0 below the
* minimum in a hand estimate); hence the bandgap-referenced current.
* F5..F0 / FB5..FB0: 3.3 V complementary code bits (rt_lshift Y / YB), F5 the MSB; higher code,
* higher VTAP. VTAP drives only rt_vbuf's input gate.
* NB_BUF: rt_bias's nfet_g5v0d10v5 W 2 L 2 reference gate (10 uA in W 2); biases the bandgap's
* amplifier only. VDD18 is the replica's gate (the chain's outer gates sit at VDD18).
* Current from VDD33 about 0.16 mA at tt: string 0.10 mA, replica 0.024 mA, bandgap and mirrors
* 0.025 mA, amplifier 0.01 mA (dac bench).
*
* Blocks:
* 1. Bandgap current (current-mode, two branches): branch A is Q1 (one pnp) in parallel with
*    R1A, branch B is R2 + Q2 (eight pnps) in parallel with R1B; the amplifier holds VA = VB_
*    through a mirror master (XDRV into XPD), so each branch carries
*    I = Vbe1 / R1 + Ut ln(8) / R2, about 4.9 uA at tt. R1 / R2 sets the temperature
*    coefficient (l of R2 chosen in simulation for the flattest I * R over -40..85 C:
*    +-0.15% at tt). Every current below is a copy of I (cascoded pfet mirror, gates PG / PC),
*    and every voltage of the string is I times a res_high_po, so V0 and W are ratios of
*    resistors times Vbe + (R1 / R2) Ut ln 8: no supply, and the resistor corner cancels.
* 2. Replica follower with a current loop: XMR (the replica, gate VDD18, source S, body S in its
*    own isolated p-well like the chain's taps) carries exactly I_R = 5 I (from a cascoded pfet
*    into X); the sink XNS draws 25 I from S; the string's top pfet XMT (gate X) supplies the
*    difference, 20 I = 0.1 mA, through the string. If the string current is short, XMR carries
*    more, X falls and XMT opens: the loop holds XMR at I_R, so S = VDD18 - Vgs_R(I_R) whatever
*    the string draws. X is the dominant pole (XCX), S the second (gm of XMR over XCS).
* 3. String: R0 (S to T0, sets V0) and 63 equal units (T0..T63, 6.75 mV each at tt); T63 is the
*    top, fed by XMT.
* 4. Tree: a binary 64:1 tree of transmission gates (5 V devices, 3.3 V gates), F0 at the taps,
*    F5 at VTAP. The taps sit at 1.5 to 2.6 V over the corners, where both halves of a gate
*    conduct (the pfet more); no DC current flows in the tree, so its resistance sets only the
*    settling of VTAP.
.subckt rt_dac F5 F4 F3 F2 F1 F0 FB5 FB4 FB3 FB2 FB1 FB0 VTAP VDD18 VDD33 VSS NB_BUF NB_VB
* ---- 1. bandgap current
* pnps: sky130_fd_pr__pnp_05v5_W3p40L3p40 (c b e), collector and base at VSS; Q2 is eight
* copies of Q1 (common centroid around Q1 in the layout): Ut ln 8 = 54 mV at 27 C
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* R2 about 25.9 kohm (54 mV / 2.1 uA); R1 about 254 kohm (Vbe 0.70 V / 2.8 uA); all w 1 so the
* string's R0 (also w 1) has the same head share and the same width error
XR2 VB_ E2 VSS sky130_fd_pr__res_high_po w=1 l=79
XR1A VA VSS VSS sky130_fd_pr__res_high_po w=1 l=780
XR1B VB_ VSS VSS sky130_fd_pr__res_high_po w=1 l=780
* mirror unit: pfet W 20 L 2 at 0.25 uA/um (gm/ID 10.7, pfet_g5v0d10v5_L2_tt), under a W 20 L 1
* cascode (gate PC) so every copy works at the same VSD (about 0.25 V) whatever its drain does
* (gds/ID of the L 2 unit is 0.05 /V: a volt of VSD difference would be 5%)
XPA PA PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA VA PC PA VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB PB PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCB VB_ PC PB VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror master: XDRV (gate OUT, the amplifier's output) draws the current of the diode XPD, four
* units wide (XPD0..3, XDRV0..3), carrying 4 I: the diode's gm over PG's capacitance (some 20 unit
* gates and XCPG) is the loop's second pole, near the UGF with one unit (phase margin 23 deg at
* tt with XCC 0.8 pF, and a supply ramp then ended in a relaxation cycle of about 1.4 us);
* with four, 66 / 66 / 66 deg at tt / ss_cold / ff_hot, UGF 3.1 to 3.8 MHz (loop broken at
* XDRV's gate in a copy of this block). OUT sits near 1.1 V, well inside the amplifier's range
XPD0 PG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD1 PG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD2 PG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD3 PG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRV0 PG OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRV1 PG OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRV2 PG OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRV3 PG OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* branch N: one unit into the nfet reference NN: XMN (W 4 L 2 at 1.25 uA/um, Vgs about 1.05 V)
* under its cascode XMNK (gate NK), the diode taken from the cascode's drain, so XMN works at the
* same VDS (about 0.3 V) as the sink's units below, whatever S is (uncascoded, the sink's
* VDS of 0.78 to 1.39 V against the diode's 1.05 V moved it by -0.8 / +0.8% at ss_cold /
* ff_hot)
XPN PN PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN NN PC PN VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNK NN NK NM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN NM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet cascode bias NK: one unit into a W 1 L 2 diode at 5 uA/um (Vgs about 1.25 V against the
* W 4 L 1 cascode's 0.95 V at 1.25 uA/um): about 0.3 V of VDS for the units
XPK PK PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCK NK PC PK VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMKD NK NK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias: one nfet copy of NN draws I from the pfet diode XPCD (W 4 L 2 at 1.25 uA/um,
* VSG about 1.36 V against the unit's 1.16 V), which leaves the units about 0.25 V of VSD
XMNC PC NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCD PC PC VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier: pfet-input 5-transistor stage, 10 uA tail from NB_BUF. Inputs at VA = VB_ (0.6 to
* 0.82 V over the corners) leave the tail 1.2 V or more. OUT rises with VA - VB_; too much
* current makes VB_ > VA (R2's drop), OUT falls, XDRV draws less: negative feedback.
* Input pair W 40 L 2 (offset: 1 mV moves I by about 1%, mismatch not simulated here).
XOB OB NBF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD OB OB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOT OT OB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XO1 O1 VA OT VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XO2 OUT VB_ OT VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XO3 O1 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO4 OUT O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* compensation: 30 x 30 um MIM (about 1.8 pF) at OUT, the loop's dominant pole; OUT slews at
* about 5 V/us on the 10 uA tail when the block starts
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* NB_BUF reaches XOB through a low-pass (res_high_po about 100 kohm, 0.8 pF): the same net biases
* rt_vbuf's tail, whose drain swings with every code step
XRNB NB_BUF NBF VSS sky130_fd_pr__res_high_po w=1 l=306
XCNB NBF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* bias-line decoupling: PG and PC to VDD33, NN and NK to VSS (each about 0.8 pF). The gates of A1's
* and A2's tails and of the quiet loop's current sources share these lines; undecoupled, a code
* step's swing at A1's and A2's tails reached the quiet loop through the lines (SQ moved 1.2 mV and
* TQ 5.7 mV over 50 ns after a 0 to 63 step, ss_cold)
XCPG PG VDD33 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCPC PC VDD33 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCNN NN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCNK NK VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- NB_VB: rt_vbuf's tail bias, a copy of I into its own nfet diode (W 1 L 2 at about
* 4.8 uA/um, the density of rt_vbuf's tail), so the buffer's current follows I (constant over
* supply and temperature, 1 / R over the resistor corner) rather than a constant-gm reference
* (which falls to 0.63 of nominal at ss_cold); decoupled to VSS, a line of its own because the
* buffer's tail drain swings with every step
XPV PV PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCV NB_VB PC PV VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMV NB_VB NB_VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNV NB_VB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- start-up: the bandgap loop also holds with no current at all (VA = VB_ = 0, PG at VDD33),
* and so does the cascode bias (PC at VDD33 shuts every cascode, NN then has no current and
* XMNC cannot pull PC down). A supply ramp from zero left the block with all mirrors off (VTAP
* 1.64 V at code 2); with the bandgap alone started, PC stayed at VDD33.
* Sense: XSUP under the cascode XSUC, a full cascoded unit, feeds SNS against XSUN, a W 1 L 8
* nfet on NBF (about 1.2 uA, an eighth of the W 2 L 2 reference's current): SNS rises to VDD33
* only when both the mirror and the cascode bias run. XCSU (about 0.2 pF to VSS) keeps SNS low
* while the supply ramps. While SNS is low, XSUI lifts VA above VB_ and XSUO lifts OUT, so XDRV
* turns the mirror on, and XSUJ lifts NN, so XMNC pulls PC down. Injector lengths from a ramp
* deck (VTAP within 5 mV of its final value, ramp of 100 ns from zero): L 12 / 8 / 8 gave 1.39 /
* 1.05 / 0.94 us at ss_cold / tt / ff_hot; all at L 12 with no OUT injector 1.5 / 1.2 / 1.1 us;
* XSUJ at L 4 drove NN to 2.3 V and PC to 0.4 V. What is left is the loops' slewing: the quiet
* loop's X rises on I_R alone into XCX. Running, the unit's 4.8 uA outweighs XSUN and holds SNS
* within millivolts of VDD33: the injectors are off.
XSUP SUM PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSUC SNS PC SUM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSUN SNS NBF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSU SNS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSUI VA SNS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUO OUT SNS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUJ NN SNS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- 2. replica follower and quiet current loop
* I_R: two units (nf 2) into X, cascoded like the branches
XPR PR PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XCR X PC PR VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* replica: W 960 L 1 (40 fingers of 24 um) at I_R about 9.7 uA, 10 nA/um, where Vgs_R plus the
* chain's C minimum varies least over the corners (tables: 0.588 / 0.579 / 0.589 V; at
* 30 nA/um it would be 0.65 / 0.62 / 0.67 V with the simulated minima); body at SQ
XMR X VDD18 SQ SQ sky130_fd_pr__nfet_g5v0d10v5 w=960 l=1 nf=40 ad=145 as=145 pd=1000 ps=1000
* sink at SQ: 7 copies of XMN (W 4 L 2) under one shared cascode (W 28 L 1 in 7 fingers, gate
* NK): I_R + I_Q. Separate instances, not one wide device in fingers: the kit's model picks its
* size bin by the total width, and a W 100 nf 25 device carried 25.3 / 26.8 / 24.7 times a W 4
* device at tt / ss_cold / ff_hot (a copy of this deck)
XQSK SQ NK QSM VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XQS0 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQS1 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQS2 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQS3 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQS4 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQS5 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQS6 QSM NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quiet string: XMT (W 20 L 2, one unit of width at I_Q = 5 I, about 24 uA) into RQ (four times
* the DAC string's resistance, so TQ - SQ equals T63 - SB and XMT2 copies XMT at the same VSD)
XMT TQ X VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRQ TQ SQ VSS sky130_fd_pr__res_high_po w=1 l=136.7
* CQ across RQ (about 2 pF) holds TQ - SQ while A2's input pair, whose gate is TQ, kicks it at
* each step (TQ moved 5 mV without it); RQ CQ is about 90 ns, and what is left of a kick is
* a fraction of a mV
XCQ TQ SQ sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* X: the quiet loop's dominant pole (UGF about gm(XMT) / (2 pi CX), near 10 MHz), SQ the second
* (gm(XMR) about 0.23 mS over about 1 pF with XMR's own junctions)
XCX X VDD33 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCSQ SQ VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* The quiet loop carries no switch: nothing but its own devices moves SQ or X when the code
* changes. (A first cut fed the DAC string from this loop directly: the charge the tree draws at
* each code edge went to S, and S wandered by 10 mV for over 100 ns.)
* ---- 2b. the DAC string's current and its stiff bottom
* ---- the top T63, held at TQ by A2 driving the string's pfet XMT2 (same form as A1 below, with
* an nfet input: TQ sits at 1.9 to 2.6 V). The string's current is then (TQ - SQ) / R_string =
* I_Q RQ / R_string, about 97 uA; both ends of the string are held, so a tree edge's charge
* comes from CT63 and CSB and the two loops, not from a current-fed node (with XMT2 a plain copy
* of XMT on X, T63 dipped 35 mV on a 0 to 63 step and took about 50 ns to recover, ss_cold).
XNT2 T2N NN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
* input pair W 40 L 1 at 0.5 uA/um: gm/ID 15.8 (nfet_g5v0d10v5_L1_tt), gm about 0.3 mS; T63 on
* the diode side, so GT rises with T63 - TQ and XMT2 gives less
XA21 A2D T63 T2N VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XA22 GT TQ T2N VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* pfet mirror load W 40 L 1 at 0.5 uA/um (VSG about 1.0 to 1.3 V), so the input pair keeps its
* drain within a threshold of its gate at TQ 2.6 V with VDD33 2.97 V
XA23 A2D A2D VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XA24 GT A2D VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* XMT2: W 80 L 1 (4 fingers) at 1.2 uA/um, gm/ID about 9, gm about 0.9 mS, a small gate (about
* 0.15 pF) so the loop's second pole stays high; VSD down to 0.4 V at the top of the window with
* VDD33 2.97 V (VSD(sat) about 0.2 V). Miller capacitor XCC2 (about 3 pF) with a nulling resistor
* XRZ2 (about 0.7 kohm, near 1 / gm) against the right-half-plane zero; CT63 about 0.8 pF. Loop
* gain measured with the loop broken at A2's input (a copy of this block): UGF 15 MHz, phase
* margin 57 / 58 deg at ss_cold / ff_hot (W 200 L 2 and 3.2 pF at T63 gave 28 deg)
XMT2 T63 GT VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XCC2 T63 GZ sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XRZ2 GZ GT VSS sky130_fd_pr__res_high_po w=2 l=3
XCT63 T63 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* SB, the string's bottom, held at SQ by A1 driving the sink XMB: a two-stage loop, A1 (pfet input,
* 8-unit tail, about 39 uA) then XMB, Miller-compensated by XCC1 from SB to G. Polarity: SB at the
* gate on A1's diode side, so G rises with SB - SQ and XMB pulls SB back down.
* A1's inputs at 0.8 to 1.5 V leave its tail 0.45 V or more with VDD33 2.97 V.
XPT1 T1P PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=8 ad=23.2 as=23.2 pd=162.3 ps=162.3
* input pair W 40 L 1 at 0.5 uA/um: gm/ID 12.8 (pfet_g5v0d10v5_L1_tt), gm about 0.25 mS
XA11 A1D SB T1P VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XA12 G SQ T1P VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* nfet mirror load W 8 L 2 at 2.4 uA/um
XA13 A1D A1D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA14 G A1D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XMB: W 80 L 1 (4 fingers) at 1.2 uA/um, gm/ID about 12, gm about 1.2 mS: the second pole
* gm / (2 pi CSB) near 38 MHz; UGF gm(A1) / (2 pi CC1) near 14 MHz
XMB SB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XCC1 SB G sky130_fd_pr__cap_mim_m3_1 w=39 l=39
* CSB: 50 x 50 um MIM, about 5 pF: a tree edge's charge (tens of fC) moves SB by a few mV at most
XCSB SB VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* ---- 3. string: R0 (w 1, like R1) sets V0; the 63 units w 16 l 2 (about 67 ohm each) set W
XR0 SB T0 VSS sky130_fd_pr__res_high_po w=1 l=19.82
XRU0 T0 T1 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU1 T1 T2 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU2 T2 T3 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU3 T3 T4 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU4 T4 T5 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU5 T5 T6 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU6 T6 T7 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU7 T7 T8 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU8 T8 T9 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU9 T9 T10 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU10 T10 T11 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU11 T11 T12 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU12 T12 T13 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU13 T13 T14 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU14 T14 T15 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU15 T15 T16 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU16 T16 T17 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU17 T17 T18 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU18 T18 T19 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU19 T19 T20 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU20 T20 T21 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU21 T21 T22 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU22 T22 T23 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU23 T23 T24 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU24 T24 T25 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU25 T25 T26 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU26 T26 T27 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU27 T27 T28 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU28 T28 T29 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU29 T29 T30 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU30 T30 T31 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU31 T31 T32 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU32 T32 T33 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU33 T33 T34 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU34 T34 T35 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU35 T35 T36 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU36 T36 T37 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU37 T37 T38 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU38 T38 T39 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU39 T39 T40 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU40 T40 T41 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU41 T41 T42 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU42 T42 T43 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU43 T43 T44 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU44 T44 T45 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU45 T45 T46 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU46 T46 T47 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU47 T47 T48 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU48 T48 T49 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU49 T49 T50 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU50 T50 T51 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU51 T51 T52 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU52 T52 T53 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU53 T53 T54 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU54 T54 T55 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU55 T55 T56 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU56 T56 T57 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU57 T57 T58 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU58 T58 T59 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU59 T59 T60 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU60 T60 T61 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU61 T61 T62 VSS sky130_fd_pr__res_high_po w=16 l=2.13
XRU62 T62 T63 VSS sky130_fd_pr__res_high_po w=16 l=2.13
* ---- 4. tree
XS1_0N T0 FB0 L1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_0P T0 F0 L1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_1N T1 F0 L1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_1P T1 FB0 L1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_2N T2 FB0 L1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_2P T2 F0 L1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_3N T3 F0 L1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_3P T3 FB0 L1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_4N T4 FB0 L1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_4P T4 F0 L1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_5N T5 F0 L1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_5P T5 FB0 L1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_6N T6 FB0 L1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_6P T6 F0 L1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_7N T7 F0 L1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_7P T7 FB0 L1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_8N T8 FB0 L1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_8P T8 F0 L1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_9N T9 F0 L1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_9P T9 FB0 L1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_10N T10 FB0 L1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_10P T10 F0 L1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_11N T11 F0 L1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_11P T11 FB0 L1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_12N T12 FB0 L1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_12P T12 F0 L1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_13N T13 F0 L1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_13P T13 FB0 L1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_14N T14 FB0 L1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_14P T14 F0 L1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_15N T15 F0 L1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_15P T15 FB0 L1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_16N T16 FB0 L1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_16P T16 F0 L1_8 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_17N T17 F0 L1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_17P T17 FB0 L1_8 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_18N T18 FB0 L1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_18P T18 F0 L1_9 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_19N T19 F0 L1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_19P T19 FB0 L1_9 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_20N T20 FB0 L1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_20P T20 F0 L1_10 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_21N T21 F0 L1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_21P T21 FB0 L1_10 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_22N T22 FB0 L1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_22P T22 F0 L1_11 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_23N T23 F0 L1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_23P T23 FB0 L1_11 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_24N T24 FB0 L1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_24P T24 F0 L1_12 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_25N T25 F0 L1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_25P T25 FB0 L1_12 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_26N T26 FB0 L1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_26P T26 F0 L1_13 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_27N T27 F0 L1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_27P T27 FB0 L1_13 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_28N T28 FB0 L1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_28P T28 F0 L1_14 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_29N T29 F0 L1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_29P T29 FB0 L1_14 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_30N T30 FB0 L1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_30P T30 F0 L1_15 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_31N T31 F0 L1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_31P T31 FB0 L1_15 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_32N T32 FB0 L1_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_32P T32 F0 L1_16 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_33N T33 F0 L1_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_33P T33 FB0 L1_16 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_34N T34 FB0 L1_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_34P T34 F0 L1_17 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_35N T35 F0 L1_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_35P T35 FB0 L1_17 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_36N T36 FB0 L1_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_36P T36 F0 L1_18 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_37N T37 F0 L1_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_37P T37 FB0 L1_18 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_38N T38 FB0 L1_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_38P T38 F0 L1_19 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_39N T39 F0 L1_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_39P T39 FB0 L1_19 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_40N T40 FB0 L1_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_40P T40 F0 L1_20 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_41N T41 F0 L1_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_41P T41 FB0 L1_20 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_42N T42 FB0 L1_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_42P T42 F0 L1_21 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_43N T43 F0 L1_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_43P T43 FB0 L1_21 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_44N T44 FB0 L1_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_44P T44 F0 L1_22 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_45N T45 F0 L1_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_45P T45 FB0 L1_22 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_46N T46 FB0 L1_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_46P T46 F0 L1_23 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_47N T47 F0 L1_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_47P T47 FB0 L1_23 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_48N T48 FB0 L1_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_48P T48 F0 L1_24 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_49N T49 F0 L1_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_49P T49 FB0 L1_24 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_50N T50 FB0 L1_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_50P T50 F0 L1_25 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_51N T51 F0 L1_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_51P T51 FB0 L1_25 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_52N T52 FB0 L1_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_52P T52 F0 L1_26 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_53N T53 F0 L1_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_53P T53 FB0 L1_26 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_54N T54 FB0 L1_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_54P T54 F0 L1_27 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_55N T55 F0 L1_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_55P T55 FB0 L1_27 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_56N T56 FB0 L1_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_56P T56 F0 L1_28 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_57N T57 F0 L1_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_57P T57 FB0 L1_28 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_58N T58 FB0 L1_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_58P T58 F0 L1_29 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_59N T59 F0 L1_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_59P T59 FB0 L1_29 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_60N T60 FB0 L1_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_60P T60 F0 L1_30 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_61N T61 F0 L1_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_61P T61 FB0 L1_30 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_62N T62 FB0 L1_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_62P T62 F0 L1_31 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1_63N T63 F0 L1_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_63P T63 FB0 L1_31 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_0N L1_0 FB1 L2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_0P L1_0 F1 L2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_1N L1_1 F1 L2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_1P L1_1 FB1 L2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_2N L1_2 FB1 L2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_2P L1_2 F1 L2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_3N L1_3 F1 L2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_3P L1_3 FB1 L2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_4N L1_4 FB1 L2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_4P L1_4 F1 L2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_5N L1_5 F1 L2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_5P L1_5 FB1 L2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_6N L1_6 FB1 L2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_6P L1_6 F1 L2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_7N L1_7 F1 L2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_7P L1_7 FB1 L2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_8N L1_8 FB1 L2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_8P L1_8 F1 L2_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_9N L1_9 F1 L2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_9P L1_9 FB1 L2_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_10N L1_10 FB1 L2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_10P L1_10 F1 L2_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_11N L1_11 F1 L2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_11P L1_11 FB1 L2_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_12N L1_12 FB1 L2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_12P L1_12 F1 L2_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_13N L1_13 F1 L2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_13P L1_13 FB1 L2_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_14N L1_14 FB1 L2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_14P L1_14 F1 L2_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_15N L1_15 F1 L2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_15P L1_15 FB1 L2_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_16N L1_16 FB1 L2_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_16P L1_16 F1 L2_8 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_17N L1_17 F1 L2_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_17P L1_17 FB1 L2_8 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_18N L1_18 FB1 L2_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_18P L1_18 F1 L2_9 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_19N L1_19 F1 L2_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_19P L1_19 FB1 L2_9 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_20N L1_20 FB1 L2_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_20P L1_20 F1 L2_10 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_21N L1_21 F1 L2_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_21P L1_21 FB1 L2_10 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_22N L1_22 FB1 L2_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_22P L1_22 F1 L2_11 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_23N L1_23 F1 L2_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_23P L1_23 FB1 L2_11 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_24N L1_24 FB1 L2_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_24P L1_24 F1 L2_12 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_25N L1_25 F1 L2_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_25P L1_25 FB1 L2_12 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_26N L1_26 FB1 L2_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_26P L1_26 F1 L2_13 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_27N L1_27 F1 L2_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_27P L1_27 FB1 L2_13 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_28N L1_28 FB1 L2_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_28P L1_28 F1 L2_14 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_29N L1_29 F1 L2_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_29P L1_29 FB1 L2_14 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_30N L1_30 FB1 L2_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_30P L1_30 F1 L2_15 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2_31N L1_31 F1 L2_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_31P L1_31 FB1 L2_15 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_0N L2_0 FB2 L3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_0P L2_0 F2 L3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_1N L2_1 F2 L3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_1P L2_1 FB2 L3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_2N L2_2 FB2 L3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_2P L2_2 F2 L3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_3N L2_3 F2 L3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_3P L2_3 FB2 L3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_4N L2_4 FB2 L3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_4P L2_4 F2 L3_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_5N L2_5 F2 L3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_5P L2_5 FB2 L3_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_6N L2_6 FB2 L3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_6P L2_6 F2 L3_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_7N L2_7 F2 L3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_7P L2_7 FB2 L3_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_8N L2_8 FB2 L3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_8P L2_8 F2 L3_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_9N L2_9 F2 L3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_9P L2_9 FB2 L3_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_10N L2_10 FB2 L3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_10P L2_10 F2 L3_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_11N L2_11 F2 L3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_11P L2_11 FB2 L3_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_12N L2_12 FB2 L3_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_12P L2_12 F2 L3_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_13N L2_13 F2 L3_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_13P L2_13 FB2 L3_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_14N L2_14 FB2 L3_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_14P L2_14 F2 L3_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3_15N L2_15 F2 L3_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_15P L2_15 FB2 L3_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_0N L3_0 FB3 L4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_0P L3_0 F3 L4_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_1N L3_1 F3 L4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_1P L3_1 FB3 L4_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_2N L3_2 FB3 L4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_2P L3_2 F3 L4_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_3N L3_3 F3 L4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_3P L3_3 FB3 L4_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_4N L3_4 FB3 L4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_4P L3_4 F3 L4_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_5N L3_5 F3 L4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_5P L3_5 FB3 L4_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_6N L3_6 FB3 L4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_6P L3_6 F3 L4_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4_7N L3_7 F3 L4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_7P L3_7 FB3 L4_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5_0N L4_0 FB4 L5_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_0P L4_0 F4 L5_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5_1N L4_1 F4 L5_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_1P L4_1 FB4 L5_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5_2N L4_2 FB4 L5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_2P L4_2 F4 L5_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5_3N L4_3 F4 L5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_3P L4_3 FB4 L5_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6_0N L5_0 FB5 VTAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6_0P L5_0 F5 VTAP VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6_1N L5_1 F5 VTAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6_1P L5_1 FB5 VTAP VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- estimated wire loads
Cw_vtap VTAP VSS 10f
* estimated wire load: 10 fF, VTAP's strap to rt_vbuf
Cw_sb SB VSS 20f
* estimated wire load: 20 fF, SB along the string's bottom
Cw_x X VSS 10f
* estimated wire load: 10 fF, X between the replica and the top pfet
.ends rt_dac
