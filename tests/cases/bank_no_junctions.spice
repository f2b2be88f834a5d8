* garbled for tools/merge_bank.py: a MOSFET with no junction areas or perimeters
.subckt rt_bank_unit T S VDD33 VSS
.param wsw = 10
XC T D sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMSW D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wsw} l=0.5 nf=2 ad={wsw*0.145} as={wsw*0.29}
+ pd={wsw+0.58} ps={2*wsw+1.16}
XRG S G VSS sky130_fd_pr__res_high_po w=0.35 l=9
XMPU Y S VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
Cw_d D VSS 1.5f
.ends rt_bank_unit

.subckt rt_bank T S2 S1 S0 VDD33 VSS
XU0 T S0 VDD33 VSS rt_bank_unit
XU1A T S1 VDD33 VSS rt_bank_unit
XU1B T S1 VDD33 VSS rt_bank_unit
XU2A T S2 VDD33 VSS rt_bank_unit
XU2B T S2 VDD33 VSS rt_bank_unit
XU2C T S2 VDD33 VSS rt_bank_unit
Cw_bus T VSS 10f
.ends rt_bank
