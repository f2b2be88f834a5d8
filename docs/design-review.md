# reactancetrim: the design review's findings in the circuit

The review of the plan raised eleven findings (DR1 to DR11). This table names each one, its fix
in the circuit as built, and the run or figure that shows it, or says that it is still open and
why. Runs are `signoff sim signoff/reactancetrim.toml BENCH --corner CORNER` on the schematics
(no layout is drawn yet); the figures are those of the runs named, made on 2026-12-23, and of
the whole sign-off run on a clean clone of the commit named in the README.

| # | finding | fix in the circuit | shown by | status |
|---|---|---|---|---|
| DR1 | code settling budgeted against the wrong capacitance | rt_vbuf (always on) drives CT through the bypass during calibration and through R_ct after it; its tail is 560 uA (gm about 3.2 mS) into the real stack | `settle` (real rt_stack load, bypass on): worst residual 40 ns after an 80-code step 1.84 / 2.21 / 1.32 LSB (tt / ss_cold / ff_hot), 1/4 LSB reached at 52 to 56 ns | open: the goal is 1/4 LSB at 40 ns; the residual at the 50 ns sample and latch instants is under 1 LSB at tt. Causes found: charge dumped into the coarse string at coarse-bit edges, buffer tau 4 to 6 ns |
| DR2 | six bits cannot hold the step budget | 8-bit segmented string over 0.182 to 0.545 of VDD33 (LSB 4.7 mV at 3.3 V) | `dac`: DNL 0.23 LSB at tt, 1.05 LSB at ss_cold (codes 208 and up) | open: the f(code) bench over all 256 codes, printing the largest step inside the window, is not built; DNL at ss_cold misses 0.5 LSB (coarse pfets too weak at 2.97 V) |
| DR3 | balance error from unequal steps either side | D follows the step, down to DMIN = 8 codes; overlapping signed steps (see the second review's case 1) | `cal`: peak 2.1284 / 2.1212 / 2.1330 GHz (tt / ss_cold / ff_hot), five mismatch samples 2.1083 to 2.150 GHz | open: the model's calibrated error over codes and corners is not built |
| DR4 | calibration at large signal, row judged small-signal | calibration tone about 0.2 V peak at T (source EMF 45 mV through 50 ohm) | `cal` prints vt_peak_v, the tone at T at 2.14 GHz after DONE | open: the peak at the calibration level is not yet compared with an .ac peak at the final code |
| DR5 | hold switch cannot pass VDET at low supply | 5 V transmission gate gated from 3.3 V through its own rt_lshift, half-size dummies, 1 pF MIM | `hold`: acquisition error 0.10 / 0.67 / 0.03 mV, pedestal 0.17 / 0.20 / 0.96 mV | open at the low end: VDET is 0.71 V at ss_cold (`detector`), below the 0.8 V the hold bench steps from; the crossings are not run |
| DR6 | corner margin smaller than the MIM spread | series tap C1 0.55 pF (about 0.48 pF at T, 415 ohm) instead of 0.71 pF; stack in an isolated p-well (C ratio 1.78 to 1.87 against 1.65 to 1.75 with the body at the substrate) | `cv` (one half's C-V at tt, ss_cold, ff_hot); `span` at tt: 1.9105 and 2.3205 GHz | open: span_high misses 2.354 GHz at tt; the passives-against-transistors crossings are not run |
| DR7 | IM3 reference not of equal capacitance or voltage | `im3`: single device sized by .ac so its tank peaks within 0.3% of the stack's (0.09% at tt), each tone set to 0.5 V +-2% at T from a single-bin correlation (0.64% at tt), MIM floor run, coherent 200 ns window, no value unless the floor is 10 dB under the stack | `im3`: improvement 3.75 / 3.48 / 3.61 dB (tt / ss_cold / ff_hot), stack -25.8 dBc against the single device's -22.0 dBc at tt, floor -48.3 / -51.4 / -43.6 dBc | open: the improvement misses 10 dB; seven stack variants (docs/failures.md) show the bias point on the C-V dominates |
| DR8 | peak and gain measured on a rebuilt circuit | no rebuilt circuit: after DONE the same transient steps the tone through 7 frequencies and benches/cal_post.py fits the resonance of the amplitudes at T; gain from the same steps | `cal` prints ct_guard_mv (CT against the buffer's output at the end of calibration) and ct_drift_mv (CT's move over the frequency steps) | open: peak and gain are met at every corner, but ct_guard_mv is 7.5 / 11.2 / 5.3 mV (tt / ss_cold / ff_hot) against the project's 1.2 mV row, and ct_drift_mv 5.4 / 5.9 / 2.6 mV |
| DR9 | opposite supplies move the carrier code | window as a fraction of VDD33, wide enough for the C-V shift with VDD18 | none yet | open: the opposite-supply crossings of cal, span and the level shifter are not run (the level shifter at 1.62 V in, 3.63 V out, ss, -40 C: 1.49 ns, from a copy of the lshift deck) |
| DR10 | whole-circuit run time | cal ends 120 ns after DONE plus 7 x 16 ns of frequency steps; the DAC is segmented (240 MOSFETs) | one cal run at tt took 7.6 minutes of one core (signoff sim, 2026-12-23); the whole sign-off 8.3 minutes on 8 cores | met: under the 12-minute bound |
| DR11 | gate A's substrate path limits IM3 | halves in an isolated p-well over deep n-well with the body at CT, so no gate charge returns to the substrate | `cv`: 0.60 to 0.67 fF/um^2 of gate A's charge returned to the substrate with the body at the substrate; none by construction with the body at CT | the substrate path is removed; the IM3 row is still missed for another reason (DR7) |
