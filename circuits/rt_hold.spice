* rt_hold: sample/hold of VDET onto VHELD.
* VDET: 0.8..1.6 V over corners, from rt_detector.
* SAMPLE_HV / SAMPLE_HVB: complementary 3.3 V logic from rt_lshift; SAMPLE_HV high = track.
* VHELD: held level, loaded by rt_comp's INN gate. VDD33: n-well of the p switches. VSS: ground.
* A 5 V transmission gate passes the whole VDET range at VDD33 = 2.97 V (an n switch alone
* leaves only about 0.3 V of overdrive at VDET = 1.6 V, ss cold); half-size dummies on VHELD,
* driven by the opposite phase, take back the channel charge of each switch.
.subckt rt_hold VDET SAMPLE_HV SAMPLE_HVB VHELD VDD33 VSS
* n switch: W 8 um L 0.5 um, 2 fingers; about 0.9 kohm at VDET 1.0 V (tt); channel charge
* about 10 fC at VDET 0.8 V, about half of it to VHELD, taken back by Mnd; kept small since
* the uncancelled part of it sets the pedestal at low VDET
XMsn VDET SAMPLE_HV VHELD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* n dummy: half of Msn (W 4 um), source and drain on VHELD, gate on SAMPLE_HVB
XMnd VHELD SAMPLE_HVB VHELD VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p switch: W 40 um L 0.5 um, 8 fingers; pfet_g5v0d10v5 carries about 1/3 of the n current
* per um (pfet_g5v0d10v5_L0.5_tt.csv) and its body sits on VDD33, so it takes five times the
* n width to carry VDET = 1.6 V at ss_cold, where the n switch has about 0.3 V overdrive
* (with W 20 um the 0.8 -> 1.6 V step settled only to 2.4 mV in 25 ns at ss_cold)
XMsp VDET SAMPLE_HVB VHELD VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* p dummy: half of Msp (W 20 um, 4 fingers), source and drain on VHELD, gate on SAMPLE_HV
XMpd VHELD SAMPLE_HV VHELD VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* hold capacitor: 1 pF (22.4 um square); with 2 kohm + switch the acquisition pole is about
* 3 ns, 25 ns window = 8 poles (below 1/1000 of a 0.8 V step); pedestal below 0.5 mV
XCh VHELD VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends rt_hold
