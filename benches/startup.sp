* startup: the two self-biased blocks, rt_bias (with the rt_driver it biases) and rt_dac's
* bandgap current (with the rt_vbuf it biases), from supplies ramped from zero, all nodes at 0
* Two copies in one transient (uic): the f copy with both supplies ramped in 100 ns, the s copy in
* 10 us. Each copy's rt_dac takes NB_BUF from its own rt_bias and holds code 2 (bits made from
* the copy's VDD33 through 1 kohm, as rt_lshift drives them).
* rt_bias: the reference current is the current of a nfet_01v8 W 1 L 1 unit load on NB_CMP; its
* expected value is taken from the operating point of the same circuit at full supplies
* (started state, steered by .nodeset), before the transient.
* rt_dac: judged against its own transfer, not against an operating point: a DAC has started
* when its bandgap's branch current (one mirror unit, XPA) ends above half its design value
* (4.9 uA at tt) and the string's drop from the replica's source SQ to VTAP at code 2 (R0 and
* two units carrying the string's current, I x R: the resistor corner cancels, no supply, no
* threshold) ends within 5% of 0.673 V, its value at tt (0.667 / 0.673 / 0.678 V at ss_cold /
* tt / ff_hot in this bench, 2026-12-25). A DAC in its other state (VB 2.07 V against 1.83 V
* at code 2, failure notes) lies 0.24 V outside.
* Figures: started (1 only if both references of both copies have started: rt_bias within 20 %
* of its expected current, rt_dac by its current and drop), started_fast, started_slow, i_ref_exp_ua,
* i_ref_fast_ua, i_ref_slow_ua (averages over the last 0.5 us of 14 us), id_drv_fast_ma,
* id_drv_slow_ma, dac_started_fast, dac_started_slow, i_bg_fast_ua, i_bg_slow_ua, v_drop_fast_v,
* v_drop_slow_v, vtap_exp_v (the operating point's, printed only), vtap_fast_v, vtap_slow_v, and
* dac_ready_fast_us (benches/startup_post.py): the time from the start of the 100 ns ramp after
* which VTAP of the f copy stays within 5 mV of its value at the end (the calibration's reset is
* released later); refused unless the f copy's DAC started.
* fast copy
v18f vdd18f 0 dc {vdd} pwl(0 0 100n {vdd})
v33f vdd33f 0 dc {vdd33} pwl(0 0 100n {vdd33})
xbf vdd18f vdd33f 0 nbdrvf vcasf nbdetf nbcmpf nbbuff rt_bias
vmcf vdd18f dcf dc 0
xlcf dcf nbcmpf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldf vdd33f nbdetf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacf c0f c0f c0f c0f c33f c0f c33f c33f c33f c33f c0f c33f vtapf vdd18f vdd33f 0 nbbuff nbvbf rt_dac
rc33f vdd33f c33f 1k
rc0f c0f 0 1k
xvbf vtapf vbf nbvbf vdd33f 0 rt_vbuf
rsf rfinf 0 50
lcf vdd18f tcf 2n
rcf tcf tmf 2.69
vmtf tmf tf dc 0
xdf rfinf tf nbdrvf vcasf vdd18f 0 rt_driver
* slow copy
v18s vdd18s 0 dc {vdd} pwl(0 0 10u {vdd})
v33s vdd33s 0 dc {vdd33} pwl(0 0 10u {vdd33})
xbs vdd18s vdd33s 0 nbdrvs vcass nbdets nbcmps nbbufs rt_bias
vmcs vdd18s dcs dc 0
xlcs dcs nbcmps 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlds vdd33s nbdets 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacs c0s c0s c0s c0s c33s c0s c33s c33s c33s c33s c0s c33s vtaps vdd18s vdd33s 0 nbbufs nbvbs rt_dac
rc33s vdd33s c33s 1k
rc0s c0s 0 1k
xvbs vtaps vbs nbvbs vdd33s 0 rt_vbuf
rss rfins 0 50
lcs vdd18s tcs 2n
rcs tcs tms 2.69
vmts tms ts dc 0
xds rfins ts nbdrvs vcass vdd18s 0 rt_driver
.nodeset v(xbf.ng)=0.8 v(xbf.vgc)=2.0 v(nbdrvf)=0.8 v(vcasf)=1.8 v(xbf.vp)=2.08 v(xbf.su)=0 v(xbs.ng)=0.8 v(xbs.vgc)=2.0 v(nbdrvs)=0.8 v(vcass)=1.8 v(xbs.vp)=2.08 v(xbs.su)=0
* operating-point hints for rt_dac's loops (as in the dac bench)
.nodeset v(xdacf.va)=0.7 v(xdacf.vb_)=0.7 v(xdacf.e2)=0.64 v(xdacf.out)=1.1 v(xdacf.pg)={vdd33-1.17}
.nodeset v(xdacf.pc)={vdd33-1.36} v(xdacf.nn)=1.0 v(xdacf.nk)=1.25 v(xdacf.x)={vdd33-1.43} v(xdacf.sns)={vdd33}
.nodeset v(xdacf.sq)={vdd-0.65} v(xdacf.tq)={vdd+0.44} v(xdacf.sb)={vdd-0.65} v(xdacf.t63)={vdd+0.44}
.nodeset v(xdacs.va)=0.7 v(xdacs.vb_)=0.7 v(xdacs.e2)=0.64 v(xdacs.out)=1.1 v(xdacs.pg)={vdd33-1.17}
.nodeset v(xdacs.pc)={vdd33-1.36} v(xdacs.nn)=1.0 v(xdacs.nk)=1.25 v(xdacs.x)={vdd33-1.43} v(xdacs.sns)={vdd33}
.nodeset v(xdacs.sq)={vdd-0.65} v(xdacs.tq)={vdd+0.44} v(xdacs.sb)={vdd-0.65} v(xdacs.t63)={vdd+0.44}
* The transient starts every node at 0: with uic, ngspice also takes a .nodeset as an initial
* condition (a first cut of this bench started its rt_bias copies from the started state), so
* every node that has a hint for the operating point is set to 0 here; .ic does not act on the
* operating point itself (op).
.ic v(xbf.ng)=0 v(xbf.vgc)=0 v(nbdrvf)=0 v(vcasf)=0 v(xbf.vp)=0 v(xbf.su)=0
.ic v(xbs.ng)=0 v(xbs.vgc)=0 v(nbdrvs)=0 v(vcass)=0 v(xbs.vp)=0 v(xbs.su)=0
.ic v(xdacf.va)=0 v(xdacf.vb_)=0 v(xdacf.e2)=0 v(xdacf.out)=0 v(xdacf.pg)=0 v(xdacf.pc)=0
.ic v(xdacf.nn)=0 v(xdacf.nk)=0 v(xdacf.x)=0 v(xdacf.sns)=0 v(xdacf.sq)=0 v(xdacf.tq)=0
.ic v(xdacf.sb)=0 v(xdacf.t63)=0 v(xdacs.va)=0 v(xdacs.vb_)=0 v(xdacs.e2)=0 v(xdacs.out)=0
.ic v(xdacs.pg)=0 v(xdacs.pc)=0 v(xdacs.nn)=0 v(xdacs.nk)=0 v(xdacs.x)=0 v(xdacs.sns)=0
.ic v(xdacs.sq)=0 v(xdacs.tq)=0 v(xdacs.sb)=0 v(xdacs.t63)=0
.save v(vtapf) v(vtaps) i(vmcf) i(vmcs) i(vmtf) i(vmts) v(xbf.su) v(xbs.su) v(nbcmpf) v(nbcmps)
+ v(xdacf.sq) v(xdacs.sq) @m.xdacf.xpa.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdacs.xpa.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
set num_threads=1
op
let iexp = abs(i(vmcf))
let i_ref_exp_ua = iexp*1e6
echo "i_ref_exp_ua = $&i_ref_exp_ua"
set iexp_s = $&i_ref_exp_ua
let vtap_exp_v = v(vtapf)
echo "vtap_exp_v = $&vtap_exp_v"
set vexp_s = $&vtap_exp_v
tran 5n 14u 0 5n uic
meas tran aif avg i(vmcf) from=13.5u to=14u
meas tran ais avg i(vmcs) from=13.5u to=14u
meas tran adf avg i(vmtf) from=13.5u to=14u
meas tran ads avg i(vmts) from=13.5u to=14u
meas tran ibgf avg @m.xdacf.xpa.msky130_fd_pr__pfet_g5v0d10v5[id] from=13.5u to=14u
meas tran ibgs avg @m.xdacs.xpa.msky130_fd_pr__pfet_g5v0d10v5[id] from=13.5u to=14u
let dropf = v(vtapf) - v(xdacf.sq)
let drops = v(vtaps) - v(xdacs.sq)
meas tran vdf avg dropf from=13.5u to=14u
meas tran vds avg drops from=13.5u to=14u
meas tran suf max v(xbf.su) from=0 to=14u
meas tran sus max v(xbs.su) from=0 to=14u
let i_ref_exp_ua = $iexp_s
let i_ref_fast_ua = abs(aif)*1e6
let i_ref_slow_ua = abs(ais)*1e6
let id_drv_fast_ma = abs(adf)*1e3
let id_drv_slow_ma = abs(ads)*1e3
let started_fast = 0
let started_slow = 0
if i_ref_exp_ua > 1
  if abs(i_ref_fast_ua - i_ref_exp_ua) < 0.2*i_ref_exp_ua
    let started_fast = 1
  end
  if abs(i_ref_slow_ua - i_ref_exp_ua) < 0.2*i_ref_exp_ua
    let started_slow = 1
  end
end
let vtap_exp_v = $vexp_s
let vtf = v(vtapf)
let vts = v(vtaps)
let tv = time
let npt = length(tv)
let vtap_fast_v = vtf[npt-1]
let vtap_slow_v = vts[npt-1]
* the DAC's design values: bandgap branch 4.9 uA (floor at half), drop 0.673 V +- 5%
let i_bg_fast_ua = abs(ibgf)*1e6
let i_bg_slow_ua = abs(ibgs)*1e6
let v_drop_fast_v = vdf
let v_drop_slow_v = vds
let dac_started_fast = 0
let dac_started_slow = 0
if i_bg_fast_ua > 2.45
  if abs(v_drop_fast_v - 0.673) < 0.03365
    let dac_started_fast = 1
  end
end
if i_bg_slow_ua > 2.45
  if abs(v_drop_slow_v - 0.673) < 0.03365
    let dac_started_slow = 1
  end
end
* the ready time: benches/startup_post.py (tools/rtmeas.py settle_time) on the f copy's VTAP,
* against its value at the end, once the DAC is judged started
wrdata startup_vtap.txt v(vtapf)
echo "$&vtap_fast_v $&dac_started_fast" > startup_info.txt
let started = started_fast*started_slow*dac_started_fast*dac_started_slow
echo "started = $&started"
echo "started_fast = $&started_fast"
echo "started_slow = $&started_slow"
echo "i_ref_fast_ua = $&i_ref_fast_ua"
echo "i_ref_slow_ua = $&i_ref_slow_ua"
echo "id_drv_fast_ma = $&id_drv_fast_ma"
echo "id_drv_slow_ma = $&id_drv_slow_ma"
echo "su_peak_fast_v = $&suf"
echo "su_peak_slow_v = $&sus"
echo "dac_started_fast = $&dac_started_fast"
echo "dac_started_slow = $&dac_started_slow"
echo "i_bg_fast_ua = $&i_bg_fast_ua"
echo "i_bg_slow_ua = $&i_bg_slow_ua"
echo "v_drop_fast_v = $&v_drop_fast_v"
echo "v_drop_slow_v = $&v_drop_slow_v"
echo "vtap_fast_v = $&vtap_fast_v"
echo "vtap_slow_v = $&vtap_slow_v"
.endc
.end
