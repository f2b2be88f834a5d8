* rt_comp: static preamplifier (cascoded n pair, poly resistor loads) in front of a StrongARM
* latched comparator with a NOR SR latch holding the result.
* INP / INN: INP = VDET, INN = VHELD, gates of the preamp only; common mode as run: 0.71 V
* (ss_cold), 1.0 V (tt), 1.3 V (ff_hot). The pair's drains sit near VDD18 - 1.1 V, so a common
* mode much above about VDD18 - 0.6 V (e.g. 1.6 V at tt) puts the pair out of saturation.
* The preamp is biased all the time, so its gate load does not change between reset and decision.
* LATCH: 1.8 V logic from a sky130_fd_sc_hd buffer; low = reset (precharge), rising = decide.
* CMP: static 1.8 V level, 1 when INP > INN, valid a few ns after LATCH rises until the next
* rise. NB_CMP: bias gate from rt_bias (nfet_01v8 L 1: W 1 um carries 10 uA at tt), gates only.
* VDD18 supply (about 40 uA static in the preamp), VSS ground.
* Kickback path: the StrongARM's charge lands on the preamp outputs (20 kohm), and reaches
* INP/INN only through the cascodes' drain-source capacitance and the pair's gate-drain
* overlap; the cascode sources move by a few mV where the outputs move by hundreds.
.subckt rt_comp INP INN LATCH CMP NB_CMP VDD18 VSS
* ---- preamplifier
* tail: 4 rt_bias units (nf 4 of W 1 um, L 1 um, same type and L as the NB_CMP reference),
* 40 uA at tt, 20 uA a side
XMPT PTAIL NB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* input pair: W 120 um (12 fingers of 10) L 1 um; 0.17 uA/um, gm/ID about 22 at tt (VGS 0.56 V,
* nfet_01v8_L1_tt.csv), 0.44 mS a side; weak inversion keeps VGS low enough for a common mode
* of 0.71 V at ss_cold (0.17 uA/um at VGS 0.63 V in nfet_01v8_L1_ss_cold.csv, the tail then
* near the edge of saturation); sigma(Vos) about 5 mV*um/sqrt(120 um^2) = 0.46 mV
XMP1 PM INP PTAIL VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMP2 PP INN PTAIL VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* cascodes: W 1 um L 1 um, gates on VDD18; 20 uA/um, strong inversion (VGS about 0.95 V at
* nfet_01v8_L1_tt.csv, about 1.1 V with the body effect), which puts the pair's drains near
* 0.7 V at tt (0.5 V at ss_cold): the cascodes stay saturated while the StrongARM's kickback
* pulls the outputs down by a few hundred mV, so they screen the input pair's gate-drain
* overlap (about 35 fF) from it (a wide cascode with its source at 0.95 V went into triode)
XMC1 OM VDD18 PM VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 OP VDD18 PP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: res_high_po w 2 l 122, about 20 kohm (162.5 ohm/um at w 2 plus heads); 20 uA gives
* 0.4 V drop (outputs about VDD18 - 0.4 V, the StrongARM's common mode) and a gain of
* 0.44 mS * 20 kohm = 8.8; sigma(dR/R) = 2.06 %/sqrt(244 um^2) = 0.13 %, about 0.1 mV at the
* input
XRL1 VDD18 OM VSS sky130_fd_pr__res_high_po w=2 l=122
XRL2 VDD18 OP VSS sky130_fd_pr__res_high_po w=2 l=122
* output caps: 60 fF MIM (5.5 um square) on each preamp output; they absorb the StrongARM's
* charge (smaller kick, cascodes kept saturated) at the cost of a 20 kohm * 0.15 pF = 3 ns pole
XCO1 OM VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCO2 OP VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* ---- StrongARM: OP rises when INP > INN, so OP drives the DP side (OUTA falls, SA = 1)
* input pair: W 8 um (2 fingers of 4) L 0.5 um; sigma(Vt) 5 mV*um/sqrt(4 um^2) = 2.5 mV,
* about 0.3 mV referred to INP/INN through the preamp's gain of 8.8; the small gate area keeps
* the charge that kicks the preamp outputs small (about 35 fF of gate against 96 um^2 before)
XM1 DP OP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 DN OM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail switch: W 16 um L 0.15 um, 4 fingers; low drop at the input pair's peak current
* (60 uA/um at VGS 1.8 V, nfet_01v8_L0.15)
XMT TAIL LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* no tail precharge: TAIL floats up to about VDD18/2 in reset, so LATCH rising swings the
* input pair's sources by about half the supply only (half the kickback charge of a TAIL
* precharged to VDD18)
* cross-coupled n: W 8 um (2 fingers) L 0.5 um; sigma(Vt) 5 mV*um/2 um = 2.5 mV, divided by
* the StrongARM pair's gain at the start of regeneration (about 4) and by the preamp's (about 8):
* under 0.1 mV at INP/INN
XM3 OUTA OUTB DP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 OUTB OUTA DN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* cross-coupled p: W 8 um (2 fingers) L 0.5 um; regenerates the outputs to the rails, sized
* like the n pair for the same mismatch share
XM5 OUTA OUTB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM6 OUTB OUTA VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* reset p: W 2 um L 0.15 um on the outputs, W 4 um on DP/DN (larger input-pair drains);
* precharge within 2 ns while LATCH is low
XM7 OUTA LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 OUTB LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 DP LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 DN LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* isolation inverters: n 1 um, p 2 um, L 0.15 um; a fixed, state-independent load on
* OUTA/OUTB (a latch gate straight on OUTA/OUTB loads it by the latch's own state and gives
* the comparator hysteresis). SA = 1 when OUTA falls (INP > INN).
XMIA_N SA OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIA_P SA OUTA VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB_N SB OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB_P SB OUTB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SR latch of two NOR2: Q = NOR(SB, QB), QB = NOR(SA, Q); SA = 1 sets Q = 1, SB = 1 clears
* it, both 0 (reset phase) keep the state. n W 1 um, series p W 2 um, L 0.15 um
* NOR A (QB)
XMNA1 QB SA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA1 PA SA VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA2 QB Q PA VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR B (Q)
XMNB1 Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 PB SB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 Q QB PB VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter pair: CMP = Q through two inverters (n 1 um, p 2 um) so that the buf_1 load
* does not unbalance the SR latch
XMNO1 QI Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO1 QI Q VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO2 CMP QI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO2 CMP QI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rt_comp
