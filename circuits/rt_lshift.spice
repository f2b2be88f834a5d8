* rt_lshift: 1.8 V logic to 3.3 V complementary level shifter (cross-coupled, no static current)
* A: 1.8 V logic input (kit hd buffer on VDD18). Y = A, YB = not A, both 0..VDD33, buffered.
* Load: the gates of the DAC switches on one code bit (up to about 0.7 pF) plus wire.
.subckt rt_lshift A Y YB VDD18 VDD33 VSS
* input inverter on VDD18 gives AB; only drives two small gates (about 10 fF): near-minimum
* W 1 / 2 um at L 0.15 (pfet 2x for about equal edges, nfet_01v8_L0.15 / pfet_01v8_L0.15)
XMNI AB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI AB A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-downs gated at 1.8 V logic levels: W 6 um at L 0.5 so that at VGS 1.62 V (ss, -40 C,
* vth about 1.0 V in nfet_g5v0d10v5_L0.5_ss_cold) they sink several times what the
* cross-coupled pfets source at VSG 3.63 V; X is low when A is high, XB is low when A is low
XMN1 X A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 XB AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross-coupled pull-ups: W 1 at L 1, about 90 uA at VSG 3.63 V against 450 uA of a pull-down
* at VGS 1.62 V (ss, -40 C: 75 uA/um nfet L 0.5, 76 uA/um pfet L 1 at 3.3 V), so the latch
* flips at the hardest crossing and still charges X/XB (about 10 fF) in a few hundred ps
XMP1 X XB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 XB X VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage: inverters W 2 / 5 um at L 0.5 (fan-out about 5 into the output stage) keep the
* latch nodes X/XB lightly loaded
XMN3 X2 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 X2 X VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4 XB2 XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 XB2 XB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output inverters on VDD33: nfet W 10, pfet W 24 at L 0.5 (2 fingers) charge the coarse bit's
* about 0.7 pF in well under 1 ns (pfet about 0.14 mA/um, nfet more, at 3.3 V, L 0.5 tables)
* X2 = not X = A and XB2 = not XB = not A, so Y = not XB2 = A and YB = not X2
XMN5 Y XB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP5 Y XB2 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMN6 YB X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP6 YB X2 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
.ends rt_lshift
