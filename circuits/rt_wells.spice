* rt_wells: the kit's junctions of rt_stack's drawn wells, for the junction view alone
* (tools/junction_view.py, `make junction-view`); no circuit or bench of the sign-off holds it.
* The sign-off simulates rt_stack's extraction, which carries these junctions as Magic's linear
* area capacitors (about 0.126 fF/um^2 p-well to deep n-well, 0.124 deep n-well to substrate),
* each once. The kit's junctions at their bias differ: p-well to deep n-well 0.38 fF/um^2 at
* zero bias (about 0.25 at the taps' 1.4 V of reverse bias, tt), deep n-well to substrate 0.077
* (about 0.03 at 3.3 V). The junction view takes Magic's eight well capacitors out of rt_stack and
* puts this block inside it.
* Each tap's p-well (CTk) to its deep n-well (DNk), and each deep n-well to the substrate (VSS),
* is a junction diode with the kit's numbers: area cj from the kit's corner parameters
* sw_pw_dnw_cj and sw_dnw_sub_cj, and mj, pb, sidewall cjsw, mjsw, php and js of the kit's pw2dn
* and ps2dn models, area and perimeter in um (the kit's scale of 1 um). The kit's own pw2dn
* subcircuit gives a false DC path in ngspice here (a tap behind its 200 kohm at 0.15 V instead of
* VB = 1.9 V, 7.9 uA out of VB; the failure notes), so its numbers sit in a plain junction model,
* whose operating point holds the tap at VB with 2 pA.
* Areas as drawn (layout/rt_stack.py prints them; tests/test_views.py compares): each p-well,
* inside its n-well ring, 98.49 x 46.65 um (4595 um^2, perimeter 290.3 um); its deep n-well with
* the ring 101.49 x 49.65 um (5039 um^2, perimeter 302.3 um).
* Ports: CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4 VSS
.subckt rt_wells CT1 CT2 CT3 CT4 DN1 DN2 DN3 DN4 VSS
DJP1 CT1 DN1 rt_jpw area=4595 pj=290.3
DJS1 VSS DN1 rt_jds area=5039 pj=302.3
DJP2 CT2 DN2 rt_jpw area=4595 pj=290.3
DJS2 VSS DN2 rt_jds area=5039 pj=302.3
DJP3 CT3 DN3 rt_jpw area=4595 pj=290.3
DJS3 VSS DN3 rt_jds area=5039 pj=302.3
DJP4 CT4 DN4 rt_jpw area=4595 pj=290.3
DJS4 VSS DN4 rt_jds area=5039 pj=302.3
* the kit's junction numbers (per um^2 and per um; rs in ohm um^2, the kit's 900, divided by the
* area)
.model rt_jpw d (rs=900 is={1.4693e-17*1e-12} n=1.0791 cjo={sw_pw_dnw_cj*1e-12} m=0.33982 vj=0.58758
+ cjsw={3.743e-10*1e-6} mjsw=0.23357 vjsw=0.5348)
.model rt_jds d (rs=900 is={1.4693e-17*1e-12} n=1.0791 cjo={sw_dnw_sub_cj*1e-12} m=0.49 vj=0.5348
+ cjsw={8.1664e-10*1e-6} mjsw=0.20024 vjsw=0.5348)
.ends rt_wells
