# Design failures

Each failure met while building reactancetrim, with its cause and fix. Runs are `signoff sim
signoff/reactancetrim.toml BENCH --corner CORNER` on the schematics unless said otherwise.

## Varactor stack
- **Body at the substrate gives too small a tuning ratio.** benches/cv_half.sp (tt, ss_cold,
  ff_hot): with the halves' body at the substrate, the stack's C ratio was 1.65 to 1.75, below
  the 1.76 that the +-10% span needs with about 0.7 pF fixed at T, and 0.6 fF/um^2 of gate A's
  charge returned through the substrate in depletion (single-ended at T, DR11). Cause: in
  depletion the gate's charge goes to the body, not to CT. Fix: halves in an isolated p-well with
  the body tied to CT (ratio 1.78 to 1.87, no substrate return), as the plan's measured
  alternative.
- **L = 0.5 um halves tune too little.** cv_half at L 0.5: C ratio 2.9 between inversion and
  depletion against 5.4 at L 1, because overlap capacitance is a third of the total. Fix: L 1
  (channel resistance still about 0.5 ohm a half in inversion).
- **The kit's p-well to deep n-well diode breaks KCL in ngspice.** With
  sky130_fd_pr__model__parasitic__diode_pw2dn from CT to VDD33, the centre tap sat 0.35 V below
  its bias and 1.5 mA left the buffer, while the diode's own current read 2 pA (an operating point
  of the stack alone, tt). Cause: not found in the time spent; the diode alone gives no such
  current. Fix: the junction is an estimated capacitive load at its bias point (1.7 pF at CT),
  stated as such in circuits/rt_stack.spice.
- **IM3 improvement of 3.8 dB with equal halves (im3, tt).** Cause, from seven stack variants run
  on copies of the im3 and span benches at tt: the 2.14 GHz bias sits near VCT 1.5 V, where each
  half's 0.5 V swing runs into the C-V minimum (Vgs about 0.05 V) and the curvature is large;
  the p-well junction at CT adds fixed capacitance and so pushes that bias up. Balancing the RF
  split alone (C_A = C_B + C_pw) gained about 1 dB; a larger R_ct nothing (it is already 70 times
  CT's 10 MHz reactance); half B with its body at the substrate was 4.9 dB worse than the single
  device. Attempts recorded for the im3 row: (1) equal halves, 1.7 pF junction: 3.5 to 3.8 dB
  over the corners (whole sign-off run); (2) equal halves, junction 1.1 pF from the well's area:
  6.2 dB at tt, but code 0 peaks at 1.938 GHz (span_low missed); (3) unequal halves, A 2192 um^2
  and B 1200 um^2, junction 1.17 pF: 6.9 dB at tt (5.5 dB at ss_cold), f_low 1.909 GHz, f_high
  2.301 GHz, but in the whole sign-off run the cal at ss_cold ended on the upper clamp (code 247,
  CAL_FAIL, peak 2.259 GHz) and gain fell to 5.7 dB there. Attempt 3 is reverted (its file is
  not kept in the project) until the search at ss_cold with it is understood; the built stack is
  attempt 1. The 10 dB row stays missed: two anti-series pairs in series, or a device with a
  gentler C-V at the carrier, are the next candidates (not simulated).
- **First stack size tuned the tank too low.** 1800 um^2 a half with the stand-in fixed load
  gave 1.82 to 2.23 GHz; 1500 um^2 gave 1.96 to 2.39 GHz. Fix: 1600 um^2 a half, 1.91 to
  2.33 GHz; the high end still misses 2.354 GHz (span_high pending).

## The tuning element of Revision 2 (the chain and its wells)
Runs of this section: copies of the im3 bench with the tuning element's own products (its
current less its linear response to the products on T; tools/rtmeas.py own_im3), the chain's
VB forced from a source, a MIM in place of the bank, schematic, tt unless said otherwise.
- **The kit's p-well junction subcircuit gives a false DC path in ngspice.** With
  sky130_fd_pr__model__parasitic__diode_pw2dn from a tap to its deep n-well (area and perimeter
  in um), the operating point put the tap at 0.15 V instead of VB = 1.9 V, with 7.9 uA leaving VB
  through the 200 kohm tap resistor; the same subcircuit alone behind 200 kohm did not converge
  (gmin and source stepping failed, a transient operating point followed). Forced to 2.0 V from
  a source it draws 4 pA and shows the expected 1.97 pF for 7300 um^2, so the fault is in its DC
  behaviour behind a high impedance (its model line carries `area = 1e12` with currents written
  per square metre; the exact mechanism inside the model was not isolated). Its effect hid
  itself: the taps sat at 0.15 V, every device of the chain was in strong inversion, and the
  first chain runs read 10 to 27 dB against a single device biased where intended. Fix: the
  junctions are plain junction diodes with the kit's numbers (circuits/rt_wells.spice); the tap
  then sits at VB with 2 pA.
- **Tying each deep n-well to VDD33 costs 9 dB against bootstrapping it.** Chain of 8 (4 units a
  device), Vgb -0.1 V, with correct operating points: 36.5 dB with each deep n-well on 0.86 Mohm
  to VDD33 (floating at RF, the p-well and deep n-well junctions in series), 27.6 dB for a chain
  of 4 in the same way, and 16.2 / 10.5 dB for chains of 4 / 2 with the wells tied to VDD33.
  Cause: the tap's junction to AC ground swings with the tap and is nonlinear; in series with
  the smaller deep n-well junction the tap sees about a quarter of it. Fix: bootstrapped deep
  n-wells, and the longest chain (8).
- **The wells' junctions set the chain's capacitance.** With 4 units a device, the chain showed
  1.11 pF at T, not the 0.35 pF of 8 devices in series: each tap's junction loads the ladder.
  Fix: 2 units a device, 0.45 pF at the C minimum (0.447 to 0.50 pF over the window at tt).

