* rt_comp: StrongARM latched comparator with a NAND SR latch holding the result.
* INP / INN: common mode 0.8..1.6 V (INP = VDET, INN = VHELD), gates only.
* LATCH: 1.8 V logic from a sky130_fd_sc_hd buffer; low = reset (precharge), rising = decide.
* CMP: static 1.8 V level, 1 when INP > INN, valid a few ns after LATCH rises until the next
* rise. Purely dynamic: no bias current (NB_CMP is not used). VDD18 supply, VSS ground.
.subckt rt_comp INP INN LATCH CMP VDD18 VSS
* input pair: W 96 um (8 fingers of 12), L 1 um; sigma(Vos) about 5 mV*um/sqrt(96 um^2)
* = 0.51 mV, 3 sigma 1.5 mV, leaving room for the latch; cgg 5.8 fF/um (nfet_01v8_L1_tt.csv)
* gives about 0.55 fF per um, 0.55 pF a side at full inversion
M1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
M2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* tail switch: W 16 um L 0.15 um, 4 fingers; low drop at the input pair's peak current
* (about 1 mA at the start of a decision, 60 uA/um at VGS 1.8 V, nfet_01v8_L0.15)
MT TAIL LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* cross-coupled n: W 4 um L 0.3 um; mismatch divided by the input pair's gain (gm ratio
* about 4 at gm/ID 12 vs 8), about 0.2 mV referred to the input
M3 OUTA OUTB DP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
M4 OUTB OUTA DN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled p: W 4 um L 0.3 um; regenerates the outputs to the rails
M5 OUTA OUTB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
M6 OUTB OUTA VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset p: W 2 um L 0.15 um on the outputs, W 4 um on DP/DN (larger input-pair drains);
* precharge within 2 ns while LATCH is low
M7 OUTA LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
M8 OUTB LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
M9 DP LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
M10 DN LATCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* SR latch of two NAND2: Q = NAND(OUTA, QB), QB = NAND(OUTB, Q). OUTA falls when INP > INN
* and sets Q = 1; both outputs high (reset) keep the state. n W 1 um, p W 1 um, L 0.15 um:
* minimum devices, symmetric load on OUTA/OUTB; drives one sky130_fd_sc_hd__buf_1 input
* NAND A (Q)
MNA1 Q OUTA NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MNA2 NA QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MPA1 Q OUTA VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MPA2 Q QB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND B (QB)
MNB1 QB OUTB NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MNB2 NB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MPB1 QB OUTB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MPB2 QB Q VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter pair: CMP = Q through two inverters (n 1 um, p 2 um) so that the buf_1 load
* does not unbalance the SR latch
MNO1 QI Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MPO1 QI Q VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
MNO2 CMP QI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
MPO2 CMP QI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rt_comp
