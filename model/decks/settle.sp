* model bench, settle: the fine code's settling residue, as the search sees it. rt_dac, rt_vbuf
* and the real rt_stack, code bits and bypass through rt_lshift from 1.8 V PWL
* sources with 0.2 ns edges through 500 ohm (about a kit buffer), as the settle bench; the
* stack's T and VDD18 on the VDD18 supply; the bypass on throughout (calibration). Code 32 to
* 300 ns, 48 (+16, a fine trial's first step) at 300 ns, 32 at 500 ns. The residue of each tap
* 45 ns after each edge, as a share of the step (the tap's value 5 ns before the next edge less
* its value before the edge); the worst of the four taps and both edges.
.include @HEADER@
.include @NETLIST@
v18 vdd18 0 dc {vdd}
v33 vdd33 0 dc {vdd33}
vsd vdd33 vdd33d dc 0
vsb vdd33 vdd33b dc 0
vsl vdd33 vdd33l dc 0
va0 a0s 0 dc {0*vdd}
ra0 a0s a0 500
xls0 a0 f0 fb0 vdd18 vdd33l 0 rt_lshift
va1 a1s 0 dc {0*vdd}
ra1 a1s a1 500
xls1 a1 f1 fb1 vdd18 vdd33l 0 rt_lshift
va2 a2s 0 dc {0*vdd}
ra2 a2s a2 500
xls2 a2 f2 fb2 vdd18 vdd33l 0 rt_lshift
va3 a3s 0 dc {0*vdd}
ra3 a3s a3 500
xls3 a3 f3 fb3 vdd18 vdd33l 0 rt_lshift
va4 a4s 0 pwl(0 0 300n 0 300.2n {vdd} 500n {vdd} 500.2n 0)
ra4 a4s a4 500
xls4 a4 f4 fb4 vdd18 vdd33l 0 rt_lshift
va5 a5s 0 dc {1*vdd}
ra5 a5s a5 500
xls5 a5 f5 fb5 vdd18 vdd33l 0 rt_lshift
vab abs 0 dc {vdd}
rab abs abyp 500
xlsb abyp byp bypb vdd18 vdd33l 0 rt_lshift
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xdac.va)=0.7 v(xdac.vb_)=0.7 v(xdac.e2)=0.64 v(xdac.out)=1.1 v(xdac.pg)={vdd33-1.17}
.nodeset v(xdac.pc)={vdd33-1.36} v(xdac.nn)=1.0 v(xdac.nk)=1.25 v(xdac.x)={vdd33-1.43} v(xdac.sns)={vdd33}
.nodeset v(xdac.sq)={vdd-0.65} v(xdac.tq)={vdd+0.44} v(xdac.sb)={vdd-0.65} v(xdac.t63)={vdd+0.44}
xdac f5 f4 f3 f2 f1 f0 fb5 fb4 fb3 fb2 fb1 fb0 vtap vdd18 vdd33d 0 nbuf nbvb rt_dac
xbuf vtap vb nbvb vdd33b 0 rt_vbuf
xstack vdd18 vdd18 vb byp bypb vdd33 0 xstack_ct1 xstack_ct2 xstack_ct3 xstack_ct4 xstack_dn1 xstack_dn2 xstack_dn3 xstack_dn4 rt_stack
.csparam v18c={vdd}
.save v(xstack_ct1) v(xstack_ct2) v(xstack_ct3) v(xstack_ct4) v(vb)
.control
set num_threads=1
tran 0.1n 700n
let worst = 0
meas tran a0 find v(xstack_ct1) at=295n
meas tran a1 find v(xstack_ct1) at=345n
meas tran a2 find v(xstack_ct1) at=495n
meas tran a3 find v(xstack_ct1) at=545n
meas tran a4 find v(xstack_ct1) at=695n
let r1 = abs((a1 - a2)/(a2 - a0))
let r2 = abs((a3 - a4)/(a4 - a2))
if r1 > worst
  let worst = r1
end
if r2 > worst
  let worst = r2
end
meas tran a0 find v(xstack_ct2) at=295n
meas tran a1 find v(xstack_ct2) at=345n
meas tran a2 find v(xstack_ct2) at=495n
meas tran a3 find v(xstack_ct2) at=545n
meas tran a4 find v(xstack_ct2) at=695n
let r1 = abs((a1 - a2)/(a2 - a0))
let r2 = abs((a3 - a4)/(a4 - a2))
if r1 > worst
  let worst = r1
end
if r2 > worst
  let worst = r2
end
meas tran a0 find v(xstack_ct3) at=295n
meas tran a1 find v(xstack_ct3) at=345n
meas tran a2 find v(xstack_ct3) at=495n
meas tran a3 find v(xstack_ct3) at=545n
meas tran a4 find v(xstack_ct3) at=695n
let r1 = abs((a1 - a2)/(a2 - a0))
let r2 = abs((a3 - a4)/(a4 - a2))
if r1 > worst
  let worst = r1
end
if r2 > worst
  let worst = r2
end
meas tran a0 find v(xstack_ct4) at=295n
meas tran a1 find v(xstack_ct4) at=345n
meas tran a2 find v(xstack_ct4) at=495n
meas tran a3 find v(xstack_ct4) at=545n
meas tran a4 find v(xstack_ct4) at=695n
let r1 = abs((a1 - a2)/(a2 - a0))
let r2 = abs((a3 - a4)/(a4 - a2))
if r1 > worst
  let worst = r1
end
if r2 > worst
  let worst = r2
end
echo "$&worst" > settle_residue.txt
.endc
.end
