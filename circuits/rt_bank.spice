* rt_bank: the coarse tuning bank of reactancetrim, 6 binary bits of one repeated MIM unit
* Ports: T S5 S4 S3 S2 S1 S0 VDD18 VDD33 VSS. T: the tank node (DC at VDD18 through the coil).
* S5..S0: the bits at 3.3 V levels from rt_lshift (S high = unit on = more C = lower frequency).
* VDD18: an interface port only, no device connects to it. VDD33: the pull-ups and their
* n-wells. No static current. Bit i is 2^i repeated rt_bank_unit instances (63 units, no m=), so
* that the ratios match and the layout tiles one cell; tools/merge_bank.py makes the simulated
* view from this file (one unit of n a bit).
* Figures below: benches/bank.sp and bank_ron.sp (.ac at 2.14 GHz), schematic.

.subckt rt_bank_unit T S VDD33 VSS
* ---- the two numbers to edit (the main tuning of the bank):
* smim: the MIM's side, um: (4.58 + 0.15)^2 x 2 fF/um^2 = 44.7 fF a unit at nominal (63 units:
*       2.82 pF), 16% more at ss_cold (2.23 fF/um^2 and a wider edge). With the chain at W 520
*       and each well junction once (the extraction's), 4.58 um puts the span's low end at 1.883
*       to 1.893 GHz at the fast corner's crossings (against 1.926; 4.38 um gave 1.9325 to
*       1.945), its high end at 2.4275 GHz at ss_cold (against 2.354) and the fine range at
*       1.335 coarse steps there (1.449 at 4.38 um; the row wants 1.5) (span bench); a larger
*       unit lowers the low end about 1.6% for 0.12 um and the high end 0.3%, and shrinks the
*       fine range in coarse steps
.param smim = 4.58
* wsw: the switch's width, um; 54 um for the 4.58 um unit (50 for 4.38) keeps wsw/(smim +
*       0.15)^2, on which Q_on and s_off both rise (Ron about 36 ohm at ss_cold, Q_on 43 / 44 /
*       48 at ss_cold / tt / ff_hot for 52 um on 4.45 um, 8% over 40 for the wiring's
*       resistance, which the schematic does not carry; s_off 0.29 / 0.31 / 0.34; 56 um on
*       4.45 um gave 0.353 at ff_hot)
.param wsw = 54
* MIM: T on one plate, D on the other; the bottom plate's parasitic to the substrate is on D
* (in Cw_d), where the on switch shorts it and an off unit shows only part of it
XC T D sky130_fd_pr__cap_mim_m3_1 w={smim} l={smim}
* switch: nfet_g5v0d10v5 L 0.5 (the least length), nf 2 so that D is one shared strip
* (ad = wsw/2 x 0.29, half of a single finger's); body on VSS. On (VGS = VDD33): triode Ron
* 2.1 / 1.9 / 2.3 kohm*um at tt / ss_cold / ff_hot, Q_on = 1/(w Cmim Ron), worst at ss_cold
* (largest MIM). Off: T sees Cmim in series with D's Cd, s_off = Cd/(Cmim + Cd); Cd is 0.39 fF
* per um of switch (overlap 0.31, junction 0.08 at VD 1.8 V), so s_off/(1 - s_off) =
* w Ron Cd Q_on with Ron Cd 0.74 / 0.82 / 0.88 ps whatever the width: Q_on >= 40 at ss_cold
* gave s_off 0.37 to 0.39 at ff_hot before RG (below)
XMSW D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wsw} l=0.5 nf=2 ad={wsw*0.145} as={wsw*0.29}
+ pd={wsw+0.58} ps={2*wsw+1.16}
* gate resistor: res_high_po w 0.35 l 9, about 10 kohm (718 ohm head + 997 ohm/um body). The off
* gate's capacitance (overlaps, depleted channel) is about 20 fF (X = 3.7 kohm at 2.14 GHz),
* so RG lets the gate follow D and the overlap sits in series with the gate's other
* capacitances: s_off 0.04 lower (one unit, wsw 56, tt: 0.35 -> 0.31), Q_on unchanged. The on
* gate (about 110 fF with the channel) charges through it with tau about 1.1 ns. 20 kohm would
* raise the off Q from 46 to 83 (tt) but delay the opening by 1.5 ns more; 5 kohm halves the
* off Q (gate loss peaks where RG equals the gate's reactance)
XRG S G VSS sky130_fd_pr__res_high_po w=0.35 l=9
* pull-up (design review, round 2, DR15): off, D is held high with no static current and settles
* in nanoseconds, with no junction forward-biased while D swings about 0.7 of T's swing. A pfet
* from D to VDD18 needed 37 ns at ss_cold (W 0.5; its VSG only 1.62 V) and was 3 times
* stronger at ff_hot (off Q 11 to 4, IM3 -49 to -39 dBc at two 0.5 V tones); from D to T it
* was as slow (single-unit copies of the bank benches, not kept). Built: this pfet, gated by S,
* from VDD33 to Y, and the clamp below from Y to D. pfet_g5v0d10v5 W 1 L 1, source and n-well at
* VDD33: about 61 / 68 uA at VSG = VDD33 (ss_cold / tt, pfet_g5v0d10v5_L1 tables, VDS 1.65 V),
* charging D (Cmim + Cd, about 65 fF) by 2 V in a few ns; L 1 halves what L 0.5 would draw
* while S falls and the switch still conducts (about 1 ns; 2.3 to 3.5 mA peak from VDD33 when
* 31 units open, benches/bank.sp). Its p+ sits at Y, which the clamp isolates from D: Y stays
* at VDD33 within 15 to 19 mV of ripple coupled from D
XMPU Y S VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: nfet_g5v0d10v5 W 0.5 L 0.5, gate VDD33, source D, body VSS: a source follower that
* charges D to VDD33 less a threshold raised by D's 2 V above the body (vth 0.84 / 0.96 / 0.72 V
* at VSB 0, L 0.5 tables): D at 2.1 / 2.6 / 2.8 V at rest (ss_cold / tt / ff_hot), the whole
* bank within 1/8 LSB 4.5 to 6.9 ns after S5 crosses mid-supply (31 or 32 units opening). Near
* that level it is in deep subthreshold, so D is nearly free at 2.14 GHz: the bank all off has
* Q 56 to 69 and IM3 -60 to -62 dBc. Tone peaks that pull D under its level recharge D, so D's
* mean rises with the tone (2.06 to 3.51 V at tt, two 0.5 V tones at T) and stays (only leakage
* discharges it); D touches only n+ in the p-substrate, reverse-biased at any D above 0. Its
* subthreshold tail lets D creep up about 80 mV a decade of time after the switch opens: T's
* C 10 ns after the edge is 1.3 to 2.0 fF above its final value (about two fine-DAC steps), and
* 45 ns after it the bank at code 32 is 2.4 to 7.5 fF above its .ac value. The least width:
* its junction and overlap add only about 0.4 fF to D, and W 1 settled no faster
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
