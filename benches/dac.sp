* dac: rt_dac's static transfer through rt_vbuf, all 64 codes (an operating point a code), and
* the window against the chain's C minimum at the same corner
* Code bits F5..F0 / FB5..FB0 at 3.3 V levels (as rt_lshift gives them) through 1 kohm each, made
* by behavioural sources in the bench from a swept code voltage (one DC sweep over the 64 codes).
* rt_dac's NB_BUF from a diode-connected nfet_g5v0d10v5 W 2 L 2 fed about 10 uA by a kit
* resistor; rt_vbuf biased from rt_dac's NB_VB, its output VB into the real rt_stack with the
* bypass off (the tank's state after calibration; no DC flows into the taps).
* Figures: VB - VDD18 at codes 0 and 63 (vbo_code0_v, vbo_code63_v); LSB of VB; DNL and INL of VB
* in LSB (INL against the line through codes 0 and 63); the same for VTAP; the DAC's and the
* buffer's current from VDD33.
* C minimum: a second rt_stack (bypass off) with a 1 V AC probe at 2.14 GHz on T, VB stepped
* from VDD18 - 0.45 V to VDD18 + 0.75 V in 20 mV (an .ac point each), the minimum of C at T by a
* parabola through the lowest point and its neighbours (cmin_vbo_v); the window's ends above it
* (win_lo_above_min_v, win_hi_above_min_v; targets 0 to 0.15 V and 0.40 to 0.60 V) and the
* chain's C ratio over the window (c_ratio_code63_code0).
.csparam v33={vdd33}
.csparam v18={vdd}
v18 vdd18 0 dc {vdd}
vsup vdd33 0 dc {vdd33}
* DAC and buffer supplies measured on their own
vdac vdd33 vdac_s dc 0
vbuf vdd33 vbuf_s dc 0
vcode code 0 dc 0
bf0 f0s 0 v = {vdd33}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bfb0 fb0s 0 v = {vdd33}*(1 - (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)))
rf0 f0s f0 1k
rfb0 fb0s fb0 1k
bf1 f1s 0 v = {vdd33}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bfb1 fb1s 0 v = {vdd33}*(1 - (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)))
rf1 f1s f1 1k
rfb1 fb1s fb1 1k
bf2 f2s 0 v = {vdd33}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bfb2 fb2s 0 v = {vdd33}*(1 - (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)))
rf2 f2s f2 1k
rfb2 fb2s fb2 1k
bf3 f3s 0 v = {vdd33}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bfb3 fb3s 0 v = {vdd33}*(1 - (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)))
rf3 f3s f3 1k
rfb3 fb3s fb3 1k
bf4 f4s 0 v = {vdd33}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bfb4 fb4s 0 v = {vdd33}*(1 - (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)))
rf4 f4s f4 1k
rfb4 fb4s fb4 1k
bf5 f5s 0 v = {vdd33}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bfb5 fb5s 0 v = {vdd33}*(1 - (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)))
rf5 f5s f5 1k
rfb5 fb5s fb5 1k
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* operating-point hints for rt_dac's loops (without them each .op falls back to gmin stepping)
.nodeset v(xdac.va)=0.7 v(xdac.vb_)=0.7 v(xdac.e2)=0.64 v(xdac.out)=1.1 v(xdac.pg)={vdd33-1.17}
.nodeset v(xdac.pc)={vdd33-1.36} v(xdac.nn)=1.0 v(xdac.nk)=1.25 v(xdac.x)={vdd33-1.43} v(xdac.sns)={vdd33}
.nodeset v(xdac.sq)={vdd-0.65} v(xdac.tq)={vdd+0.44} v(xdac.sb)={vdd-0.65} v(xdac.t63)={vdd+0.44}
xdac f5 f4 f3 f2 f1 f0 fb5 fb4 fb3 fb2 fb1 fb0 vtap vdd18 vdac_s 0 nbuf nbvb rt_dac
xbuf vtap vb nbvb vbuf_s 0 rt_vbuf
xstack vdd18 vdd18 vb 0 vdd33 vdd33 0 xstack_ct1 xstack_ct2 xstack_ct3 xstack_ct4 xstack_dn1 xstack_dn2 xstack_dn3 xstack_dn4 rt_stack
* the C-V copy: its own VB source
vcv vcv 0 dc {vdd}
vtcv tcv 0 dc {vdd} ac 1
xcv tcv vdd18 vcv 0 vdd33 vdd33 0 xcv_ct1 xcv_ct2 xcv_ct3 xcv_ct4 xcv_dn1 xcv_dn2 xcv_dn3 xcv_dn4 rt_stack
.save v(vtap) v(vb) i(vdac) i(vbuf) i(vtcv) v(xdac.sb) v(xdac.t63)
.control
set num_threads=1
* carried values live in the constants plot (made before the first analysis)
let c = 0
let bt = 0
let lv = 0
let lb = 0
let vbc = vector(64)
let vtc = vector(64)
let idac = 0
let ibuf = 0
let k = 0
let lsb = 0
let lsbt = 0
let dnl = 0
let inl = 0
let dnlt = 0
let inlt = 0
let cdnl = 0
let cinl = 0
let d = 0
let e = 0
let w = 2*pi*2.14e9
let cv = vector(61)
let vbo = 0
let vcvv = 0
dc vcode 0 63 1
let c = 0
while c < 64
  let vbc[c] = v(vb)[c]
  let vtc[c] = v(vtap)[c]
  let c = c + 1
