* settle: rt_dac + rt_vbuf + the real rt_stack (bypass on), code steps through rt_lshift (DR1)
* Code bits from 1.8 V (vdd) PWL sources with 0.2 ns edges through 500 ohm (about a
* sky130_fd_sc_hd__buf_2) into eight rt_lshift, whose Y / YB drive rt_dac's D / DB; a ninth
* rt_lshift with its input at VDD18 drives the stack's BYP / BYP_B (bypass on). The stack's T and
* VDD18 are tied to the VDD18 supply.
* Codes [88, 168, 88, 120, 136, 120, 0, 255], changing at 200, 400, 600, 800, 1000, 1200, 1400 ns.
* Steps judged: 88->168 (up80), 168->88 (down80), 120->136 (up16), 136->120 (down16); 0->255
* (fs_up) is printed for information. Residual 40 ns after the code edge at the shifters' inputs
* against the value 5 ns before the next edge, in ideal LSB (0.363*VDD33/255), at VB and at CT;
* time to 1/4 LSB (the last time the error exceeds 1/4 LSB, after the edge); overshoot beyond
* the final value in the step's direction, in LSB (0 when none).
v18 vdd18 0 dc {vdd}
v33 vdd33 0 dc {vdd33}
* DAC string, buffer and shifter supplies on their own 0 V sources
vsd vdd33 vdd33d dc 0
vsb vdd33 vdd33b dc 0
vsl vdd33 vdd33l dc 0
va0 a0s 0 pwl(0 {0*vdd} 200n {0*vdd} 200.2n {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 600n {0*vdd} 600.2n {0*vdd} 800n {0*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra0 a0s a0 500
xls0 a0 d0 db0 vdd18 vdd33l 0 rt_lshift
va1 a1s 0 pwl(0 {0*vdd} 200n {0*vdd} 200.2n {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 600n {0*vdd} 600.2n {0*vdd} 800n {0*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra1 a1s a1 500
xls1 a1 d1 db1 vdd18 vdd33l 0 rt_lshift
va2 a2s 0 pwl(0 {0*vdd} 200n {0*vdd} 200.2n {0*vdd} 400n {0*vdd} 400.2n {0*vdd} 600n {0*vdd} 600.2n {0*vdd} 800n {0*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra2 a2s a2 500
xls2 a2 d2 db2 vdd18 vdd33l 0 rt_lshift
va3 a3s 0 pwl(0 {1*vdd} 200n {1*vdd} 200.2n {1*vdd} 400n {1*vdd} 400.2n {1*vdd} 600n {1*vdd} 600.2n {1*vdd} 800n {1*vdd} 800.2n {1*vdd} 1000n {1*vdd} 1000.2n {1*vdd} 1200n {1*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra3 a3s a3 500
xls3 a3 d3 db3 vdd18 vdd33l 0 rt_lshift
va4 a4s 0 pwl(0 {1*vdd} 200n {1*vdd} 200.2n {0*vdd} 400n {0*vdd} 400.2n {1*vdd} 600n {1*vdd} 600.2n {1*vdd} 800n {1*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {1*vdd} 1200n {1*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra4 a4s a4 500
xls4 a4 d4 db4 vdd18 vdd33l 0 rt_lshift
va5 a5s 0 pwl(0 {0*vdd} 200n {0*vdd} 200.2n {1*vdd} 400n {1*vdd} 400.2n {0*vdd} 600n {0*vdd} 600.2n {1*vdd} 800n {1*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {1*vdd} 1200n {1*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra5 a5s a5 500
xls5 a5 d5 db5 vdd18 vdd33l 0 rt_lshift
va6 a6s 0 pwl(0 {1*vdd} 200n {1*vdd} 200.2n {0*vdd} 400n {0*vdd} 400.2n {1*vdd} 600n {1*vdd} 600.2n {1*vdd} 800n {1*vdd} 800.2n {0*vdd} 1000n {0*vdd} 1000.2n {1*vdd} 1200n {1*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra6 a6s a6 500
xls6 a6 d6 db6 vdd18 vdd33l 0 rt_lshift
va7 a7s 0 pwl(0 {0*vdd} 200n {0*vdd} 200.2n {1*vdd} 400n {1*vdd} 400.2n {0*vdd} 600n {0*vdd} 600.2n {0*vdd} 800n {0*vdd} 800.2n {1*vdd} 1000n {1*vdd} 1000.2n {0*vdd} 1200n {0*vdd} 1200.2n {0*vdd} 1400n {0*vdd} 1400.2n {1*vdd})
ra7 a7s a7 500
xls7 a7 d7 db7 vdd18 vdd33l 0 rt_lshift
* bypass control: input at VDD18 through 500 ohm, BYP high, BYP_B low
rab vdd18 abyp 500
xlsb abyp byp bypb vdd18 vdd33l 0 rt_lshift
xdac d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 vtap vdd33d 0 rt_dac
* bias for rt_vbuf: about 10 uA from a res_xhigh_po into a diode-connected W 2 L 2 nfet
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf vtap vb nbuf vdd33b 0 rt_vbuf
* the real load: the varactor stack, bypass on
xstack vdd18 vdd18 ct vb byp bypb vdd33 0 rt_stack
.save v(ct) v(vtap) v(vb) v(nbuf) i(vsd) i(vsb) i(vsl) i(v18)
.csparam vtop={vdd33}
.control
set num_threads=1
tran 0.1n 1700n
let lsb = 0.363*vtop/255
let q = 0.25*lsb
let err = 0*time
let msk = 0*time
let rw_vb = 0
let rw_ct = 0
let tw_vb = 0
let tw_ct = 0
let ow = 0
let ovs = 0
meas tran vf_vb_up80 find v(vb) at=395n
meas tran v40_vb_up80 find v(vb) at=240n
let r_vb_up80 = abs(v40_vb_up80 - vf_vb_up80)/lsb
let err = abs(v(vb) - vf_vb_up80)
let msk = (err gt q) * (time gt 200e-9) * (time lt 395e-9)
let ts_vb_up80 = (vecmax(msk*time) - 200e-9)*1e9
let msk = (time gt 200e-9) * (time lt 395e-9)
let ovs = vecmax(msk*(1)*(v(vb) - vf_vb_up80))/lsb
if ovs < 0
  let ovs = 0
end
let os_vb_up80 = ovs
echo "settle_resid_vb_up80_lsb = $&r_vb_up80"
echo "settle_time_vb_up80_ns = $&ts_vb_up80"
echo "settle_overshoot_vb_up80_lsb = $&os_vb_up80"
if r_vb_up80 > rw_vb
  let rw_vb = r_vb_up80
end
if ts_vb_up80 > tw_vb
  let tw_vb = ts_vb_up80
end
if os_vb_up80 > ow
  let ow = os_vb_up80
end
meas tran vf_ct_up80 find v(ct) at=395n
meas tran v40_ct_up80 find v(ct) at=240n
let r_ct_up80 = abs(v40_ct_up80 - vf_ct_up80)/lsb
let err = abs(v(ct) - vf_ct_up80)
let msk = (err gt q) * (time gt 200e-9) * (time lt 395e-9)
let ts_ct_up80 = (vecmax(msk*time) - 200e-9)*1e9
let msk = (time gt 200e-9) * (time lt 395e-9)
let ovs = vecmax(msk*(1)*(v(ct) - vf_ct_up80))/lsb
if ovs < 0
  let ovs = 0
end
let os_ct_up80 = ovs
echo "settle_resid_ct_up80_lsb = $&r_ct_up80"
echo "settle_time_ct_up80_ns = $&ts_ct_up80"
echo "settle_overshoot_ct_up80_lsb = $&os_ct_up80"
if r_ct_up80 > rw_ct
  let rw_ct = r_ct_up80
end
if ts_ct_up80 > tw_ct
  let tw_ct = ts_ct_up80
end
if os_ct_up80 > ow
  let ow = os_ct_up80
end
meas tran vtf_up80 find v(vtap) at=395n
meas tran vt40_up80 find v(vtap) at=240n
let rt_up80 = abs(vt40_up80 - vtf_up80)/lsb
echo "vtap_resid_up80_lsb = $&rt_up80"
meas tran vf_vb_down80 find v(vb) at=595n
meas tran v40_vb_down80 find v(vb) at=440n
let r_vb_down80 = abs(v40_vb_down80 - vf_vb_down80)/lsb
let err = abs(v(vb) - vf_vb_down80)
let msk = (err gt q) * (time gt 400e-9) * (time lt 595e-9)
let ts_vb_down80 = (vecmax(msk*time) - 400e-9)*1e9
let msk = (time gt 400e-9) * (time lt 595e-9)
let ovs = vecmax(msk*(-1)*(v(vb) - vf_vb_down80))/lsb
if ovs < 0
  let ovs = 0
end
let os_vb_down80 = ovs
echo "settle_resid_vb_down80_lsb = $&r_vb_down80"
echo "settle_time_vb_down80_ns = $&ts_vb_down80"
echo "settle_overshoot_vb_down80_lsb = $&os_vb_down80"
if r_vb_down80 > rw_vb
  let rw_vb = r_vb_down80
end
if ts_vb_down80 > tw_vb
  let tw_vb = ts_vb_down80
end
if os_vb_down80 > ow
  let ow = os_vb_down80
end
meas tran vf_ct_down80 find v(ct) at=595n
meas tran v40_ct_down80 find v(ct) at=440n
let r_ct_down80 = abs(v40_ct_down80 - vf_ct_down80)/lsb
let err = abs(v(ct) - vf_ct_down80)
let msk = (err gt q) * (time gt 400e-9) * (time lt 595e-9)
let ts_ct_down80 = (vecmax(msk*time) - 400e-9)*1e9
let msk = (time gt 400e-9) * (time lt 595e-9)
let ovs = vecmax(msk*(-1)*(v(ct) - vf_ct_down80))/lsb
if ovs < 0
  let ovs = 0
end
let os_ct_down80 = ovs
echo "settle_resid_ct_down80_lsb = $&r_ct_down80"
echo "settle_time_ct_down80_ns = $&ts_ct_down80"
echo "settle_overshoot_ct_down80_lsb = $&os_ct_down80"
if r_ct_down80 > rw_ct
  let rw_ct = r_ct_down80
end
if ts_ct_down80 > tw_ct
  let tw_ct = ts_ct_down80
end
if os_ct_down80 > ow
  let ow = os_ct_down80
end
meas tran vtf_down80 find v(vtap) at=595n
meas tran vt40_down80 find v(vtap) at=440n
let rt_down80 = abs(vt40_down80 - vtf_down80)/lsb
echo "vtap_resid_down80_lsb = $&rt_down80"
meas tran vf_vb_up16 find v(vb) at=995n
meas tran v40_vb_up16 find v(vb) at=840n
let r_vb_up16 = abs(v40_vb_up16 - vf_vb_up16)/lsb
let err = abs(v(vb) - vf_vb_up16)
let msk = (err gt q) * (time gt 800e-9) * (time lt 995e-9)
let ts_vb_up16 = (vecmax(msk*time) - 800e-9)*1e9
let msk = (time gt 800e-9) * (time lt 995e-9)
let ovs = vecmax(msk*(1)*(v(vb) - vf_vb_up16))/lsb
if ovs < 0
  let ovs = 0
end
let os_vb_up16 = ovs
echo "settle_resid_vb_up16_lsb = $&r_vb_up16"
echo "settle_time_vb_up16_ns = $&ts_vb_up16"
echo "settle_overshoot_vb_up16_lsb = $&os_vb_up16"
if r_vb_up16 > rw_vb
  let rw_vb = r_vb_up16
end
if ts_vb_up16 > tw_vb
  let tw_vb = ts_vb_up16
end
if os_vb_up16 > ow
  let ow = os_vb_up16
end
meas tran vf_ct_up16 find v(ct) at=995n
meas tran v40_ct_up16 find v(ct) at=840n
let r_ct_up16 = abs(v40_ct_up16 - vf_ct_up16)/lsb
let err = abs(v(ct) - vf_ct_up16)
let msk = (err gt q) * (time gt 800e-9) * (time lt 995e-9)
let ts_ct_up16 = (vecmax(msk*time) - 800e-9)*1e9
let msk = (time gt 800e-9) * (time lt 995e-9)
let ovs = vecmax(msk*(1)*(v(ct) - vf_ct_up16))/lsb
if ovs < 0
  let ovs = 0
end
let os_ct_up16 = ovs
echo "settle_resid_ct_up16_lsb = $&r_ct_up16"
echo "settle_time_ct_up16_ns = $&ts_ct_up16"
echo "settle_overshoot_ct_up16_lsb = $&os_ct_up16"
if r_ct_up16 > rw_ct
  let rw_ct = r_ct_up16
end
if ts_ct_up16 > tw_ct
  let tw_ct = ts_ct_up16
end
if os_ct_up16 > ow
  let ow = os_ct_up16
end
meas tran vtf_up16 find v(vtap) at=995n
meas tran vt40_up16 find v(vtap) at=840n
let rt_up16 = abs(vt40_up16 - vtf_up16)/lsb
echo "vtap_resid_up16_lsb = $&rt_up16"
meas tran vf_vb_down16 find v(vb) at=1195n
meas tran v40_vb_down16 find v(vb) at=1040n
let r_vb_down16 = abs(v40_vb_down16 - vf_vb_down16)/lsb
let err = abs(v(vb) - vf_vb_down16)
let msk = (err gt q) * (time gt 1000e-9) * (time lt 1195e-9)
let ts_vb_down16 = (vecmax(msk*time) - 1000e-9)*1e9
let msk = (time gt 1000e-9) * (time lt 1195e-9)
let ovs = vecmax(msk*(-1)*(v(vb) - vf_vb_down16))/lsb
if ovs < 0
  let ovs = 0
end
let os_vb_down16 = ovs
echo "settle_resid_vb_down16_lsb = $&r_vb_down16"
echo "settle_time_vb_down16_ns = $&ts_vb_down16"
echo "settle_overshoot_vb_down16_lsb = $&os_vb_down16"
if r_vb_down16 > rw_vb
  let rw_vb = r_vb_down16
end
if ts_vb_down16 > tw_vb
  let tw_vb = ts_vb_down16
end
if os_vb_down16 > ow
  let ow = os_vb_down16
end
meas tran vf_ct_down16 find v(ct) at=1195n
meas tran v40_ct_down16 find v(ct) at=1040n
let r_ct_down16 = abs(v40_ct_down16 - vf_ct_down16)/lsb
let err = abs(v(ct) - vf_ct_down16)
let msk = (err gt q) * (time gt 1000e-9) * (time lt 1195e-9)
let ts_ct_down16 = (vecmax(msk*time) - 1000e-9)*1e9
let msk = (time gt 1000e-9) * (time lt 1195e-9)
let ovs = vecmax(msk*(-1)*(v(ct) - vf_ct_down16))/lsb
if ovs < 0
  let ovs = 0
end
let os_ct_down16 = ovs
echo "settle_resid_ct_down16_lsb = $&r_ct_down16"
echo "settle_time_ct_down16_ns = $&ts_ct_down16"
echo "settle_overshoot_ct_down16_lsb = $&os_ct_down16"
if r_ct_down16 > rw_ct
  let rw_ct = r_ct_down16
end
if ts_ct_down16 > tw_ct
  let tw_ct = ts_ct_down16
end
if os_ct_down16 > ow
  let ow = os_ct_down16
end
meas tran vtf_down16 find v(vtap) at=1195n
meas tran vt40_down16 find v(vtap) at=1040n
let rt_down16 = abs(vt40_down16 - vtf_down16)/lsb
echo "vtap_resid_down16_lsb = $&rt_down16"
meas tran vf_vb_fs_up find v(vb) at=1695n
meas tran v40_vb_fs_up find v(vb) at=1440n
let r_vb_fs_up = abs(v40_vb_fs_up - vf_vb_fs_up)/lsb
let err = abs(v(vb) - vf_vb_fs_up)
let msk = (err gt q) * (time gt 1400e-9) * (time lt 1695e-9)
let ts_vb_fs_up = (vecmax(msk*time) - 1400e-9)*1e9
let msk = (time gt 1400e-9) * (time lt 1695e-9)
let ovs = vecmax(msk*(1)*(v(vb) - vf_vb_fs_up))/lsb
if ovs < 0
  let ovs = 0
end
let os_vb_fs_up = ovs
echo "settle_resid_vb_fs_up_lsb = $&r_vb_fs_up"
echo "settle_time_vb_fs_up_ns = $&ts_vb_fs_up"
echo "settle_overshoot_vb_fs_up_lsb = $&os_vb_fs_up"
meas tran vf_ct_fs_up find v(ct) at=1695n
meas tran v40_ct_fs_up find v(ct) at=1440n
let r_ct_fs_up = abs(v40_ct_fs_up - vf_ct_fs_up)/lsb
let err = abs(v(ct) - vf_ct_fs_up)
let msk = (err gt q) * (time gt 1400e-9) * (time lt 1695e-9)
let ts_ct_fs_up = (vecmax(msk*time) - 1400e-9)*1e9
let msk = (time gt 1400e-9) * (time lt 1695e-9)
let ovs = vecmax(msk*(1)*(v(ct) - vf_ct_fs_up))/lsb
if ovs < 0
  let ovs = 0
end
let os_ct_fs_up = ovs
echo "settle_resid_ct_fs_up_lsb = $&r_ct_fs_up"
echo "settle_time_ct_fs_up_ns = $&ts_ct_fs_up"
echo "settle_overshoot_ct_fs_up_lsb = $&os_ct_fs_up"
meas tran vtf_fs_up find v(vtap) at=1695n
meas tran vt40_fs_up find v(vtap) at=1440n
let rt_fs_up = abs(vt40_fs_up - vtf_fs_up)/lsb
echo "vtap_resid_fs_up_lsb = $&rt_fs_up"
let rw = rw_vb
if rw_ct > rw
  let rw = rw_ct
end
let tw = tw_vb
if tw_ct > tw
  let tw = tw_ct
end
meas tran idac avg i(vsd) from=150n to=195n
meas tran ibuf avg i(vsb) from=150n to=195n
meas tran ils avg i(vsl) from=150n to=195n
meas tran i18 avg i(v18) from=150n to=195n
meas tran vnb find v(nbuf) at=100n
let idu = abs(idac)*1e6
let ibu = abs(ibuf)*1e6
let ilu = abs(ils)*1e6
let i18u = abs(i18)*1e6
echo "nbuf_v = $&vnb"
echo "settle_resid_vb_lsb = $&rw_vb"
echo "settle_resid_ct_lsb = $&rw_ct"
echo "settle_resid_lsb = $&rw"
echo "settle_time_vb_ns = $&tw_vb"
echo "settle_time_ct_ns = $&tw_ct"
echo "settle_time_ns = $&tw"
echo "settle_overshoot_lsb = $&ow"
echo "i_dac_vdd33_ua = $&idu"
echo "i_vbuf_vdd33_ua = $&ibu"
echo "i_lshift_vdd33_idle_ua = $&ilu"
echo "i_vdd18_idle_ua = $&i18u"
.endc
.end
