* whole_run: the stimulus of the whole macro calibrating itself, shared by benches/cal.sp and the
* model's whole run (model/decks/whole.sp). The deck defines f0 (the carrier) before including it.
* Start: the DC operating point with both supplies up and RST_N low (the logic's outputs are 0
* there); RST_N released at t_rel, once VB has settled from the step to the reset code 32 (within
* 0.2 mV by 300 ns at tt, 250 ns at ff_hot, only after 450 ns at ss_cold: copies with RST_N held).
.param t_rel = 500n
.param t_lead = 136n
.param t_seg = 16n
.param t_limit = 2400n
* t_lead: DONE to the first frequency step; ct_guard is read 1 ns before it. 136 ns: as long after
* DONE as a fixed start at 2450 ns puts them (DONE at 2313.9 ns at each corner), since the taps
* still drift after the bypass opens; power is read 20 to 80 ns after DONE
* t_limit: the longest calibration waited for after the release (the specification's 2 us and
* the logic's clocks after it)
.param a_cal = 0.045
* source EMF amplitude (V): about 0.2 V peak at T at resonance
* ---- integration: trapezoidal, at most h_tr a step (18.7 points a period of 2.14 GHz)
.param h_tr = 25p
.options method=trap klu xtrtol=3
* xtrtol: ngspice lowers trtol from 7 to 1 wherever XSPICE devices sit; with 1 every clock edge
* took hundreds of sub-picosecond steps, with 7 the ff_hot run stopped at a clock edge (failure
* notes); the 25 ps maximum step still sets the step on the tone
* ---- the product's frame: the trapezoidal rule at step h answers a tone f as the continuous
* circuit answers at tan(pi f h) / (pi h) (0.95% higher at 25 ps), so each tone is applied at
* atan(pi f h) / (pi h) (tools/rtmeas.py prewarp); the search then balances the tank as it is
.param pih = {3.14159265358979*h_tr}
.param fs_c = {atan(pih*f0)/pih}
.param fs_1 = {atan(pih*f0*0.925)/pih}
.param fs_2 = {atan(pih*f0*0.95)/pih}
.param fs_3 = {atan(pih*f0*0.975)/pih}
.param fs_4 = {atan(pih*f0)/pih}
.param fs_5 = {atan(pih*f0*1.025)/pih}
.param fs_6 = {atan(pih*f0*1.05)/pih}
.param fs_7 = {atan(pih*f0*1.075)/pih}
* ---- supplies through bond wires (1 nH, 0.1 ohm) into the macro's own decoupling
V18 s18 0 dc {vdd}
L18 s18 b18 1n
R18 b18 vdd18 0.1
V33 s33 0 dc {vdd33}
L33 s33 b33 1n
R33 b33 vdd33 0.1
* ---- clock: 20 MHz, 0.2 ns edges, 50 ohm source, kit buffer on the macro's VDD18
VCK ck0 0 dc 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 24.8n 50n)
RCK ck0 ck1 50
XBCK ck1 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
* ---- reset: released at t_rel (37.5 ns after a rising clock edge)
VRS rs0 0 dc 0 pwl(0 0 {t_rel} 0 {t_rel+0.2n} {vdd})
RRS rs0 rs1 50
XBRS rs1 0 0 vdd18 vdd18 rstn sky130_fd_sc_hd__buf_2
* ---- bench timer: TMR ramps at 10 V/us once DONE is up (10 uA into 1 pF; nothing below 40% of
* VDD18, all above 60%, so DONE's low level adds nothing; 1 Tohm holds it at 0 in the operating
* point), so the frequency steps follow DONE wherever it comes; tv_k is its voltage at the start of
* step k + 1
.param k_tmr = 1e7
BTMR 0 tmr I = 10u*min(1, max(0, 5*v(done)/{vdd} - 2))
CTMR tmr 0 1p
RTMR tmr 0 1e12
.param tv_0 = {k_tmr*t_lead}
.param tv_1 = {k_tmr*(t_lead + t_seg)}
.param tv_2 = {k_tmr*(t_lead + 2*t_seg)}
.param tv_3 = {k_tmr*(t_lead + 3*t_seg)}
.param tv_4 = {k_tmr*(t_lead + 4*t_seg)}
.param tv_5 = {k_tmr*(t_lead + 5*t_seg)}
.param tv_6 = {k_tmr*(t_lead + 6*t_seg)}
.param tv_7 = {k_tmr*(t_lead + 7*t_seg)}
* ---- tone: 50 ohm source, the carrier until t_lead after DONE, then 7 steps of t_seg,
* f0 x (1 + k x 2.5%), k = -3..3, each pre-warped
BRF rf0 0 V = {a_cal} * sin(2*pi*(
+ (v(tmr) < tv_0) ? fs_c :
+ (v(tmr) < tv_1) ? fs_1 :
+ (v(tmr) < tv_2) ? fs_2 :
+ (v(tmr) < tv_3) ? fs_3 :
+ (v(tmr) < tv_4) ? fs_4 :
+ (v(tmr) < tv_5) ? fs_5 :
+ (v(tmr) < tv_6) ? fs_6 : fs_7) * time)
RRF rf0 rfin 50
RLOAD rfout 0 50
* ---- the macro
XMAC rfin rfout vdd18 vdd33 0 clk rstn done calfail reactancetrim
* operating-point hints (as in the span bench): the bias and the fine DAC's loops in their
* started state, the comparator's SR latch in a defined one
.nodeset v(xmac.xcore.xbias.vp)=2.0 v(xmac.xcore.nb_drv)=0.8 v(xmac.xcore.xbias.su)=0
.nodeset v(xmac.xcore.xdac.va)=0.7 v(xmac.xcore.xdac.vb_)=0.7 v(xmac.xcore.xdac.e2)=0.64
.nodeset v(xmac.xcore.xdac.out)=1.1 v(xmac.xcore.xdac.pg)={vdd33-1.17}
.nodeset v(xmac.xcore.xdac.pc)={vdd33-1.36} v(xmac.xcore.xdac.nn)=1.0 v(xmac.xcore.xdac.nk)=1.25
.nodeset v(xmac.xcore.xdac.x)={vdd33-1.43} v(xmac.xcore.xdac.sns)={vdd33}
.nodeset v(xmac.xcore.xdac.sq)={vdd-0.65} v(xmac.xcore.xdac.tq)={vdd+0.44}
.nodeset v(xmac.xcore.xdac.sb)={vdd-0.65} v(xmac.xcore.xdac.t63)={vdd+0.44}
.nodeset v(xmac.xcore.xcmp.q)=0 v(xmac.xcore.xcmp.qb)={vdd}
* ---- for the control blocks
.csparam trel = {t_rel}
.csparam tlead = {t_lead}
.csparam tseg = {t_seg}
.csparam tlimit = {t_limit}
.csparam hstep = {h_tr}
.csparam acal = {a_cal}
.csparam f0v = {f0}
.csparam vdd18v = {vdd}
.csparam vdd33v = {vdd33}
.csparam tv0 = {tv_0}
.csparam tv7 = {tv_7}
.csparam fsc = {fs_c}
.csparam fs1 = {fs_1}
.csparam fs2 = {fs_2}
.csparam fs3 = {fs_3}
.csparam fs4 = {fs_4}
.csparam fs5 = {fs_5}
.csparam fs6 = {fs_6}
.csparam fs7 = {fs_7}
