* ac_core: the macro's analog core with its logic inputs brought out, for the small-signal
* benches (span, fcode, stability, im3). Same blocks and wiring as circuits/reactancetrim.spice,
* less the logic and its bridges: the code bits C7..C0, BYPL and SMPL enter the level shifters as
* 1.8 V levels (the benches drive them from DC sources through 1 kohm), LATCH enters the comparator.
* The bias starts from its started state by .nodeset (rt_bias has no DC start-up path).
.subckt ac_core RFIN RFOUT VDD18 VDD33 VSS C7 C6 C5 C4 C3 C2 C1 C0 BYPL SMPL LATCH
XBIAS VDD18 VDD33 VSS NB_DRV VCAS NB_DET NB_CMP NB_BUF rt_bias
XDRV RFIN T NB_DRV VCAS VDD18 VSS rt_driver
XTANK T RFOUT VDD18 VSS rt_tank
XSTACK T VDD18 CT VB BYP BYP_B VDD33 VSS rt_stack
XDAC D7 D6 D5 D4 D3 D2 D1 D0 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 VTAP VDD33 VSS rt_dac
XVBUF VTAP VB NB_BUF VDD33 VSS rt_vbuf
XDET T VDET NB_DET VDD33 VSS rt_detector
XHOLD VDET SAMPLE_HV SAMPLE_HVB VHELD VDD33 VSS rt_hold
XCMP VDET VHELD LATCH CMP NB_CMP VDD18 VSS rt_comp
XLS7 C7 D7 DB7 VDD18 VDD33 VSS rt_lshift
XLS6 C6 D6 DB6 VDD18 VDD33 VSS rt_lshift
XLS5 C5 D5 DB5 VDD18 VDD33 VSS rt_lshift
XLS4 C4 D4 DB4 VDD18 VDD33 VSS rt_lshift
XLS3 C3 D3 DB3 VDD18 VDD33 VSS rt_lshift
XLS2 C2 D2 DB2 VDD18 VDD33 VSS rt_lshift
XLS1 C1 D1 DB1 VDD18 VDD33 VSS rt_lshift
XLS0 C0 D0 DB0 VDD18 VDD33 VSS rt_lshift
XLSB BYPL BYP BYP_B VDD18 VDD33 VSS rt_lshift
XLSS SMPL SAMPLE_HV SAMPLE_HVB VDD18 VDD33 VSS rt_lshift
XDEC33A VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33B VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33C VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33D VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends ac_core
