* rt_bias: constant-gm (beta-multiplier) reference on VDD33 with a capacitive start-up kick,
* and the bias nets of the macro.
* Core: MN1 (W) and MN2a..d (4 x W, K = 4) of nfet_g5v0d10v5 L 2, res_high_po RC in the source
* of the wide side, pfet_g5v0d10v5 L 2 mirror on VDD33. gm(MN1) * RC is about 1.05 (tables:
* nfet_g5v0d10v5_L2_*.csv, Vgs1 - Vgs2 = 0.128 V at 10 uA), so gm tracks 1/RC; res_high_po has
* the smaller spread over the corners (+0.51e-3/K, +-15% corner) of the two kit poly resistors.
* Core current 10 uA a branch at tt; each pfet unit W 20 L 2 copies 10 uA. The core current
* itself follows 1/(R^2 beta) of the 5 V nfet: in simulation 6.5 uA at ss_cold, 16.4 uA at ff_hot.
* No DC start-up path: an .op can also find the zero-current state (benches steer it by .nodeset).
* Outputs (gate voltages to VSS, each the gate of a diode-connected reference; loads are gates):
*   NB_CMP: nfet_01v8 L 1 reference, W 2 fed 20 uA (a W 1 um device carries 10 uA at tt)
*   NB_DET, NB_BUF: nfet_g5v0d10v5 L 2 references, W 2 fed 10 uA each, from VDD33
*   NB_DRV: nfet_01v8 L 0.15 reference under a nfet_g5v0d10v5 L 0.5 cascode at VCAS (replica of
*           rt_driver's input pair, W 2.2 against 400), fed 30 uA -> about 6.9 mA in rt_driver
*   VCAS: nfet_g5v0d10v5 L 0.5 diode at rt_driver's cascode current density (25 uA/um) on a
*         res_high_po of 28 kohm (0.55 V), fed 20 uA: VCAS = 0.55 V + Vgs, so the driver's
*         cascode source sits near 0.5 V
* Start-up: Csu (VDD33 to SU) lifts SU with the supply ramp; MS3 (gate SU) pulls VP low so the
* pfets conduct; once the core runs MS2 (a copy of MN1) holds SU at VSS and MS3 is off. No DC
* path remains (the capacitor blocks DC, MS2 sits at VDS = 0).
* VDD18 is not used inside (every branch runs from VDD33); the port is kept for the interface.
* Total from VDD33 about 110 uA at tt (10+10 core, 20 cmp, 10 det, 10 buf, 30 drv, 20 vcas).
.subckt rt_bias VDD18 VDD33 VSS NB_DRV VCAS NB_DET NB_CMP NB_BUF
* ---- core
* MN1: 10 uA in W 8 L 2 = 1.25 uA/um, gm/ID 8.3 (nfet_g5v0d10v5_L2_tt.csv): gm 83 uS
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MN2a..d: four copies of MN1 (K = 4), 0.31 uA/um; Vgs 0.128 V below MN1 at tt
XMN2a VP NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2b VP NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2c VP NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2d VP NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RC: 0.128 V / 10 uA = 12.8 kohm from the tables, less the body effect of MN2 (source at NS):
* res_high_po 325 ohm/sq, w 1 l 29 (9.8 kohm with the head) gives about 10 uA in simulation
XRC NS VSS VSS sky130_fd_pr__res_high_po w=1 l=29
* MP3 (diode) / MP4: 10 uA in W 20 L 2 = 0.5 uA/um, gm/ID 8.2, Vsg 1.23 V
* (pfet_g5v0d10v5_L2_tt.csv); L 2 keeps the VDD33 sensitivity near 2 %/V
XMP3 VP VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 NG VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- start-up
* Csu: 10 x 10 um MIM, 0.2 pF, twenty times MS3's gate, so SU follows the ramp to near VDD33
XCsu VDD33 SU sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MS3: W 1 L 1 pulls VP down (about 0.1 mA while SU is high, limited by its own size)
XMS3 VP SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS2: W 2 L 2 copy of MN1 at 1.25 uA/um: sinks 2.5 uA, discharges 0.2 pF in about 0.3 us
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NB_CMP: 20 uA (pfet W 40) into nfet_01v8 W 1.9 L 1 diode: 10.5 uA/um, gm/ID 6.8, Vgs 0.86 V
* (nfet_01v8_L1_tt.csv); W 1.9 rather than 2 makes up the narrow-width loss of a W 1 load
* (6 % less per um in simulation)
XMP5 NB_CMP VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNC NB_CMP NB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ---- NB_DET: 10 uA into nfet_g5v0d10v5 W 2 L 2 diode: 5 uA/um, gm/ID 4.1, Vgs 1.25 V
XMP6 NB_DET VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMND NB_DET NB_DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NB_BUF: same as NB_DET
XMP7 NB_BUF VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNB NB_BUF NB_BUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NB_DRV: 30 uA (pfet W 60) into a replica of the driver's pair:
* MR1 nfet_01v8 W 2.2 L 0.15 (one narrow finger: W set in simulation so that rt_driver's
* W 400 of 10 um fingers carries about 6.9 mA, 14 uA/um here against 17 in the driver), its
* drain near 0.5 V like the driver's; MRC cascode W 2.6 L 0.5 at about half the driver's cascode density, since
* its VDS is only NB_DRV - XR (about 0.3 V)
XMP8 NB_DRV VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMRC NB_DRV VCAS XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMR1 XR NB_DRV VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* ---- VCAS: 20 uA (pfet W 40) into a nfet_g5v0d10v5 W 0.8 L 0.5 diode at 25 uA/um, gm/ID 4.2,
* Vgs 1.17 V (nfet_g5v0d10v5_L0.5_tt.csv), over RV = 28 kohm (0.55 V at 20 uA)
XMP9 VCAS VP VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMVC VCAS VCAS VR VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
* RV: res_high_po w 1 l 85 -> 0.3 kohm head + 27.7 kohm body = 28 kohm
XRV VR VSS VSS sky130_fd_pr__res_high_po w=1 l=85
.ends rt_bias
