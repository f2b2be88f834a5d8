* model bench, detector: rt_detector's VDET against the tone's amplitude at T (2.14 GHz), loaded
* by the real rt_hold (holding) and rt_comp (in reset), as the detector bench. The tone comes
* through 125 ohm (about the tank's resistance seen at T during calibration) on T's DC of VDD18;
* its amplitude steps up through 0.08, 0.12, 0.16, 0.20, 0.24, 0.28 V peak, 40 ns each (1 ns
* edges), and VDET is the mean over the last 5 ns of each step. NB_DET from a diode-connected
* nfet_g5v0d10v5 W 2 L 2 fed with 10 uA (the bias's unit), NB_CMP from a diode-connected
* nfet_01v8 W 1 L 1 through a kit resistor.
.include @HEADER@
.include @NETLIST@
vdd18 vdd18 0 dc {vdd}
vdd33 vdd33 0 dc {vdd33}
ibias vdd33 nbdet dc 10u
xmref nbdet nbdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
btone tb 0 v = {vdd} + pwl(time, 0,0, 1n,0.08, 40n,0.08, 41n,0.12, 80n,0.12, 81n,0.16, 120n,0.16, 121n,0.20, 160n,0.20, 161n,0.24, 200n,0.24, 201n,0.28, 240n,0.28) * sin(2*3.14159265*2.14e9*time)
rsrc tb t 125
xdet t vdet nbdet vdd33 0 rt_detector
vsh sh 0 dc 0
vshb shb 0 dc {vdd33}
vlat lat 0 dc 0
xhold vdet sh shb vheld vdd33 0 rt_hold
xcmp vdet vheld lat cmp nbcmp vdd18 0 rt_comp
xrcb vdd18 nbcmp 0 sky130_fd_pr__res_xhigh_po w=1 l=55
xmcb nbcmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(t) v(vdet)
.control
set num_threads=1
tran 5p 240n 0 5p
meas tran v1 avg v(vdet) from=35n to=40n
meas tran v2 avg v(vdet) from=75n to=80n
meas tran v3 avg v(vdet) from=115n to=120n
meas tran v4 avg v(vdet) from=155n to=160n
meas tran v5 avg v(vdet) from=195n to=200n
meas tran v6 avg v(vdet) from=235n to=240n
echo "0.08 $&v1" > detector_table.txt
echo "0.12 $&v2" >> detector_table.txt
echo "0.16 $&v3" >> detector_table.txt
echo "0.20 $&v4" >> detector_table.txt
echo "0.24 $&v5" >> detector_table.txt
echo "0.28 $&v6" >> detector_table.txt
.endc
.end
