* a small extraction: three fingers of one device (the second drawn with drain and source the
* other way round), two of another, a finger of another width on the same nets, a resistor and
* a capacitor
.subckt two A B G S VSS
X0 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=7 as=2 ps=9 w=10 l=0.5
X1 S G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=3 as=0.9 ps=5 w=10 l=0.5
X2 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=7 as=0 ps=0 w=10 l=0.5
X3 B G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=4 l=1
X4 B G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=4 l=1
X6 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=5 l=0.5
X5 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
C0 A B 1.5e-15
.ends two
