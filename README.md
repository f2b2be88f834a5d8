# reactancetrim

A 2.14 GHz PA-driver macro on SKY130 whose output tank tunes itself at start-up to within 2% of
the carrier. Coarse tuning is a 6-bit bank of switched MIM units; fine tuning, and the element
that sets the macro apart, is an anti-series chain of eight inversion-mode varactors (5 V nfet,
g5v0d10v5) whose four centre taps are biased through high-impedance res_xhigh_po resistors, each
pair in its own isolated p-well over a bootstrapped deep n-well, so that the tuning element adds
little distortion. A 6-bit fine DAC on 3.3 V, whose window follows the varactors' C minimum
through a replica of their device and a bandgap-referenced string, sets the taps through a
buffer. A balanced search (SystemVerilog, 20 MHz) compares the detector's amplitude at bank codes
6 either side of its trial, one of them held on a capacitor: coarse on the bank, then fine on the
DAC. The driver is a cascode common-source stage with an on-chip 50 ohm termination into a lumped
2 nH coil (Q 10), matched to 50 ohm by a series tap capacitor. The chain (rt_stack) is drawn by a
gdstk script and passes Magic DRC and netgen LVS; the whole-circuit benches simulate its
extraction.

## Block diagram

```
            VDD18 (bond wire 1 nH, 0.1 ohm; 100 pF on-chip decap is the tank's AC ground)
              |                         |
           [coil 2 nH, Q 10]          (chain's far gate)
              |                         |
RFIN -50R-+-||-[CS + cascode]--T--+--[rt_stack: 8 varactors in anti-series, taps CT1..CT4]
  rt_driver                       |      each tap: R_ct 200k (res_xhigh_po) + bypass -- VB
                                  |      each p-well over its own deep n-well (50k to VDD33)
                                  +--[rt_bank: 63 MIM units, 6 bits, 5 V switches]--K[5:0]
                                  +--C1 0.55p--RFOUT--(50R)                 rt_tank
                                  +--[SF peak detector]--VDET--[S/H]--VHELD
                                     rt_detector          |     rt_hold  |
                                                          +--[preamp + StrongARM]--CMP
                                                              rt_comp            |
VB <--[rt_vbuf, nmos input]<-- VTAP <--[rt_dac: replica + bandgap string, 6 b]<--F[5:0]
                                                                                 |
   rt_lshift x14 (1.8 V -> 3.3 V)  <-- K[5:0] F[5:0] bypass sample <-- rt_search (d_cosim,
   rt_bias: constant-gm reference with start-up, on VDD33               Icarus) CLK, RST_N
                                                                        -> DONE, CAL_FAIL
```

## Results

From the whole sign-off run at the end of this session: `.ci/run` on a clean clone of commit
e3bb1bb with an empty HOME, 2026-12-26 (`make check` 57 minutes on 8 cores, 361.6 core-minutes:
doc/runtime.md). Its verdicts: `signoff run signoff/reactancetrim.toml` **SIGNOFF OPEN** (its two
failed items, ct_guard and the project's fine_range, are in signoff/pending; its five planted
faults caught); `signoff run signoff/rt_stack.toml` **SIGNOFF PASS** (Magic DRC, netgen LVS,
extraction, its row, its planted layout fault caught); the unit tests passed (183). Every analog figure is from the
schematics of the blocks with the drawn rt_stack **extracted** (Magic, capacitance only, each
device's fingers as m copies of one finger; its wells' junctions as Magic's area capacitors,
once) and the bank as its merged view
(tools/merge_bank.py, exact); signoff's own table calls this "schematic", since every other block
is one. Corners: tt, ss_cold (ss, 1.62 V / 2.97 V, -40 C), ff_hot (ff, 1.98 V / 3.63 V, 85 C).

**The calibrated peak is in the product's frame.** The cal bench integrates trapezoidally at
25 ps and applies each tone at atan(pi f h)/(pi h), so that the circuit answers as the continuous
one at f (tools/integration_check.py: 0.0000% in seven ngspice tanks, -0.93% without); the
search balances the tank as it is, and peak_ghz is fitted at the frequencies the circuit saw.
Beside it the bench prints peak_sim_ghz (the same fit at the tones applied, the transient's own
frame: 2.1352 GHz at tt) and peak_ac_ghz (an .ac of the same circuit at the final codes: 2.1592
GHz at tt).

