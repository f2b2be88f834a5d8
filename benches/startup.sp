* startup: rt_bias (with the rt_driver it biases) from supplies ramped from zero, all nodes at 0
* Two copies in one transient (uic): xbf/xdf with both supplies ramped in 100 ns, xbs/xds in
* 10 us. The reference current is the current of a nfet_01v8 W 1 L 1 unit load on NB_CMP; its
* expected value is taken from the operating point of the same circuit at full supplies
* (started state, steered by .nodeset), before the transient.
* Figures: started (1 only if both copies end within 20 % of the expected value),
* started_fast, started_slow, i_ref_exp_ua, i_ref_fast_ua, i_ref_slow_ua (averages over the
* last 0.5 us of 14 us), id_drv_fast_ma, id_drv_slow_ma.
* fast copy
v18f vdd18f 0 dc {vdd} pwl(0 0 100n {vdd})
v33f vdd33f 0 dc {vdd33} pwl(0 0 100n {vdd33})
xbf vdd18f vdd33f 0 nbdrvf vcasf nbdetf nbcmpf nbbuff rt_bias
vmcf vdd18f dcf dc 0
xlcf dcf nbcmpf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldf vdd33f nbdetf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbf vdd33f nbbuff 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xlbs vdd33s nbbufs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rss rfins 0 50
lcs vdd18s tcs 2n
rcs tcs tms 2.69
vmts tms ts dc 0
xds rfins ts nbdrvs vcass vdd18s 0 rt_driver
.nodeset v(xbf.ng)=0.8 v(xbf.vgc)=2.0 v(nbdrvf)=0.8 v(vcasf)=1.8 v(xbf.vp)=2.08 v(xbf.su)=0 v(xbs.ng)=0.8 v(xbs.vgc)=2.0 v(nbdrvs)=0.8 v(vcass)=1.8 v(xbs.vp)=2.08 v(xbs.su)=0
.save i(vmcf) i(vmcs) i(vmtf) i(vmts) v(xbf.su) v(xbs.su) v(nbcmpf) v(nbcmps)
.control
set num_threads=1
op
let iexp = abs(i(vmcf))
let i_ref_exp_ua = iexp*1e6
echo "i_ref_exp_ua = $&i_ref_exp_ua"
set iexp_s = $&i_ref_exp_ua
tran 5n 14u 0 5n uic
meas tran aif avg i(vmcf) from=13.5u to=14u
meas tran ais avg i(vmcs) from=13.5u to=14u
meas tran adf avg i(vmtf) from=13.5u to=14u
meas tran ads avg i(vmts) from=13.5u to=14u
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
let started = started_fast*started_slow
echo "started = $&started"
echo "started_fast = $&started_fast"
echo "started_slow = $&started_slow"
echo "i_ref_fast_ua = $&i_ref_fast_ua"
echo "i_ref_slow_ua = $&i_ref_slow_ua"
echo "id_drv_fast_ma = $&id_drv_fast_ma"
echo "id_drv_slow_ma = $&id_drv_slow_ma"
echo "su_peak_fast_v = $&suf"
echo "su_peak_slow_v = $&sus"
.endc
.end
