* rt_bank: the coarse tuning bank of reactancetrim, 6 binary bits of one repeated MIM unit
* T: the tank node (DC at VDD18 through the coil; up to +-1 V of tone in the im3 bench, about
* 0.2 V peak during calibration). S5..S0: the bits at 3.3 V logic levels from rt_lshift's Y
* (S high = unit on = capacitance added: higher code = more capacitance = lower frequency).
* VDD18 is a port of the interface only: no device of the bank connects to it (see the pull-up
* below). VDD33 feeds the pull-ups and biases their n-wells; VSS ground. The bank draws no static
* current.
* Bit i is 2^i copies of rt_bank_unit (1 + 2 + ... + 32 = 63 units), repeated instances, no m=,
* so the ratios match and the layout tiles one cell.
*
* The unit: a MIM (cap_mim_m3_1) from T to the drain node D, and a 5 V nfet switch from D to VSS.
* Two numbers set it, both at the top of rt_bank_unit: the MIM's side smim and the switch's width
* wsw. Measured on this schematic (benches/bank.sp and bank_ron.sp, schematic, .ac at 2.14 GHz):
*   on:  the switch's triode Ron is 2.1 / 1.9 / 2.3 kohm*um at tt / ss_cold / ff_hot (VGS = VDD33,
*        nf 2, L 0.5); Q = 1/(w Cmim Ron), worst at ss_cold where the MIM is 16% above nominal
*        (2.23 fF/um^2 and a wider edge in the kit's high corner)
*   off: what T still sees is Cmim in series with D's capacitance Cd: s_off = Cd/(Cmim + Cd),
*        and Cd is 0.39 fF per um of switch (overlap 0.31, junction 0.08 at VD 1.8 V) with its
*        gate held at AC ground. So s_off/(1 - s_off) = w x Ron x Cd x Q_on, and Ron x Cd does
*        not depend on the switch's width (0.74 / 0.82 / 0.88 ps, plus the pull-up's load):
*        Q >= 40 at ss_cold (largest MIM) then gave s_off 0.37 to 0.39 at ff_hot (smallest).
*        The gate resistor RG (below) lets the off switch's gate follow D at 2.14 GHz, so the
*        overlap sits in series with the gate's other capacitances: s_off falls by about 0.04
*        (one unit, wsw 56, tt: 0.35 -> 0.31) while Q_on stays.
*
* The pull-up (design review, round 2, DR15): off, D must be held high with no static current
* and settle in nanoseconds, and no junction may forward-bias while D swings about 0.7 of T's
* swing. Three pull-ups were simulated on one unit (single-unit copies of the bank benches,
* not kept; tt / ss_cold / ff_hot):
*   (a) a pfet from D to VDD18, n-well at VDD33 (the plan's first choice): at ss_cold its
*       VSG = VDD18 = 1.62 V against |Vt| near 1.4 V with the well 1.35 V above the source, so
*       W 0.5 L 0.5 needs 37 ns to bring T's capacitance within 1/8 of a bank LSB after the
*       switch opens (21 ns at W 2); the same pfet is 3 times stronger at ff_hot, so that off Q
*       is 11 (W 0.5) to 4 (W 2), and its conduction sets the off unit's IM3 at -49 dBc (W 0.5)
*       to -39 dBc (W 1.5) at two 0.5 V tones (tt)
*   (b) the same pfet from D to T (T sits at VDD18 and D follows T, so only 0.3 of T's swing
*       lies across it): off Q 2 to 3 times better, -52 dBc, but as slow at ss_cold
*   (c) built: a pfet gated by S from VDD33 to a node Y, and a clamp nfet from Y to D with its
*       gate on VDD33. While the switch is off the pfet conducts and the clamp, a source
*       follower, charges D to about VDD33 - Vt (2.1 / 2.6 / 2.8 V at rest; ss_cold / tt /
*       ff_hot) with VGS up to VDD33 at the start: the whole bank's capacitance at T is within
*       1/8 LSB 4.5 to 6.9 ns after S5 crosses mid-supply (31 or 32 units opening, all three
*       corners). Near its level the clamp is in deep subthreshold, so at 2.14 GHz D is nearly
*       free: the bank all off has Q 56 to 69 and IM3 -60 to -62 dBc. Tone peaks that pull D
*       under the clamp's level recharge it, so D's mean rises with the tone (at tt with two
*       0.5 V tones at T, D runs from 2.06 to 3.51 V) and stays (only leakage discharges it).
*       Junctions: D touches only n+ in the p-substrate (switch drain, clamp source), reverse-
*       biased at any D above 0, so D may swing above VDD33; the pfet's
*       p+ sits at Y, which the clamp isolates from D: Y stays at VDD33 within 15 to 19 mV
*       of ripple coupled from D (its junction then shunted by the pfet's own channel). While
*       S falls the pfet and the still-conducting switch overlap for about a nanosecond (2.3
*       to 3.5 mA peak from VDD33 when 31 units open, benches/bank.sp); with S high the pfet
*       is off and nothing conducts.
* The clamp's subthreshold tail keeps D creeping up by about 80 mV a decade of time after the
* switch opens; T's capacitance 10 ns after the edge is still 1.3 to 2.0 fF above its value at
* the end of the clock (about two fine-DAC steps, 1/15 of a bank LSB), and 45 ns after it the
* bank at code 32 is 2.4 to 7.5 fF above its small-signal .ac value (benches/bank.sp): the
* off drains creep on after calibration ends, lowering the bank by that much.
* Ports: T S5 S4 S3 S2 S1 S0 VDD18 VDD33 VSS

.subckt rt_bank_unit T S VDD33 VSS
* ---- the two numbers to edit (the main tuning of the bank):
* smim: the MIM's side, um. 4.38 um gives (4.38 + 0.15)^2 x 2 fF/um^2 = 41.0 fF a unit at nominal
*       (63 units: 2.59 pF). With the chain's devices at W 400, 4.4 um left the span's low end at
*       1.9245 GHz at ff_hot (span bench, against 1.926); with them at W 520 (more of the
*       tank's C in the chain), 4.45 um put the span's high end at ss_cold exactly on its limit
*       (2.354 GHz) and the fine range at 1.46 coarse steps there (against 1.5), while the low
*       end at ff_hot read 1.8835 GHz: a smaller unit trades that margin for the other two
.param smim = 4.38
* wsw: the switch's width, um (nf 2, drain strip shared in the middle); 50 um for the 4.38 um unit
*       keeps the ratio below. (First sized at 52 um for 4.45 um:) 52 um gives Ron about
*       36 ohm at ss_cold (1.88 kohm*um): Q_on 43 at ss_cold, 44 at tt, 48 at ff_hot, 8% over
*       40 for the wiring's resistance, which the schematic does not carry; s_off 0.29 / 0.31
*       / 0.34 (56 um gave 0.353 at ff_hot). Q_on and s_off both rise with wsw/smim^2: keep
*       that ratio when resizing
.param wsw = 50
* MIM: T on one plate, D on the other; the bottom plate's parasitic to the substrate is on D
* (in Cw_d), where the on switch shorts it and an off unit shows only part of it
XC T D sky130_fd_pr__cap_mim_m3_1 w={smim} l={smim}
* switch: nfet_g5v0d10v5 L 0.5 (the least length), nf 2 so that D is one shared strip
* (ad = wsw/2 x 0.29, half of a single finger's); body on VSS
XMSW D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wsw} l=0.5 nf=2 ad={wsw*0.145} as={wsw*0.29}
+ pd={wsw+0.58} ps={2*wsw+1.16}
* gate resistor: res_high_po w 0.35 l 9, about 10 kohm (718 ohm head + 997 ohm/um body). The off
* gate's capacitance (overlaps, depleted channel) is about 20 fF (X = 3.7 kohm at 2.14 GHz),
* so RG lets the gate follow D; the on gate (about 110 fF with the channel) charges through it
* with tau about 1.1 ns. 20 kohm would raise the off Q from 46 to 83 (tt) but delay the opening
* by 1.5 ns more; 5 kohm halves the off Q (gate loss peaks where RG equals the gate's reactance)
XRG S G VSS sky130_fd_pr__res_high_po w=0.35 l=9
* pull-up pfet: pfet_g5v0d10v5 W 1 L 1, source and n-well at VDD33, gate S. At VSG = VDD33 it
* gives about 61 / 68 uA (ss_cold / tt, pfet_g5v0d10v5_L1 tables, VDS 1.65 V), which charges D
* (Cmim + Cd, about 65 fF) by 2 V in a few ns through the clamp; L 1 halves what L 0.5 would
* draw during the overlap while S falls
XMPU Y S VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: nfet_g5v0d10v5 W 0.5 L 0.5, gate VDD33, source D, body VSS. Its level is VDD33 less a
* threshold raised by D's 2 V above the body (vth 0.84 / 0.96 / 0.72 V at VSB 0 in the L 0.5
* tables). The least width: its source junction and overlap add only about 0.4 fF to D, and
* a wider clamp (W 1) settled no faster (the pfet limits the charge)
XMCL Y VDD33 D VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_d D VSS 1.5f
* estimated wire load: 1.5 fF on D, the MIM's bottom plate (about 21 um^2 of metal 3 over the
* substrate) and the strap to the switch's drain
Cw_t T VSS 0.6f
* estimated wire load: 0.6 fF a unit on T, its share of T's bus along the tiles
Cw_s S VSS 0.5f
* estimated wire load: 0.5 fF a unit on S, the bit line along the tiles
.ends rt_bank_unit

.subckt rt_bank T S5 S4 S3 S2 S1 S0 VDD18 VDD33 VSS
* ---- bit 0: 1 unit
XU0 T S0 VDD33 VSS rt_bank_unit
* ---- bit 1: 2 units
XU1A T S1 VDD33 VSS rt_bank_unit
XU1B T S1 VDD33 VSS rt_bank_unit
* ---- bit 2: 4 units
XU2A T S2 VDD33 VSS rt_bank_unit
XU2B T S2 VDD33 VSS rt_bank_unit
XU2C T S2 VDD33 VSS rt_bank_unit
XU2D T S2 VDD33 VSS rt_bank_unit
* ---- bit 3: 8 units
XU3A T S3 VDD33 VSS rt_bank_unit
XU3B T S3 VDD33 VSS rt_bank_unit
XU3C T S3 VDD33 VSS rt_bank_unit
XU3D T S3 VDD33 VSS rt_bank_unit
XU3E T S3 VDD33 VSS rt_bank_unit
XU3F T S3 VDD33 VSS rt_bank_unit
XU3G T S3 VDD33 VSS rt_bank_unit
XU3H T S3 VDD33 VSS rt_bank_unit
* ---- bit 4: 16 units
XU4A T S4 VDD33 VSS rt_bank_unit
XU4B T S4 VDD33 VSS rt_bank_unit
XU4C T S4 VDD33 VSS rt_bank_unit
XU4D T S4 VDD33 VSS rt_bank_unit
XU4E T S4 VDD33 VSS rt_bank_unit
XU4F T S4 VDD33 VSS rt_bank_unit
XU4G T S4 VDD33 VSS rt_bank_unit
XU4H T S4 VDD33 VSS rt_bank_unit
XU4I T S4 VDD33 VSS rt_bank_unit
XU4J T S4 VDD33 VSS rt_bank_unit
XU4K T S4 VDD33 VSS rt_bank_unit
XU4L T S4 VDD33 VSS rt_bank_unit
XU4M T S4 VDD33 VSS rt_bank_unit
XU4N T S4 VDD33 VSS rt_bank_unit
XU4O T S4 VDD33 VSS rt_bank_unit
XU4P T S4 VDD33 VSS rt_bank_unit
* ---- bit 5: 32 units
XU5A T S5 VDD33 VSS rt_bank_unit
XU5B T S5 VDD33 VSS rt_bank_unit
XU5C T S5 VDD33 VSS rt_bank_unit
XU5D T S5 VDD33 VSS rt_bank_unit
XU5E T S5 VDD33 VSS rt_bank_unit
XU5F T S5 VDD33 VSS rt_bank_unit
XU5G T S5 VDD33 VSS rt_bank_unit
XU5H T S5 VDD33 VSS rt_bank_unit
XU5I T S5 VDD33 VSS rt_bank_unit
XU5J T S5 VDD33 VSS rt_bank_unit
XU5K T S5 VDD33 VSS rt_bank_unit
XU5L T S5 VDD33 VSS rt_bank_unit
XU5M T S5 VDD33 VSS rt_bank_unit
XU5N T S5 VDD33 VSS rt_bank_unit
XU5O T S5 VDD33 VSS rt_bank_unit
XU5P T S5 VDD33 VSS rt_bank_unit
XU5Q T S5 VDD33 VSS rt_bank_unit
XU5R T S5 VDD33 VSS rt_bank_unit
XU5S T S5 VDD33 VSS rt_bank_unit
XU5T T S5 VDD33 VSS rt_bank_unit
XU5U T S5 VDD33 VSS rt_bank_unit
XU5V T S5 VDD33 VSS rt_bank_unit
XU5W T S5 VDD33 VSS rt_bank_unit
XU5X T S5 VDD33 VSS rt_bank_unit
XU5Y T S5 VDD33 VSS rt_bank_unit
XU5Z T S5 VDD33 VSS rt_bank_unit
XU5AA T S5 VDD33 VSS rt_bank_unit
XU5AB T S5 VDD33 VSS rt_bank_unit
XU5AC T S5 VDD33 VSS rt_bank_unit
XU5AD T S5 VDD33 VSS rt_bank_unit
XU5AE T S5 VDD33 VSS rt_bank_unit
XU5AF T S5 VDD33 VSS rt_bank_unit
Cw_bus T VSS 10f
* estimated wire load: 10 fF, T's strap from the bank to the tank node
.ends rt_bank
