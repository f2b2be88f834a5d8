* reactancetrim: top level. A 2.14 GHz PA driver whose tank tunes itself at start-up.
* Ports: RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL
* Blocks (one a file in circuits/): rt_bias, rt_driver, rt_tank, rt_stack, rt_dac, rt_vbuf,
* rt_lshift (x10), rt_detector, rt_hold, rt_comp; the search logic rt_search (rtl/rt_search.sv)
* runs as a d_cosim (Icarus) instance. Its inputs come through kit buffers into adc bridges; its
* outputs leave through dac bridges (100 ps edges) into kit buffers (sky130_fd_sc_hd) on VDD18,
* which drive the level shifters, the comparator's latch and the DONE and CAL_FAIL pins: no ideal
* element stands between analog blocks.
* The compiled logic is $ROOT/build/rtl/rt_search (`make rtl`).
* reactancetrim_core holds the analog blocks and level shifters with the logic's nets as ports
* (C7..C0, BYPL, SMPL: 1.8 V levels into the level shifters; LATCH; CMP out); the small-signal
* benches (span, stability) drive those ports from DC levels, the top level from the logic.
.subckt reactancetrim_core RFIN RFOUT VDD18 VDD33 VSS C7 C6 C5 C4 C3 C2 C1 C0 BYPL SMPL LATCH CMP
* ---- analog core
XBIAS VDD18 VDD33 VSS NB_DRV VCAS NB_DET NB_CMP NB_BUF rt_bias
XDRV RFIN T NB_DRV VCAS VDD18 VSS rt_driver
XTANK T RFOUT VDD18 VSS rt_tank
XSTACK T VDD18 CT VB BYP BYP_B VDD33 VSS rt_stack
XDAC D7 D6 D5 D4 D3 D2 D1 D0 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 VTAP VDD33 VSS rt_dac
XVBUF VTAP VB NB_BUF VDD33 VSS rt_vbuf
XDET T VDET NB_DET VDD33 VSS rt_detector
XHOLD VDET SAMPLE_HV SAMPLE_HVB VHELD VDD33 VSS rt_hold
XCMP VDET VHELD LATCH CMP NB_CMP VDD18 VSS rt_comp
* NB_CMP biases rt_comp's static preamplifier.
* ---- 1.8 V to 3.3 V level shifters: 8 code bits, bypass, sample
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
* ---- VDD33 decap: 4 x 50 x 50 um MIM, about 20 pF behind the bond wire
XDEC33A VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33B VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33C VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33D VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends reactancetrim_core

.subckt reactancetrim RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL
XCORE RFIN RFOUT VDD18 VDD33 VSS C7 C6 C5 C4 C3 C2 C1 C0 BYPL SMPL LATCH CMP reactancetrim_core
* ---- the search logic: d_cosim (Icarus), bridges, kit buffers
XBCLK CLK VSS VSS VDD18 VDD18 CLKI sky130_fd_sc_hd__buf_2
XBRST RST_N VSS VSS VDD18 VDD18 RSTI sky130_fd_sc_hd__buf_2
XBCMP CMP VSS VSS VDD18 VDD18 CMPI sky130_fd_sc_hd__buf_1
* inputs: thresholds at half of VDD18's nominal level
AIN [CLKI RSTI CMPI] [DCLK DRST DCMP] rt_a2d
ALOGIC [DCLK DRST DCMP] [DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DBYP DSMP DLAT DDONE DFAIL] rt_logic
AOUT [DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DBYP DSMP DLAT DDONE DFAIL]
+ [L7 L6 L5 L4 L3 L2 L1 L0 LBYP LSMP LLAT LDONE LFAIL] rt_d2a
XO7 L7 VSS VSS VDD18 VDD18 C7 sky130_fd_sc_hd__buf_2
XO6 L6 VSS VSS VDD18 VDD18 C6 sky130_fd_sc_hd__buf_2
XO5 L5 VSS VSS VDD18 VDD18 C5 sky130_fd_sc_hd__buf_2
XO4 L4 VSS VSS VDD18 VDD18 C4 sky130_fd_sc_hd__buf_2
XO3 L3 VSS VSS VDD18 VDD18 C3 sky130_fd_sc_hd__buf_2
XO2 L2 VSS VSS VDD18 VDD18 C2 sky130_fd_sc_hd__buf_2
XO1 L1 VSS VSS VDD18 VDD18 C1 sky130_fd_sc_hd__buf_2
XO0 L0 VSS VSS VDD18 VDD18 C0 sky130_fd_sc_hd__buf_2
XOB LBYP VSS VSS VDD18 VDD18 BYPL sky130_fd_sc_hd__buf_2
XOS LSMP VSS VSS VDD18 VDD18 SMPL sky130_fd_sc_hd__buf_2
XOL LLAT VSS VSS VDD18 VDD18 LATCH sky130_fd_sc_hd__buf_4
XOD LDONE VSS VSS VDD18 VDD18 DONE sky130_fd_sc_hd__buf_2
XOF LFAIL VSS VSS VDD18 VDD18 CAL_FAIL sky130_fd_sc_hd__buf_2
* ---- estimated wire loads on the fast digital nets
Cw_latch LATCH VSS 20f
* estimated wire load: 20 fF, the latch route to the comparator
Cw_cmp CMP VSS 10f
* estimated wire load: 10 fF
.model rt_a2d adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model rt_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
.model rt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rt_search"]
.ends reactancetrim
