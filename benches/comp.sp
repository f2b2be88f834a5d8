* comp: rt_comp StrongARM + SR latch; offset, decision time, kickback, supply current
* LATCH: a PWL-like pulse (0.2 ns edges, 10 ns period, high 5 ns) through a
* sky130_fd_sc_hd__buf_2 on its own 1.8 V supply; CMP loaded by a sky130_fd_sc_hd__buf_1 input.
* INP and INN each through 2 kohm from the source (common mode 1.0 V); INP = VCM + vd.
* Run 1: vd ramps from -4 mV to +4 mV over 80 latch cycles (0.1 mV a cycle); offset = vd at
* the latch edge where CMP first goes to 1, less half a step (magnitude). kickback_mv = largest
* |V(INN) - VCM| in run 1. i_vdd18_ua = comparator's mean supply current at 100 MHz latching;
* q_pc = its charge per decision.
* Run 2 / 3: vd alternates offset-1 mV / offset+1 mV (then +-0.2 mV) from one cycle to the
* next; t_decide_ns = LATCH (50 % at the comparator's pin) to CMP (50 %), worst of rise and fall.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd18 vdd18 0 dc {vdd}
vdlog vdlog 0 dc {vdd}
vcm cm 0 dc 1.0
vd inps cm pulse(-4m 4m 20n 800n 1n 1u 10u)
rinp inps inp 2k
rinn cm inn 2k
vlin lin 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
xbl lin 0 0 vdlog vdlog latchc sky130_fd_sc_hd__buf_2
xcmp inp inn latchc cmp vdd18 0 rt_comp
xld cmp 0 0 vdlog vdlog cmpb sky130_fd_sc_hd__buf_1
.save v(inp) v(inn) v(cm) v(cmp) v(latchc) i(vdd18) v(xcmp.outa) v(xcmp.outb) v(xcmp.q)
.control
set num_threads=1
tran 10p 830n 0 50p
meas tran tflip when v(cmp)=0.9 rise=1 from=20n
meas tran iavg avg i(vdd18) from=25n to=825n
let kb = maximum(abs(v(inn) - v(cm)))
let kickback_mv = kb*1000
let k = floor((tflip - 5.1n)/10n)
let te = 5.1n + 10n*k
let vflip = -4m + 8m*(te - 20n)/800n - 0.05m
let offset_mv = abs(vflip)*1000
let i_vdd18_ua = abs(iavg)*1e6
let q_pc = abs(iavg)*10n*1e15
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&vflip"
echo "kickback_mv = $&kickback_mv"
echo "i_vdd18_ua = $&i_vdd18_ua"
echo "q_per_decision_fc = $&q_pc"
set vfs = "$&vflip"
let vlo = $vfs - 1m
let vhi = $vfs + 1m
alter @vd[pulse] = [ $&vlo $&vhi 10.5n 0.1n 0.1n 9.8n 20n ]
tran 10p 60n 0 50p
meas tran tl1 when v(latchc)=0.9 rise=1 from=34n
meas tran tr1 when v(cmp)=0.9 rise=1 from=34n
meas tran tl2 when v(latchc)=0.9 rise=1 from=44n
meas tran tf1 when v(cmp)=0.9 fall=1 from=44n
let tdr = (tr1 - tl1)*1e9
let tdf = (tf1 - tl2)*1e9
let t_decide_ns = tdr
if tdf > tdr
  let t_decide_ns = tdf
end
echo "t_decide_rise_ns = $&tdr"
echo "t_decide_fall_ns = $&tdf"
echo "t_decide_ns = $&t_decide_ns"
let vlo = $vfs - 0.2m
let vhi = $vfs + 0.2m
alter @vd[pulse] = [ $&vlo $&vhi 10.5n 0.1n 0.1n 9.8n 20n ]
tran 10p 60n 0 50p
meas tran tl3 when v(latchc)=0.9 rise=1 from=34n
meas tran tr3 when v(cmp)=0.9 rise=1 from=34n
meas tran tl4 when v(latchc)=0.9 rise=1 from=44n
meas tran tf3 when v(cmp)=0.9 fall=1 from=44n
let tdr2 = (tr3 - tl3)*1e9
let tdf2 = (tf3 - tl4)*1e9
let t_decide_0p2mv_ns = tdr2
if tdf2 > tdr2
  let t_decide_0p2mv_ns = tdf2
end
echo "t_decide_0p2mv_ns = $&t_decide_0p2mv_ns"
.endc
.end
