# reactancetrim: datasheet

A 2.14 GHz PA-driver macro on SKY130 whose output tank tunes itself at start-up to within 2% of
the carrier. Its fine tuning element is an anti-series chain of eight inversion-mode varactors
(5 V nfet, g5v0d10v5) whose four centre taps are biased through high-impedance resistors, so that
the element adds little third-order distortion; coarse tuning is a 6-bit bank of switched MIM
units. A balanced search in logic (20 MHz) sets both at start-up. The README holds the block
diagram; this page holds what a user of the macro needs.

## Pins and supplies

| pin | kind | what |
|---|---|---|
| RFIN | RF input | 50 ohm on-chip termination, DC-blocked into the driver |
| RFOUT | RF output | to a 50 ohm load through the series tap capacitor (0.55 pF) |
| VDD18 | supply | 1.8 V +-10%: the driver's tank (through the coil), the logic, the level shifters' inputs |
| VDD33 | supply | 3.3 V +-10%: bias, fine DAC, buffer, detector, hold, level shifters' outputs, bank pull-ups |
| VSS | ground | |
| CLK | logic input (1.8 V) | 20 MHz calibration clock |
| RST_N | logic input (1.8 V) | low resets the search; calibration starts when it rises |
| DONE | logic output (1.8 V) | high when calibration has ended: final codes loaded, bypasses open |
| CAL_FAIL | logic output (1.8 V) | high with DONE when the bank ended at a clamp (the carrier lies outside the range) |

The coil (2 nH, Q 10) sits outside the drawn core, from VDD18 to the tank node.

## Operating conditions

| condition | value |
|---|---|
| VDD18 | 1.62 to 1.98 V |
| VDD33 | 2.97 to 3.63 V |
| temperature | -40 to 85 C |
| supply network | each supply through a bond wire of 1 nH and 0.1 ohm, as the benches have it: the tank's figures (span, calibration, gain, IM3, stability) assume it. The coil returns through VDD18's on-chip decap (100 pF), so the tank's frequency depends on what feeds VDD18 |
| carrier | 2.14 GHz (the search centres the tank on whatever tone is present at RFIN during calibration) |
| calibration tone | about 45 mV EMF from 50 ohm (about 0.2 V peak at the tank) |
| RST_N release | at least 1.7 us after the supplies start to rise from zero: the fine DAC's bandgap-referenced window is ready 1.07 to 1.29 us after a 100 ns ramp at the locked corners and 0.94 to 1.66 us at the crossings (startup bench, schematic; 1.048 us at tt on the K = 8 bias core; the cal bench starts from the operating point with the supplies up and releases it 500 ns after) |
| RST_N timing | none against CLK: RST_N resets the logic at once and a synchroniser inside releases it on a rising then a falling edge of CLK |

## Calibration sequence

The search logic is rtl/rt_search.sv (20 MHz). Its outputs are registers; after reset bank 32,
fine 32, the tap bypasses on, SAMPLE, LATCH, DONE and CAL_FAIL low.

