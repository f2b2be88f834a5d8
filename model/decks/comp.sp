* model bench, comparator: rt_comp's signed offset at the common mode of the search (VDET at the
* calibration level, from the detector deck of the same run), as the comp bench's first two runs.
* INP: a stand-in of rt_detector's output (8 kohm into its RC ladder of kit resistors and MIM
* capacitors). INN: 1 pF of MIM (VHELD) charged to the common mode through a kit nfet_g5v0d10v5
* switch that opens 5 ns before LATCH first rises. LATCH every 20 ns (high 10 ns) through a kit
* sky130_fd_sc_hd__buf_2; CMP loaded by a kit buffer. Run 0 reads INN's pedestal from the
* switch's opening; run 1 ramps INP's source from 3 mV below to 3 mV above it over 60
* decisions: the offset is V(INP) - V(INN) at the first decision giving CMP = 1, less half a step.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
vdd18 vdd18 0 dc {vdd}
vdlog vdlog 0 dc {vdd}
vdbias vdbias 0 dc {vdd}
xrb vdbias nbcmp 0 sky130_fd_pr__res_high_po w=1 l=288
xmref nbcmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm cm 0 dc @CM@
vd inps cm pulse(-3m 3m 30n 1200n 1n 10u 20u)
xr0 inps n1 0 sky130_fd_pr__res_high_po w=1 l=23.5
xc0 n1 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xr1 n1 n2 0 sky130_fd_pr__res_high_po w=1 l=5
xc1 n2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2 n2 inp 0 sky130_fd_pr__res_high_po w=1 l=11
xc2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
vsg sg 0 pulse({vdd33} 0 14n 2n 2n 10u 20u)
xsw cm sg inn 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vlin lin 0 pulse(0 {vdd} 19.5n 0.2n 0.2n 9.8n 20n)
xbl lin 0 0 vdlog vdlog latchc sky130_fd_sc_hd__buf_2
xcmp inp inn latchc cmp nbcmp vdd18 0 rt_comp
xld cmp 0 0 vdlog vdlog cmpb sky130_fd_sc_hd__buf_1
.ic v(xcmp.q)=0
.save v(inp) v(inn) v(cm) v(cmp) v(latchc)
.control
set num_threads=1
tran 20p 19n 0 50p
meas tran vinn0 find v(inn) at=19n
let ped = vinn0 - v(cm)[0]
let r1lo = ped - 3m
let r1hi = ped + 3m
alter @vd[pulse] = [ $&r1lo $&r1hi 30n 1200n 1n 10u 20u ]
tran 20p 1240n 0 50p
meas tran tl0 when v(latchc)=0.9 rise=1 from=15n
meas tran tflip when v(cmp)=0.9 rise=1 from=25n
let k = floor((tflip - tl0)/20n)
let te = tl0 + 20n*k - 0.2n
let vdiff1 = v(inp) - v(inn)
meas tran vdf find vdiff1 at=te
let vthr = vdf - 0.05m
echo "$&vthr" > comp_offset.txt
.endc
.end
