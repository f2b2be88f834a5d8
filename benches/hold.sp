* hold: rt_hold sample/hold, VDET steps across 0.6..1.6 V, 25 ns sample windows
* VDET from a follower-like source: a PWL level with 0.5 ns edges through 2 kohm. SAMPLE_HV and
* SAMPLE_HVB each from a kit inverter on VDD33 (nfet/pfet_g5v0d10v5) driven by a 3.3 V PWL
* with 0.3 ns edges (complementary PWLs, so both phases see one inverter delay). VHELD is
* loaded by the real rt_comp's INN (in reset). Windows every 100 ns, sample high 25 ns;
* VDET steps at each window's start: 0.6 (from the operating point), 1.6, 0.6, 1.2, 1.6, 0.7 V:
* the detector's real range over the corners (0.71 V at ss_cold, 1.0 V at tt, 1.3 V at ff_hot
* in the detector bench, with the calibration tone's few tens of mV either side), with margin
* below the lowest.
* Per window: acq = |VHELD - VDET| as the window closes; pedestal = VHELD 3 ns after the close
* minus at the close; droop = VHELD 63 ns after the close minus 3 ns after (60 ns of hold).
* Figures: pedestal_mv, droop_mv, ped_droop_mv, acq_err_mv (worst windows, magnitudes).
vdd18 vdd18 0 dc {vdd}
vdd33 vdd33 0 dc {vdd33}
* sample drive (model of rt_lshift's output stage)
vsp sp 0 pwl(0 {vdd33} 25n {vdd33} 25.3n 0 100n 0 100.3n {vdd33} 125n {vdd33} 125.3n 0 200n 0 200.3n {vdd33} 225n {vdd33} 225.3n 0 300n 0 300.3n {vdd33} 325n {vdd33} 325.3n 0 400n 0 400.3n {vdd33} 425n {vdd33} 425.3n 0 500n 0 500.3n {vdd33} 525n {vdd33} 525.3n 0)
vsb sb 0 pwl(0 0 25n 0 25.3n {vdd33} 100n {vdd33} 100.3n 0 125n 0 125.3n {vdd33} 200n {vdd33} 200.3n 0 225n 0 225.3n {vdd33} 300n {vdd33} 300.3n 0 325n 0 325.3n {vdd33} 400n {vdd33} 400.3n 0 425n 0 425.3n {vdd33} 500n {vdd33} 500.3n 0 525n 0 525.3n {vdd33})
xinva_p shb sp vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinva_n shb sp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvb_p sh sb vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvb_n sh sb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VDET source: level through 2 kohm (the detector's output resistance, bench model)
vlev lev 0 pwl(0 0.6 100n 0.6 100.5n 1.6 200n 1.6 200.5n 0.6 300n 0.6 300.5n 1.2 400n 1.2 400.5n 1.6 500n 1.6 500.5n 0.7)
rsrc lev vdet 2k
xhold vdet sh shb vheld vdd33 0 rt_hold
* next stage: rt_comp, INN on VHELD, in reset
vlat lat 0 dc 0
xcmp vdet vheld lat cmp nbcmp vdd18 0 rt_comp
* NB_CMP for the comparator's preamp: a diode-connected nfet_01v8 W 1 L 1 fed 10 uA from VDD18
xrcb vdd18 nbcmp 0 sky130_fd_pr__res_xhigh_po w=1 l=55
xmcb nbcmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(vdet) v(vheld) v(sh) v(shb) i(vdd33)
.control
set num_threads=1
tran 10p 600n 0 20p
meas tran vh0a find v(vheld) at=25n
meas tran vd0a find v(vdet) at=25n
meas tran vh0b find v(vheld) at=28n
meas tran vh0c find v(vheld) at=88n
let ped0 = abs(vh0b - vh0a)*1000
let sped0 = (vh0b - vh0a)*1000
let dro0 = abs(vh0c - vh0b)*1000
let pd0 = abs(vh0c - vh0a)*1000
let acq0 = abs(vh0a - vd0a)*1000
echo "window 0 level 0.8: ped $&ped0 signed $&sped0 droop $&dro0 ped+droop $&pd0 acq $&acq0"
meas tran vh1a find v(vheld) at=125n
meas tran vd1a find v(vdet) at=125n
meas tran vh1b find v(vheld) at=128n
meas tran vh1c find v(vheld) at=188n
let ped1 = abs(vh1b - vh1a)*1000
let sped1 = (vh1b - vh1a)*1000
let dro1 = abs(vh1c - vh1b)*1000
let pd1 = abs(vh1c - vh1a)*1000
let acq1 = abs(vh1a - vd1a)*1000
echo "window 1 level 1.6: ped $&ped1 signed $&sped1 droop $&dro1 ped+droop $&pd1 acq $&acq1"
meas tran vh2a find v(vheld) at=225n
meas tran vd2a find v(vdet) at=225n
meas tran vh2b find v(vheld) at=228n
meas tran vh2c find v(vheld) at=288n
let ped2 = abs(vh2b - vh2a)*1000
let sped2 = (vh2b - vh2a)*1000
let dro2 = abs(vh2c - vh2b)*1000
let pd2 = abs(vh2c - vh2a)*1000
let acq2 = abs(vh2a - vd2a)*1000
echo "window 2 level 0.8: ped $&ped2 signed $&sped2 droop $&dro2 ped+droop $&pd2 acq $&acq2"
meas tran vh3a find v(vheld) at=325n
meas tran vd3a find v(vdet) at=325n
meas tran vh3b find v(vheld) at=328n
meas tran vh3c find v(vheld) at=388n
let ped3 = abs(vh3b - vh3a)*1000
let sped3 = (vh3b - vh3a)*1000
let dro3 = abs(vh3c - vh3b)*1000
let pd3 = abs(vh3c - vh3a)*1000
let acq3 = abs(vh3a - vd3a)*1000
echo "window 3 level 1.2: ped $&ped3 signed $&sped3 droop $&dro3 ped+droop $&pd3 acq $&acq3"
meas tran vh4a find v(vheld) at=425n
meas tran vd4a find v(vdet) at=425n
meas tran vh4b find v(vheld) at=428n
meas tran vh4c find v(vheld) at=488n
let ped4 = abs(vh4b - vh4a)*1000
let sped4 = (vh4b - vh4a)*1000
let dro4 = abs(vh4c - vh4b)*1000
let pd4 = abs(vh4c - vh4a)*1000
let acq4 = abs(vh4a - vd4a)*1000
echo "window 4 level 1.6: ped $&ped4 signed $&sped4 droop $&dro4 ped+droop $&pd4 acq $&acq4"
meas tran vh5a find v(vheld) at=525n
meas tran vd5a find v(vdet) at=525n
meas tran vh5b find v(vheld) at=528n
meas tran vh5c find v(vheld) at=588n
let ped5 = abs(vh5b - vh5a)*1000
let sped5 = (vh5b - vh5a)*1000
let dro5 = abs(vh5c - vh5b)*1000
let pd5 = abs(vh5c - vh5a)*1000
let acq5 = abs(vh5a - vd5a)*1000
echo "window 5 level 1.0: ped $&ped5 signed $&sped5 droop $&dro5 ped+droop $&pd5 acq $&acq5"
let pedestal_mv = ped0
if ped1 > pedestal_mv
let pedestal_mv = ped1
end
if ped2 > pedestal_mv
let pedestal_mv = ped2
end
if ped3 > pedestal_mv
let pedestal_mv = ped3
end
if ped4 > pedestal_mv
let pedestal_mv = ped4
end
if ped5 > pedestal_mv
let pedestal_mv = ped5
end
let droop_mv = dro0
if dro1 > droop_mv
let droop_mv = dro1
end
if dro2 > droop_mv
let droop_mv = dro2
end
if dro3 > droop_mv
let droop_mv = dro3
end
if dro4 > droop_mv
let droop_mv = dro4
end
if dro5 > droop_mv
let droop_mv = dro5
end
let ped_droop_mv = pd0
if pd1 > ped_droop_mv
let ped_droop_mv = pd1
end
if pd2 > ped_droop_mv
let ped_droop_mv = pd2
end
if pd3 > ped_droop_mv
let ped_droop_mv = pd3
end
if pd4 > ped_droop_mv
let ped_droop_mv = pd4
end
if pd5 > ped_droop_mv
let ped_droop_mv = pd5
end
let acq_err_mv = acq0
if acq1 > acq_err_mv
let acq_err_mv = acq1
end
if acq2 > acq_err_mv
let acq_err_mv = acq2
end
if acq3 > acq_err_mv
let acq_err_mv = acq3
end
if acq4 > acq_err_mv
let acq_err_mv = acq4
end
if acq5 > acq_err_mv
let acq_err_mv = acq5
end
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
echo "ped_droop_mv = $&ped_droop_mv"
echo "acq_err_mv = $&acq_err_mv"
.endc
.end