1. Supplies rise; the references start (rt_bias, and the fine DAC's start-up circuit). RST_N is
   held low. RST_N resets the logic at once through a synchroniser, which releases it on a rising
   and then a falling clock edge: RST_N needs no timing against CLK, and the search starts on the
   second rising edge after RST_N rises.
2. Each trial takes three clocks: the first member of a pair is loaded with SAMPLE high (the
   hold tracks its detector amplitude); SAMPLE falls (held) and the second member is loaded;
   LATCH rises and the comparator decides (CMP = 1: the amplitude at the second member, which has
   more capacitance, exceeds the held one, so the resonance lies above the pair's centre and the
   trial's code moves up). The logic captures CMP at the falling edge inside the LATCH pulse
   (the comparator decides within 3 ns) and decides on the next rising edge, which starts the next
   trial. An unknown CMP leaves the codes unknown (X in simulation), not a number.
3. Coarse phase, 7 trials on the bank, fine code parked at 32. The estimate is a half-integer
   code c = b + 0.5, from 31.5; each pair is (b - D, b + D + 1), centred on c, with D = max(step,
   6): 6 bank codes (about 3% of the carrier) keep the members' amplitudes apart by more than the
   comparator's offset at the tank's loaded Q near 4.6. Six trials move c by 16, 10, 6, 4, 2, 1;
   the seventh (step 0) ends on b or b + 1, so every code from 6 to 57 can be the result (with
   steps from an integer start the phase ended on even codes only). b is clamped to 6..56 in the
   first six trials, so every member stays inside 0..63.
4. Fine phase, 4 trials on the fine DAC, the bank held: the pairs are (b - 6, f) and (b + 6, f),
   both at the trial's fine code f, from 32 by 16, 8, 4, 2. Four binary trials end on 16 of the 64
   fine codes (2, 6, ..., 62): a resolution of 4 codes, about 0.07% of the carrier.
5. The final codes are loaded with the bypasses on and held two full clocks (the taps, behind
   small bypass gates, settle in more than one clock at ss_cold: 1.5 mV left 50 ns after a 2-code
   step, settle bench); the bypasses open; DONE rises on the next clock. CAL_FAIL rises with DONE
   when the bank ended at a clamp (6 or 57).

| step | clocks | edges from RST_N's rise |
|---|---|---|
| synchroniser | 1 | 1 |
| first member of trial 0 | 1 | 2 |
| 11 trials | 3 each | 35 |
| second settling clock, bypasses open, DONE | 3 | 38 |

DONE comes on the 38th rising edge after RST_N rises: 1.90 us at 20 MHz at most (the RTL in
Icarus, the logic bench's cases). The whole-circuit cal bench read done_ns 1863.8 to 1864.0 ns at
the three corners in the whole run of e3bb1bb (Results).

A pair's members differ in loss (the bank's units add conductance with the code), so a pair
balances where the tank sits about half a bank code below the carrier's own code: the search
centres the tank up to 0.295% above the carrier in the model at tt (pair_bias_pct, logic bench
at tt, block decks on the schematic with rt_stack extracted, whole run of e3bb1bb). The carriers
that the search centres, with CAL_FAIL low, are those a pair sees between bank codes 6.5 and 56.5
at fine 32:

| corner | comparator offset | carriers centred | the tank's own codes at fine 32 |
|---|---|---|---|
| tt | its simulated offset (0.011 mV) | 1.8106 to 2.3450 GHz | 7.0 to 57.0 |
| tt | -+ 3 sigma (1.68 mV; sigma 0.56 mV is rt_comp's hand (Pelgrom) estimate, not a simulated figure) | edges move by up to 0.6 code (high end) and 1.5 codes (low end) | |

(the carriers: the model's pair at bank codes 6.5 and 56.5 on the tank of the whole run of
e3bb1bb (model/logic_cases.py pair_carrier, model/records/params_tt.json); the -+ 3 sigma row was
measured on the tank of 2026-12-25 (the bank's 4.38 um unit) and not again; the edges are checked
both ways by the logic bench's cases edge6.2 / edge6.8 / edge56.2 / edge56.8 and, at -+ 3 sigma,
edge7.7, edge55.3, out4.0, out61.0, all passed in the whole run of e3bb1bb.)
A carrier outside raises CAL_FAIL and leaves the bank at its clamp.

## Results

Transistor figures from the whole sign-off run named in the README (`.ci/run` on a clean clone of
e3bb1bb, 2026-12-26): the blocks' schematics with the drawn rt_stack extracted (each well
junction once, as Magic's area capacitors) and the bank as its merged view ("extracted" below);
model figures from the model bench and the model_blocks bench of that run, and from the model's
records (model/records/, copied from that run's model bench) and model/records.py. The README's
table has every row.

Which peak is which: peak_ghz, the row's figure, is the whole circuit's calibrated peak in the
product's frame (the transient's tones pre-warped for the trapezoidal rule, the peak fitted at
the frequencies the circuit saw); peak_sim_ghz is the same fit at the tones applied (the
transient's own frame, about 0.95% lower); peak_ac_ghz is an .ac of the same circuit at the
final codes, small-signal, 0.08 to 0.24% above peak_ghz.

| figure | value | limit | from |
|---|---|---|---|
| calibrated peak, tt / ss_cold / ff_hot | 2.1556 / 2.1526 / 2.1564 GHz | 2.0972 to 2.1828 | extracted, whole run |
| the same by .ac at the final codes | 2.1592 / 2.1577 / 2.1581 GHz | | extracted, whole run |
| calibrated peak, five mismatch samples | 2.1496 to 2.1570 GHz | 2.0972 to 2.1828 | extracted, whole run |
| calibration time from reset's release | 1863.8 to 1864.0 ns | at most 2000 | extracted, whole run |
| gain after calibration | 7.728 (ff_hot) to 9.632 dB | at least 6 | extracted, whole run |
| power, tt, with the calibration tone (about 0.2 V peak at T); it rises with drive | 19.568 mW | at most 20 | extracted, whole run |
| CT against VB after DONE | 3.825 / 2.839 / 4.343 mV | at most 1.2 | extracted, whole run: missed |
| tuning span, lowest / highest peak | 1.6825 to 1.8845 / 2.4275 to 2.547 GHz | at most 1.926 / at least 2.354 | extracted, whole run |
| lowest peak at the fast corner's supply and temperature crossings (ff, res and cap low, -40 and 85 C, each supply at both ends) | 1.8815 to 1.893 GHz; 1.8955 to 1.910 with the kit's junctions in place of Magic's well capacitors | at most 1.926 | extracted, whole run; junctions: make junction-view, outside CI |
| IM3 improvement, chain against single, 0.5 V tones | 29.34 to 33.29 dB (samples 27.48 to 31.89) | at least 10 | extracted, whole run |
| model against the whole circuit, calibrated peak | 0.149 / 0.226 / 0.352% | at most 1 | model bench, whole run |
| the model's calibrated peak from its block decks | 2.1589 / 2.1575 / 2.1640 GHz | 2.0972 to 2.1828 | model, whole run |
| calibrated error over carriers, own offset | +0.18 to +0.64% | within 2 | model records (2026-12-26) |
| calibrated error, comparator offset at -+3 sigma (sigma 0.56 mV: rt_comp's hand (Pelgrom) estimate, not a simulated figure) | -0.14 to +1.05% | within 2 | model records (2026-12-26) |
| the logic's bench around the model, own oracle | 0 failures in 138 cases | 0 | Icarus, model (block decks at tt, whole run) |
| final logic, setup / hold slack, ss_n40C_1v60 and ff_100C_1v95 | 0.1605 / 0.1730 ns worst | at least 0 | ORFS sky130hd, whole run |

## Curves

Made by `make records` (model/records.py) from the model's parameter records at the three locked
corners (model/records/, written by the model bench through signoff, `make model-params`); they
are the model's figures (model/rtmodel.py), not transistor runs. doc/model_records.md holds their
tables and names the records.

- Tank resonance against the fine code for every bank code, bypasses off (the state after
  calibration), at tt, ss_cold and ff_hot (model):

  ![frequency against code](freq_vs_code.png)

- The calibration error over carriers across the window, both sides of every coarse boundary and
  of the fine code's major boundaries, with the comparator's offset at its own value and at
  -+3 sigma (model; the calibrated error is the LC resonance at the final codes against the
  carrier):

  ![calibration error histogram](cal_error_hist.png)

- IM3 against the tone level across the element, a chain of eight against a single device of
  equal capacitance (model: a memoryless chain from one device's C-V, taps floating at RF, no
  wells, no mismatch, no driver; the im3 bench's improvement of the whole run is in the title):

  ![IM3 against tone level](im3_vs_level.png)

- The drawn core (layout/rt_stack.py, `make layout-png`):

  ![rt_stack as drawn](rt_stack_layout.png)
