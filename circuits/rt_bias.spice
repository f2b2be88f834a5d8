* rt_bias: constant-gm reference on VDD33 whose core pair is a replica of rt_driver's input
* device, with a capacitive start-up kick, and the bias nets of the macro.
* Core: MN1a..b (diode, 2 x W 2.43) and MN2a..p (16 x W 2.43, K = 8) of nfet_01v8 L 0.15, the
* driver's input device, at about the driver's current density (16 uA/um at tt); RC (res_high_po)
* in the source of the wide side. The loop holds gm(MN1) * RC near a constant, so gm(MN1) follows
* mostly 1/RC; NB_DRV's MR1a..b are exact copies of MN1a..b and rt_driver's M1 mirrors them
* (W 440 against 4.86). K = 8 and two units a side: the core current is set by the difference of
* the two gate-source voltages (about 0.11 V across RC at tt), so a threshold mismatch between
* MN1 and MN2 moves it by its ratio to that difference. With K = 2, one unit a side, the
* difference was 0.054 V and ten fixed-seed samples of the bias bench spread the driver's current
* from 1.8 to 11.7 mA (sigma 49% of the mean; one cal sample calibrated 3.3% low at 10.7 mW,
* failure notes); with K = 8 and two units, 6.7 to 9.1 mA (sigma 10.7%), for 0.13 mW more in the
* core and 0.13 mW in MR1's branch.
* MN2's drain sits under a nfet_g5v0d10v5 cascode MC2 whose gate VGC is MN1's gate plus the Vgs
* of MCG (a copy of MC2 at the same current) stacked on MN1: XB = NG, so MN2 and MN1 run at the
* same VDS (about 0.8 V, the short-channel DIBL then cancels) and no 1.8 V device sees VDD33.
* pfet_g5v0d10v5 L 2 mirror on VDD33, unit W 20 for 10 uA at tt, core 8 units (80 uA) a branch.
* The core current follows about 1/(RC^2 beta) of nfet_01v8, so the unit currents of NB_CMP,
* NB_DET, NB_BUF and VCAS follow it as well (constant-gm scaled): 6.3 uA at ss_cold, 16 uA at
* ff_hot in simulation.
* No DC start-up path: an .op can also find the zero-current state (benches steer it by .nodeset).
* Outputs (gate voltages to VSS, each the gate of a diode-connected reference; loads are gates):
*   NB_DRV: MR1a..b, copies of MN1a..b, nfet_01v8 L 0.15 2 x W 2.43 at 80 uA (rt_driver's M1,
*           W 440, 8.1 mA at tt in the bias bench)
*   NB_CMP: nfet_01v8 L 1 reference, W 1.9 fed 20 uA (a W 1 um device carries 10 uA at tt)
*   NB_DET, NB_BUF: nfet_g5v0d10v5 L 2 references, W 2 fed 10 uA each, from VDD33
*   VCAS: nfet_g5v0d10v5 L 0.5 diode at rt_driver's cascode current density (25 uA/um) on a
*         res_high_po of 28 kohm (0.55 V), fed 20 uA: VCAS = 0.55 V + Vgs, so the driver's
*         cascode source sits near 0.5 V
* Start-up: Csu (VDD33 to SU) lifts SU with the supply ramp; MS3 (gate SU) pulls VP low so the
* pfets conduct; once VCAS is up MS2 (gate VCAS) holds SU at VSS and MS3 is off. No DC path
* remains (the capacitor blocks DC, MS2 sits at VDS = 0).
* VDD18 is not used inside (every branch runs from VDD33); the port is kept for the interface.
* Total from VDD33 about 310 uA at tt in the bias bench (80 + 80 core, 80 drv, 20 cmp, 10 det,
* 10 buf, 20 vcas, at units of about 10.8 uA).
.subckt rt_bias VDD18 VDD33 VSS NB_DRV VCAS NB_DET NB_CMP NB_BUF
* ---- core
* MN1a..b: 80 uA in 2 x W 2.43 L 0.15 = 16 uA/um, gm/ID about 12 (nfet_01v8_L0.15_tt.csv, W 10
* um fingers like rt_driver's M1); units of one finger (the 2 to 3 um model bin); two units halve
* the mismatch's variance against one
XMN1a NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN1b NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
* MN2a..p: sixteen copies of the unit (K = 8), 2 uA/um; Vgs 0.141 V below MN1 at tt from the
* table (0.054 V at K = 2, 0.100 V at K = 4)
XMN2a XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2b XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2c XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2d XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2e XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2f XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2g XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2h XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2i XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2j XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2k XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2l XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2m XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2n XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2o XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMN2p XB NG NS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
* RC: 0.141 V / 80 uA = 1.76 kohm from the tables, less the body effect of MN2 (source at NS, about
* 0.11 V): res_high_po 325 ohm/sq, w 2 l 7.4 (0.16 kohm head + 1.20 kohm body, 1.36 kohm), set in
* simulation for 8.1 mA in rt_driver's M1 at tt (12.3 mA at ff_hot, where the gain binds);
* w 2 keeps the width tolerance small
XRC NS VSS VSS sky130_fd_pr__res_high_po w=2 l=7.4
* MC2a..b: cascode of MN2, 80 uA in 2 x W 3 L 0.5 = 13 uA/um, Vgs about 1.05 V
* (nfet_g5v0d10v5_L0.5_tt.csv); gate on VGC, so XB = NG (about 0.8 V at tt)
XMC2a VP VGC XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC2b VP VGC XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MP3a..b (diode) / MP4a..b: 80 uA in 2 x W 80 (4 fingers of 20) L 2 = 0.5 uA/um, gm/ID 8.2,
* Vsg 1.23 V (pfet_g5v0d10v5_L2_tt.csv); L 2 keeps the VDD33 sensitivity near 2 %/V
XMP3a VP VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMP3b VP VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMP4a VGC VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMP4b VGC VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* MCGa..b: copies of MC2a..b (same W, same current, same source level) stacked on MN1:
* VGC = NG + 1.2 V
XMCGa VGC VGC NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCGb VGC VGC NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- start-up
* Csu: 10 x 10 um MIM, 0.2 pF, twenty times MS3's gate, so SU follows the ramp to near VDD33
XCsu VDD33 SU sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MS3: W 1 L 1 pulls VP down (about 0.1 mA while SU is high, limited by its own size)
XMS3 VP SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS2: W 1 L 2, gate VCAS (about 1.8 V once running): some uA, discharges 0.2 pF in well under
* 1 us; off while VCAS is still low, so the kick lasts until the mirror conducts
XMS2 SU VCAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- NB_DRV: MR1a..b, exact copies of MN1a..b (VDS = VGS), fed the core current (80 uA, pfets
* MP8a..b as MP3a..b): their gm is MN1's, set by RC. Two units halve the variance of the
* mirror's mismatch into rt_driver's M1 (W 440 against 4.86). A separate branch keeps
* rt_driver's gate network (20 kohm into 5.5 pF per driver) off the core, which otherwise
* started too slowly.
XMP8a NB_DRV VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMP8b NB_DRV VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMR1a NB_DRV NB_DRV VSS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMR1b NB_DRV NB_DRV VSS VSS sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44
* ---- NB_CMP: 20 uA (pfet W 40) into nfet_01v8 W 1.9 L 1 diode: 10.5 uA/um, gm/ID 6.8, Vgs 0.86 V
* (nfet_01v8_L1_tt.csv); W 1.9 rather than 2 makes up the narrow-width loss of a W 1 load
* (6 % less per um in simulation)
XMP5 NB_CMP VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMNC NB_CMP NB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ---- NB_DET: 10 uA into nfet_g5v0d10v5 W 2 L 2 diode: 5 uA/um, gm/ID 4.1, Vgs 1.25 V
XMP6 NB_DET VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMND NB_DET NB_DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NB_BUF: same as NB_DET
XMP7 NB_BUF VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNB NB_BUF NB_BUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- VCAS: 20 uA (pfet W 40) into a nfet_g5v0d10v5 W 0.8 L 0.5 diode at 25 uA/um, gm/ID 4.2,
* Vgs 1.17 V (nfet_g5v0d10v5_L0.5_tt.csv), over RV = 28 kohm (0.55 V at 20 uA)
XMP9 VCAS VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMVC VCAS VCAS VR VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
* RV: res_high_po w 1 l 85 -> 0.3 kohm head + 27.7 kohm body = 28 kohm
XRV VR VSS VSS sky130_fd_pr__res_high_po w=1 l=85
.ends rt_bias
