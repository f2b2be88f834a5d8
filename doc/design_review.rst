reactancetrim: the design reviews in the circuit
================================================

The plan was reviewed twice by reading only (the first round DR1 to DR11 before any circuit; the
second round DR12 to DR16 on Revision 2, the tuning element), and a second review of the plan
raised four cases. The first whole circuit then left seven repairs open (R1 to R7), and the third
review, of the landed macro, more on its benches, logic, run time and views (R8 to R15, R21).
This page names each one, its fix in the circuit as built, and the run or test that shows it, or
says that it is still open and why.

Runs are ``signoff sim signoff/reactancetrim.toml BENCH --corner CORNER`` (schematics, with the
drawn rt_stack extracted where its layout key stands) unless said otherwise; figures marked
"whole run" come from the whole sign-off run named in the README, the others from the runs named
beside them, made on 2026-12-24.

First round (DR1 to DR11)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 30 40

   * - #
     - finding
     - fix in the circuit
     - shown by, and status
   * - DR1
     - code settling budgeted against the wrong capacitance
     - rt_vbuf (always on) drives the chain's four taps through their bypasses while calibration
       runs; the fine DAC steps at most 16 codes a clock after the coarse phase
     - ``settle`` (the real rt_stack load, codes through rt_lshift): see R1
   * - DR2
     - six bits cannot hold the step budget
     - Revision 2 splits coarse (6-bit MIM bank, 0.94% of C a step at tt) from fine (6-bit DAC
       over the chain's window, the fine range about 1% of frequency), so a fine step is about
       0.015% of frequency
     - ``span`` prints the coarse step and the fine range; ``dac`` the DNL (R2)
   * - DR3
     - balance error from unequal steps either side
     - the pairs are taken on the bank, whose capacitance is linear in its code (DNL 0.005 LSB,
       ``bank``); both members of a fine trial share the fine code
     - ``cal`` at three corners (whole run of 45477d4): 2.1414 to 2.1475 GHz; the model's records
       (doc/model_records.md, model figures) calibrate carriers across the window and both sides
       of every coarse boundary at three corners within the 2% window
   * - DR4
     - calibration at large signal, row judged small-signal
     - calibration tone about 0.2 V peak at T (source EMF 45 mV through 50 ohm)
     - ``cal`` prints vt_peak_v, and beside the transient's peak the .ac peak of the same circuit
       at the final codes (peak_ac_ghz, peak_vs_ac_pct): at tt 2.1468 against 2.1514 GHz,
       -0.216% (cal bench, 2026-12-25; R9)
   * - DR5
     - hold switch cannot pass VDET at low supply
     - 5 V transmission gate gated from 3.3 V, half-size dummies, 1 pF MIM
     - ``hold`` now steps VDET over 0.6 to 1.6 V (see R3)
   * - DR6
     - corner margin smaller than the MIM spread
     - the bank's MIM, not the varactors, carries the span; its off share is 0.29 to 0.34
     - ``span`` at the locked corners (rows span_low, span_high); the crossings by ``make
       crossings`` (doc/crossings.md)
   * - DR7
     - IM3 reference not of equal capacitance or voltage
     - ``im3``: single device sized by .ac so its tank peaks within 0.3% of the stack's, each tone
       0.5 V +-2% at T, CT's DC settled, coherent 200 ns window; the figure is each element's own
       products (R5)
     - ``im3`` guard figures single_peak_off_pct, tone_err_pct
   * - DR8
     - peak and gain measured on a rebuilt circuit
     - no rebuilt circuit: after DONE the same transient steps the tone through 7 frequencies
     - ``cal`` prints ct_guard_mv and ct_drift_mv (R1)
   * - DR9
     - opposite supplies move the carrier code
     - the fine window follows the chain's C minimum (a replica of the chain's device at VDD18,
       and a bandgap-referenced string: no supply in the window's offset); the bank holds the
       span
     - ``dac`` prints the window's ends against VDD18; the crossings (doc/crossings.md)
   * - DR10
     - whole-circuit run time
     - cal ends 112 ns after the frequency steps start at 2.2 us; KLU; the extracted stack's
       fingers merged (23 devices for 456)
     - open: a cal run takes 20.5 minutes at tt (signoff sim, three other runs on the machine)
       against the 12-minute goal, since it sets xtrtol = 7 (ngspice's trtol of 1 for XSPICE
       devices had cut the step at every clock edge) and starts from its operating point; 44 to
       152 minutes a run before (failure notes; pending cal_run_time)
   * - DR11
     - gate A's substrate path limits IM3
     - every pair in its own isolated p-well with its body on its tap; no gate charge returns to
       the substrate
     - removed by construction; the wells' junctions are modelled (R4)

Second round (DR12 to DR16, Revision 2)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 30 40

   * - #
     - finding
     - fix in the circuit
     - shown by, and status
   * - DR12
     - the fine window reaches where the chain is too weak, and the C-V moves under it
     - chain of 8 on the depletion flank, window from about 0.08 V above the chain's C minimum to
       about 0.5 V above it, following the minimum through a replica of the device (rt_dac)
     - ``im3`` with the fine code forced to the window's bottom (0, the locked rows: 29.3 to
       33.3 dB over the corners, 27.5 to 31.9 dB over ten samples) and top (63, project row
       im3_window_top: 20.0 to 26.8 dB), whole run of e3bb1bb, rt_stack extracted; project row
       fine_range (``span``): 1.335 coarse steps at ss_cold with the chain at W 520 and the
       bank's unit at 4.58 um, 1.371 at one crossing (pending)
   * - DR13
     - the bank's off-state capacitance is outside the budget
     - 6 bits of one unit; a 10 kohm gate resistor lets the off switch's gate follow its drain
       (off share 0.311 / 0.287 / 0.339 at tt / ss_cold / ff_hot, ``bank``)
     - ``span`` with the bank at its ends (rows span_low, span_high) and the coarse step printed;
       ``bank`` prints the off share
   * - DR14
     - the buffer cannot reach the revised window at a supply crossing
     - rt_vbuf with an nmos input pair
     - ``vbuf`` prints vb_reach_mv (project row vb_reach, at VDD18 1.62 / 1.98 V with VDD33
       2.97 / 3.63 V at every corner): 0 in all twelve runs (whole run)
   * - DR15
     - bank drains held by a large resistor settle in microseconds
     - a pfet from VDD33 and a clamp nfet per unit, driven by the bit itself: T's capacitance
       within 1/8 of a bank step 5.6 to 6.9 ns after a code change (``bank``)
     - ``make cal-msb`` (doc/cal_msb.md, outside CI): the carrier at the mean of the .ac peaks at
       bank codes 31 and 32; with gear at 25 ps the cal landed within +0.30 to +0.34% of it but
       ended at bank 24 to 26 (the integration's 3.4% warp, since found); run again on the
       trapezoidal cal and the current search (2026-12-25): +0.405 / +0.398 / +0.281% at tt /
       ss_cold / ff_hot, ending at bank 28 or 29, still not on the boundary (the 0.92% warp and
       the pairs' balance; open, pending cal_msb_boundary)
   * - DR16
     - coarse then fine does not fit in 2 us
     - 7 coarse and 4 fine trials, 11 in all; the final codes held two clocks; DONE on the 37th
       clock after reset's release (1.85 us)
     - ``make tb-search`` (tests/tb_rt_search.sv: 87 cases, done at clock 37); ``cal`` (row
       cal_time)

Cases of the second review of the plan
--------------------------------------

1. *A wrong early decision could not be undone.* The coarse steps overlap (16, 10, 6, 4, 2, 1, 1:
   each at most the sum of the later ones). ``make tb-search`` runs carriers on both sides of the
   bank's major boundaries (31/32, 15/16, 47/48) and checks that the final capacitance lands within
   one coarse step of the resonant one (87 cases, no failure). The bench around the Python model
   (``logic`` bench, row logic_bench; tests/tb_rt_search_model.sv with cases from
   model/logic_cases.py and the model's record at tt) takes the comparator's decisions from the
   model's tank, detector, hold and comparator, on carriers 0.3 of a code either side of the
   bank's 15/16, 31/32 and 47/48 and of the fine code's, at the comparator's own offset and at
   -+3 sigma, with a reset in the middle of a calibration and carriers outside the window: the
   logic's trials equal the model's trial by trial in all 45 cases (failures 0), and a planted
   fault (the coarse half step's sides swapped) gives 231 failures. The model's records
   (doc/model_records.md) calibrate both sides of every coarse boundary at three corners.
2. *The last pair's spacing is too small for the comparator's offset.* The pairs now sit 6 bank
   codes either side (about +-3% of the carrier) in both phases, at every corner. The model's
   records (doc/model_records.md, ``make records``) calibrate the carriers across the window
   with the comparator's offset forced to -3 and +3 sigma (0.56 mV, rt_comp's own Pelgrom
   estimate, not a simulated figure) at three corners, and give the worst error against the
   pairs' least half-spacing from 3 to 9 codes: it falls as the spacing grows (tt 1.39% at 3,
   0.87% at 6, 0.73% at 9; ff_hot, the worst, 2.03%, 1.16% and 0.91%), and at 6 every corner
   stays within 1.2% under a 3-sigma offset, so the 6 codes stand; these are model figures, not
   transistor runs.
3. *Gain and IM3 belong to the extracted core.* rt_stack is drawn (layout/rt_stack.py),
   ``signoff run signoff/rt_stack.toml`` passes DRC and LVS, and the macro's configuration holds
   its layout key, so cal, span, stability and im3 simulate the extracted stack.
4. *DONE could come before the final code settles.* The logic loads the final codes with the
   bypass on, holds two full clocks, opens the bypass, and raises DONE one clock later; the row
   ct_guard holds every tap to within 1.2 mV of VB at the end (R1, still missed).

Repairs after the first whole circuit (R1 to R7)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - repair
     - shown by, and status
   * - R1
     - ct_guard: the taps had not reached VB when the bypass opened
     - mended in part, row still missed. The first drawn core left the taps 6.2 mV (tt) to
       17.8 mV (a sample) from VB. Causes found in copies of the settle bench (failure notes):
       the inner gates' nfet-only bypass left its charge on G2..G4, each deep n-well was still
       relaxing from the last code step, and the W 20 gates' charge. Built: W 5 / 6 tap gates,
       W 4 / 5 inner transmission gates, 200 kohm in each gate line, a hold pfet on each deep
       n-well, and the final codes held two clocks (``settle``: 0.82 / 1.50 / 1.06 mV at tt /
       ss_cold / ff_hot on the schematic; 1.5 to 2.0 mV at the crossings). In the whole-circuit
       ``cal`` at tt (extracted, a run before the whole run) the guard read 5.6 mV, all of it on
       CT1, the tap next to T
       (CT2 0.9 mV, CT3 and CT4 within 0.3 mV): with the tone on, the floating tap settles
       where the chain's C-V puts it under RF, not at VB; not shown by a run without the tone.
       The calibrated peak is read after the opening, so it already holds that shift. Whole run
       on bba973e: 6.0 / 9.2 / 6.5 mV at tt / ss_cold / ff_hot (gear at 25 ps); whole run on
       830f613 (trapezoidal at 25 ps, K = 8 bias core): 0.558 / 2.584 / 1.325 mV, met at tt
       only; whole run on 45477d4 (from the operating point, xtrtol 3): 0.442 / 2.87 / 0.269 mV,
       missed at ss_cold only (pending, three attempts)
   * - R2
     - DAC DNL at ss_cold and the f(code) bench of DR2
     - the fine DAC is 6 bits (``dac``: DNL); ``span`` prints the fine range and the coarse step
       (the largest frequency step inside the window is a fine step, about 0.015%)
   * - R3
     - VDET at ss_cold below the hold bench's range
     - ``hold`` steps VDET over 0.6 to 1.6 V at every corner (0.6 and 0.7 V windows: acquisition
       within 0.5 mV, pedestal under 0.3 mV); ``comp`` runs at the detector's common mode of each
       corner (0.71 V at ss_cold). The hold droops by up to 28 mV in 60 ns at 1.6 V (ss_cold),
       which the detector does not reach at any corner (1.3 V at ff_hot)
   * - R4
     - the p-well junction was a fixed estimate; the kit's diode was set aside
     - cause found in part: the kit's pw2dn subcircuit gives a false DC path behind a high
       impedance (the tap at 0.15 V instead of 1.9 V, 7.9 uA from VB); its numbers sit in a
       plain junction model (circuits/rt_wells.spice) at the drawn areas, now for the junction
       view alone (the extraction holds the junctions once, R21). Its effect on IM3:
       with the wells tied to VDD33 the chain read 27.6 dB, with them bootstrapped 36.5 dB
       (tt, copies of the im3 bench). The p-well's resistance under the gates: taken as about
       3 kohm/sq (an estimate; the models carry none), a finger's body path with butted p+
       taps every 1.3 um is about 30 ohm against the finger's 14 fF, a Q near 170 at 2.14 GHz,
       far above the chain's own (12 to 25, ``stack_cv``)
   * - R5
     - the im3 floor and the element's own IM3
     - each element's own products: its current less its linear response to the products on T
       (tools/rtmeas.py own_im3, with known-answer tests), refused when the floor lies more than
       40 dB above them (an interpolation error of at most 0.2%); the floor seen through the stack
       is printed (floor_dbc). The driver's floor was not lowered
   * - R6
     - mu_min met only at its 0.1 GHz edge
     - ``stability`` prints mu_1to4_min, the least mu from 1 to 4 GHz, beside mu_min
   * - R7
     - every calibrated peak below 2.14 GHz
     - the cal's seven-step fit is not the cause: fitted to the core's .ac response at three
       corners it reads the .ac peak within 0.06% with the peak up to 2% off the steps' centre.
       In the first circuit the pairs sat on the varactor's curved C-V (DR3); they now sit on
       the bank, linear in its code. On the new element the first whole run landed 3.2% low at
       tt for another cause: the fine DAC did not start from zero supplies (its bandgap and
       cascode bias held at zero current, and once started its loop, at 23 deg of phase margin,
       fell into a relaxation cycle), so the fine phase walked to its bottom code. Mended
       (start-up circuit, 66 deg, reset released after the DAC is ready; ``startup`` prints
       the DAC's ready time): ``cal`` at tt (extracted) reads 2.146 GHz (+0.28%, bank 14,
       fine 6). Found since (failure notes): the cal's integration (gear, 25 ps) read the
       tank's resonance 3.4% low, so the codes it picked truly resonated about 3.4% above
       the carrier: the error budget's largest term was the bench's own. Mended to 0.92%
       (trapezoidal at 25 ps; tools/integration_check.py and its tests hold the bench's warp
       under 1%); the 0.92% stays in the budget (pending cal_integration); the search also ended its coarse phase on even codes only,
       mended (half-integer coarse centres and a last coarse trial ending on b or b + 1;
       tests/tb_rt_search.sv checks the coarse end within 0.8 codes). Whole run on 45477d4:
       2.1414 to 2.1475 GHz (tt, ss_cold, ff_hot), 2.1387 to 2.1497 GHz in five samples, as the
       bench reads them. The model (model bench, ``make model-params``; model figures) splits
       the budget: the whole run's search balances the tank as the 25 ps step shows it, and the
       model's search on the tank as it is ends 0.65% (tt), 0.60% (ss_cold) and 0.88% (ff_hot)
       above the carrier
       (its seven-step peak read; the LC resonance at the same codes reads about 0.3% lower);
       the comparator's -+3 sigma offset moves the error by about -+0.5% (doc/model_records.md)

Third round, on the landed macro (R8 to R15, R21)
-------------------------------------------------

Runs: ``signoff sim`` at the corner named, schematics with rt_stack extracted and the bank's merged
view, 2026-12-25, on a machine shared with other runs (minutes are wall time of one run, one
thread); "whole run" is the clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - repair
     - shown by, and status
   * - R8
     - run time: the bank simulated as one unit of 2^i a bit (tools/merge_bank.py, ``make
       bank-view``: each unit's kit devices with m = mult = n, MIMs and gate resistors repeated;
       189 MOSFETs become 18); the im3 bench sets its tones with one correction from a 210 ns
       transient (two 160 ns transients before); cal and the model's whole run share one
       stimulus (benches/whole_run.inc); tools/runtime_table.py prints each bench's runs and
       core-minutes at the end of ``.ci/run``
     - tools/bank_views.py: the bank's C and Q at T equal the 63-unit schematic's to the printed
       digits at codes 0, 1, 31, 32, 63 at three corners; cal at tt with the merged view: the
       same codes (18, 46), peak, gain, power and ct_guard as the 63-unit run, 14.4 against 20.4
       minutes; im3 at tt 2.6 against 7.6 minutes (improvement 22.455 against 22.526 dB, inside
       what the +-2% tone tolerance moves). Tried and not taken: RST_N at 150 ns (codes, peak and
       gain the same at tt, but ct_guard 1.652 against 1.953 mV: the taps' slow tail from the
       start still moves the end). Open: cal 12.0 minutes at tt alone (target 10), 17.9 to 19.9
       in the whole run of e3bb1bb; the model bench 20.6 to 21.2 a corner (it repeats the whole
       run); the whole run 361.6 core-minutes against 200 (doc/runtime.md; pending cal_run_time,
       model_run_time, ci_core_minutes)
   * - R9
     - the product's frame: each tone of the whole run applied at atan(pi f h)/(pi h), so the
       search balances the tank as it is; each step's frequency read from the record's own time
       points (refused above 0.1% from its aim); the .ac at the final codes beside it (DR4); the
       model compared in the same frame
     - ``cal`` at tt: bank 20, fine 42 (18, 46 in the warped frame), peak 2.1468 GHz (+0.32%),
       2.1266 in the transient's own frame, 2.1514 by .ac; ss_cold 2.1453, ff_hot 2.1475;
       ``model`` freq_diff_pct 0.269 / 0.350 / 0.532% (tt / ss_cold / ff_hot);
       tools/integration_check.py: seven tanks in ngspice, 0.0000% frame error pre-warped,
       -0.934% without. cal_integration closed. ``make cal-msb`` again (doc/cal_msb.md): the
       search ends at bank 30, a code below the .ac's 31/32 boundary (pending cal_msb_boundary)
   * - R10
     - the logic bench's own oracle (model/oracle.py): the pair's balance at the final bank by
       brute force over every state of the block decks' tank (run inside the bench at tt, no
       committed record), not the search's step table; a bound of 6 fine codes plus the
       comparator's band; cases over every half bank code and both sides of each coarse
       boundary; planted fault logic_fine_steps_frozen
     - ``logic``: 138 cases, 0 failures, least margin 3.17 codes; the frozen fine steps (in the
       RTL and the model's copy): 33 failures, all from the oracle (0 from the trace); the fine
       phase disabled in both: 33. The state nearest the carrier is not the bound: the pairs'
       members differ in loss and the search centres the tank 0.18 to 0.34% above the carrier
       (pair_bias_pct; pending logic_oracle_carrier)
   * - R11
     - cmp captured in one flop at the falling edge inside the latch pulse; the next values
       4-state; a reset synchroniser (assertion at once, release on a rising then a falling edge)
     - the reset test runs an unknown comparator: cmp_unknown_hidden 1 on the old RTL, 0 now;
       DONE on the 38th edge (1.90 us at most); cal at tt done_ns 1863.9. logic_cmp_unknown and
       logic_reset_sync closed
   * - R12
     - the flow times ss_n40C_1v60 and ff_100C_1v95 (the fast library nearest 85 C) with a 5%
       derate, each corner's slack printed; the final GDS through the kit's KLayout deck on one
       thread (row flow_route_drc)
     - ``flow``: setup 0.1605 / 2.0289 ns, hold 0.6575 / 0.1730 ns (slow / fast); router 0 and
       kit DRC 0 violations. flow_route_check closed
   * - R13
     - the range the search centres, stated and checked on both sides
     - ``logic`` at tt: carriers 1.8245 to 2.3124 GHz (the tank at bank codes 7.0 to 57.0, fine
       32) calibrate with CAL_FAIL low; cases either side of both edges, and at -+3 sigma of
       the comparator's offset; the datasheet's calibration sequence gives the range
   * - R14
     - bench figures anchored: the startup bench judges the fine DAC by its bandgap branch
       current (floor at half of 4.9 uA) and the string's drop at code 2 (0.673 V +- 5%), not by
       its operating point; vbuf_stability biased by its own rt_bias; the cal and model decks
       read codes bit by bit and refuse a bit between 20% and 80% of VDD18; the settle bench
       refuses an LSB that is not positive; the driver bench's core figures
     - ``startup``: started 1 at three corners and five crossings (drop 0.664 to 0.680 V);
       ``stability`` vbuf_pm_deg 81.27 at tt (81.27 with the resistor stand-in); ``driver`` at tt:
       gm_core_ms 0.952, i_core_ua 80.6, rc_kohm 1.402 (11.2 before: one unit's current of
       sixteen), gm_rc 1.334; tests/test_rtmeas.py: a bit between 20% and 80% is refused
   * - R15
     - set-up as commands, a first bench under a minute
     - README: the set-up as typed commands; ``make bench`` (the tuning span at tt) in 31 s from
       a clean build
   * - R21
     - the extraction alone, each well junction once (rt_wells out, tests/test_views.py); fingers
       merged as copies; row span_low_ff_crossings; the bank's unit at 4.58 um
     - ``span``: 1.883 to 1.893 GHz at the fast corner's crossings; 1.910 with the kit's
       junctions (``make junction-view``)