- **The whole-circuit calibration lands 3 to 3.5% low at tt (first run on the new element).**
  Whole sign-off run of commit 067008b (cal at tt and five samples): bank 24, fine 2, peak
  2.070 to 2.088 GHz, while the same codes give 2.150 GHz in an .ac of the core (span bench
  with the codes forced) and the cal's seven-step fit reads an .ac response to within 0.06%
  (checked on the core's .ac at three corners). A transient of the core alone at the fixed codes
  (24, 2), logic absent, gave 2.086 GHz at the calibration tone and 2.086 GHz at a tenth of it,
  so it is no large-signal effect. Cause found: at the end of the cal VB sits at 2.073 V at tt,
  where the fine DAC's operating point puts code 2 near 1.83 V: started from zero supplies in a
  transient, the fine DAC's bandgap-referenced window comes up about 0.24 V high (ff_hot
  0.13 V), so the chain sits deeper on its flank (more capacitance), and the fine phase walks to
  its bottom code. Found next (a copy of the DAC with rt_bias and rt_vbuf, supplies ramped
  from zero, code 2): the bandgap current and the cascode bias each also hold with no current
  at all (VTAP 1.64 V, every mirror off), and a start-up that lifts VA showed the bandgap loop
  itself marginal: phase margin 23 deg (loop broken at XDRV's gate), the second pole being
  PG's, one diode unit against some 20 gates and a decoupling capacitor; from the ramp it fell
  into a relaxation cycle of about 1.4 us (VA 0.16 to 0.75 V), so each run ended wherever the
  cycle stood. Fix: a start-up (a cascoded sense unit against a small sink; injectors into VA,
  OUT and NN while the sense is low), the mirror's diode four units wide and 1.8 pF at OUT
  (66 deg at the three corners), and the cal's reset released at 1.5 us, after the DAC's
  ready time (1.09 / 1.29 / 1.07 us at tt / ss_cold / ff_hot, startup bench, which now starts
  the DAC from zero too).
- **One mismatch sample still calibrates 3.3% low (open).** Whole run on a clean clone of
  bba973e, after the DAC's start-up was mended: four of the five fixed-seed samples land at
  2.1387 to 2.1501 GHz, sample 3 at 2.0692 GHz with bank 24, fine 2 (the fine phase at its
  bottom, as in the first run on the new element), 10.7 mW and 2.6 dB of gain. The samples'
  power spreads from 10.7 to 25.8 mW against 18.1 mW at nominal tt, so some self-biased block
  comes up in another state in some samples; which one (rt_bias's driver reference, the fine
  DAC's bandgap, the buffer) was not found in this session.
- **The whole-circuit cal takes over 20 minutes a run.** The fine DAC's 394 devices (against 240)
  and the bank's 252 double the first circuit's count; KLU cut a 400 ns part by 20%. The cal's
  time-out is 40 minutes; the 12-minute goal is missed. Measured since on the trapezoidal cal
  (a copy of the tt cal deck cut at 200 ns, ngspice's rusage, machine shared with eight runs):
  8336 time points (the 25 ps step's 8000 and the clock's edges), 2.65 Newton iterations a point,
  5.8 ms an iteration (about 1000 devices); reltol 2e-3 saved 8%, the option bypass=1 nothing.
  The 3.56 us run is thus about 148,000 points and 38 minutes of one free core (47 to 150
  minutes in CI with the cores shared): the step that the tank's warp needs, not the solver,
  sets the time; starting from the operating point (as the model bench's whole run does) would
  save the 1.5 us of start-up, about 40%, at the cost of the start from zero supplies.
  Cause found later: not the step on the tone but ngspice's truncation tolerance. ngspice lowers
  trtol from 7 to 1 wherever XSPICE A devices are present (the logic's d_cosim and its bridges),
  and with 1 each clock edge through the kit buffers cut the step to 0.05 to 0.5 ps for about
  0.3 ns, about 860 steps of 7 Newton iterations each (a copy of the tt cal deck, all nodes saved
  over the first edge after the release). The first 213 ns from the operating point took 70,098
  iterations and 243 s with trtol 1, 27,893 and 89 s with xtrtol = 7 (SPICE's usual tolerance);
  why the runs spread from 44 to 152 minutes was not analysed further. The clean-clone run of
  830f613 needed 2 h 35 min and the CI's 2-hour limit stopped it. Fix: the cal bench sets xtrtol
  (7 first, then 3: the next note) and starts from its operating point with RST_N
  released at 500 ns (the search starts where VB has settled from the reset code's step); a
  whole run alone then took 16.5 minutes at tt and ss_cold (copies, release at 200 ns), and
  20.5 minutes at tt through signoff sim (release at 500 ns, three other runs on the machine).
  Against the runs before: at tt the same codes (18, 46), DONE time and power, peak 2.145
  against 2.1471 GHz; the same -0.10% came from xtrtol = 7 alone on the old start (a copy from
  zero supplies). At ss_cold (copy) bank 12 as before but fine 34 against 46, peak 2.14321
  against 2.1423 GHz, ct_guard 2.886 against 2.584 mV. Released at 200 ns, VB was still 9 mV from
  its settled value at ss_cold (a copy with RST_N held), hence the 500 ns.
- **With xtrtol = 7 the ff_hot cal stopped at a clock edge.** In the clean-clone run of 1a483d3
  the ff_hot cal ended at 787.5 ns, where the clock source's falling edge begins:
  timestep too small (3e-23 s), 404 Newton iterations at the last point, the seven other cal runs
  calibrated. A copy stopped at the same instant, also with itl4 = 100 and with rshunt = 1e12;
  with xtrtol = 3, xtrtol = 5 or abstol = 1e-11 it passed (copies to 800 ns, 340 to 366 s, no
  slower than 7). Cause not found beyond the edge's breakpoint. Fix: xtrtol = 3, the tightest
  that passed, in the cal bench and the model's whole run. In the clean-clone run of 45477d4
  every cal run ended (20 to 23 minutes each, eight sharing eight cores), and the whole .ci/run
  took 62 minutes.

- **The span's low end misses at the crossings with the MIM low.** make crossings (doc/crossings.md):
  1.974 to 1.978 GHz against 1.926 GHz at ff, 85 C with both supplies low, at ss, -40 C with res
  and cap low, and at ff with VDD18 1.98 V and VDD33 2.97 V; the locked corners reach 1.9175 GHz
  at worst (ff_hot). Cause: the bank's MIM sits 15% below nominal at the kit's low capacitor
  corner, and the locked ff_hot corner, the only one with that corner, has the supplies high.
  Mended with the bank's unit at 4.58 um, each well junction once (the drawn core's section):
  1.883 to 1.8885 GHz at those crossings (make crossings, 2026-12-26).

## The coarse bank and the two-phase search
- **The coarse search reached even bank codes only (mended).** rtl/rt_search.sv moved b by plus
  or minus each of its steps 16, 10, 6, 4, 2, 1, 1 from 32, so the parity of b never changed: all
  128 decision sequences ended on even codes from 8 to 42 (the clamps at 6 and 57 brought a few
  odd codes near the ends). Found by enumerating the sequences in the Python model (branch
  helper-model, not merged). A balance on an odd code was left to the fine phase, whose range
  (1.5 to 2.1 coarse steps) is centred on the parked code: at tt the model ended on bank 18 with
  the fine code at its top (62), about 0.6% high. Fix: the coarse estimate is the half-integer
  c = b + 0.5 from 31.5, each pair (b - D, b + D + 1) is centred on it, trials 0..5 move it by
  16, 10, 6, 4, 2, 1, and the seventh coarse trial ends on b or b + 1; same 11 trials and 37
  clocks. An enumeration over balance points 7 to 56 (ideal comparator) gives a largest coarse
  error of 0.5 codes against 1.0 before, and 0.5 plus the comparator's band against 1.0 plus it.
  tests/tb_rt_search.sv now checks that with no offset the coarse phase ends within 0.8 codes of
  the carrier's code (half a code and the pair's own asymmetry, about 0.3): the old logic fails 4
  of its cases (up to 1.10 codes), the new ends within -0.30 to +0.70.
- **Gear at 25 ps read the tank's resonance 3.4% low (mended to 0.92%: trapezoidal at 25 ps).**
  Copies of reactancetrim_core at fixed codes (14, 6, tt) from the .ac's operating point, tone
  and frequency steps as in the cal bench (branch helper-model): 2.1287 GHz with gear at 25 ps
  (the cal bench's method then), 2.1985 GHz with gear at 10 ps, 2.1903 GHz with the trapezoidal
  rule at 25 ps, about 2.21 GHz in the .ac. Cause: the integration's own frequency warping at
  18.7 points a period of 2.14 GHz. tools/integration_check.py rings a parallel RLC (2.14 GHz,
  Q 20) in ngspice with a bench's method and step and prints the warp beside the method's pole
  mapping: gear 25 ps -3.365% (theory -3.365%), trapezoidal 25 ps -0.925% (-0.924%),
  trapezoidal 12.5 ps -0.234%, gear 12.5 ps -0.917%; gear also damps the tank (a ring at gear
  25 ps kept 0.019 V of 1 V after 10 ns against 0.045 V trapezoidal). So the cal bench
  simulated a tank 3.4% low: its search chose codes that truly resonated about 3.4% above the
  carrier, its own read of the peak, made with the same method, hid it, and its gain read low.
  This was also the gap between the transient and the .ac found at the bank's MSB boundary
  (below) and in the first whole run at codes (24, 2). Fix: cal.sp integrates trapezoidally at
  25 ps; a test holds its warp under 1% (tests/test_integration_check.py). The cal at tt
  (extracted stack, K = 8 bias, scratch copy) then ends at bank 18, fine 46 (14, 54 with gear),
  reads 2.1471 GHz and 7.23 dB (6.47 dB with gear). Left: the 0.92% warp itself, so the
  calibrated codes truly resonate about 0.9% above the bench's read (pending cal_integration).
  Gear at 10 ps failed on a time step too small at 62.5 ns (a clock edge during the supply
  ramp); trapezoidal at 12.5 ps had not ended after 100 minutes at tt with eight runs sharing
  the cores (stopped), against 68 minutes at 25 ps. The im3 bench integrates with gear at 10 ps
  (-0.59%), which places its tones that much off the transient's own tank; not changed.
- **The calibration at the bank's MSB boundary did not end on the boundary (open).** make cal-msb
  (doc/cal_msb.md) took the carrier from the msb_freq bench, the mean of the .ac peaks at bank
  codes 31 and 32 (2.0383 GHz at tt); the whole-circuit cal at that carrier ended at bank 24,
  fine 30 (tt; 26 and 24 at ss_cold and ff_hot) and calibrated within 0.34% of it at all three
  corners. So the transient's tank at bank 24 resonates where the .ac puts bank 31.5: some 7
  bank codes (about 3.4% in frequency) between the transient and the small-signal analysis of
  the same circuit at the same codes, as in the first whole run's record at codes (24, 2)
  (2.086 GHz in a transient at the tone and at a tenth of it, 2.150 GHz in an .ac). Cause found
  later (next entries): the transient's integration at gear 25 ps reads the tank 3.3% low; with
  the search's even codes, the search itself was not exercised at 31/32.
Runs: single-unit copies of the bank benches and benches/bank.sp, bank_im3.sp, bank_ron.sp
through `signoff sim`, schematic, at tt, ss_cold and ff_hot unless said otherwise.

- **Off share and on Q do not close together with the switch's gate held at AC ground.**
  Cause: s_off/(1 - s_off) = w x Ron x Cd x Q_on, and Ron x Cd of the 5 V nfet (nf 2, L 0.5) is
  0.74 to 0.88 ps over the corners (bank_ron), plus the pull-up's load; the MIM is 16% above
  nominal at ss_cold (worst Q) and 15% below at ff_hot (worst s_off), so Q_on >= 40 at ss_cold
  gave s_off 0.37 to 0.39 at ff_hot. Fix: a 10 kohm res_high_po in each switch's gate, so the
  off gate follows D at 2.14 GHz and the overlap sits in series with the gate's other
  capacitances (s_off 0.04 lower, Q_on unchanged).
- **A pfet pull-up to VDD18 (n-well at VDD33) is too slow at ss_cold and lossy at ff_hot.**
  Cause: its VSG is VDD18 (1.62 V at ss_cold) against |Vt| near 1.4 V with the well 1.35 V
  above its source. W 0.5 L 0.5 took 37 ns (W 2: 21 ns) for T's capacitance to come within
  1/8 of a bank LSB after the switch opened; 3 times stronger at ff_hot, it left the off unit a
  Q of 11 to 4 and an IM3 of -49 to -39 dBc at two 0.5 V tones. The same pfet from D to T
  (only 0.3 of T's swing across it) was 2 to 3 times better in Q and IM3 and as slow. Fix: the
  pfet from VDD33 in series with a clamp nfet (gate VDD33) to D: fast at every corner, nearly
  free at 2.14 GHz once D sits at the clamp's level, no junction forward-biased.
- **s_off 0.353 at ff_hot with wsw 56.** Cause: the off share counts T's estimated wire loads
  (about 48 fF); ff_hot has the smallest MIM. Fix: wsw 52 (Q_on at ss_cold still above 40).
- **ngspice: `v(node)[i]` is read as indexing a scalar**, and `ac lin 2 f1 f2` gave one row
  here. Fix: one .ac point a run, the vector copied before indexing.

## The fine DAC, the buffer and the chain's bypasses
Note: the bypass entries below (tap gates with bodies at VB, dummies, W 10 / 12 gates, deep
n-well resistors of 0.86 Mohm) record a copy of rt_stack's schematic that was not built as it
stood. The built rt_stack keeps its bodies at VSS and VDD33, has no dummies, W 5 / 6 tap gates
and W 4 / 5 inner transmission gates, the 200 kohm gate-line resistors, deep n-well resistors
of 50 kohm with the hold pfets; its record is the entry "The drawn core's bypasses left the
taps 6 to 18 mV off VB" in the section on the tuning element.

Runs: `signoff sim signoff/reactancetrim.toml
BENCH --corner CORNER` on the schematics, or copies of a bench's deck run by ngspice directly
where the entry says so.

- **V0 and W as ratios of VDD33 cannot hold the window at the opposite-supply crossings.** Hand
  estimate from the simulated C minima (-0.055 / -0.222 / +0.087 V at tt / ss_cold / ff_hot) and
  the replica's tables: with VDD33 +-10% on V0 (about 0.07 V) the code-0 end needs V0 between
  0.76 and 0.85 V (times the VDD33 ratio) at ff with 2.97 V and at ss with 3.63 V at once, which
  no ratio gives. Fix: V0 and W from a bandgap-referenced current in a resistor string.
- **A W 100 nf 25 nfet is not 25 copies of a W 4 nfet in this kit's models.** The sink of the
  first cut carried 25.3 / 26.8 / 24.7 times its W 4 diode (tt / ss_cold / ff_hot), so V0 moved
  by +-1.5%. Cause: the model picks its size bin by the total width. Fix: separate W 4 instances
  (the pfet units, W 20 a finger, did match: 5.000).
- **A string fed by a current source from the replica loop wandered after each code step.** The
  charge the tree and VTAP draw at an edge went to S; the replica loop (gm 0.23 mS) restored S
  over more than 100 ns, and S moved 10 mV (copy of the settle deck, ss_cold). Fix: a quiet
  replica loop with no switch on it, and the DAC string held at both ends by two amplifiers
  referenced to it.
- **The string's top amplifier rang (phase margin 28 deg).** Cause: a W 200 L 2 pass pfet (0.6 pF
  of gate) and 3.2 pF at the top node against a Miller capacitor of 3 pF. Fix: W 80 L 1, 0.8 pF
  at the top, a nulling resistor in series with the Miller capacitor: 57 to 61 deg.
- **Shared bias lines carried the steps into the quiet loop.** A1's and A2's tails share PG / NN
  with the quiet loop's sources; a 0 to 63 step moved SQ 1.2 mV and TQ 5.7 mV for 50 ns. Fix:
  decoupling capacitors on PG, PC, NN, NK, a low-pass on NB_BUF, and a capacitor across the quiet
  string's resistor.
- **The bypass nfets were off at ss_cold.** With bodies at VSS and gates at VDD33 2.97 V, the
  inner-gate nfet (source at VDD18 1.62 V) had VGS 1.35 V against a threshold near 1.25 V, and the
  tap nfets were off above VB of about 1.7 V: G2 lagged the taps by tens of ns. Fix: bodies at
  their sources (VB for the taps, VDD18 for the inner gates) and transmission gates on the inner
  gates too.
- **Opening the bypass with sharp edges left the taps 4 to 12 mV off VB.** rt_lshift's Y falls
  about 0.5 ns before YB rises; the nfets opened first, VB took their charge (a 34 mV dip) and
  the pfets then left each tap at VB's dip. Fix: a 200 kohm series resistor in each bypass gate
  line inside rt_stack (both lines ramp over about 20 ns), dummies sized in simulation.
- **The taps drifted after the bypass opened (1.7 mV at 100 ns, growing).** Cause: each deep
  n-well, bootstrapped through 0.86 Mohm, followed the taps' code steps through the p-well
  junction and relaxed over about 1 us; once the taps floated that relaxation pulled them. Fix: a
  W 2 pfet holds each deep n-well at VDD33 while the bypass is on (about 2 kohm: still floating at
  2.14 GHz). A smaller bootstrap resistor made it worse (faster relaxation, same step).
- **Bypass on and off give different C at T (not closed here).** At 2.14 GHz a tap carries RF,
  and the bypass's conductance shunts it (the tap's own RF impedance is some tens of ohm). With
  the first W 20 gates the chain's C at mid-window was +7 to +23% higher with the bypass on than
  off (cv_chain bench, c_on_vs_off_mid_pct); tap gates of W 5 / 6 with inner-gate W 4 gave +1.5
  to +3%, but left up to 1 LSB of settling at ss_cold; the built W 10 / 12 taps and W 10 / 11
  inner gates give +7.3 / +10.1 / +13.2% at ss_cold / tt / ff_hot. With the chain at about 0.45
  of 2.77 pF that is 0.6 to 1.1% of the carrier between calibration and use. A resistive bypass
  cannot give both (it needs a few kohm for 1%, about 1 kohm for the settling); not closed.
- **Settling and the guard at the opposite-supply crossings (listed, not mended).** settle bench
  with --at: at VDD18 1.98 V with VDD33 2.97 V the 0 to 63 step leaves 0.68 LSB (ss) and 1.12 LSB
  (ff) after 45 ns (16-code steps 0.14 / 0.21 LSB, within 1/4). VB sits 0.44 V under VDD33 there,
  the tap gates' nfets are off, and VB, dragged by the taps' current through the buffer's
  output impedance, settles with about 10 ns; a wider buffer load (W 1080) changed nothing. At
  VDD18 1.62 V with VDD33 3.63 V (ss) the guard at code 0 is 1.27 mV (the nfets' charge with a
  3.63 V swing at VB 1.49 V). Both want a larger buffer gm or a different bypass gate drive.

- **The drawn core's bypasses left the taps 6 to 18 mV off VB (ct_guard) and shifted the peak
  0.53% at ff_hot (bypass_shift), first whole run on the new element.** Copies of the settle bench
  with the taps and inner gates printed around the opening (schematic, tt) showed three causes:
  the inner gates' nfet-only bypass left its channel's charge on G2..G4 (G 25 to 30 mV low, the
  taps following 13 to 25 mV); each deep n-well, kicked +0.25 V by a 0 to 63 step, was still
  relaxing through its 50 kohm 200 ns later (66 mV) and pulled the floating taps; and the W 20
  gates' charge. Attempts, all schematic copies at tt / ss_cold / ff_hot (ct_guard_mv of the
  settle bench; the chain's C with the bypass on against off at mid-window):
  500 ohm in series with W 20 gates: 16.5 mV at tt, C within 0.5%; slowed gate lines alone:
  22.6 mV; inner transmission gates: 14.6 mV; deep n-well holds added: 4.6 mV; gates W 10 / 12:
  1.21 / 2.13 / 1.88 mV; dummies at half and a tenth of the gates' size: 5.5 and 1.8 mV at tt;
  W 5 / 6 (built, no series resistor): 0.82 / 1.50 / 1.06 mV, C +1.5 / +0.7 / +2.6%, span bench
  bypass_shift 0.117% at tt. At ss_cold the guard is set by the code still settling when the
  bypass opens one clock after the last step (its last step in the settle bench is 50 ns before
  the opening); not met there yet.
  Whole run on 830f613 (trapezoidal cal at 25 ps, the tone on, the K = 8 bias core, the final
  codes held two clocks): 0.558 / 2.584 / 1.325 mV at tt / ss_cold / ff_hot, missed at ss_cold
  and ff_hot; in the gear runs before it, most of the gap was on CT1 under the tone. Cause at
  ss_cold not separated between the code still settling (the settle bench's 1.50 mV without the
  tone) and the tone's shift of the floating taps; not mended (pending ct_guard).

## The drawn core (layout/rt_stack.py)
- **Fingers of 20.8 um with the old floor plan: VDD18 and VB shorted (LVS), DRC clean.** Cause:
  the finger width sets each well's height (9.6 um taller at 20.8 than at 16), but the device
  region's edge (46.5 um) and the periphery's heights were fixed numbers, so the upper wells
  reached into the supply rings. G3's metal4 line down the right side, which runs between the
  outer bars of P3 and P2, then crossed the VDD18, VB and BYPI rings on metal4. The shapes merged
  into one net, so DRC found nothing wrong (checked on the GDS with gdstk: the G3 line overlapped
  the three rings above and below the axis). Fix: the device region's edge is taken from the
  wells' n-well rings (EDGE_Y), the periphery's heights from the wells' mid-height (Y_RES) and the
  tap straps from FW; `signoff run signoff/rt_stack.toml` passes (302.20 x 141.40 um).
- Butted p+ strips 0.29 um from the gates: Magic's poly.6 wants a butted MV p-tap at least 0.3 um
  from an MV nMOS gate. Fix: the n+ bands beside each butted strip are 0.30 um.
- A p+ ring that ran on past the rows' n+ ends (butted along the row, free beyond it): psd.5a at
  each corner. Fix: the row ends' butted p+ ends flush with the n+, like the inner strips; the
  p+ rows above and below stand apart.
- Transmission gate's middle strip (VB) drawn with its metal1 down into the bar that joins the
  outer strips (CT): LVS found VB shorted to every tap. Fix: in the script's device function, odd strips' metal1
  stops at the diffusion; they leave on metal2.
- Strips chosen by a float remainder (x / pitch % 2): two of the G3 bypass's strips came out
  unconnected (LVS: two extra devices). Fix: chosen by index.
- The schematic's estimated wire loads (ideal capacitors) fail signoff's LVS of a drawn block.
  Fix: removed from circuits/rt_stack.spice; the extraction now carries the wiring.
- **The wells' junctions counted twice, and the span's low end passed on them (mended).** Magic's
  extraction holds each p-well to deep n-well and deep n-well to substrate junction as an area
  capacitor (579 and 624 fF a tap at W 520), and rt_wells' kit junctions sat beside the
  extracted block in every bench: span_low read 1.900 GHz at ff_hot. Counted once (the
  extraction alone), the W 520 chain gave 1.936 GHz at ff_hot and 1.9325 to 1.945 GHz at the
  fast corner's eight supply and temperature crossings, against 1.926 (signoff sim span,
  2026-12-26). The double count had made the fine range read high, not low as this note said.
  The crossings' page had simulated the schematic rt_stack: tools/crossings.py left out the
  [[cell]] entries. signoff refuses the extraction with Magic's well capacitors taken out (it
  would hold 2.5 of 7.3 pF), so the kit's junctions run outside CI (make junction-view).
  Fix: rt_wells out of every bench and circuit (tests/test_views.py); the row
  span_low_ff_crossings; the crossings with the cells' views; the bank's unit at 4.58 um (switch
  W 54): 1.883 to 1.893 GHz at those crossings, the high end 2.4275 GHz at ss_cold (span bench).
  The fine range fell to 1.335 coarse steps at ss_cold (1.449 before; pending fine_range).
- **A larger chain mended the span and the fine range but slowed the taps at ss_cold (left
  out).** The chain at W 625 (fingers of 25 um) with the bank's unit at 4.5 um (switch W 52):
  1.8725 to 1.885 GHz at the fast corner's crossings, 1.605 coarse steps of fine range at
  ss_cold (span bench), IM3 29.5 to 33.5 dB, gain 7.75 to 9.66 dB (cal, im3). The larger taps
  settle more slowly behind the bypass gates at ss_cold: settle bench at the same codes,
  ct_guard_mv 24.6 -> 39.9 mV and settle_resid_up16_lsb 3.97 -> 4.76; cal's ct_guard 7.50 ->
  10.81 mV at ss_cold (3.81 -> 3.35 at tt, 4.17 -> 3.13 at ff_hot), a listed miss worse by over
  a tenth. Left out: the bank alone mends the span.
- **One instance of nf fingers is not nf fingers at 2.14 GHz (mended).** tools/merge_fingers.py
  merged each device's fingers into one kit instance with nf = n. The kit's nfet_g5v0d10v5 holds
  its body resistances (rbodymod 1, 50 ohm each) once an instance, so the whole device's
  depletion and accumulation charge flowed through one finger's 50 ohm. Copies of the span and
  C-V decks (not kept), W 520: the chain's C rose 59 fF from VB = VDD18 to VDD18 + 0.7 V at tt
  merged, 123 fF finger by finger; the fine range at ss_cold was 1.00 against 1.45 coarse steps.
  Fix: fingers merged as m = mult = n copies of one finger (the C-V equals the unmerged
  netlist's to the printed digit); the im3 bench's single varactor drawn the same way.
- Not a layout fault: the window VB = VDD18 to VDD18 + 0.5 V gives a C ratio of 1.0675 at ff_hot
  on the schematic (1.0687 extracted), since the C minimum lies near VDD18 + 0.1 V there; the
  block's row is 1.05.

## Bias and driver
- **Driver gm follows the 5 V device's beta.** The first rt_bias (beta multiplier of 5 V nfets)
  gave driver gm -31% / +48% over ss_cold / ff_hot. Fix: the core pair is a replica of the
  driver's input device (nfet_01v8 L 0.15) with matched drain voltages and K = 2: gm with T held
  by a source is now -12% / +11% (57 / 65 / 72 mS).
- **Core current 7 uA, not 10:** body effect of the core's second device; the resistor was
  shortened.
- **NB_DRV taken from the core's own diode loaded the core** with the driver's gate network and
  the core did not start within 3 us. Fix: a separate replica diode for NB_DRV.
- **One mismatch sample calibrated 3.3% low at 10.7 mW (peak_mismatch).** The whole run's five
  cal samples drew 10.7 to 25.8 mW against 18.1 mW nominal, and sample 3 ended at bank 24, fine 2
  with 2.6 dB of gain. Cause, from that sample's own netlist run 1.3 us with no tone: the bias
  core's current halved (RC's drop 21 mV against 43 mV), and with it every bias: VCAS 1.42 V
  against 1.84 V, the driver's X node 0.29 V, VDD18 current 3.7 mA against 7.6 mA. The core's
  current is set by the difference of two gate-source voltages, 0.054 V with K = 2, so a
  threshold mismatch of some 20 mV between the single-finger MN1 and MN2 halves it; ten
  fixed-seed samples of the bias bench (a stretch row added in a scratch copy) spread the
  driver's current from 1.8 to 11.7 mA, sigma 49% of the mean. Fix: K = 8 (0.141 V from the
  table), two units a side and two units in the NB_DRV replica: 6.7 to 9.1 mA over the same ten
  seeds (sigma 10.7%); K = 4 gave 20%, K = 8 with one unit 17%. It costs about 0.27 mW from
  VDD33, and RC was set for 8.1 mA at tt (5.7 at ss_cold, 12.3 at ff_hot, bias bench).
- **Small-signal gm 47 to 52 mS:** current lost at the cascode node. Fix: cascode node raised to
  about 0.5 V, M1 W 400, M2 W 260.

## DAC, buffer and level shifter
- **DAC DNL 0.97 LSB:** coarse switch resistance varied against a 3 kohm fine unit. Fix: wider
  coarse switches, 5.6 kohm fine unit, end resistor set from the boundary steps.
- **Level shifter delay 1.86 ns:** minimum pull-ups. Fix: W 1 L 1 pull-ups and a stronger second
  stage (1.6 ns).
- **Centre tap settles too slowly (DR1).** settle.sp: 12.9 LSB left 30 ns after a 64-code step;
  in the whole-circuit run VTAP overshot and settled over about 100 ns after an 80-code step.
  Cause: buffer gm 1.25 mS into 13 pF (tau 10 ns) and the buffer's input capacitance charged
  from the fine string. Fix: see the settle figures in the design review table (DR1).

## Detector, hold and comparator
- **Detector tracked in 20 to 24 ns:** the filter capacitors loaded the peak node. Fix: 60 uA and
  a ladder of small capacitors (12 to 15 ns).
- **Comparator hysteresis 1.2 mV:** the NAND latch loaded its outputs by state. Fix: isolation
  inverters and a NOR latch.
- **Hold droop 0.5 to 1.2 mV:** the comparator's floating tail crept up and pulled VHELD through
  the input gate. Fix: tail precharge (later removed with the preamplifier).
- **Hold acquisition 2.4 mV at ss_cold:** weak p switch. Fix: W 40, 1 pF hold capacitor.
- **Comparator kickback corrupted the search.** In the first whole-circuit cal run (tt) the
  latch pulled VDET from 0.948 to 0.779 V and VHELD from 0.905 to 0.720 V, so every decision read
  'down' and the search ended on the lower clamp (code 8, CAL_FAIL). Cause: 0.36 pC of channel
  charge of the StrongARM's large input pair. Fix: a static preamplifier (gain 8.8) biased from
  NB_CMP ahead of a small StrongARM: 0.01 to 0.11 mV of decision error, 0.16 to 0.49 mV on VHELD.

## Benches
- **The span bench read the bypass shift at a sweep's edge.** Its bypass-on sweep spanned 5 MHz
  either side of the last state's coarse peak, so a shift of more than about 5 MHz read as the
  edge: 0.2427% at tt and 0.2309% at ff_hot in the whole run (both about 5 MHz), row met.
  Fix: a coarse sweep and a fine one of their own for the bypass-on state; it now reads 0.291% /
  0.102% / 0.531% (tt / ss_cold / ff_hot), and the row misses at ff_hot (pending). The crossings
  table holds values of the earlier bench.
- **ngspice control vectors vanish between analyses:** a vector made by `let` after an analysis
  lives in that analysis's plot. Fix: carried vectors are made before the first analysis (const
  plot). The same trap hit cal's DONE time, read after `linearize` (a new plot): every cal run
  gave no value in the whole sign-off, and the row failed rather than passing. Fix: the time is
  written before `linearize`.
- **The cal post took a peak whether or not calibration had ended.** Cause: nothing compared
  DONE's time with the start of the frequency steps. Fix: benches/cal_post.py refuses a value
  unless DONE came 80 ns before the steps, with a test.
- **CT's DC read from single samples.** The first cal and im3 benches took CT's voltage at one
  instant, while CT carries a share of the tone; the figures (55 to 70 mV in cal, 270 to 750 mV in
  im3) were mostly the tone, not a DC move. Fix: means over whole periods of the tone (cal) and
  of the 10 MHz beat (im3).
- **Copies of a deck run outside signoff start without ngspice's hs compatibility mode:** the
  kit's models then fail their parameter check (Dsub negative in a nfet_01v8 bin). Fix: a
  .spiceinit with `set ngbehavior=hsa` beside any copy run by hand.
- **With uic, ngspice takes a .nodeset as an initial condition.** The startup bench hinted the
  started operating point (.nodeset on rt_bias's nodes) for its `op`, and its uic transient then
  began from those values, not from zero: the start-up it showed was not a start-up. Found when
  the DAC's copies began at their hints at t = 0. Fix: a .ic of 0 on every hinted node (.ic acts
  on the transient's start only, not on `op`); rt_bias still starts from true zero at the three
  corners.
- **`reset` undoes `alter`:** the im3 bench's bias went back to its netlist value after each
  reset. Fix: the bias is a parameter set with alterparam.

## The model (model/)
- **The model's whole-circuit run stays long even from its operating point.** The model bench's
  whole-circuit transient (model/decks/whole.sp: supplies up and the fine DAC settled at t = 0,
  reset released at 50 ns, 2.11 us in all) took 19.6 minutes at tt with gear at 25 ps (a machine
  shared with four other ngspice runs) and had not ended after 40 minutes with the trapezoidal rule
  at 12.5 ps, against 12 minutes a corner. Cause: about 900 MOSFETs (394 in the fine DAC) at a step
  bounded by the 2.14 GHz tone, and ngspice lowers trtol to 1 when XSPICE devices (the logic's
  d_cosim and its bridges) are present. Now: trapezoidal at 25 ps, the cal bench's, with the
  model's tank read at the trapezoidal rule's effective frequency (tan(pi f h) / (pi h)) when it
  is compared with the whole run; not mended: the run is still over 12 minutes.
- **The model's first search was the logic's old one** (steps 16 10 6 4 2 1 1 from 32), and it
  showed the even-code fault above before the logic was mended; the model now follows the logic's
  half-integer coarse centres and its last trial (b or b + 1), with tests that every bank code
  from 7 to 56 is reached.
- **The fine phase ends on codes 2 mod 4 only (found by the logic's bench around the model).**
  Four binary trials of 16, 8, 4 and 2 from 32 reach 16 of the 64 fine codes (2, 6, ..., 62), so
  the DAC's two least bits never end a calibration: the fine resolution is 4 codes, about 0.07%
  of the carrier at tt (the fine range of about 1.5 coarse steps of 1.5% over 63 codes), against
  the 2% window. Not mended: each more trial costs 150 ns, and two more (six in all, every code)
  would end the calibration at 2.11 us against 2 us; the bench's cases test the trials made at
  the fine boundaries 15/16, 31/32 and 47/48, never a final code there.

## Run time (the bank's merged view, the im3 bench)
- **A bank merged by width is not n units in ngspice.** Merging each bit's units into one device
  of n times the width and fingers failed: ngspice picks the kit's model bin from the total width
  (the merged bit-5 switch, W 1600 um, has no bin: the widest ends at 1010 um; the merged clamp,
  W 16 um, falls in another bin than W 0.5), the kit's nfet_g5v0d10v5 shifts its threshold by
  terms in 1/w, and its body resistors (rbodymod 1, 50 ohm each) stay 50 ohm in the wide device
  where n units have 50/n. Fix: tools/merge_bank.py keeps each unit's MOSFET sizes and gives the
  kit device m = mult = n (every stamp times n; the kit's mismatch then draws once for the bit with
  sigma over sqrt(n)); MIMs and gate resistors are repeated n times. C and Q at T then equal the
  source's to ngspice's printed digits (tools/bank_views.py, codes 0, 1, 31, 32, 63, tt, ss_cold,
  ff_hot, schematic, 2026-12-25).
- **The im3 bench's tones are 5 to 7.5% off at the .ac's levels, and a proportional correction
  leaves 0.7%.** At two 0.5 V tones the single varactor's tank answers 5 to 7.5% above the .ac's
  small-signal transfer (tt, ss_cold, ff_hot, merged bank, 2026-12-25), so no run can skip the
  correction; scaling the sources by 0.5 over the level read left the single copy 0.7% low (its
  transfer rises with the level). Fix: one correction from a 210 ns transient (the final one's
  first beat period of the post's window) with the transfer taken as H0 (1 + c A^2) through the
  .ac's H0; the final transient runs again, corrected once more, only where a tone of it lies
  over 1% from 0.5 V (ff_hot at fcode 0). The post still holds each tone to 2%.

## The logic's oracle, capture and flow corners
- **A pair's members differ in loss, so a pair does not balance at the resonance.** The logic
  bench's first oracle (the state nearest the carrier by brute force, 4 fine codes and the
  comparator's band) failed about 100 of 132 cases on the unchanged logic at tt. Cause: G rises
  with the bank code (0.14 mS between the members of a fine pair, of about 8 mS), and at the
  tank's loaded Q near 4.6 a pair 6 codes either side sits near the top of the resonance, where
  that difference moves the balance by about half a bank code (G x dG/dcode / (w Cstep)^2, in
  codes): the search leaves the tank 0.18 to 0.33% above the carrier (model at tt, 2026-12-25);
  the coarse and fine phases share the pairs, so the fine phase does not remove it. Now: the
  oracle judges the final fine code against the balance of a pair at the final bank (found by
  brute force over every state, from the tank and the decision's blocks, not the search's steps)
  and prints the bias as pair_bias_pct; not mended in the search.
- **Extrapolating the balance past the fine range on the end step.** At ff_hot the pair's
  difference rises over fine codes 0 to 8 (the chain's C-V reaches its minimum there), and the
  end step's line put a balance at fine code -106. Fix: past an end, the slope of the whole row
  (codes 0 to 63).
- **Captured at the edge the benches' comparator decided on.** With cmp captured at the falling
  edge inside the latch pulse, the Icarus benches' comparator, which decided at that same edge,
  gave the logic the previous trial's decision. Fix: the benches' comparator decides 1 to 2 ns
  after the edge that raises latch, as the circuit's does.
- **Icarus: "constant selects in always_* processes are not fully supported".** A part select
  (v[5:0]) in a function called from always_comb; the bench refuses any compiler message. Fix: a
  size cast, 6'(v).
- **check_setup: rst_n with no input delay.** With rst_n only a false path (it enters the
  synchroniser), OpenSTA's check_setup reported the input unconstrained and flow_report refused
  the run. Fix: an input delay of 0 beside the false path.

## The cal bench's frame and run time
Runs: the cal command bench and the model bench at tt, ss_cold and ff_hot through signoff sim,
schematic blocks with rt_stack extracted and the bank's merged view, 2026-12-25, on a machine
shared with 6 to 12 other ngspice runs; "before" is the deck bench of a49cb75 at tt (same day).

- **The search balanced a tank 0.93% low (mended: the product's frame).** The trapezoidal rule at
  25 ps answers a tone f as the continuous circuit answers at tan(pi f h) / (pi h), so the search
  balanced the tank at 2.14 GHz x 1.0095 and read its peak in the same warped frame. Fix: every
  tone of the shared stimulus (benches/whole_run.inc) is applied at atan(pi f h) / (pi h); the
  post takes each step's frequency from the record's own steps (tools/rtmeas.py seen_frequency,
  refused beyond 0.1%: 0.0075 to 0.0079% at the three corners, the clock edges' short steps) and
  fits there. In ngspice, seven RLC tanks driven at the pre-warped tones peak 0.0000% from the
  tank (tools/integration_check.py; -0.934% without the pre-warp). At tt the codes moved from
  (18, 46) to (20, 42), about two bank codes as expected; the peak reads 2.14680 GHz in the
  product's frame (2.12667 GHz in the transient's own), gain 7.373 dB against 7.225.
- **An .ac after the co-simulation voids the run.** ngspice cannot run a d_cosim twice ("This VVP
  simulation has already run and can not be reused", then "mismatched XSPICE/co-simulator input
  counts" at the next analysis), and signoff voids a deck on that warning. Fix: the cal bench is a
  command bench (benches/cal_post.py); the .ac runs as a second deck, the same deck without the
  logic's three A devices, with the bridges' 17 outputs from DC sources at the final levels, so
  the same circuit and mismatch draw; its operating point with every output at 0 equals the
  transient's (0.00 uV of VB at three corners).
- **Linear interpolation read the higher steps lower.** rtmeas.tone interpolates a record of 18.7
  points a period, which reads a tone low by about (pi f h)^2 / 3 (0.8% at the lowest step, 1.1% at
  the highest); the tilt pulled a Q 4.65 peak 0.03% low in the post's tests. Fix: rtmeas.tone_fit,
  a least-squares fit on the record's own points (exact on the tests' records).
- **The steps' timer counted DONE's low level.** A timer of 10 uA x v(DONE) / VDD18 into 1 pF
  reached the first step 77.4 ns after DONE, not 80, and the post refused the run (tt, first run).
  Fix: the timer's current is 0 below 40% of VDD18.
- **ct_guard depends on when it is read, and the new codes drift more.** After the bypass opens the
  taps move: at tt with codes (20, 42) the guard read 0.82 to 0.89 mV 76 ns after DONE and 2.138
  mV 135 ns after DONE (where the fixed start of the steps put it before, kept: t_lead 136 ns);
  ct_drift 1.38 mV over the steps. At (18, 46) the bench read 0.442 mV. Now 2.138 (tt), 2.429
  (ss_cold), 1.209 mV (ff_hot) against 1.2: the row misses at every corner (pending ct_guard).
  Not mended.
- **Run time.** A copy of the a49cb75 deck at tt stopped at 500, 700, 1000, 1500, 2000, 2300 and
  2450 ns (ngspice rusage): 104,180 points for 2562 ns (1.7% more than the 25 ps step's), 1205 s;
  before the release 245 s (20%), the search 826 s (69%), after DONE 134 s (11%). Cuts tried:
  the bank's merged view: 751 s against 947 s for the same 84,868 points (-21%), same codes, peak
  and guards (peak_ac 2.15141 against 2.15138 GHz). A release at 100 ns from an operating point
  solved with the logic's ports held at their reset levels gave the same codes and peak, but VB
  dipped 169 mV at 10 ns (the kit buffers pull the held ports down before their inputs rise) and
  was still 1.07 mV off at 100 ns; without it (copies with RST_N held) VB is within 0.2 mV of its
  settled level at 300 ns (tt), 250 ns (ff_hot) and only after 450 ns at ss_cold (0.26 mV at 400
  ns, still moving 0.23 mV in 40 ns), so RST_N stays at 500 ns. The steps follow DONE now (a
  later DONE cannot run into them) but start where they did, so the run is as long. With all of
  it a cal run took 21.7 (tt), 28.0 (ss_cold) and 21.4 minutes (ff_hot) with 9 to 12 runs on
  the 8 cores, and its transient 12.4 (tt) and 11.6 minutes (ff_hot) with three runs on them (make
  cal-msb); before, 20.6 minutes at tt with 6 to 7: the 10-minute goal is missed (pending
  cal_run_time). What is left is the search itself (1.81 us of the 2.56) at about 3 Newton
  iterations a 25 ps point.
- **The .ac deck draws the transient's mismatch.** At the cal's tt sample 2 (seed 2) the .ac deck's
  operating point with every logic output at 0 gave VB 1.8040813239 V, the transient deck's the
  same to all ten digits (nominal tt: 1.8156509594 V): taking the three A devices out leaves the
  kit's draws in their order.
- **At the bank's MSB boundary the search still ends a code below it (open).** make cal-msb in the
  product's frame (doc/cal_msb.md): bank 30 at three corners (fine 42, 42, 46), against 28 or 29
  before; the calibrated peak +0.46 (tt), +0.55 (ss_cold) and +0.35% (ff_hot) from the carrier on
  the .ac's 31/32 boundary, the .ac peak at the final codes +0.65, +0.75 and +0.47%. The frame
  moved the end one or two codes; the pairs' balance still sits about a code below the .ac
  peak's code (pending cal_msb_boundary).
- **The model against the whole run, both in the product's frame.** model bench (signoff sim,
  2026-12-25): freq_diff_pct 0.268 (tt), 0.350 (ss_cold), 0.532% (ff_hot), against 0.306, 0.489 and
  0.436% with the model's tank read at the warped frequency; trials decided as the transistors did
  11, 6 and 7 of 11 (8, 10 and 4 before); the same final codes at tt (20, 42), bank 14 against 13
  at ss_cold, fine 10 against 38 at ff_hot. 22.1 (tt, 9 to 12 runs on 8 cores), 16.4 (ss_cold) and
  11.8 minutes (ff_hot, two runs on them).

## Run time of the whole sign-off
- **The whole sign-off takes 361.6 core-minutes against 200** (clean-clone run of e3bb1bb,
  doc/runtime.md; 305.8 in that of 858f181). Cause: eleven whole-circuit transients (the cal
  bench's three corners and five samples, and the model bench's three, which repeats the same run
  inside it for its locked row) of 1.8 us of search at 25 ps, 17.9 to 21.2 minutes each with
  eight sharing eight cores; since the chain's fingers are simulated as copies, the im3 bench
  corrects its tone levels twice at most corners (93 core-minutes against 61), and the fast
  corner's eight crossings add 12 to the span. Not mended.
- **The slow corner's whole run was twice as long (not seen since).** cal at ss_cold in the run
  of 858f181: 114,038 points, 554,845 Newton iterations (4.9 a point) against 3.0 a point at tt.
  In the run of e3bb1bb (each well junction once, fingers as copies): 105,302 points and 320,842
  iterations, as at tt. Cause not found.
- **RST_N released earlier moves ct_guard.** RST_N at 150 ns instead of 500 (cal at tt, a copy):
  the same codes (20, 42), peak (+0.003%), gain, power and DONE time, but ct_guard 1.652 against
  1.953 mV and ct_drift 0.889 against 0.233 mV: the taps' slow tail from the start still moves the
  end of the calibration 2 us later. Not taken; RST_N stays at 500 ns.
