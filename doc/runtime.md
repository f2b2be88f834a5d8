# Run time of the whole sign-off

The table below is printed by tools/runtime_table.py at the end of `.ci/run`, here from the
clean-clone run of commit 858f181 (2026-12-25, 8 cores, empty HOME): `make check` took 3238 s
(54 minutes); each run's minutes are the span of its run folder's files (one ngspice thread a run;
the flow uses 2 threads, the model bench runs its block decks beside its whole run for about 1.5
minutes). Eight cal runs shared the 8 cores with the im3 and model runs, so a run here is slower
than alone.

| run | bench | runs | least min a run | most min a run | core-minutes |
|---|---|---|---|---|---|
| reactancetrim | cal | 8 | 17.49 | 32.87 | 160.0 |
| reactancetrim | faults/bank_bits_swapped/run: model_blocks | 3 | 1.64 | 3.90 | 8.5 |
| reactancetrim | faults/bank_msb_half/run: span | 3 | 0.18 | 1.01 | 2.1 |
| reactancetrim | faults/logic_cal_fail_no_reset/run: logic | 1 | 1.12 | 1.12 | 1.1 |
| reactancetrim | faults/logic_fine_steps_frozen/run: logic | 1 | 1.14 | 1.14 | 1.1 |
| reactancetrim | faults/logic_half_step_swapped/run: logic | 1 | 1.20 | 1.20 | 1.2 |
| reactancetrim | flow | 1 | 3.04 | 3.04 | 3.0 |
| reactancetrim | im3 | 16 | 3.05 | 5.87 | 61.3 |
| reactancetrim | logic | 1 | 1.51 | 1.51 | 1.5 |
| reactancetrim | model | 3 | 15.80 | 22.70 | 54.6 |
| reactancetrim | model_blocks | 3 | 0.88 | 3.95 | 6.2 |
| reactancetrim | span | 3 | 0.12 | 1.17 | 1.5 |
| reactancetrim | stability | 3 | 0.11 | 1.03 | 1.3 |
| reactancetrim | startup | 3 | 0.44 | 0.51 | 1.4 |
| reactancetrim | vbuf | 12 | 0.02 | 0.14 | 0.8 |
| rt_stack | stack_cv | 3 | 0.01 | 0.02 | 0.0 |

Core-minutes in all: 305.8, against the goal of 200 (pending ci_core_minutes). The cal bench's
eight runs (3 corners and the 5 samples of peak_mismatch) take 52%, the model bench's three
(each the same whole-circuit run, which the locked row model_agreement compares inside it) 18%,
and the im3 bench's 16 runs (3 corners, 10 samples, 3 at fine code 63) 20%. The slow corner's
whole run is the longest: 32.9 minutes for cal at ss_cold against 17.5 to 19.5 for the others.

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
