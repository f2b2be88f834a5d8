* cv_half: one varactor half's C-V (DR6, DR11), measured before the stack was sized
* One nfet_g5v0d10v5 half, L = 1 um (the stack's length), W = 100 um in 10 fingers; figures are
* per um^2 of gate. Gate at VDD18 carrying a 1 V AC probe (an .ac point at 2.14 GHz); source and
* drain tied to the centre tap, swept over the DAC's 0..vdd33 range by a DC source.
*  device 1 (plan's first choice): body at the substrate (0 V)
*     c_ct  - gate to CT (the anti-series path; tunes)
*     c_sub - gate to substrate (single-ended at T, DR11; anti-series cannot cancel it)
*  device 2 (built): body tied to CT, isolated p-well over deep n-well (pw2dn junction not
*     included here; it loads CT, not the gate)
.csparam vtop={vdd33}
vg g 0 dc {vdd} ac 1
vct1 ct1 0 dc 0
vsub sub 0 dc 0
vct2 ct2 0 dc 0
xh1 ct1 g ct1 sub sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=116 ps=116
xh2 ct2 g ct2 ct2 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=116 ps=116
.control
set num_threads=1
let area = 100*1
let w = 2*pi*2.14e9
let v = 0
let s1max = 0
let s1min = 100
let s2max = 0
let s2min = 100
let submax = 0
echo "vct_v c_ct_sub_body c_sub_sub_body c_ct_pwell_body (fF/um^2)" > cv_half.txt
while v <= vtop + 1e-6
  alter vct1 dc = v
  alter vct2 dc = v
  ac lin 1 2.14e9 2.14e9
  let c1 = imag(i(vct1))/w/area*1e15
  let cs = imag(i(vsub))/w/area*1e15
  let c2 = imag(i(vct2))/w/area*1e15
  echo "$&v $&c1 $&cs $&c2" >> cv_half.txt
* stack of two equal halves seen at T: substrate body -> series(c1,c1) + cs; p-well -> c2/2
  let st1 = c1/2 + cs
  let st2 = c2/2
  if st1 > s1max
    let s1max = st1
  end
  if st1 < s1min
    let s1min = st1
  end
  if st2 > s2max
    let s2max = st2
  end
* p-well: the minimum before the accumulation branch is the tuning end
  if st2 < s2min
    let s2min = st2
  end
  if cs > submax
    let submax = cs
  end
  let v = v + 0.05
  destroy all
end
let r1 = s1max/s1min
let r2 = s2max/s2min
echo "stack_sub_cmax_ff_um2 = $&s1max"
echo "stack_sub_cmin_ff_um2 = $&s1min"
echo "stack_sub_ratio = $&r1"
echo "c_sub_max_ff_um2 = $&submax"
echo "stack_pwell_cmax_ff_um2 = $&s2max"
echo "stack_pwell_cmin_ff_um2 = $&s2min"
echo "stack_pwell_ratio = $&r2"
.endc
.end
