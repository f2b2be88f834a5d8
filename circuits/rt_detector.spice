* rt_detector: source-follower peak detector on the tank node T, with a two-section RC
* ripple filter in front of VDET.
* T: tank node, DC at VDD18 with the 2.14 GHz tone (about 0.2 V peak during calibration).
* VDET: filtered peak, about VDD18 + Vpeak - Vgs(follower); grows monotonically with the tone.
* NB_DET: bias gate from rt_bias (nfet_g5v0d10v5 L=2: W=2 um carries 10 uA); gates only here.
* VDD33 supplies the follower (60 uA); VSS ground.
* The follower's average conductance (Idis*gm/ID, about 0.55 mS at 60 uA) drives an RC
* ladder VPK-R1-VF1-R2-VDET whose total capacitance sets the tracking speed; the ripple
* (discharge current pulses at 2.14 GHz into Cpk) is cut by the two RC sections. Ladder
* values were picked with a linear model for 25 mV -> 1 mV in about 11 ns and < 0.5 mV pp.
* Output resistance at VDET about 8 kohm (1/(Idis*gm/ID) + R1 + R2).
.subckt rt_detector T VDET NB_DET VDD33 VSS
* follower: W 20 um, L 0.5 um, 2 fingers; cgg 0.83 fF/um (nfet_g5v0d10v5_L0.5_tt.csv) gives
* about 17 fF gate at T when conducting (budget 30 fF); 60 uA average is 3 uA/um, at the
* tone's peaks several uA/um (moderate inversion, gm/ID about 9 at 3 uA/um in the table):
* the lower the density the faster VPK tracks for a given ripple
* body on its own source (an isolated p-well in deep n-well in layout): no body effect, so
* VDET sits about 0.12..0.2 V higher (ss_cold 0.71 V instead of 0.59 V with the body on VSS)
XMfol VDD33 T VPK VPK sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* discharge: six rt_bias units (W 2 um, L 2 um, 10 uA each), 6 fingers of 2 um -> 60 uA;
* 5 uA/um, gm/ID 4.3, VDS sat about 0.3 V (nfet_g5v0d10v5_L2_tt.csv); VPK 0.7..1.3 V
XMdis VPK NB_DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* peak hold capacitor: 0.4 pF (2 fF/um^2, 14.1 um square); 60 uA/0.4 pF = 150 mV/ns down
XCpk VPK VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* filter section 1: res_high_po 325 ohm/sq, w 1 l 5 -> about 2 kohm with heads;
* 0.2 pF (10 um square)
XR1 VPK VF1 VSS sky130_fd_pr__res_high_po w=1 l=5
XC1 VF1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* filter section 2: res_high_po w 1 l 11 -> about 4 kohm; 0.1 pF (7.1 um square) plus
* rt_comp's INP gate (small in reset: its input pair is off)
XR2 VF1 VDET VSS sky130_fd_pr__res_high_po w=1 l=11
XC2 VDET VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
.ends rt_detector
