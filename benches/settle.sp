* settle: rt_dac + rt_vbuf + the real rt_stack, code bits and bypass through rt_lshift (DR1)
* Six code bits and the bypass from 1.8 V (vdd) PWL sources with 0.2 ns edges through 500 ohm
* (about a sky130_fd_sc_hd__buf_2) into seven rt_lshift, whose Y / YB drive rt_dac's F / FB and
* the stack's BYP / BYP_B. The stack's T and VDD18 are tied to the VDD18 supply. rt_dac's NB_BUF
* from a diode-connected nfet_g5v0d10v5 W 2 L 2 fed about 10 uA by a kit resistor; rt_vbuf is
* biased from rt_dac's NB_VB.
* Part A, the end of a calibration: code 32 (parked) to 400 ns, then steps of +16, -8, +4, -2 on
* 50 ns clocks (48, 40, 44, 42 at 400, 450, 500, 550 ns); the bypass opens at 600 ns (BYP falls)
* and the taps hang on their 200 kohm.
* Part B, the judged steps, each from a long hold with the bypass on (closed again at 800 ns):
* 48 at 800 ns, down 16 to 32 at 1000, up 16 to 48 at 1200, 0 at 1400, up 63 to 63 at 1600
* (fs_up); the bypass opens at 1800 (code 63) and closes at 1950; down 63 to 0 at 2000 (fs_down,
* printed only); the bypass opens at 2200 (code 0). Residual of each tap 45 ns after the edge at
* the shifters' inputs against its value 5 ns before the next event, in LSB (the taps' own code
* 63 minus code 0 over 63, at 1795 / 2195 ns); the worst of the four taps; settle_time_*: the
* last time tap 1 is more than 1/4 LSB from its final value, after the edge.
* ct_guard_code42/63/0_mv: the largest |CTk - VB| 100 ns after each opening (700, 1900, 2300 ns);
* ct_guard_mv the worst of the three. Part A's 50 ns steps have no final value within their
* clock; the last one (2 codes at 550 ns) is printed against the value at 595 ns.
v18 vdd18 0 dc {vdd}
v33 vdd33 0 dc {vdd33}
* DAC, buffer and shifter supplies on their own 0 V sources
vsd vdd33 vdd33d dc 0
vsb vdd33 vdd33b dc 0
vsl vdd33 vdd33l dc 0
va0 a0s 0 pwl(0 {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 450n {0*vdd} 450.2n {0*vdd} 500n {0*vdd} 500.2n {0*vdd} 550n {0*vdd} 550.2n {0*vdd} 800n {0*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {0*vdd} 1600n {0*vdd} 1600.2n {1*vdd} 2000n {1*vdd} 2000.2n {0*vdd})
ra0 a0s a0 500
xls0 a0 f0 fb0 vdd18 vdd33l 0 rt_lshift
va1 a1s 0 pwl(0 {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 450n {0*vdd} 450.2n {0*vdd} 500n {0*vdd} 500.2n {0*vdd} 550n {0*vdd} 550.2n {1*vdd} 800n {1*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {0*vdd} 1600n {0*vdd} 1600.2n {1*vdd} 2000n {1*vdd} 2000.2n {0*vdd})
ra1 a1s a1 500
xls1 a1 f1 fb1 vdd18 vdd33l 0 rt_lshift
va2 a2s 0 pwl(0 {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 450n {0*vdd} 450.2n {0*vdd} 500n {0*vdd} 500.2n {1*vdd} 550n {1*vdd} 550.2n {0*vdd} 800n {0*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {0*vdd} 1600n {0*vdd} 1600.2n {1*vdd} 2000n {1*vdd} 2000.2n {0*vdd})
ra2 a2s a2 500
xls2 a2 f2 fb2 vdd18 vdd33l 0 rt_lshift
va3 a3s 0 pwl(0 {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 450n {0*vdd} 450.2n {1*vdd} 500n {1*vdd} 500.2n {1*vdd} 550n {1*vdd} 550.2n {1*vdd} 800n {1*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {0*vdd} 1600n {0*vdd} 1600.2n {1*vdd} 2000n {1*vdd} 2000.2n {0*vdd})
ra3 a3s a3 500
xls3 a3 f3 fb3 vdd18 vdd33l 0 rt_lshift
va4 a4s 0 pwl(0 {0*vdd} 400n {0*vdd} 400.2n {1*vdd} 450n {1*vdd} 450.2n {0*vdd} 500n {0*vdd} 500.2n {0*vdd} 550n {0*vdd} 550.2n {0*vdd} 800n {0*vdd} 800.2n {1*vdd} 1000n {1*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {1*vdd} 1400n {1*vdd} 1400.2n {0*vdd} 1600n {0*vdd} 1600.2n {1*vdd} 2000n {1*vdd} 2000.2n {0*vdd})
ra4 a4s a4 500
xls4 a4 f4 fb4 vdd18 vdd33l 0 rt_lshift
va5 a5s 0 pwl(0 {1*vdd} 400n {1*vdd} 400.2n {1*vdd} 450n {1*vdd} 450.2n {1*vdd} 500n {1*vdd} 500.2n {1*vdd} 550n {1*vdd} 550.2n {1*vdd} 800n {1*vdd} 800.2n {1*vdd} 1000n {1*vdd} 1000.2n {1*vdd} 1200n {1*vdd} 1200.2n {1*vdd} 1400n {1*vdd} 1400.2n {0*vdd} 1600n {0*vdd} 1600.2n {1*vdd} 2000n {1*vdd} 2000.2n {0*vdd})
ra5 a5s a5 500
xls5 a5 f5 fb5 vdd18 vdd33l 0 rt_lshift
vab abs 0 pwl(0 {1*vdd} 600n {1*vdd} 600.2n {0*vdd} 800n {0*vdd} 800.2n {1*vdd} 1800n {1*vdd} 1800.2n {0*vdd} 1950n {0*vdd} 1950.2n {1*vdd} 2200n {1*vdd} 2200.2n {0*vdd})
rab abs abyp 500
xlsb abyp byp bypb vdd18 vdd33l 0 rt_lshift
* NB_BUF for rt_dac (its bandgap amplifier): about 10 uA from a res_xhigh_po into a diode-connected
* W 2 L 2 nfet; rt_vbuf takes its bias NB_VB from rt_dac
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* operating-point hints for rt_dac's loops (without them the .op falls back to gmin stepping)
.nodeset v(xdac.va)=0.7 v(xdac.vb_)=0.7 v(xdac.e2)=0.64 v(xdac.out)=1.1 v(xdac.pg)={vdd33-1.17}
.nodeset v(xdac.pc)={vdd33-1.36} v(xdac.nn)=1.0 v(xdac.nk)=1.25 v(xdac.x)={vdd33-1.43} v(xdac.sns)={vdd33}
.nodeset v(xdac.sq)={vdd-0.65} v(xdac.tq)={vdd+0.44} v(xdac.sb)={vdd-0.65} v(xdac.t63)={vdd+0.44}
xdac f5 f4 f3 f2 f1 f0 fb5 fb4 fb3 fb2 fb1 fb0 vtap vdd18 vdd33d 0 nbuf nbvb rt_dac
xbuf vtap vb nbvb vdd33b 0 rt_vbuf
* the real load: the chain, T and its outer gate on the VDD18 supply
xstack vdd18 vdd18 vb byp bypb vdd33 0 xstack_ct1 xstack_ct2 xstack_ct3 xstack_ct4 xstack_dn1 xstack_dn2 xstack_dn3 xstack_dn4 rt_stack
.csparam v18c={vdd}
.save v(vtap) v(vb) v(xstack_ct1) v(xstack_ct2) v(xstack_ct3) v(xstack_ct4) v(xstack.g2) v(xstack.g3) v(xstack.g4) v(nbuf) v(byp) i(vsd) i(vsb) i(vsl) i(v18)
.control
set num_threads=1
tran 0.1n 2310n
* the taps' own LSB: code 63 (held 1600..1800) minus code 0 (held 1800..2000)
meas tran c63_1 find v(xstack_ct1) at=1795n
meas tran c00_1 find v(xstack_ct1) at=2195n
meas tran c63_2 find v(xstack_ct2) at=1795n
meas tran c00_2 find v(xstack_ct2) at=2195n
meas tran c63_3 find v(xstack_ct3) at=1795n
meas tran c00_3 find v(xstack_ct3) at=2195n
meas tran c63_4 find v(xstack_ct4) at=1795n
meas tran c00_4 find v(xstack_ct4) at=2195n
let lsb_s = ((c63_1 - c00_1) + (c63_2 - c00_2) + (c63_3 - c00_3) + (c63_4 - c00_4))/4/63
* VB rises with the code: an LSB that is not positive is a fault, and every residue below
* divides by it (a negative one would read every residue as 0)
if lsb_s <= 0
  echo "settle: error: the taps' LSB is $&lsb_s V, not positive"
  quit 1
end
let lsb = abs(lsb_s)
let lsbmv = lsb*1e3
echo "tap_lsb_mv = $&lsbmv"
let rw16 = 0
let rwfs = 0
let rwfsd = 0
let tw = 0
let rw_down16 = 0
meas tran f_down16_1 find v(xstack_ct1) at=1195n
meas tran v_down16_1 find v(xstack_ct1) at=1045n
let r = abs(v_down16_1 - f_down16_1)/lsb
if r > rw_down16
  let rw_down16 = r
end
meas tran f_down16_2 find v(xstack_ct2) at=1195n
meas tran v_down16_2 find v(xstack_ct2) at=1045n
let r = abs(v_down16_2 - f_down16_2)/lsb
if r > rw_down16
  let rw_down16 = r
end
meas tran f_down16_3 find v(xstack_ct3) at=1195n
meas tran v_down16_3 find v(xstack_ct3) at=1045n
let r = abs(v_down16_3 - f_down16_3)/lsb
if r > rw_down16
  let rw_down16 = r
end
meas tran f_down16_4 find v(xstack_ct4) at=1195n
meas tran v_down16_4 find v(xstack_ct4) at=1045n
let r = abs(v_down16_4 - f_down16_4)/lsb
if r > rw_down16
  let rw_down16 = r
end
let err = abs(v(xstack_ct1) - f_down16_1)
let msk = (err gt 0.25*lsb) * (time gt 1000e-9) * (time lt 1195e-9)
let ts_down16 = (vecmax(msk*time) - 1000e-9)*1e9
echo "settle_resid_down16_lsb = $&rw_down16"
echo "settle_time_down16_ns = $&ts_down16"
let rw_up16 = 0
meas tran f_up16_1 find v(xstack_ct1) at=1395n
meas tran v_up16_1 find v(xstack_ct1) at=1245n
let r = abs(v_up16_1 - f_up16_1)/lsb
if r > rw_up16
  let rw_up16 = r
end
meas tran f_up16_2 find v(xstack_ct2) at=1395n
meas tran v_up16_2 find v(xstack_ct2) at=1245n
let r = abs(v_up16_2 - f_up16_2)/lsb
if r > rw_up16
  let rw_up16 = r
end
meas tran f_up16_3 find v(xstack_ct3) at=1395n
meas tran v_up16_3 find v(xstack_ct3) at=1245n
let r = abs(v_up16_3 - f_up16_3)/lsb
if r > rw_up16
  let rw_up16 = r
end
meas tran f_up16_4 find v(xstack_ct4) at=1395n
meas tran v_up16_4 find v(xstack_ct4) at=1245n
let r = abs(v_up16_4 - f_up16_4)/lsb
if r > rw_up16
  let rw_up16 = r
end
let err = abs(v(xstack_ct1) - f_up16_1)
let msk = (err gt 0.25*lsb) * (time gt 1200e-9) * (time lt 1395e-9)
let ts_up16 = (vecmax(msk*time) - 1200e-9)*1e9
echo "settle_resid_up16_lsb = $&rw_up16"
echo "settle_time_up16_ns = $&ts_up16"
let rw_fs_up = 0
meas tran f_fs_up_1 find v(xstack_ct1) at=1795n
meas tran v_fs_up_1 find v(xstack_ct1) at=1645n
let r = abs(v_fs_up_1 - f_fs_up_1)/lsb
if r > rw_fs_up
  let rw_fs_up = r
end
meas tran f_fs_up_2 find v(xstack_ct2) at=1795n
meas tran v_fs_up_2 find v(xstack_ct2) at=1645n
let r = abs(v_fs_up_2 - f_fs_up_2)/lsb
if r > rw_fs_up
  let rw_fs_up = r
end
meas tran f_fs_up_3 find v(xstack_ct3) at=1795n
meas tran v_fs_up_3 find v(xstack_ct3) at=1645n
let r = abs(v_fs_up_3 - f_fs_up_3)/lsb
if r > rw_fs_up
  let rw_fs_up = r
end
meas tran f_fs_up_4 find v(xstack_ct4) at=1795n
meas tran v_fs_up_4 find v(xstack_ct4) at=1645n
let r = abs(v_fs_up_4 - f_fs_up_4)/lsb
if r > rw_fs_up
  let rw_fs_up = r
end
let err = abs(v(xstack_ct1) - f_fs_up_1)
let msk = (err gt 0.25*lsb) * (time gt 1600e-9) * (time lt 1795e-9)
let ts_fs_up = (vecmax(msk*time) - 1600e-9)*1e9
echo "settle_resid_fs_up_lsb = $&rw_fs_up"
echo "settle_time_fs_up_ns = $&ts_fs_up"
let rw_fs_down = 0
meas tran f_fs_down_1 find v(xstack_ct1) at=2195n
meas tran v_fs_down_1 find v(xstack_ct1) at=2045n
let r = abs(v_fs_down_1 - f_fs_down_1)/lsb
if r > rw_fs_down
  let rw_fs_down = r
end
meas tran f_fs_down_2 find v(xstack_ct2) at=2195n
meas tran v_fs_down_2 find v(xstack_ct2) at=2045n
let r = abs(v_fs_down_2 - f_fs_down_2)/lsb
if r > rw_fs_down
  let rw_fs_down = r
end
meas tran f_fs_down_3 find v(xstack_ct3) at=2195n
meas tran v_fs_down_3 find v(xstack_ct3) at=2045n
let r = abs(v_fs_down_3 - f_fs_down_3)/lsb
if r > rw_fs_down
  let rw_fs_down = r
end
meas tran f_fs_down_4 find v(xstack_ct4) at=2195n
meas tran v_fs_down_4 find v(xstack_ct4) at=2045n
let r = abs(v_fs_down_4 - f_fs_down_4)/lsb
if r > rw_fs_down
  let rw_fs_down = r
end
let err = abs(v(xstack_ct1) - f_fs_down_1)
let msk = (err gt 0.25*lsb) * (time gt 2000e-9) * (time lt 2195e-9)
let ts_fs_down = (vecmax(msk*time) - 2000e-9)*1e9
echo "settle_resid_fs_down_lsb = $&rw_fs_down"
echo "settle_time_fs_down_ns = $&ts_fs_down"
let rw16 = rw_down16
if rw_up16 > rw16
  let rw16 = rw_up16
end
let rwj = rw16
if rw_fs_up > rwj
  let rwj = rw_fs_up
end
echo "settle_resid_16_lsb = $&rw16"
echo "settle_resid_lsb = $&rwj"
* part A: the search's last steps, then the bypass opens at 600 ns
meas tran v_a16 find v(xstack_ct1) at=445n
meas tran v_a8 find v(xstack_ct1) at=495n
meas tran v_a4 find v(xstack_ct1) at=545n
meas tran v_a2 find v(xstack_ct1) at=595n
meas tran v_a595 find v(xstack_ct1) at=595n
let ra2 = abs(v_a2 - v_a595)/lsb
echo "settle_resid_a2_vs_595_lsb = $&ra2"
meas tran vb_595 find v(vb) at=595n
let g595 = 0
meas tran c595_1 find v(xstack_ct1) at=595n
let d = abs(c595_1 - vb_595)*1e3
if d > g595
  let g595 = d
end
meas tran c595_2 find v(xstack_ct2) at=595n
let d = abs(c595_2 - vb_595)*1e3
if d > g595
  let g595 = d
end
meas tran c595_3 find v(xstack_ct3) at=595n
let d = abs(c595_3 - vb_595)*1e3
if d > g595
  let g595 = d
end
meas tran c595_4 find v(xstack_ct4) at=595n
let d = abs(c595_4 - vb_595)*1e3
if d > g595
  let g595 = d
end
meas tran vb_650 find v(vb) at=650n
let g650 = 0
meas tran c650_1 find v(xstack_ct1) at=650n
let d = abs(c650_1 - vb_650)*1e3
if d > g650
  let g650 = d
end
meas tran c650_2 find v(xstack_ct2) at=650n
let d = abs(c650_2 - vb_650)*1e3
if d > g650
  let g650 = d
end
meas tran c650_3 find v(xstack_ct3) at=650n
let d = abs(c650_3 - vb_650)*1e3
if d > g650
  let g650 = d
end
meas tran c650_4 find v(xstack_ct4) at=650n
let d = abs(c650_4 - vb_650)*1e3
if d > g650
  let g650 = d
end
meas tran vb_700 find v(vb) at=700n
let g700 = 0
meas tran c700_1 find v(xstack_ct1) at=700n
let d = abs(c700_1 - vb_700)*1e3
if d > g700
  let g700 = d
end
meas tran c700_2 find v(xstack_ct2) at=700n
let d = abs(c700_2 - vb_700)*1e3
if d > g700
  let g700 = d
end
meas tran c700_3 find v(xstack_ct3) at=700n
let d = abs(c700_3 - vb_700)*1e3
if d > g700
  let g700 = d
end
meas tran c700_4 find v(xstack_ct4) at=700n
let d = abs(c700_4 - vb_700)*1e3
if d > g700
  let g700 = d
end
meas tran vb_1900 find v(vb) at=1900n
let g1900 = 0
meas tran c1900_1 find v(xstack_ct1) at=1900n
let d = abs(c1900_1 - vb_1900)*1e3
if d > g1900
  let g1900 = d
end
meas tran c1900_2 find v(xstack_ct2) at=1900n
let d = abs(c1900_2 - vb_1900)*1e3
if d > g1900
  let g1900 = d
end
meas tran c1900_3 find v(xstack_ct3) at=1900n
let d = abs(c1900_3 - vb_1900)*1e3
if d > g1900
  let g1900 = d
end
meas tran c1900_4 find v(xstack_ct4) at=1900n
let d = abs(c1900_4 - vb_1900)*1e3
if d > g1900
  let g1900 = d
end
meas tran vb_2300 find v(vb) at=2300n
let g2300 = 0
meas tran c2300_1 find v(xstack_ct1) at=2300n
let d = abs(c2300_1 - vb_2300)*1e3
if d > g2300
  let g2300 = d
end
meas tran c2300_2 find v(xstack_ct2) at=2300n
let d = abs(c2300_2 - vb_2300)*1e3
if d > g2300
  let g2300 = d
end
meas tran c2300_3 find v(xstack_ct3) at=2300n
let d = abs(c2300_3 - vb_2300)*1e3
if d > g2300
  let g2300 = d
end
meas tran c2300_4 find v(xstack_ct4) at=2300n
let d = abs(c2300_4 - vb_2300)*1e3
if d > g2300
  let g2300 = d
end
echo "ct_vs_vb_before_open_mv = $&g595"
echo "ct_vs_vb_50ns_mv = $&g650"
echo "ct_guard_code42_mv = $&g700"
echo "ct_guard_code63_mv = $&g1900"
echo "ct_guard_code0_mv = $&g2300"
let gw = g700
if g1900 > gw
  let gw = g1900
end
if g2300 > gw
  let gw = g2300
end
echo "ct_guard_mv = $&gw"
* the inner gates against VDD18 100 ns after the opening
let gg = 0
meas tran g2_700 find v(xstack.g2) at=700n
let d = abs(g2_700 - v18c)*1e3
if d > gg
  let gg = d
end
meas tran g3_700 find v(xstack.g3) at=700n
let d = abs(g3_700 - v18c)*1e3
if d > gg
  let gg = d
end
meas tran g4_700 find v(xstack.g4) at=700n
let d = abs(g4_700 - v18c)*1e3
if d > gg
  let gg = d
end
echo "gate_vs_vdd18_700_mv = $&gg"
meas tran idac avg i(vsd) from=300n to=395n
meas tran ibuf avg i(vsb) from=300n to=395n
meas tran ils avg i(vsl) from=300n to=395n
let idu = abs(idac)*1e6
let ibu = abs(ibuf)*1e6
let ilu = abs(ils)*1e6
echo "i_dac_vdd33_ua = $&idu"
echo "i_vbuf_vdd33_ua = $&ibu"
echo "i_lshift_vdd33_idle_ua = $&ilu"
.endc
.end
