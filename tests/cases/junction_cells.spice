* a small cells file: rt_stack with its eight well capacitors (one written DNk first), a tap to
* another well's capacitor and a wiring capacitor that stay, and a block after it
.subckt rt_stack T VDD18 VB BYP BYP_B VDD33 VSS CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4
X0 CT1 T CT1 CT1 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=1 as=1 pd=5 ps=5 mult=2 m=2
Cw1 CT1 DN1 5.8e-13
Cw2 DN2 CT2 5.8e-13
Cw3 CT3 DN3 5.8e-13
Cw4 CT4 DN4 5.8e-13
Cw5 DN1 VSS 6.2e-13
Cw6 DN2 VSS 6.2e-13
Cw7 VSS DN3 6.2e-13
Cw8 DN4 VSS 6.2e-13
Cw9 CT1 DN2 3e-15
Cw10 CT1 T 2.2e-13
.ends rt_stack
.subckt rt_other A B
C1 A B 1p
Cw1 CT1 DN1 5.8e-13
.ends rt_other
