* rt_driver: cascode PA driver into the tank node T.
* RFIN: 50 ohm source; terminated on chip by RT (res_high_po, 50 ohm to VSS) and coupled to the
* gate G by a MIM DC block. G is biased from NB_DRV (rt_bias's replica of this device, 2 x W 2.43)
* through RG, 20 kohm. M1 nfet_01v8 L 0.15 W 440 carries about 8.1 mA at gm/ID 12 (bias bench, tt);
* M2 nfet_g5v0d10v5 L 0.5 W 260 (gate VCAS, MIM-decoupled) holds M1's drain X near 0.5 V and
* takes T's swing (1.3 to 2.3 V at 0.5 V peak; VDS of M2 at least 0.7 V even at 1.62 V - 0.5 V).
* T: DC at VDD18 through the coil outside this block. VDD18 is not used inside.
.subckt rt_driver RFIN T NB_DRV VCAS VDD18 VSS
* RT: 50 ohm termination, res_high_po w 20 l 1.8: 17 ohm head + 33 ohm body
XRT RFIN VSS VSS sky130_fd_pr__res_high_po w=20 l=1.8
* CB: DC block, 3 x MIM 30 x 30 um (1.8 pF each, 5.5 pF): 23x M1's gate (about 0.24 pF),
* so the divider onto G loses about 6 %
XCB1 RFIN G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 RFIN G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 RFIN G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* RG: gate bias resistor, res_high_po w 1 l 60 (20 kohm): 400x RT, so it does not load RFIN;
* RG with CB is a 1.4 MHz high-pass, far below 2.14 GHz
XRG NB_DRV G VSS sky130_fd_pr__res_high_po w=1 l=60
* M1: gm/ID 12 at 17 uA/um (nfet_01v8_L0.15_tt.csv): W 440 -> 7.5 mA (8.1 mA in the bias
* bench), about 88 mS, so that
* I(T)/V(G) stays above 60 mS after the cascode's current division at X (gds1 and X's
* capacitance take about a quarter at 2.14 GHz); 44 fingers of 10 um, shared diffusions
* (22 drain strips; 21 inner + 2 outer source strips). W 400 (6.8 mA) gave 5.82 dB of gain at
* ff_hot after calibration with the chain at W 520 (cal bench, against 6): the larger chain
* lowers the tank's Q; 10% more current buys about 0.8 dB at about 0.7 mW more at tt
XM1 X G VSS VSS sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=44 ad=127.6 as=127.6 pd=465.5 ps=487.5
* M2: 26 uA/um, gm/ID 4.2, gm 0.104 mS/um (nfet_g5v0d10v5_L0.5_tt.csv): W 260 -> 27 mS, far
* above M1's gds (12 uS/um x 400 = 4.8 mS at VDS 0.5 V); high density keeps W and so T's capacitance small
* (drain junction + overlap about 0.1 pF, budget 0.2 pF); 26 fingers of 10 um
XM2 T VCAS X VSS sky130_fd_pr__nfet_g5v0d10v5 w=260 l=0.5 nf=26 ad=75.4 as=75.4 pd=275.1 ps=295.1
* CV: VCAS decoupling, 2 x MIM 30 x 30 um (3.6 pF, 21 ohm at 2.14 GHz) against M2's Cgd
XCV1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* estimated wire load: T to the tank and the detector, about 100 um of wide metal
Cw_T T VSS 20f
* estimated wire load: RFIN pad route to the gate
Cw_G G VSS 10f
.ends rt_driver
