* model bench, hold: rt_hold's pedestal as the search uses it. VDET from a level through 2 kohm
* (about the detector's output resistance); SAMPLE_HV / SAMPLE_HVB from kit-sized inverters on
* VDD33 driven by 3.3 V PWLs with 0.3 ns edges (as the hold bench); VHELD loaded by the real
* rt_comp's INN (in reset). Windows of 100 ns: the sample switch tracks for 50 ns (one clock)
* and holds for 50 ns (one clock, to the latch). Levels 0.6, 0.8, 1.0, 1.2, 1.4, 1.6 V, in
* that order. The pedestal is VHELD 49 ns after the close less VDET at the close (signed: the
* droop to the latch included).
.include @HEADER@
.include @NETLIST@
vdd18 vdd18 0 dc {vdd}
vdd33 vdd33 0 dc {vdd33}
vsp sp 0 pwl(0 {vdd33} 50n {vdd33} 50.3n 0 100n 0 100.3n {vdd33} 150n {vdd33} 150.3n 0 200n 0 200.3n {vdd33} 250n {vdd33} 250.3n 0 300n 0 300.3n {vdd33} 350n {vdd33} 350.3n 0 400n 0 400.3n {vdd33} 450n {vdd33} 450.3n 0 500n 0 500.3n {vdd33} 550n {vdd33} 550.3n 0)
vsb sb 0 pwl(0 0 50n 0 50.3n {vdd33} 100n {vdd33} 100.3n 0 150n 0 150.3n {vdd33} 200n {vdd33} 200.3n 0 250n 0 250.3n {vdd33} 300n {vdd33} 300.3n 0 350n 0 350.3n {vdd33} 400n {vdd33} 400.3n 0 450n 0 450.3n {vdd33} 500n {vdd33} 500.3n 0 550n 0 550.3n {vdd33})
xinva_p shb sp vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinva_n shb sp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvb_p sh sb vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvb_n sh sb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlev lev 0 pwl(0 0.6 100n 0.6 100.5n 0.8 200n 0.8 200.5n 1.0 300n 1.0 300.5n 1.2 400n 1.2 400.5n 1.4 500n 1.4 500.5n 1.6)
rsrc lev vdet 2k
xhold vdet sh shb vheld vdd33 0 rt_hold
vlat lat 0 dc 0
xcmp vdet vheld lat cmp nbcmp vdd18 0 rt_comp
xrcb vdd18 nbcmp 0 sky130_fd_pr__res_xhigh_po w=1 l=55
xmcb nbcmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(vdet) v(vheld)
.control
set num_threads=1
tran 10p 600n 0 20p
let k = 0
while k < 6
  let tc = 50n + 100n*k
  let th = tc + 49n
  meas tran vd find v(vdet) at=$&tc
  meas tran vh find v(vheld) at=$&th
  let ped = vh - vd
  echo "$&vd $&ped" >> hold_table.txt
  let k = k + 1
end
.endc
.end
