# reactancetrim

A 2.14 GHz PA-driver macro on SKY130 whose output tank tunes itself at start-up to within 2% of
the carrier. The tuning element is an anti-series pair of inversion-mode varactors (5 V nfet,
g5v0d10v5) with a high-impedance centre tap; a resistor-string DAC on 3.3 V sets the centre tap
through a buffer, and a balanced search (SystemVerilog, 20 MHz) compares the detector's amplitude
at codes either side of resonance, one of them held on a capacitor. The driver is a cascode
common-source stage with an on-chip 50 ohm termination into a lumped 2 nH coil (Q 10), matched to
50 ohm by a series tap capacitor.

## Block diagram

```
            VDD18 (bond wire; 100 pF on-chip decap is the tank's AC ground)
              |                   |
           [coil 2 nH, Q 10]    [half B gate]
              |                   |
RFIN -50R-+-||-[CS + cascode]--T--+--[half A gate]--CT--+--R_ct 200k (res_xhigh_po)--+
  rt_driver                    |   rt_stack (p-well = CT) +--bypass (calibration)----+-- VB <-[rt_vbuf]<- VTAP <-[rt_dac 8 b]
                               +--C1 0.55p--RFOUT--(50R)                                              ^ code[7:0]
                               |   rt_tank                                                            | rt_lshift x10
                               +--[SF peak detector]--VDET--[S/H, 3.3 V gate]--VHELD                  |
                                  rt_detector         |      rt_hold            |                     |
                                                      +--[preamp + StrongARM]---+--CMP--> rt_search (d_cosim, Icarus)
                                                          rt_comp                   CLK 20 MHz, RST_N -> DONE, CAL_FAIL
rt_bias: constant-gm reference (replica of the driver's input device) with start-up, on VDD33
```

## Results

From `build/signoff/reactancetrim/spec/table.md` of the whole sign-off run (`.ci/run` on a clean
clone of commit c097c7e, 2026-12-23, 8 min 8 s on 8 cores; `make check` took 488 s). Every figure
is from the **schematics** (kind models; no layout is drawn yet), at the locked corners tt,
ss_cold (ss, 1.62 V / 2.97 V, -40 C) and ff_hot (ff, 1.98 V / 3.63 V, 85 C). The run ended
SIGNOFF OPEN: everything that failed is in `signoff/pending`; nothing is signed off yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| calibrated tank peak, whole circuit, typical corner | at least 2.0972, at most 2.1828 | 2.1284 | GHz | tt | 2.1284 | 2.1284 | met on the schematic |
| calibrated tank peak within 2% of 2.14 GHz, whole circuit on transistors | at least 2.0972, at most 2.1828 | 2.1212 | GHz | ss_cold | 2.1212 | 2.133 | met on the schematic |
| calibrated tank peak within 2% of 2.14 GHz, fixed-seed mismatch samples | at least 2.0972, at most 2.1828 | 2.1084 | GHz | tt sample 1 | 2.1084 | 2.1498 | met on the schematic |
| calibration ends within 2 us of reset | at most 2000 | 1614 | ns | ss_cold | 1613.8 | 1614 | met on the schematic |
| transducer gain, 50 ohm source into 50 ohm, 2.14 GHz, after calibration | at least 6 | 7.389 | dB | ff_hot | 7.389 | 8.095 | met on the schematic |
| power from both supplies, after calibration | at most 20 | 16.025 | mW | tt | 16.025 | 16.025 | met on the schematic |
| lowest small-signal tank peak reaches 10% below 2.14 GHz | at most 1.926 | 1.921 | GHz | ff_hot | 1.9035 | 1.921 | met on the schematic |
| highest small-signal tank peak reaches 10% above 2.14 GHz | at least 2.354 | 2.294 | GHz | ss_cold | 2.294 | 2.323 | missed on the schematic |
| stack IM3 below a single varactor of equal capacitance, two 0.5 V-peak tones 10 MHz apart | at least 10 | 3.477 | dB | ss_cold | 3.477 | 3.753 | missed on the schematic |
| stack IM3 improvement, fixed-seed mismatch samples | at least 10 | 2.875 | dB | tt sample 5 | 2.875 | 4.054 | missed on the schematic |
| stack IM3 improvement reaches 18 dB (stretch) | at least 18 | 3.753 | dB | tt | 3.753 | 3.753 | missed on the schematic (stretch) |
| the model's calibrated frequency against the whole circuit on transistors | at most 1 |  | % |  |  |  | not measured |
| the driver's Edwards-Sinsky mu factor, 0.1 to 10 GHz, least over the tuning codes | at least 1 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
| phase margin of the centre-tap buffer's loop, bypass on and off | at least 45 | 97.361 | deg | ss_cold | 97.361 | 104.8 | met on the schematic |
| the self-biased reference starts from zero on a supply ramp (1 = started) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| self-checking bench of the search logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing violations of the logic's layout | at most 0 |  |  |  |  |  | not measured |
| CT against the buffer's output at the end of calibration, after DONE and the bypass's opening: 1/4 LSB | at most 1.2 | 11.249 | mV | ss_cold | 5.298 | 11.249 | missed on the schematic |

Other figures of the same run (cal bench): final code 173 / 137 / 199 (tt / ss_cold / ff_hot),
no CAL_FAIL; tone at T after DONE 0.18 / 0.17 / 0.19 V peak; power 9.4 mW at ss_cold and 27.6 mW at
ff_hot (the specification states power at tt only). The stretch row (18 dB) gates nothing.
Not yet built: the drawn and extracted core (the specification binds gain and IM3 to it), the
Python model, the logic's bench, reset test and flow, and the planted faults (see
`signoff/pending`).

## Use

Two commands do the work (after the set-up below):

    make cal      # the main job: the whole circuit calibrating itself at tt, printing its figures
    make check    # builds everything (the RTL for d_cosim too), runs the tests and the whole sign-off

Set-up: this project needs `signoff` (the project's sign-off command, on PATH), ngspice 45 with
d_cosim and Icarus Verilog's ivlng library, Icarus Verilog, GNU make, Python 3 with NumPy, and
the sky130A kit under `PDK_ROOT`. `.ci/run` checks and installs what it can and runs `make check`.
`make gmid` regenerates the gm/ID tables in tables/gmid/ (tools/gmid.py) that the blocks are sized
from.

`signoff run signoff/reactancetrim.toml` judges the design; its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which `make check` prints at the end.

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE subcircuits), and the top level
  `circuits/reactancetrim.spice` (ports RFIN RFOUT VDD18 VDD33 VSS CLK RST_N DONE CAL_FAIL).
- `rtl/rt_search.sv`: the search logic, run inside ngspice through d_cosim (Icarus).
- `benches/`: plain ngspice decks, and the post-processing of cal and im3 (tools/rtmeas.py).
- `signoff/`: the configuration, the locked limits (a copy, never edited) and the pending list.
- `tables/gmid/`: gm/ID tables at tt, ss_cold and ff_hot (generated by tools/gmid.py).
- `docs/design-review.md`: the design review's findings in the circuit; `doc/design_review.rst`:
  the second review's cases; `docs/failures.md`: design failures with cause and fix.
- `tests/`: tests of the measurement code; `tests/cases/`: their inputs.