| Row | Limit | Figures of the run | View | Status |
|---|---|---|---|---|
| calibrated peak, typical corner (function_typical) | 2.0972 to 2.1828 GHz | 2.1556 GHz (bank 21, fine 38) | extracted stack | met |
| calibrated peak, every corner (peak) | 2.0972 to 2.1828 GHz | tt 2.1556, ss_cold 2.1526 (bank 15, fine 34), ff_hot 2.1564 GHz (bank 30, fine 30); .ac at the final codes 2.1592 / 2.1577 / 2.1581 GHz | extracted stack | met |
| calibrated peak, five fixed-seed samples (peak_mismatch) | 2.0972 to 2.1828 GHz | 2.1496 to 2.1570 GHz | extracted stack | met |
| calibration ends within 2 us of reset (cal_time) | at most 2000 ns | 1863.8 to 1864.0 ns | extracted stack | met |
| transducer gain after calibration (gain) | at least 6 dB | tt 8.900, ss_cold 9.632, ff_hot 7.728 dB | extracted stack | met |
| power, both supplies, tt (power), read after DONE with the calibration tone (about 0.2 V peak at T); it rises with drive | at most 20 mW | 19.568 mW | extracted stack | met |
| CT against VB at the end (ct_guard) | at most 1.2 mV | tt 3.825, ss_cold 2.839, ff_hot 4.343 mV | extracted stack | **missed** (pending) |
| lowest small-signal peak (span_low) | at most 1.926 GHz | 1.6825 to 1.8845 GHz (worst ff_hot) | extracted stack | met |
| lowest small-signal peak at the fast corner's eight supply and temperature crossings (span_low_ff_crossings) | at most 1.926 GHz | 1.8815 to 1.893 GHz (worst -40 C, 1.98 V / 2.97 V) | extracted stack | met |
| highest small-signal peak (span_high) | at least 2.354 GHz | 2.4275 to 2.547 GHz (worst ss_cold) | extracted stack | met |
| stack IM3 improvement (im3) | at least 10 dB | 29.342 to 33.294 dB (worst ff_hot) | extracted stack | met |
| stack IM3 improvement, ten samples (im3_mismatch) | at least 10 dB | 27.483 to 31.891 dB | extracted stack | met |
| stack IM3 improvement, stretch, tt | at least 18 dB | 30.26 dB | extracted stack | met (stretch) |
| IM3 improvement at the window's top, fine 63 (DR12) | at least 10 dB | 20.034 to 26.823 dB | extracted stack | met |
| fine range in coarse steps (DR12) | at least 1.5 | 1.3346 to 2.2136 (worst ss_cold) | extracted stack | **missed** (pending) |
| peak shift, bypasses on against off | at most 0.3% | 0.051 to 0.140% | extracted stack | met |
| stability, mu from 0.1 to 10 GHz | at least 1 | 1.00002 (ff_hot); from 1 to 4 GHz at least 1.0030 | extracted stack | met |
| buffer's phase margin, bypass on and off (its own rt_bias) | at least 45 deg | 81.091 to 81.344 deg | schematic | met |
| start-up from zero (startup; the DAC judged by its bandgap current and string drop) | 1 | 1 at three corners | schematic | met |
| buffer's reach at the supplies' crossings (vb_reach) | at most 0 mV | 0 mV at twelve crossings | schematic | met |
| the model against the whole circuit (model_agreement) | at most 1% | 0.149% tt, 0.226% ss_cold, 0.352% ff_hot (trials decided as the transistors did: 9, 10 and 8 of 11) | model and extracted stack | met |
| the model's calibrated peak from its block decks (model_peak) | 2.0972 to 2.1828 GHz | 2.1589 / 2.1575 / 2.1640 GHz | model | met |
| logic's bench around the model, own oracle (logic_bench) | 0 failures | 0 failures in 138 cases (least margin 2.78 fine codes) | Icarus, model | met |
| unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | met |
| final logic, setup / hold slack at ss_n40C_1v60 and ff_100C_1v95, 5% derate | at least 0 ns | setup 0.1605 / 2.0289, hold 0.6575 / 0.1730 ns | ORFS sky130hd | met |
| routing violations, router and kit DRC (flow_route, flow_route_drc) | 0 | 0 and 0 | ORFS sky130hd, KLayout | met |
| rt_stack: DRC, LVS, cv_ratio | clean, at least 1.05 | clean; 1.0621 to 1.1522; SIGNOFF PASS | drawn layout | met |

