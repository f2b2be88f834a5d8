* rt_wells: the junctions of rt_stack's drawn wells, a model of the layout's parasitic junctions
* (not a drawn block: the layout has no device here; every circuit holding rt_stack holds this
* beside it, on the same taps and wells).
* Each tap's p-well (CTk) to its deep n-well (DNk), and each deep n-well to the substrate (VSS),
* is a junction diode with the kit's numbers: area cj from the kit's corner parameters
* sw_pw_dnw_cj and sw_dnw_sub_cj, and mj, pb, sidewall cjsw, mjsw, php and js of the kit's pw2dn
* and ps2dn models, area and perimeter in um (the kit's scale of 1 um). The kit's own pw2dn
* subcircuit gives a false DC path in ngspice here (a tap behind its 200 kohm at 0.15 V instead of
* VB = 1.9 V, 7.9 uA out of VB; the failure notes), so its numbers sit in a plain junction model,
* whose operating point holds the tap at VB with 2 pA.
* Areas as drawn (layout/rt_stack.py prints them): each p-well, inside its n-well ring, 98.49 x
* 46.65 um (4595 um^2, perimeter 290.3 um); its deep n-well with the ring 101.49 x 49.65 um
* (5039 um^2, perimeter 302.3 um).
* With the extracted rt_stack, Magic's extraction already holds these junctions as plain
* capacitors (about 579 fF from each tap to its deep n-well, 624 fF from each deep n-well to the
* substrate, in the extraction of the W 520 layout), so beside the extracted block they count
* twice: the taps then carry more linear load than drawn (145 fF more at T at tt with the first,
* W 400 layout; not measured again), which makes the chain's IM3 and fine range read low, not
* high; the nonlinear part is held here alone.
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
