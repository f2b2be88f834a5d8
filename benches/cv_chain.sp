* cv_chain: the fine element's capacitance at T against VB (rt_stack, chain of 8)
* Two copies of the stack: copy 1 with the bypasses off (BYP 0, BYP_B at VDD33: the tank's state
* after calibration, the state the fine window is placed in), copy 2 with them on (BYP at
* VDD33, BYP_B 0: the state calibration runs in). Each T carries a 1 V AC probe at 2.14 GHz on a
* DC level of VDD18 (its DC through the coil in the macro); VDD18 is the supply. VB is stepped as
* vbo = VB - VDD18 from -0.45 to +0.75 V in 10 mV steps.
* Printed: the bypass-off C minimum (cmin_vbo_v, a parabola through the lowest point and its
* neighbours; cmin_pf), C 0.5 V above it and the ratio; the bypass-on minimum (cmin_on_vbo_v),
* and the bypass-on C against bypass-off C at the minimum + 0.25 V (mid-window), in %.
.csparam v18={vdd}
v18 vdd18 0 dc {vdd}
v33 vdd33 0 dc {vdd33}
vt1 t1 0 dc {vdd} ac 1
vt2 t2 0 dc {vdd} ac 1
vb vb 0 dc {vdd}
vbyp byp 0 dc {vdd33}
vbypb bypb 0 dc 0
xoff t1 vdd18 vb 0 vdd33 vdd33 0 xoff_ct1 xoff_ct2 xoff_ct3 xoff_ct4 xoff_dn1 xoff_dn2 xoff_dn3 xoff_dn4 rt_stack
xon t2 vdd18 vb byp bypb vdd33 0 xon_ct1 xon_ct2 xon_ct3 xon_ct4 xon_dn1 xon_dn2 xon_dn3 xon_dn4 rt_stack
.save i(vt1) i(vt2)
.control
set num_threads=1
let w = 2*pi*2.14e9
let n = 121
let cv = vector(121)
let con = vector(121)
let k = 0
let vbo = 0
let vbv = 0
while k < n
  let vbo = -0.45 + 0.01*k
  let vbv = v18 + vbo
  alter vb dc = $&vbv
  ac lin 1 2.14e9 2.14e9
  let cv[k] = abs(imag(i(vt1)))/w*1e12
  let con[k] = abs(imag(i(vt2)))/w*1e12
  destroy all
  let k = k + 1
end
* bypass off: lowest point and a parabola through it and its neighbours
let cmin = vecmin(cv)
let km = 0
let k = 0
while k < n
  if cv[k] = cmin
    let km = k
  end
  let k = k + 1
end
let ya = cv[km-1]
let yb = cv[km]
let yc = cv[km+1]
let dk = 0.5*(ya - yc)/(ya - 2*yb + yc)
let vmin = -0.45 + 0.01*(km + dk)
let cm = yb - 0.25*(ya - yc)*dk
* C at the minimum + 0.5 V and + 0.25 V (linear interpolation), both copies
let x = (vmin + 0.5 + 0.45)/0.01
let kx = floor(x)
let fx = x - kx
let c05 = cv[kx] + fx*(cv[kx+1] - cv[kx])
let ratio = c05/cm
let x = (vmin + 0.25 + 0.45)/0.01
let kx = floor(x)
let fx = x - kx
let cmid = cv[kx] + fx*(cv[kx+1] - cv[kx])
let cmidon = con[kx] + fx*(con[kx+1] - con[kx])
let dcon = 100*(cmidon - cmid)/cmid
* bypass on: its own minimum
let cmin = vecmin(con)
let k = 0
while k < n
  if con[k] = cmin
    let km = k
  end
  let k = k + 1
end
let ya = con[km-1]
let yb = con[km]
let yc = con[km+1]
let dk = 0.5*(ya - yc)/(ya - 2*yb + yc)
let vmon = -0.45 + 0.01*(km + dk)
echo "cmin_vbo_v = $&vmin"
echo "cmin_pf = $&cm"
echo "c_min_plus_0p5_pf = $&c05"
echo "c_ratio_window = $&ratio"
echo "cmin_on_vbo_v = $&vmon"
echo "c_on_vs_off_mid_pct = $&dcon"
.endc
.end
