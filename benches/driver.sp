* driver: rt_driver at 2.14 GHz, biased from rt_bias, into a stand-in of the tank
* RFIN from a 50 ohm source; T on 2.63 pF of MIM (2 x 25.5 x 25.5 um) to VDD18 in parallel with
* the specification's lumped coil (2 nH + 2.69 ohm) to VDD18: with the driver's own 0.16 pF at T
* the tank holds 2.79 pF in all and peaks at 2.13 GHz, as the tuned tank does. VDD18 comes from its source through
* a 1 nH + 0.1 ohm bond wire into 100 pF of on-chip MIM decap (5 x 100 x 100 um).
* A second rt_driver (xdc, same bias) has T held by a source at VDD18 for the capacitance seen
* into T; its RFIN is terminated by 50 ohm. Bias outputs other than the driver's are loaded by
* unit gates (nfet_01v8 W 1 L 1 on NB_CMP, nfet_g5v0d10v5 W 2 L 2 on NB_DET and NB_BUF).
* Figures: gm_ms (|I(T)| / |V(G)| at 2.14 GHz, T held by the tank), gm_short_ms (the same with
* T held at VDD18 by a source, in xdc), id_ma (driver's DC current,
* transient average), cout_ff, s11_db and s11_mag at RFIN, i_cmp_ua, i_det_ua, i_buf_ua,
* v_x (M1's drain) and the bias node voltages; from rt_bias's core at the operating point:
* gm_core_ms (gm of MN1), i_core_ua, rc_kohm and gm_rc (their product).
* Currents are taken from a transient of 3 us with supplies ramped from 0 in 200 ns (uic);
* the .ac runs at an operating point steered by .nodeset to rt_bias's started state (its
* zero-current state is also a DC solution); v_nb_drv_op is printed to show which was found.
vsup vsup 0 dc {vdd} pwl(0 0 200n {vdd})
lbond vsup vb1 1n
rbond vb1 vdd18 0.1
xdec1 vdd18 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdec2 vdd18 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdec3 vdd18 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdec4 vdd18 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdec5 vdd18 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
v33 vdd33 0 dc {vdd33} pwl(0 0 200n {vdd33})
v18l vdd18l 0 dc {vdd} pwl(0 0 200n {vdd})
v33l vdd33l 0 dc {vdd33} pwl(0 0 200n {vdd33})
xb vdd18 vdd33 0 nbdrv vcas nbdet nbcmp nbbuf rt_bias
vmc vdd18l dc_cmp dc 0
xlc dc_cmp nbcmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd vdd33l dc_det dc 0
xld dc_det nbdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmb vdd33l dc_buf dc 0
xlb dc_buf nbbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 ohm source, ac 1 V open-circuit
vin vs 0 dc 0 ac 1
rsrc vs rfin 50
* driver under test into the tank stand-in
vmt tk t dc 0
xd rfin t nbdrv vcas vdd18 0 rt_driver
xct1 tk vdd18 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xct2 tk vdd18 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
lcoil tk tc 2n
rcoil tc vdd18 2.69
* copy for the output capacitance: T held by a source at VDD18 (DC) carrying the ac probe
vtc tcap 0 dc {vdd} ac 0
vin2 vs2 0 dc 0 ac 0
rsrc2 vs2 rfin2 50
xdc rfin2 tcap nbdrv vcas vdd18 0 rt_driver
.nodeset v(xb.ng)=0.8 v(xb.vgc)=2.0 v(xb.xb)=0.8 v(xb.vp)=2.08 v(xb.ns)=0.08 v(xb.su)=0 v(nbdrv)=0.8 v(vcas)=1.84 v(nbcmp)=0.88 v(nbdet)=1.27 v(nbbuf)=1.27
.save @m.xb.xmn1a.msky130_fd_pr__nfet_01v8[gm] @m.xb.xmn1b.msky130_fd_pr__nfet_01v8[gm]
+ @m.xb.xmn1a.msky130_fd_pr__nfet_01v8[id] @m.xb.xmn1b.msky130_fd_pr__nfet_01v8[id] v(xb.ns) v(xdc.g) i(vtc) @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs] @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[cgs] @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[capbs] @m.xd.xm1.msky130_fd_pr__nfet_01v8[capbd] @m.xd.xm1.msky130_fd_pr__nfet_01v8[cgd] @m.xd.xm1.msky130_fd_pr__nfet_01v8[cgg] @m.xd.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xd.xm1.msky130_fd_pr__nfet_01v8[gds] @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xd.xm1.msky130_fd_pr__nfet_01v8[vdsat] i(vmt) i(vtc) i(vmc) i(vmd) i(vmb) v(rfin) v(xd.g) v(t) v(tk) v(nbdrv) v(vcas) v(xd.x) v(vdd18)
.control
set num_threads=1
tran 2n 3u 0 2n uic
meas tran aid avg i(vmt) from=2.5u to=3u
meas tran acmp avg i(vmc) from=2.5u to=3u
meas tran adet avg i(vmd) from=2.5u to=3u
meas tran abuf avg i(vmb) from=2.5u to=3u
meas tran vx avg v(xd.x) from=2.5u to=3u
meas tran vnbdrv avg v(nbdrv) from=2.5u to=3u
meas tran vvcas avg v(vcas) from=2.5u to=3u
meas tran vt avg v(t) from=2.5u to=3u
let id_ma = abs(aid)*1e3
let i_cmp_ua = abs(acmp)*1e6
let i_det_ua = abs(adet)*1e6
let i_buf_ua = abs(abuf)*1e6
echo "id_ma = $&id_ma"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_det_ua = $&i_det_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "v_x = $&vx"
echo "v_nb_drv = $&vnbdrv"
echo "v_vcas = $&vvcas"
echo "v_t = $&vt"
* operating point for .ac: the .nodeset below steers it to the started state of rt_bias
op
let vnbdrv_op = v(nbdrv)
echo "v_nb_drv_op = $&vnbdrv_op"
let gm1 = @m.xd.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
let gds1 = @m.xd.xm1.msky130_fd_pr__nfet_01v8[gds]*1e3
let gm2 = @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e3
let vdsat1 = @m.xd.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "gm1_ms = $&gm1"
echo "gds1_ms = $&gds1"
echo "gm2_ms = $&gm2"
echo "vdsat1 = $&vdsat1"
* core of rt_bias: gm and current of MN1 (MN1a + MN1b), RC = V(NS) over RC's current (the sum
* of MN2a..p, sixteen units), and their product
let irc = @m.xb.xmn2a.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2b.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2c.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2d.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2e.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2f.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2g.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2h.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2i.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2j.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2k.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2l.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2m.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2n.msky130_fd_pr__nfet_01v8[id]
let irc = irc + @m.xb.xmn2o.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn2p.msky130_fd_pr__nfet_01v8[id]
let rc_k = v(xb.ns)/irc*1e-3
let gmc = (@m.xb.xmn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xb.xmn1b.msky130_fd_pr__nfet_01v8[gm])*1e3
let ic_ua = (@m.xb.xmn1a.msky130_fd_pr__nfet_01v8[id] + @m.xb.xmn1b.msky130_fd_pr__nfet_01v8[id])*1e6
let gmr = gmc*rc_k
echo "gm_core_ms = $&gmc"
echo "i_core_ua = $&ic_ua"
echo "rc_kohm = $&rc_k"
echo "gm_rc = $&gmr"
let gmb2 = @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]*1e3
let cgs2 = @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[cgs]*1e15
let cbs2 = @m.xd.xm2.msky130_fd_pr__nfet_g5v0d10v5[capbs]*1e15
let cbd1 = @m.xd.xm1.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cgd1 = @m.xd.xm1.msky130_fd_pr__nfet_01v8[cgd]*1e15
let cgg1 = @m.xd.xm1.msky130_fd_pr__nfet_01v8[cgg]*1e15
echo "gmb2_ms = $&gmb2"
echo "cgs2_ff = $&cgs2"
echo "cbs2_ff = $&cbs2"
echo "cbd1_ff = $&cbd1"
echo "cgd1_ff = $&cgd1"
echo "cgg1_ff = $&cgg1"
ac lin 1 2.14e9 2.14e9
let gm = mag(i(vmt))/mag(v(xd.g))
let gm_ms = gm*1e3
let s11 = 2*v(rfin) - 1
let s11m = mag(s11)
let s11_mag = s11m
let s11_db = 20*log10(s11_mag)
echo "gm_ms = $&gm_ms"
echo "s11_db = $&s11_db"
echo "s11_mag = $&s11_mag"
let gain = mag(v(xd.g))/mag(v(rfin))
let g_div = gain
echo "g_over_rfin = $&g_div"
alter vin ac = 0
alter vtc ac = 1
ac lin 1 2.14e9 2.14e9
let yc = -i(vtc)
let cc = imag(yc)/(2*pi*2.14e9)*1e15
let cout_ff = cc
let rr = real(yc)
let gout_ms = rr*1e3
echo "cout_ff = $&cout_ff"
echo "gout_ms = $&gout_ms"
alter vtc ac = 0
alter vin2 ac = 1
ac lin 1 2.14e9 2.14e9
let gsc = mag(i(vtc))/mag(v(xdc.g))*1e3
echo "gm_short_ms = $&gsc"
.endc
.end
