* rt_comp: StrongARM latched comparator with a NOR SR latch holding the result.
* INP / INN: common mode 0.8..1.6 V (INP = VDET, INN = VHELD), gates only.
* LATCH: 1.8 V logic from a sky130_fd_sc_hd buffer; low = reset (precharge), rising = decide.
* CMP: static 1.8 V level, 1 when INP > INN, valid a few ns after LATCH rises until the next
* rise. Purely dynamic: no bias current (no NB_CMP port). VDD18 supply, VSS ground.
.subckt rt_comp INP INN LATCH CMP VDD18 VSS
* input pair: W 96 um (8 fingers of 12), L 1 um; sigma(Vos) about 5 mV*um/sqrt(96 um^2)
* = 0.51 mV, 3 sigma 1.5 mV, leaving room for the latch; cgg about 5.8 fF per um of W
* (nfet_01v8_L1_tt.csv): about 0.55 pF a side at full inversion
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* tail switch: W 16 um L 0.15 um, 4 fingers; low drop at the input pair's peak current
* (about 1 mA at the start of a decision, 60 uA/um at VGS 1.8 V, nfet_01v8_L0.15)
XMT TAIL LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* tail precharge p: W 2 um L 0.15 um; pulls TAIL to VDD18 while LATCH is low, so the input
* pair is fully off (VGS < 0) in reset: a fixed, small gate load on INP/INN with no slow
* drift of TAIL (a floating TAIL creeps up in subthreshold and drags the held level)
XM11 TAIL LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled n: W 8 um (2 fingers) L 0.5 um; sigma(Vt) 5 mV*um/2 um = 2.5 mV, divided by
* the input pair's gain at the start of regeneration (gm ratio about 4: gm/ID 12 vs 8),
* about 0.2 mV referred to the input (W 4 L 0.3 gave a measured 0.64 mV total sigma)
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
