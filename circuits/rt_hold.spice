* rt_hold: sample/hold of VDET onto VHELD.
* VDET: 0.8..1.6 V over corners, from rt_detector (about 2 kohm source).
* SAMPLE_HV / SAMPLE_HVB: complementary 3.3 V logic from rt_lshift; SAMPLE_HV high = track.
* VHELD: held level, loaded by rt_comp's INN gate. VDD33: n-well of the p switches. VSS: ground.
* A 5 V transmission gate passes the whole VDET range at VDD33 = 2.97 V (an n switch alone
* leaves only about 0.3 V of overdrive at VDET = 1.6 V, ss cold); half-size dummies on VHELD,
* driven by the opposite phase, take back the channel charge of each switch.
.subckt rt_hold VDET SAMPLE_HV SAMPLE_HVB VHELD VDD33 VSS
* n switch: W 10 um L 0.5 um, 2 fingers; about 0.7 kohm at VDET 1.0 V (tt); channel charge
* about 10 fC, half of it to VHELD, taken back by Mnd
Msn VDET SAMPLE_HV VHELD VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* n dummy: half of Msn (W 5 um), source and drain on VHELD, gate on SAMPLE_HVB
Mnd VHELD SAMPLE_HVB VHELD VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* p switch: W 20 um L 0.5 um, 4 fingers; pfet_g5v0d10v5 carries about 1/3 of the n current
* per um (pfet_g5v0d10v5_L0.5_tt.csv), so twice the width keeps it useful at high VDET
Msp VDET SAMPLE_HVB VHELD VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* p dummy: half of Msp (W 10 um, 2 fingers), source and drain on VHELD, gate on SAMPLE_HV
Mpd VHELD SAMPLE_HV VHELD VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* hold capacitor: 1 pF (22.4 um square); with 2 kohm + switch the acquisition pole is
* about 3.5 ns with the comparator's gate, 25 ns window = 7 poles (1/1000 of a 0.8 V step)
Xch VHELD VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends rt_hold
