* settle: DAC + rt_vbuf + bypass switch + 12 pF, code steps through rt_lshift (DR1)
* Code bits from 1.8 V (vdd) PWL sources with 0.2 ns edges through 500 ohm (about a
* sky130_fd_sc_hd__buf_2) into eight rt_lshift, whose Y / YB drive rt_dac's D / DB.
* Codes [0, 255, 0, 128, 192, 128, 64], one every 250 ns. Steps judged: 0->255, 255->0 (full scale) and
* 128->192, 192->128, 128->64 (+-64 around mid-scale); 0->128 is printed for information.
* Residual at 30 ns after the code edge against the value 5 ns before the next edge, in
* ideal LSB (0.363*VDD33/255), at CT (the 12 pF node behind the bypass switch).
v18 vdd18 0 dc {vdd}
v33 vdd33 0 dc {vdd33}
* DAC string and buffer supplies on their own 0 V sources
vsd vdd33 vdd33d dc 0
vsb vdd33 vdd33b dc 0
vsl vdd33 vdd33l dc 0
va0 a0s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1250n {0*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {0*vdd})
ra0 a0s a0 500
xls0 a0 d0 db0 vdd18 vdd33l 0 rt_lshift
va1 a1s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1250n {0*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {0*vdd})
ra1 a1s a1 500
xls1 a1 d1 db1 vdd18 vdd33l 0 rt_lshift
va2 a2s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1250n {0*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {0*vdd})
ra2 a2s a2 500
xls2 a2 d2 db2 vdd18 vdd33l 0 rt_lshift
va3 a3s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1250n {0*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {0*vdd})
ra3 a3s a3 500
xls3 a3 d3 db3 vdd18 vdd33l 0 rt_lshift
va4 a4s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1250n {0*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {0*vdd})
ra4 a4s a4 500
xls4 a4 d4 db4 vdd18 vdd33l 0 rt_lshift
va5 a5s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1250n {0*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {0*vdd})
ra5 a5s a5 500
xls5 a5 d5 db5 vdd18 vdd33l 0 rt_lshift
va6 a6s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {0*vdd} 1000n {0*vdd} 1000.2n {1*vdd} 1250n {1*vdd} 1250.2n {0*vdd} 1500n {0*vdd} 1500.2n {1*vdd})
ra6 a6s a6 500
xls6 a6 d6 db6 vdd18 vdd33l 0 rt_lshift
va7 a7s 0 pwl(0 {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 500n {1*vdd} 500.2n {0*vdd} 750n {0*vdd} 750.2n {1*vdd} 1000n {1*vdd} 1000.2n {1*vdd} 1250n {1*vdd} 1250.2n {1*vdd} 1500n {1*vdd} 1500.2n {0*vdd})
ra7 a7s a7 500
xls7 a7 d7 db7 vdd18 vdd33l 0 rt_lshift
xdac d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 vtap vdd33d 0 rt_dac
* bias for rt_vbuf: about 10 uA from a res_xhigh_po into a diode-connected W 2 L 2 nfet
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf vtap vb nbuf vdd33b 0 rt_vbuf
* bypass switch on: kit nfet + pfet g5v0d10v5 W 20 L 0.5, gates at VDD33 / VSS
xsn vb vdd33 ct 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp vb 0 ct vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 12 pF kit MIM
xcl ct 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.save v(ct) v(vtap) v(vb) i(vsd) i(vsb) i(vsl) i(v18)
.csparam vtop={vdd33}
.control
set num_threads=1
tran 0.1n 1750n
let lsb = 0.363*vtop/255
let q = 0.25*lsb
let err = 0*time
let msk = 0*time
meas tran vf_fs_up find v(ct) at=495n
meas tran v30_fs_up find v(ct) at=280n
let r_fs_up = abs(v30_fs_up - vf_fs_up)/lsb
let err = abs(v(ct) - vf_fs_up)
let msk = (err gt q) * (time gt 250e-9) * (time lt 495e-9)
let ts_fs_up = (vecmax(msk*time) - 250e-9)*1e9
echo "resid30_fs_up_lsb = $&r_fs_up"
echo "tsettle_fs_up_ns = $&ts_fs_up"
meas tran vtf_fs_up find v(vtap) at=495n
meas tran vt30_fs_up find v(vtap) at=280n
let rt_fs_up = abs(vt30_fs_up - vtf_fs_up)/lsb
echo "vtap_resid30_fs_up_lsb = $&rt_fs_up"
meas tran vf_fs_down find v(ct) at=745n
meas tran v30_fs_down find v(ct) at=530n
let r_fs_down = abs(v30_fs_down - vf_fs_down)/lsb
let err = abs(v(ct) - vf_fs_down)
let msk = (err gt q) * (time gt 500e-9) * (time lt 745e-9)
let ts_fs_down = (vecmax(msk*time) - 500e-9)*1e9
echo "resid30_fs_down_lsb = $&r_fs_down"
echo "tsettle_fs_down_ns = $&ts_fs_down"
meas tran vtf_fs_down find v(vtap) at=745n
meas tran vt30_fs_down find v(vtap) at=530n
let rt_fs_down = abs(vt30_fs_down - vtf_fs_down)/lsb
echo "vtap_resid30_fs_down_lsb = $&rt_fs_down"
meas tran vf_up128 find v(ct) at=995n
meas tran v30_up128 find v(ct) at=780n
let r_up128 = abs(v30_up128 - vf_up128)/lsb
let err = abs(v(ct) - vf_up128)
let msk = (err gt q) * (time gt 750e-9) * (time lt 995e-9)
let ts_up128 = (vecmax(msk*time) - 750e-9)*1e9
echo "resid30_up128_lsb = $&r_up128"
echo "tsettle_up128_ns = $&ts_up128"
meas tran vtf_up128 find v(vtap) at=995n
meas tran vt30_up128 find v(vtap) at=780n
let rt_up128 = abs(vt30_up128 - vtf_up128)/lsb
echo "vtap_resid30_up128_lsb = $&rt_up128"
meas tran vf_up64 find v(ct) at=1245n
meas tran v30_up64 find v(ct) at=1030n
let r_up64 = abs(v30_up64 - vf_up64)/lsb
let err = abs(v(ct) - vf_up64)
let msk = (err gt q) * (time gt 1000e-9) * (time lt 1245e-9)
let ts_up64 = (vecmax(msk*time) - 1000e-9)*1e9
echo "resid30_up64_lsb = $&r_up64"
echo "tsettle_up64_ns = $&ts_up64"
meas tran vtf_up64 find v(vtap) at=1245n
meas tran vt30_up64 find v(vtap) at=1030n
let rt_up64 = abs(vt30_up64 - vtf_up64)/lsb
echo "vtap_resid30_up64_lsb = $&rt_up64"
meas tran vf_down64a find v(ct) at=1495n
meas tran v30_down64a find v(ct) at=1280n
let r_down64a = abs(v30_down64a - vf_down64a)/lsb
let err = abs(v(ct) - vf_down64a)
let msk = (err gt q) * (time gt 1250e-9) * (time lt 1495e-9)
let ts_down64a = (vecmax(msk*time) - 1250e-9)*1e9
echo "resid30_down64a_lsb = $&r_down64a"
echo "tsettle_down64a_ns = $&ts_down64a"
meas tran vtf_down64a find v(vtap) at=1495n
meas tran vt30_down64a find v(vtap) at=1280n
let rt_down64a = abs(vt30_down64a - vtf_down64a)/lsb
echo "vtap_resid30_down64a_lsb = $&rt_down64a"
meas tran vf_down64b find v(ct) at=1745n
meas tran v30_down64b find v(ct) at=1530n
let r_down64b = abs(v30_down64b - vf_down64b)/lsb
let err = abs(v(ct) - vf_down64b)
let msk = (err gt q) * (time gt 1500e-9) * (time lt 1745e-9)
let ts_down64b = (vecmax(msk*time) - 1500e-9)*1e9
echo "resid30_down64b_lsb = $&r_down64b"
echo "tsettle_down64b_ns = $&ts_down64b"
meas tran vtf_down64b find v(vtap) at=1745n
meas tran vt30_down64b find v(vtap) at=1530n
let rt_down64b = abs(vt30_down64b - vtf_down64b)/lsb
echo "vtap_resid30_down64b_lsb = $&rt_down64b"
let rfs = r_fs_up
if r_fs_down > rfs
  let rfs = r_fs_down
end
let r64 = r_up64
if r_down64a > r64
  let r64 = r_down64a
end
if r_down64b > r64
  let r64 = r_down64b
end
let rw = rfs
if r64 > rw
  let rw = r64
end
let tfs = ts_fs_up
if ts_fs_down > tfs
  let tfs = ts_fs_down
end
let t64 = ts_up64
if ts_down64a > t64
  let t64 = ts_down64a
end
if ts_down64b > t64
  let t64 = ts_down64b
end
let tw = tfs
if t64 > tw
  let tw = t64
end
meas tran idac avg i(vsd) from=10n to=245n
meas tran ibuf avg i(vsb) from=10n to=245n
meas tran ils avg i(vsl) from=200n to=245n
meas tran i18 avg i(v18) from=200n to=245n
let idu = abs(idac)*1e6
let ibu = abs(ibuf)*1e6
let ilu = abs(ils)*1e6
let i18u = abs(i18)*1e6
echo "settle_resid_fs_lsb = $&rfs"
echo "settle_resid_64_lsb = $&r64"
echo "settle_resid_lsb = $&rw"
echo "settle_time_fs_ns = $&tfs"
echo "settle_time_64_ns = $&t64"
echo "settle_time_ns = $&tw"
echo "i_dac_vdd33_ua = $&idu"
echo "i_vbuf_vdd33_ua = $&ibu"
echo "i_lshift_vdd33_idle_ua = $&ilu"
echo "i_lshift_vdd18_idle_ua = $&i18u"
.endc
.end
