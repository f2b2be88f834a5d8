* bias: rt_bias with its outputs loaded by unit gates, and rt_driver on NB_DRV and VCAS
* Supplies ramp from 0 in 200 ns (all nodes start at 0, uic); currents are averaged from 2.5 to
* 3 us of the transient. Loads: NB_CMP on a nfet_01v8 W 1 L 1, NB_DET and NB_BUF each on a
* nfet_g5v0d10v5 W 2 L 2 (drains held by their own sources, so their currents are not in the
* bias supplies); rt_driver with RFIN on a 50 ohm source and T on the lumped coil (2 nH,
* 2.69 ohm) from its own VDD18 source.
* Figures: i_cmp_ua, i_det_ua, i_buf_ua (unit loads), id_drv_ma, i18_ua and i33_ua (rt_bias's
* own supply currents), and the bias node voltages (v_ng: core gate, v_xb: MN2's drain).
.csparam v18={vdd}
.csparam v33={vdd33}
v18b vdd18b 0 pwl(0 0 200n {vdd})
v33b vdd33b 0 pwl(0 0 200n {vdd33})
v18l vdd18l 0 pwl(0 0 200n {vdd})
v33l vdd33l 0 pwl(0 0 200n {vdd33})
v18d vdd18d 0 pwl(0 0 200n {vdd})
xb vdd18b vdd33b 0 nbdrv vcas nbdet nbcmp nbbuf rt_bias
* unit loads
vmc vdd18l dc_cmp dc 0
xlc dc_cmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd vdd33l dc_det dc 0
xld dc_det nbdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmb vdd33l dc_buf dc 0
xlb dc_buf nbbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver: 50 ohm source at DC 0, coil from its VDD18 source
rs rfin 0 50
lcoil vdd18d tc 2n
rcoil tc tcm 2.69
vmt tcm t dc 0
xd rfin t nbdrv vcas vdd18d 0 rt_driver
.save i(v18b) i(v33b) i(vmc) i(vmd) i(vmb) i(vmt) v(nbdrv) v(vcas) v(nbdet) v(nbcmp) v(nbbuf) v(xb.vp) v(xb.ng) v(xb.xb) v(xb.su) v(xb.ns) v(xd.x) v(t)
.control
set num_threads=1
tran 2n 3u 0 2n uic
meas tran a18 avg i(v18b) from=2.5u to=3u
meas tran a33 avg i(v33b) from=2.5u to=3u
meas tran acmp avg i(vmc) from=2.5u to=3u
meas tran adet avg i(vmd) from=2.5u to=3u
meas tran abuf avg i(vmb) from=2.5u to=3u
meas tran adrv avg i(vmt) from=2.5u to=3u
meas tran vnbdrv avg v(nbdrv) from=2.5u to=3u
meas tran vvcas avg v(vcas) from=2.5u to=3u
meas tran vnbdet avg v(nbdet) from=2.5u to=3u
meas tran vnbcmp avg v(nbcmp) from=2.5u to=3u
meas tran vnbbuf avg v(nbbuf) from=2.5u to=3u
meas tran vvp avg v(xb.vp) from=2.5u to=3u
meas tran vxb avg v(xb.xb) from=2.5u to=3u
meas tran vng avg v(xb.ng) from=2.5u to=3u
meas tran vsu avg v(xb.su) from=2.5u to=3u
meas tran vns avg v(xb.ns) from=2.5u to=3u
meas tran vx avg v(xd.x) from=2.5u to=3u
let i18_ua = abs(a18)*1e6
let i33_ua = abs(a33)*1e6
let i_cmp_ua = abs(acmp)*1e6
let i_det_ua = abs(adet)*1e6
let i_buf_ua = abs(abuf)*1e6
let id_drv_ma = abs(adrv)*1e3
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_det_ua = $&i_det_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "id_drv_ma = $&id_drv_ma"
echo "i18_ua = $&i18_ua"
echo "i33_ua = $&i33_ua"
echo "v_nb_drv = $&vnbdrv"
echo "v_vcas = $&vvcas"
echo "v_nb_det = $&vnbdet"
echo "v_nb_cmp = $&vnbcmp"
echo "v_nb_buf = $&vnbbuf"
echo "v_vp = $&vvp"
echo "v_xb = $&vxb"
echo "v_ng = $&vng"
echo "v_su = $&vsu"
echo "v_ns = $&vns"
echo "v_x_drv = $&vx"
.endc
.end