end
let idac = abs(i(vdac)[0])
let ibuf = abs(i(vbuf)[0])
destroy all

let lsb = (vbc[63] - vbc[0])/63
let lsbt = (vtc[63] - vtc[0])/63
let c = 1
while c < 64
  let d = abs((vbc[c] - vbc[c-1])/lsb - 1)
  if d > dnl
    let dnl = d
    let cdnl = c
  end
  let e = abs((vbc[c] - vbc[0])/lsb - c)
  if e > inl
    let inl = e
    let cinl = c
  end
  let d = abs((vtc[c] - vtc[c-1])/lsbt - 1)
  if d > dnlt
    let dnlt = d
  end
  let e = abs((vtc[c] - vtc[0])/lsbt - c)
  if e > inlt
    let inlt = e
  end
  let c = c + 1
end
* the chain's C-V at this corner
let k = 0
while k < 61
  let vbo = -0.45 + 0.02*k
  let vcvv = v18 + vbo
  alter vcv dc = $&vcvv
  ac lin 1 2.14e9 2.14e9
  let cv[k] = abs(imag(i(vtcv)))/w*1e12
  destroy all
  let k = k + 1
end
let cmin = vecmin(cv)
let km = 0
let k = 0
while k < 61
  if cv[k] = cmin
    let km = k
  end
  let k = k + 1
end
let ya = cv[km-1]
let yb = cv[km]
let yc = cv[km+1]
let dk = 0.5*(ya - yc)/(ya - 2*yb + yc)
let vmin = -0.45 + 0.02*(km + dk)
let vbo0 = vbc[0] - v18
let vbo63 = vbc[63] - v18
let wlo = vbo0 - vmin
let whi = vbo63 - vmin
* C at the window's ends (linear interpolation on the C-V)
let x = (vbo0 + 0.45)/0.02
let kx = floor(x)
let fx = x - kx
let c0 = cv[kx] + fx*(cv[kx+1] - cv[kx])
let x = (vbo63 + 0.45)/0.02
let kx = floor(x)
let fx = x - kx
let c63 = cv[kx] + fx*(cv[kx+1] - cv[kx])
let cr = c63/c0
let lsbmv = lsb*1e3
let lsbtmv = lsbt*1e3
let vtap0 = vtc[0]
let vtap63 = vtc[63]
let vb0 = vbc[0]
let vb63 = vbc[63]
let idu = idac*1e6
let ibu = ibuf*1e6
let off0 = (vbc[0] - vtc[0])*1e3
let off63 = (vbc[63] - vtc[63])*1e3
echo "vtap_code0_v = $&vtap0"
echo "vtap_code63_v = $&vtap63"
echo "vb_code0_v = $&vb0"
echo "vb_code63_v = $&vb63"
echo "vbuf_err_code0_mv = $&off0"
echo "vbuf_err_code63_mv = $&off63"
echo "vbo_code0_v = $&vbo0"
echo "vbo_code63_v = $&vbo63"
echo "cmin_vbo_v = $&vmin"
echo "win_lo_above_min_v = $&wlo"
echo "win_hi_above_min_v = $&whi"
echo "c_ratio_code63_code0 = $&cr"
echo "lsb_mv = $&lsbmv"
echo "dnl_max_lsb = $&dnl"
echo "dnl_worst_code = $&cdnl"
echo "inl_max_lsb = $&inl"
echo "inl_worst_code = $&cinl"
echo "lsb_vtap_mv = $&lsbtmv"
echo "dnl_vtap_max_lsb = $&dnlt"
echo "inl_vtap_max_lsb = $&inlt"
echo "i_dac_vdd33_ua = $&idu"
echo "i_vbuf_vdd33_ua = $&ibu"
.endc
.end