Outside CI: `make crossings` (doc/crossings.md), `make junction-view` (doc/junction_view.md: the
span with the kit's junctions in place of Magic's well capacitors), `make cal-msb`
(doc/cal_msb.md, design review DR15), `make model-params` and `make records`
(doc/model_records.md and the datasheet's curves), each with its misses in signoff/pending.

## Pins

| pin | kind | what |
|---|---|---|
| RFIN | RF input | 50 ohm on-chip termination, DC-blocked into the driver |
| RFOUT | RF output | to a 50 ohm load through the series tap C1 (0.55 pF) |
| VDD18 | supply | 1.8 V +-10%: the driver's tank (through the coil), the logic, the level shifters' inputs |
| VDD33 | supply | 3.3 V +-10%: bias, fine DAC, buffer, detector, hold, level shifters' outputs, bank pull-ups |
| VSS | ground | |
| CLK | logic input | 20 MHz calibration clock (1.8 V) |
| RST_N | logic input | low resets the search; calibration starts when it rises |
| DONE | logic output | high when calibration has ended (final codes loaded, bypasses open) |
| CAL_FAIL | logic output | high with DONE when the bank code ended at a clamp (carrier outside the range) |

## Key parameters (design values; measured figures are in the results table)

| parameter | value |
|---|---|
| carrier | 2.14 GHz; calibrated to within 2% |
| coil | 2 nH, Q 10 (outside the drawn core) |
| coarse bank | 6 bits, 63 MIM units of 44.7 fF (4.58 um square), 5 V switches W 54 um (simulated as one unit of 2^i a bit, build/sim/rt_bank.spice) |
| fine element | 8 nfet_g5v0d10v5 varactors, 2 x W 520 L 1 um each (1040 um^2, fingers of 20.8 um) |
| fine window | VB from about 0.05 V to 0.47 V above the chain's C minimum (tt), 6 bits, about 6.7 mV a code |
| search | 7 coarse and 4 fine balanced trials, pairs 6 bank codes either side; cmp captured at the falling edge inside the latch pulse; DONE on the 38th clock after RST_N rises (1.90 us), the final codes held two clocks before the bypass opens |
| calibration tone | about 0.2 V peak at T (45 mV source EMF through 50 ohm) |
| drawn core | rt_stack, 302.2 x 141.4 um (layout/rt_stack.py) |
| start-up | RST_N released at least 1.7 us after the supplies start to rise (the fine DAC is ready 1.05 to 1.27 us after a 100 ns ramp from zero at the locked corners, up to 1.66 us at the crossings; the cal bench starts from the operating point, supplies up, and releases it 500 ns after); no timing against CLK (a reset synchroniser inside) |

![rt_stack as drawn](doc/rt_stack_layout.png)

## Use

Set-up, on a machine with the EDA tools (this project's CI machine has them in its image):

    command -v signoff ngspice iverilog vvp magic netgen yosys openroad make python3
    python3 -m pip install numpy gdstk      # what the measurement code and the layout script import
    export PDK_ROOT=/opt/pdk                # the sky130A kit: $PDK_ROOT/sky130A
    export FLOW_HOME=/opt/orfs/flow         # the stock ORFS flow, for `make flow`

ngspice must be version 45 or later with d_cosim (XSPICE) and Icarus Verilog's ivlng library;
`signoff` is the project's sign-off command. Then, a first run in under a minute:

    make bench    # builds the RTL, the drawn core and its extraction, then the tuning-span bench
                  # at tt (31 s from a clean build); BENCH=detector CORNER=ss_cold for another

and the two commands that do the work:

    make cal      # the main job: the whole circuit calibrating itself at tt, then a short summary
                  # (12 minutes at tt on a free core); it fails only when the calibration itself fails
    make check    # builds everything, runs the tests and the whole sign-off (57 minutes on 8 cores in the last whole run)

`make test` runs the unit tests alone (under a minute). Outside CI: `make gmid` regenerates the
gm/ID tables in tables/gmid/ (tools/gmid.py) that the blocks are sized from; `make crossings`
runs each block's shortest bench at the corners' crossings into doc/crossings.md; `make
reset-test` runs the logic's bench (benches/logic.py: the block decks' tank, the Icarus reset
test, the bench around the model and its oracle); `make flow` takes the logic through the stock
ORFS sky130hd flow to a final layout, timed at ss_n40C_1v60 and ff_100C_1v95 with a 5% derate
and checked with the kit's KLayout deck (about 3 minutes on 2 cores, outputs in build/flow);
`make layout-png` redraws the layout's picture; `make junction-view` runs the span bench again
with the drawn wells as the kit's junctions (doc/junction_view.md); `make cal-msb` runs the
calibration with the carrier on the bank's MSB boundary at the three corners into
doc/cal_msb.md (design review DR15); `make model-params` runs the model's bench at the three corners and copies its parameter
records to model/records/; `make records RUN="..."` writes the model's records and the
datasheet's curves (doc/model_records.md and its PNGs; needs matplotlib).

`signoff run signoff/reactancetrim.toml` (the macro) and `signoff run signoff/rt_stack.toml`
(the drawn core: DRC, LVS, extraction and its row) judge the design; the last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE subcircuits), and the top level
  `circuits/reactancetrim.spice` (ports RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL;
  reactancetrim_core holds the analog blocks with the logic's nets as ports).
  `circuits/rt_wells.spice` holds the kit's junctions of the drawn wells for the junction view
  (`make junction-view`, tools/junction_view.py: the span with Magic's well capacitors replaced
  by them, doc/junction_view.md; outside CI, since signoff refuses that extraction).
- `rtl/rt_search.sv`: the search logic, run inside ngspice through d_cosim (Icarus).
- `flow/`: the logic's flow: `run_flow.sh` (the stock ORFS sky130hd flow with `config.mk` and the
  constraints `rt_search.sdc`), `sta.tcl` (timing of the routed layout at both corners) and
  `flow_report.py` (its figures, read from the reports).
