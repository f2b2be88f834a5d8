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
            VDD18 (bond wire; 100 pF on-chip decap is the tank's AC ground)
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

From `build/signoff/reactancetrim/spec/table.md` of the whole sign-off run (`.ci/run` on a clean
clone of commit bba973e, 2026-12-24, 74 minutes on 8 cores). Every figure is from the schematics
of the blocks with the drawn rt_stack **extracted** (Magic, capacitance only, its fingers merged;
the wells' junctions of rt_wells beside it), at the locked corners tt, ss_cold (ss, 1.62 V /
2.97 V, -40 C) and ff_hot (ff, 1.98 V / 3.63 V, 85 C); signoff's table calls this view
"schematic", since every block but rt_stack is one. The logic's rows come from Icarus and the
ORFS flow. That run ended SIGNOFF FAIL on one row not then in the pending list
(peak_mismatch, sample 3); the list now holds it, so the verdict to expect is SIGNOFF OPEN:
nothing is signed off. `signoff run signoff/rt_stack.toml` did not run in that CI (the make
loop stops at the first configuration that fails); run on the working tree of the same design
before it: SIGNOFF PASS (DRC, LVS, extraction, cv_ratio 1.0693 to 1.1578).

**Read the calibrated-peak rows with care.** Found after the run (failure notes): the cal
bench integrates with gear at 25 ps, which reads the tank's resonance about 3.3% low
(reactancetrim_core at fixed codes: 2.1287 GHz at gear 25 ps, 2.1985 GHz at gear 10 ps, about
2.21 GHz in the .ac). The codes the search picks then truly resonate some 3.4% above the
carrier, and the bench's own peak read, made the same way, hides it. The rows below stand on
that method; the pending row cal_integration keeps this open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| calibrated tank peak, whole circuit, typical corner | at least 2.0972, at most 2.1828 | 2.1443 | GHz | tt | 2.1443 | 2.1443 | met on the schematic |
| calibrated tank peak within 2% of 2.14 GHz, whole circuit on transistors | at least 2.0972, at most 2.1828 | 2.1475 | GHz | ff_hot | 2.1387 | 2.1475 | met on the schematic |
| calibrated tank peak within 2% of 2.14 GHz, fixed-seed mismatch samples | at least 2.0972, at most 2.1828 | 2.0692 | GHz | tt sample 3 | 2.0692 | 2.1501 | missed on the schematic |
| calibration ends within 2 us of reset | at most 2000 | 1814 | ns | ss_cold | 1813.8 | 1814 | met on the schematic |
| transducer gain, 50 ohm source into 50 ohm, 2.14 GHz, after calibration | at least 6 | 6.116 | dB | ff_hot | 6.116 | 7.07 | met on the schematic |
| power from both supplies, after calibration | at most 20 | 18.098 | mW | tt | 18.098 | 18.098 | met on the schematic |
| lowest small-signal tank peak reaches 10% below 2.14 GHz | at most 1.926 | 1.9 | GHz | ff_hot | 1.697 | 1.9 | met on the schematic |
| highest small-signal tank peak reaches 10% above 2.14 GHz | at least 2.354 | 2.3665 | GHz | ss_cold | 2.3665 | 2.494 | met on the schematic |
| stack IM3 below a single varactor of equal capacitance, two 0.5 V-peak tones 10 MHz apart | at least 10 | 21.829 | dB | ss_cold | 21.829 | 23.352 | met on the schematic |
| stack IM3 improvement, fixed-seed mismatch samples | at least 10 | 20.965 | dB | tt sample 7 | 20.965 | 24.475 | met on the schematic |
| stack IM3 improvement reaches 18 dB (stretch) | at least 18 | 22.466 | dB | tt | 22.466 | 22.466 | met on the schematic (stretch) |
| the model's calibrated frequency against the whole circuit on transistors | at most 1 |  | % |  |  |  | not measured |
| the driver's Edwards-Sinsky mu factor, 0.1 to 10 GHz, least over the tuning codes | at least 1 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
| phase margin of the centre-tap buffer's loop, bypass on and off | at least 45 | 81.269 | deg | tt | 81.269 | 81.475 | met on the schematic |
| the self-biased reference starts from zero on a supply ramp (1 = started) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| self-checking bench of the search logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.413 | ns | tt | 0.413 | 0.413 | met |
| worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1585 | ns | tt | 0.1585 | 0.1585 | met |
| routing violations of the logic's layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| stack IM3 improvement with the fine code forced to the window's top, 63 (design review DR12; the locked rows run its bottom, 0) | at least 10 | 20.015 |  | ff_hot fcode=63 | 20.015 | 24.517 | met on the schematic |
| the fine range in coarse steps, so that a carrier at a coarse boundary stays inside it (DR12) | at least 1.5 | 1.5181 |  | ss_cold | 1.5181 | 2.1466 | met on the schematic |
| tank peak with the bypasses on against off, at the mid codes (budget: bypass on against off) | at most 0.3 | 0.02574 | % | ss_cold | 0.023447 | 0.02574 | met on the schematic |
| CT against the buffer's output at the end of calibration, after DONE and the bypass's opening: 1/4 LSB | at most 1.2 | 9.158 | mV | ss_cold | 6.042 | 9.158 | missed on the schematic |
| the buffer's shortfall from the fine window's ends, codes 0 and 63, at the supplies' crossings (design review DR14) | at most 0 | 0 | mV | tt vdd=1.62 vdd33=2.97 | 0 | 0 | met on the schematic |

Other figures of the same run: cal at tt bank 14, fine 54; ss_cold bank 10, fine 34; ff_hot
bank 24, fine 2; DONE 1813.8 to 1814.0 ns after reset everywhere; power 11.6 mW at ss_cold and
29.4 mW at ff_hot (the specification states power at tt only), 10.7 to 25.8 mW over the five
samples (the spread is part of the open peak_mismatch row). Outside CI: `make crossings`
(doc/crossings.md) and `make cal-msb` (doc/cal_msb.md, design review DR15), both with their
misses in signoff/pending.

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
| coarse bank | 6 bits, 63 MIM units of 41.0 fF (4.38 um square), 5 V switches W 50 um |
| fine element | 8 nfet_g5v0d10v5 varactors, 2 x W 520 L 1 um each (1040 um^2, fingers of 20.8 um) |
| fine window | VB from about 0.05 V to 0.47 V above the chain's C minimum (tt), 6 bits, about 6.7 mV a code |
| search | 7 coarse and 4 fine balanced trials, pairs 6 bank codes either side; DONE on the 37th clock (1.85 us), the final codes held two clocks before the bypass opens |
| calibration tone | about 0.2 V peak at T (45 mV source EMF through 50 ohm) |
| drawn core | rt_stack, 302.2 x 141.4 um (layout/rt_stack.py) |
| start-up | RST_N released at least 1.7 us after the supplies start to rise (the fine DAC is ready 1.07 to 1.29 us after a 100 ns ramp from zero at the locked corners, up to 1.66 us at the crossings; the cal bench releases it at 1.5 us), in step with CLK (no synchroniser inside) |

![rt_stack as drawn](doc/rt_stack_layout.png)

## Use

Two commands do the work (after the set-up below):

    make cal      # the main job: the whole circuit calibrating itself at tt (about half an hour),
                  # then a short summary; it fails only when the calibration itself fails
    make check    # builds everything (RTL, layout, extraction), runs the tests and the whole sign-off

Set-up: this project needs `signoff` (the project's sign-off command, on PATH), ngspice 45 with
d_cosim and Icarus Verilog's ivlng library, Icarus Verilog, Magic and netgen (used by signoff),
GNU make, Python 3 with NumPy and gdstk, and the sky130A kit under `PDK_ROOT`. `.ci/run` checks
and installs what it can (pip: numpy, gdstk) and runs `make check`. `make gmid` regenerates the
gm/ID tables in tables/gmid/ (tools/gmid.py) that the blocks are sized from; `make crossings`
runs each block's shortest bench at the corners' crossings into doc/crossings.md (outside CI);
`make tb-search` runs the search logic's Icarus bench; `make reset-test` its Icarus reset test
(the logic bench's unknown_outputs); `make flow` takes it through the stock ORFS sky130hd flow
(`FLOW_HOME`) to a routed layout, timed at the slow and fast corners with a 5% derate (the flow
bench's figures; about 2 to 3 minutes on 2 cores, outputs in build/flow); `make layout-png`
redraws the layout's picture; `make cal-msb` runs the calibration with the carrier on the bank's
MSB boundary at the three corners into doc/cal_msb.md (design review DR15, outside CI).

`signoff run signoff/reactancetrim.toml` (the macro) and `signoff run signoff/rt_stack.toml`
(the drawn core: DRC, LVS, extraction and its row) judge the design; the last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE subcircuits), and the top level
  `circuits/reactancetrim.spice` (ports RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL;
  reactancetrim_core holds the analog blocks with the logic's nets as ports).
  `circuits/rt_wells.spice` models the drawn wells' junctions beside rt_stack.
- `rtl/rt_search.sv`: the search logic, run inside ngspice through d_cosim (Icarus).
- `flow/`: the logic's flow: `run_flow.sh` (the stock ORFS sky130hd flow with `config.mk` and the
  constraints `rt_search.sdc`), `sta.tcl` (timing of the routed layout at both corners) and
  `flow_report.py` (its figures, read from the reports).
- `layout/`: the drawn core's gdstk script and its picture's generator.
- `benches/`: plain ngspice decks, the post-processing of cal and im3 (tools/rtmeas.py), and
  the logic bench's runner (`logic.py`).
- `signoff/`: the configurations, the locked limits (a copy, never edited) and the pending list.
- `tables/gmid/`: gm/ID tables at tt, ss_cold and ff_hot (generated by tools/gmid.py).
- `tools/`: measurement code (rtmeas.py), the gm/ID generator, the finger merge of the
  extraction, the crossings runner.
- `doc/`: `datasheet.md`, `design_review.rst` (DR1 to DR16, the second review's cases, R1 to
  R7), `failures.md` (design failures with cause and fix), `crossings.md` and `cal_msb.md` (the
  records made outside CI), the layout's picture.
- `tests/`: tests of the measurement code and tools, the logic's Icarus bench and reset test; `tests/cases/`
  their inputs; `tests/faults/` the planted faults (patches applied to a copy by signoff).
