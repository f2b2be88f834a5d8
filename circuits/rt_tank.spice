* rt_tank: the output tank's fixed parts and the on-chip supply decap
* Coil: the specification's lumped 2 nH with a Q of 10 at 2.14 GHz (2.69 ohm in series), from T
* to VDD18 (outside the drawn core; not a kit device). Its parallel resistance is 269 ohm.
* Match: C1 in series from T to RFOUT into the 50 ohm load. C1 = 0.55 pF (Q 2.7 at 50 ohm) shows
* T about 415 ohm in parallel with 0.48 pF: against 272 ohm (C1 0.71 pF, 0.58 pF at T) it gives
* up 0.3 dB of gain and saves 0.1 pF of fixed capacitance at T, which the +-10% span needs
* (the stack's C ratio is about 1.8).
* C2 at RFOUT is small (pad and trim), so C1 dominates the match (DR6).
* Decap: 100 pF of MIM on VDD18, the tank's AC ground behind the bond wire.
* Ports: T RFOUT VDD18 VSS
.subckt rt_tank T RFOUT VDD18 VSS
LCOIL T NCOIL 2n
* coil inductance (specification: lumped 2 nH)
RCOIL NCOIL VDD18 2.69
* coil loss: Q = 2*pi*2.14 GHz*2 nH/2.69 ohm = 10
XC1 T RFOUT sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* C1: about 0.55 pF (2 fF/um^2 plus edge), the series tap of the match
XC2 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* C2: about 60 fF, small
XDEC1 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC2 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC3 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC4 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC5 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC6 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC7 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC8 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC9 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XDEC10 VDD18 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* decap: 10 x 70 x 70 um of MIM, about 100 pF
Cw_rfout RFOUT VSS 20f
* estimated wire load: 20 fF, RFOUT's route to the pad
.ends rt_tank