- `model/`: the Python model (`rtmodel.py`: the tank's resonance with the bank state and the
  chain's C-V, the search step by step with the detector, the hold's pedestal, the comparator's
  offset and the settling residue, IM3 of the chain and of a single varactor), its bench
  (`bench.py` with its block decks in `decks/`), the calibration from the block decks alone
  (`blocks.py`, bench model_blocks), the logic bench's cases and oracle (`logic_cases.py`,
  `oracle.py`), the records and curves (`records.py`) and the parameter records of the three
  corners (`records/`, written by `make model-params`).
- `layout/`: the drawn core's gdstk script and its picture's generator.
- `benches/`: plain ngspice decks, the whole run's shared stimulus (`whole_run.inc`), the cal
  bench (`cal_post.py`: the transient, then the .ac at the final codes), the post-processing of
  im3 (tools/rtmeas.py), and the logic bench's runner (`logic.py`).
- `signoff/`: the configurations, the locked limits (a copy, never edited) and the pending list.
- `tables/gmid/`: gm/ID tables at tt, ss_cold and ff_hot (generated by tools/gmid.py).
- `tools/`: measurement code (rtmeas.py), the gm/ID generator, the finger merge of the
  extraction, the bank's merged view (merge_bank.py, `make bank-view`: one unit a bit, exact for
  the bank's identical units; the simulated rt_bank) and its check (bank_views.py), the
  crossings runner, the junction view (junction_view.py), the run-time table (runtime_table.py).
- `doc/`: `datasheet.md`, `design_review.rst` (DR1 to DR16, the second review's cases, R1 to
  R15, R21), `failures.md` (design failures with cause and fix), `runtime.md` (each bench's run time
  in the whole run), `crossings.md`, `junction_view.md` and `cal_msb.md` (the records made
  outside CI), the layout's picture.
- `tests/`: tests of the measurement code, the model and tools, the logic's Icarus bench around
  the model and its reset test; `tests/cases/` their inputs; `tests/faults/` the planted faults
  (patches applied to a copy by signoff).
