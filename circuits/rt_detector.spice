* rt_detector: source-follower peak detector on the tank node T, with a one-pole RC
* ripple filter in front of VDET.
* T: tank node, DC at VDD18 with the 2.14 GHz tone (about 0.2 V peak during calibration).
* VDET: filtered peak, about VDD18 + Vpeak - Vgs(follower); grows monotonically with the tone.
* NB_DET: bias gate from rt_bias (nfet_g5v0d10v5 L=2: W=2 um carries 10 uA); gates only here.
* VDD33 supplies the follower (about 30 uA); VSS ground.
* Peak node VPK: Cpk + discharge current Idis set the small-signal tracking time constant
* tau = Cpk*n*Ut/Idis (about 1 pF * 45 mV / 30 uA = 1.5 ns) and the ripple Idis*Trf/Cpk
* (about 14 mV pp at VPK); Rf*Cf (2 kohm, 1 pF, 2 ns) cuts the 2.14 GHz ripple about 27x.
.subckt rt_detector T VDET NB_DET VDD33 VSS
* follower: W 20 um, L 0.5 um, 2 fingers; cgg 0.83 fF/um (nfet_g5v0d10v5_L0.5_tt.csv) gives
* about 17 fF at T when conducting (budget 30 fF); at the tone's peaks it carries up to about
* 5 uA/um, gm/ID 8..12 (moderate inversion), so the follower charges VPK fast on an up step
Mfol VDD33 T VPK VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* discharge: three times the rt_bias unit (W 2 um, L 2 um, 10 uA), 3 fingers of 2 um -> 30 uA;
* gm/ID 4.3 at 5 uA/um (nfet_g5v0d10v5_L2_tt.csv), VDS sat about 0.3 V, VPK sits near 1 V
Mdis VPK NB_DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* peak hold capacitor: 1 pF (2 fF/um^2, 22.4 um square); 30 uA/1 pF = 30 mV/ns slew down
Xcpk VPK VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* ripple filter resistor: res_high_po 325 ohm/sq, w 1 l 5 -> about 2 kohm with heads
Xrf VPK VDET VSS sky130_fd_pr__res_high_po w=1 l=5
* ripple filter capacitor: 1 pF; with 2 kohm a 2 ns pole, 27x down at 2.14 GHz
Xcf VDET VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends rt_detector
