# Run time of the whole sign-off

The table below is printed by tools/runtime_table.py at the end of `.ci/run`, here from the
clean-clone run of commit e3bb1bb (2026-12-26, 8 cores, empty HOME): `make check` took 3400 s
(57 minutes); each run's minutes are the span of its run folder's files (one ngspice thread a run;
the flow uses 2 threads, the model bench runs its block decks beside its whole run for about 1.5
minutes). Eight cal runs shared the 8 cores with the im3 and model runs, so a run here is slower
than alone.

| run | bench | runs | least min a run | most min a run | core-minutes |
|---|---|---|---|---|---|
| reactancetrim | cal | 8 | 17.93 | 19.94 | 154.4 |
| reactancetrim | faults/bank_bits_swapped/run: model_blocks | 3 | 1.52 | 6.41 | 14.2 |
| reactancetrim | faults/bank_msb_half/run: span | 3 | 0.34 | 1.54 | 3.2 |
| reactancetrim | faults/logic_cal_fail_no_reset/run: logic | 1 | 1.56 | 1.56 | 1.6 |
| reactancetrim | faults/logic_fine_steps_frozen/run: logic | 1 | 1.60 | 1.60 | 1.6 |
| reactancetrim | faults/logic_half_step_swapped/run: logic | 1 | 1.63 | 1.63 | 1.6 |
| reactancetrim | flow | 1 | 2.92 | 2.92 | 2.9 |
| reactancetrim | im3 | 16 | 3.55 | 7.07 | 92.8 |
| reactancetrim | logic | 1 | 1.75 | 1.75 | 1.7 |
| reactancetrim | model | 3 | 20.60 | 21.20 | 62.7 |
| reactancetrim | model_blocks | 3 | 1.20 | 5.25 | 8.1 |
| reactancetrim | span | 11 | 0.17 | 5.63 | 13.5 |
| reactancetrim | stability | 3 | 0.11 | 0.73 | 1.0 |
| reactancetrim | startup | 3 | 0.42 | 0.54 | 1.5 |
| reactancetrim | vbuf | 12 | 0.02 | 0.13 | 0.7 |
| rt_stack | stack_cv | 3 | 0.03 | 0.03 | 0.1 |

Core-minutes in all: 361.6, against the goal of 200 (pending ci_core_minutes); 305.8 in the run
of 858f181 before. The cal bench's eight runs take 43%, the im3 bench's sixteen 26% and the model
bench's three 17%. What grew: im3 by 31.5 core-minutes, since each level now needs a second final
transient at most corners (final_runs 2, ac_level_err_pct 7 to 11%, 5 to 7.5% before): the
chain's fingers are simulated as copies, each with its own body resistance, and its capacitance
at the 0.5 V tones moves further from the .ac's (6.5 against 9.6 minutes a run at tt, two runs
beside each other, 2026-12-26); the span by 12 core-minutes, the eight crossings of the row
span_low_ff_crossings; the bank fault's model_blocks runs by 5.7. The bank's larger unit changed
no run's length: a cal run at tt has 105,324 points and 319,914 Newton iterations (105,318 and
319,911 with the 4.38 um unit in the same view).

## Cuts, each with its bench's figures before and after (tt unless said)

| cut | bench | minutes a run before / after | figures before / after |
|---|---|---|---|
| the bank as one unit of 2^i a bit (tools/merge_bank.py; 189 MOSFETs as 18) | cal (deck of a49cb75) | 20.4 / 14.4 (shared machine) | bank 18, fine 46, peak 2.1450 GHz, gain 7.225 dB, power 19.575 mW, ct_guard 0.442 mV, done 1813.9 ns: the same |
| the same | cal, transient alone (profile) | 947 / 751 s for the same 84,868 points | the same codes, peak_ac 2.15138 / 2.15141 GHz |
| the same | im3 | 7.6 / 3.2 | improvement 22.526 / 22.526 dB |
| the same, outside CI | bank / bank_im3 | 1.2 / 0.4, 5.1 / 1.9 | every printed figure the same |
| one level correction from a 210 ns transient (two of 160 ns before) | im3 | 3.2 / 2.6 | improvement 22.526 / 22.455 dB, inside what the +-2% tone tolerance moves (about 0.34 dB) |
| the product's frame (pre-warped tones; the steps follow DONE) | cal | 20.6 / 21.7 (9 to 12 runs on the machine) | codes 18, 46 / 20, 42 (the search now balances the tank as it is); peak 2.1450 (warped frame) / 2.1468 GHz |
| RST_N released at 150 ns, not 500 (tried at tt, not taken) | cal | 350 ns (14%) less simulated time | codes, peak (+0.003%), gain, power, done the same; ct_guard 1.953 / 1.652 mV, ct_drift 0.233 / 0.889 mV: the taps' slow tail from the start moves the end |

A cal run at tt alone on a free core (signoff sim, 2026-12-25, the same commit's circuit): 12.0
minutes, 704 s of analysis for 105,326 points and 319,536 Newton iterations, with the same
figures as the whole run's (pending cal_run_time, against 10).
