* reactancetrim: top level. A 2.14 GHz PA driver whose tank tunes itself at start-up.
* Ports: RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL
* Blocks (one a file in circuits/): rt_bias, rt_driver, rt_tank, rt_stack, rt_dac, rt_vbuf,
* rt_lshift (x14), rt_detector, rt_hold, rt_comp, rt_bank; the search logic rt_search
* (rtl/rt_search.sv)
* runs as a d_cosim (Icarus) instance. Its inputs come through kit buffers into adc bridges; its
* outputs leave through dac bridges (100 ps edges) into kit buffers (sky130_fd_sc_hd) on VDD18,
* which drive the level shifters, the comparator's latch and the DONE and CAL_FAIL pins: no ideal
* element stands between analog blocks.
* The compiled logic is $ROOT/build/rtl/rt_search (`make rtl`).
* reactancetrim_core holds the analog blocks and level shifters with the logic's nets as ports
* (K5..K0 bank code, F5..F0 fine code, BYPL, SMPL: 1.8 V levels into the level shifters; LATCH;
* CMP out); the small-signal
* benches (span, stability) drive those ports from DC levels, the top level from the logic.
.subckt reactancetrim_core RFIN RFOUT VDD18 VDD33 VSS K5 K4 K3 K2 K1 K0 F5 F4 F3 F2 F1 F0
+ BYPL SMPL LATCH CMP
* ---- analog core
XBIAS VDD18 VDD33 VSS NB_DRV VCAS NB_DET NB_CMP NB_BUF rt_bias
XDRV RFIN T NB_DRV VCAS VDD18 VSS rt_driver
XTANK T RFOUT VDD18 VSS rt_tank
* coarse tuning: the 6-bit MIM bank on T, switched at 3.3 V levels
XBANK T S5 S4 S3 S2 S1 S0 VDD18 VDD33 VSS rt_bank
* fine tuning: the varactor chain (the drawn core), biased from the fine DAC through the buffer
XSTACK T VDD18 VB BYP BYP_B VDD33 VSS CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4 rt_stack
XDAC D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 VTAP VDD18 VDD33 VSS NB_BUF NB_VB rt_dac
XVBUF VTAP VB NB_VB VDD33 VSS rt_vbuf
XDET T VDET NB_DET VDD33 VSS rt_detector
XHOLD VDET SAMPLE_HV SAMPLE_HVB VHELD VDD33 VSS rt_hold
XCMP VDET VHELD LATCH CMP NB_CMP VDD18 VSS rt_comp
* NB_CMP biases rt_comp's static preamplifier.
* ---- 1.8 V to 3.3 V level shifters: 6 bank bits, 6 fine bits, bypass, sample
XLK5 K5 S5 SB5 VDD18 VDD33 VSS rt_lshift
XLK4 K4 S4 SB4 VDD18 VDD33 VSS rt_lshift
XLK3 K3 S3 SB3 VDD18 VDD33 VSS rt_lshift
XLK2 K2 S2 SB2 VDD18 VDD33 VSS rt_lshift
XLK1 K1 S1 SB1 VDD18 VDD33 VSS rt_lshift
XLK0 K0 S0 SB0 VDD18 VDD33 VSS rt_lshift
XLF5 F5 D5 DB5 VDD18 VDD33 VSS rt_lshift
XLF4 F4 D4 DB4 VDD18 VDD33 VSS rt_lshift
XLF3 F3 D3 DB3 VDD18 VDD33 VSS rt_lshift
XLF2 F2 D2 DB2 VDD18 VDD33 VSS rt_lshift
XLF1 F1 D1 DB1 VDD18 VDD33 VSS rt_lshift
XLF0 F0 D0 DB0 VDD18 VDD33 VSS rt_lshift
XLSB BYPL BYP BYP_B VDD18 VDD33 VSS rt_lshift
XLSS SMPL SAMPLE_HV SAMPLE_HVB VDD18 VDD33 VSS rt_lshift
* ---- VDD33 decap: 4 x 50 x 50 um MIM, about 20 pF behind the bond wire
XDEC33A VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33B VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33C VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDEC33D VDD33 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends reactancetrim_core

.subckt reactancetrim RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL
XCORE RFIN RFOUT VDD18 VDD33 VSS K5 K4 K3 K2 K1 K0 F5 F4 F3 F2 F1 F0 BYPL SMPL LATCH CMP
+ reactancetrim_core
* ---- the search logic: d_cosim (Icarus), bridges, kit buffers
XBCLK CLK VSS VSS VDD18 VDD18 CLKI sky130_fd_sc_hd__buf_2
XBRST RST_N VSS VSS VDD18 VDD18 RSTI sky130_fd_sc_hd__buf_2
XBCMP CMP VSS VSS VDD18 VDD18 CMPI sky130_fd_sc_hd__buf_1
* inputs: thresholds at half of VDD18's nominal level
AIN [CLKI RSTI CMPI] [DCLK DRST DCMP] rt_a2d
ALOGIC [DCLK DRST DCMP] [DK5 DK4 DK3 DK2 DK1 DK0 DF5 DF4 DF3 DF2 DF1 DF0 DBYP DSMP DLAT DDONE DFAIL]
+ rt_logic
AOUT [DK5 DK4 DK3 DK2 DK1 DK0 DF5 DF4 DF3 DF2 DF1 DF0 DBYP DSMP DLAT DDONE DFAIL]
+ [LK5 LK4 LK3 LK2 LK1 LK0 LF5 LF4 LF3 LF2 LF1 LF0 LBYP LSMP LLAT LDONE LFAIL] rt_d2a
XOK5 LK5 VSS VSS VDD18 VDD18 K5 sky130_fd_sc_hd__buf_2
XOK4 LK4 VSS VSS VDD18 VDD18 K4 sky130_fd_sc_hd__buf_2
XOK3 LK3 VSS VSS VDD18 VDD18 K3 sky130_fd_sc_hd__buf_2
XOK2 LK2 VSS VSS VDD18 VDD18 K2 sky130_fd_sc_hd__buf_2
XOK1 LK1 VSS VSS VDD18 VDD18 K1 sky130_fd_sc_hd__buf_2
XOK0 LK0 VSS VSS VDD18 VDD18 K0 sky130_fd_sc_hd__buf_2
XOF5 LF5 VSS VSS VDD18 VDD18 F5 sky130_fd_sc_hd__buf_2
XOF4 LF4 VSS VSS VDD18 VDD18 F4 sky130_fd_sc_hd__buf_2
XOF3 LF3 VSS VSS VDD18 VDD18 F3 sky130_fd_sc_hd__buf_2
XOF2 LF2 VSS VSS VDD18 VDD18 F2 sky130_fd_sc_hd__buf_2
XOF1 LF1 VSS VSS VDD18 VDD18 F1 sky130_fd_sc_hd__buf_2
XOF0 LF0 VSS VSS VDD18 VDD18 F0 sky130_fd_sc_hd__buf_2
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
