* rt_dac: 8-bit segmented (4+4) resistor-string DAC on VDD33, VTAP = 0.182..0.545 * VDD33
* D7..D0 / DB7..DB0: 3.3 V complementary code bits (rt_lshift), D7 the MSB. VTAP drives only
* the gate of rt_vbuf's input. String current about 0.25 mA at 3.3 V (44 units of 0.3 kohm).
* Coarse string: 8 units below code 0 (0.182*VDD33), 16 units for the 16 segments, 20 units
*   above (0.545*VDD33 at code 255 within 0.2 %); all units identical so only ratios count.
* Two 16:1 trees pick the selected segment's bottom tap Ck and top tap Ck+1 (bits 7..4); a fine
*   string between them (15 equal units Rf plus one shorter top end resistor) is tapped by a
*   16:1 tree (bits 3..0). The end resistor makes the fine path total 16*Rf - Rc including the
*   two coarse tree paths, so the fine steps equal the coarse step / 16 with the fine string
*   loading its segment (uniform steps at every segment boundary).
* Trees are transmission gates of 5 V devices with 3.3 V gates (pass 0.54..1.98 V); n bodies at
*   VSS, p bodies at VDD33. Output resistance at VTAP up to about 30 kohm (fine string middle
*   plus the fine tree); the only load is rt_vbuf's input (about 0.15 pF).
.subckt rt_dac D7 D6 D5 D4 D3 D2 D1 D0 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 VTAP VDD33 VSS
* coarse unit res_high_po w 4 l 2.5: about 0.31 kohm (head 83 + body 223 ohm);
* 44 units = 13.5 kohm: 0.245 mA at 3.3 V (< 0.3 mA); wide for matching of the 16 steps
XRTOP0 VDD33 RT1 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP1 RT1 RT2 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP2 RT2 RT3 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP3 RT3 RT4 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP4 RT4 RT5 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP5 RT5 RT6 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP6 RT6 RT7 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP7 RT7 RT8 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP8 RT8 RT9 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP9 RT9 RT10 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP10 RT10 RT11 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP11 RT11 RT12 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP12 RT12 RT13 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP13 RT13 RT14 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP14 RT14 RT15 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP15 RT15 RT16 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP16 RT16 RT17 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP17 RT17 RT18 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP18 RT18 RT19 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRTOP19 RT19 C16 VSS sky130_fd_pr__res_high_po w=4 l=2.5
* 16 segment units C16..C0 (same unit)
XRC15 C16 C15 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC14 C15 C14 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC13 C14 C13 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC12 C13 C12 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC11 C12 C11 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC10 C11 C10 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC9 C10 C9 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC8 C9 C8 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC7 C8 C7 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC6 C7 C6 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC5 C6 C5 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC4 C5 C4 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC3 C4 C3 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC2 C3 C2 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC1 C2 C1 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRC0 C1 C0 VSS sky130_fd_pr__res_high_po w=4 l=2.5
* 8 units below C0 (same unit)
XRBOT0 C0 RB1 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT1 RB1 RB2 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT2 RB2 RB3 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT3 RB3 RB4 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT4 RB4 RB5 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT5 RB5 RB6 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT6 RB6 RB7 VSS sky130_fd_pr__res_high_po w=4 l=2.5
XRBOT7 RB7 VSS VSS sky130_fd_pr__res_high_po w=4 l=2.5
* coarse trees: TG nfet W 6 / pfet W 16 at L 0.5, 4 in series a tree. Small on purpose: the
* gate charge each code edge throws into the coarse string and the switch capacitance the
* string must recharge both scale with W (the first cut's W 12 / 80 gave a 17 ns string time
* constant and volt-sized spikes at the segment nodes in the settle bench). Square-law estimate
* (k' about 100 uA/V^2 nfet, 35 uA/V^2 pfet): about 0.45 kohm at 0.6 V, 0.6 kohm at 1.2 V and
* 0.7 kohm at 1.8 V a switch (nfet low, pfet high), so the two trees' 4..6 kohm move the fine path
* by about +-1 kohm of its 90 kohm over the window (boundary DNL: dac bench); nfet and pfet gate
* areas within a factor 2.7 so the D / DB edges partly cancel
* bottom tree: C0..C15 -> FB (segment bottom)
XCBS1_0N C0 DB4 CB1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_0P C0 D4 CB1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_1N C1 D4 CB1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_1P C1 DB4 CB1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_2N C2 DB4 CB1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_2P C2 D4 CB1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_3N C3 D4 CB1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_3P C3 DB4 CB1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_4N C4 DB4 CB1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_4P C4 D4 CB1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_5N C5 D4 CB1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_5P C5 DB4 CB1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_6N C6 DB4 CB1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_6P C6 D4 CB1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_7N C7 D4 CB1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_7P C7 DB4 CB1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_8N C8 DB4 CB1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_8P C8 D4 CB1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_9N C9 D4 CB1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_9P C9 DB4 CB1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_10N C10 DB4 CB1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_10P C10 D4 CB1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_11N C11 D4 CB1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_11P C11 DB4 CB1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_12N C12 DB4 CB1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_12P C12 D4 CB1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_13N C13 D4 CB1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_13P C13 DB4 CB1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_14N C14 DB4 CB1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_14P C14 D4 CB1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS1_15N C15 D4 CB1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS1_15P C15 DB4 CB1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_0N CB1_0 DB5 CB2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_0P CB1_0 D5 CB2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_1N CB1_1 D5 CB2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_1P CB1_1 DB5 CB2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_2N CB1_2 DB5 CB2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_2P CB1_2 D5 CB2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_3N CB1_3 D5 CB2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_3P CB1_3 DB5 CB2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_4N CB1_4 DB5 CB2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_4P CB1_4 D5 CB2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_5N CB1_5 D5 CB2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_5P CB1_5 DB5 CB2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_6N CB1_6 DB5 CB2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_6P CB1_6 D5 CB2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS2_7N CB1_7 D5 CB2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS2_7P CB1_7 DB5 CB2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS3_0N CB2_0 DB6 CB3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS3_0P CB2_0 D6 CB3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS3_1N CB2_1 D6 CB3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS3_1P CB2_1 DB6 CB3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS3_2N CB2_2 DB6 CB3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS3_2P CB2_2 D6 CB3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS3_3N CB2_3 D6 CB3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS3_3P CB2_3 DB6 CB3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS4_0N CB3_0 DB7 FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS4_0P CB3_0 D7 FB VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCBS4_1N CB3_1 D7 FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCBS4_1P CB3_1 DB7 FB VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top tree: C1..C16 -> FT (segment top)
XCTS1_0N C1 DB4 CT1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_0P C1 D4 CT1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_1N C2 D4 CT1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_1P C2 DB4 CT1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_2N C3 DB4 CT1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_2P C3 D4 CT1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_3N C4 D4 CT1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_3P C4 DB4 CT1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_4N C5 DB4 CT1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_4P C5 D4 CT1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_5N C6 D4 CT1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_5P C6 DB4 CT1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_6N C7 DB4 CT1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_6P C7 D4 CT1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_7N C8 D4 CT1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_7P C8 DB4 CT1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_8N C9 DB4 CT1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_8P C9 D4 CT1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_9N C10 D4 CT1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_9P C10 DB4 CT1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_10N C11 DB4 CT1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_10P C11 D4 CT1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_11N C12 D4 CT1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_11P C12 DB4 CT1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_12N C13 DB4 CT1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_12P C13 D4 CT1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_13N C14 D4 CT1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_13P C14 DB4 CT1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_14N C15 DB4 CT1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_14P C15 D4 CT1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS1_15N C16 D4 CT1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS1_15P C16 DB4 CT1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_0N CT1_0 DB5 CT2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_0P CT1_0 D5 CT2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_1N CT1_1 D5 CT2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_1P CT1_1 DB5 CT2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_2N CT1_2 DB5 CT2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_2P CT1_2 D5 CT2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_3N CT1_3 D5 CT2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_3P CT1_3 DB5 CT2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_4N CT1_4 DB5 CT2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_4P CT1_4 D5 CT2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_5N CT1_5 D5 CT2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_5P CT1_5 DB5 CT2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_6N CT1_6 DB5 CT2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_6P CT1_6 D5 CT2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS2_7N CT1_7 D5 CT2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS2_7P CT1_7 DB5 CT2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS3_0N CT2_0 DB6 CT3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS3_0P CT2_0 D6 CT3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS3_1N CT2_1 D6 CT3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS3_1P CT2_1 DB6 CT3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS3_2N CT2_2 DB6 CT3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS3_2P CT2_2 D6 CT3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS3_3N CT2_3 D6 CT3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS3_3P CT2_3 DB6 CT3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS4_0N CT3_0 DB7 FT VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS4_0P CT3_0 D7 FT VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCTS4_1N CT3_1 D7 FT VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCTS4_1P CT3_1 DB7 FT VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* fine units res_high_po w 1 l 16: about 5.6 kohm, 18x the coarse unit (loading error
* compensated by the end resistor) and large against the coarse TG variation; Thevenin at VTAP at most about 25 kohm
XRF0 FB F1 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF1 F1 F2 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF2 F2 F3 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF3 F3 F4 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF4 F4 F5 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF5 F5 F6 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF6 F6 F7 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF7 F7 F8 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF8 F8 F9 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF9 F9 F10 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF10 F10 F11 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF11 F11 F12 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF12 F12 F13 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF13 F13 F14 VSS sky130_fd_pr__res_high_po w=1 l=16
XRF14 F14 F15 VSS sky130_fd_pr__res_high_po w=1 l=16
* end resistor: Rf - Rc - (two coarse tree paths, about 5 kohm) leaves about 0.3 kohm;
* res_high_po w 2 l 0.8, set from the dac bench boundary steps
XRFEND F15 FT VSS sky130_fd_pr__res_high_po w=2 l=0.8
* fine tree: TG nfet W 2 / pfet W 4 at L 0.5, only gate load behind it: small for low
* capacitance on the fine taps and light load on bits 3..0
XFS1_0N FB DB0 F1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_0P FB D0 F1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_1N F1 D0 F1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_1P F1 DB0 F1_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_2N F2 DB0 F1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_2P F2 D0 F1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_3N F3 D0 F1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_3P F3 DB0 F1_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_4N F4 DB0 F1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_4P F4 D0 F1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_5N F5 D0 F1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_5P F5 DB0 F1_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_6N F6 DB0 F1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_6P F6 D0 F1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_7N F7 D0 F1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_7P F7 DB0 F1_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_8N F8 DB0 F1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_8P F8 D0 F1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_9N F9 D0 F1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_9P F9 DB0 F1_4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_10N F10 DB0 F1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_10P F10 D0 F1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_11N F11 D0 F1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_11P F11 DB0 F1_5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_12N F12 DB0 F1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_12P F12 D0 F1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_13N F13 D0 F1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_13P F13 DB0 F1_6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_14N F14 DB0 F1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_14P F14 D0 F1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS1_15N F15 D0 F1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1_15P F15 DB0 F1_7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_0N F1_0 DB1 F2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_0P F1_0 D1 F2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_1N F1_1 D1 F2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_1P F1_1 DB1 F2_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_2N F1_2 DB1 F2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_2P F1_2 D1 F2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_3N F1_3 D1 F2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_3P F1_3 DB1 F2_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_4N F1_4 DB1 F2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_4P F1_4 D1 F2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_5N F1_5 D1 F2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_5P F1_5 DB1 F2_2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_6N F1_6 DB1 F2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_6P F1_6 D1 F2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS2_7N F1_7 D1 F2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2_7P F1_7 DB1 F2_3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS3_0N F2_0 DB2 F3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS3_0P F2_0 D2 F3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS3_1N F2_1 D2 F3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS3_1P F2_1 DB2 F3_0 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS3_2N F2_2 DB2 F3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS3_2P F2_2 D2 F3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS3_3N F2_3 D2 F3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS3_3P F2_3 DB2 F3_1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS4_0N F3_0 DB3 VTAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS4_0P F3_0 D3 VTAP VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS4_1N F3_1 D3 VTAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS4_1P F3_1 DB3 VTAP VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rt_dac
