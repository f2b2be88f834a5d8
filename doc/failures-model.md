# Design failures met while building the Python model

- **The coarse search reaches even bank codes only.** rtl/rt_search.sv moves b by plus or minus
  each of its steps 16, 10, 6, 4, 2, 1, 1 from 32, so b ends at 32 plus a sum of those steps
  with signs, whose parity is fixed: every one of the 128 decision sequences (the model's
  `search`, enumerated) ends on an even code from 8 to 42, and odd codes there (9, 11, ..., 41)
  are never reached; only the clamps at 6 and 57 bring a few odd codes near the ends. A carrier
  whose balance falls on an odd code must then be reached by the fine phase, whose range is
  centred on the parked code 32 and spans 1.3 to 2.0 coarse steps (the span bench), so half a
  step to a whole one either side, not the whole step it needs. At tt the model's search balances
  between bank codes 18 and 19 with the fine code parked, ends on 18, and the fine phase runs to
  its top code (62): the calibrated peak lands about 0.6% high (model bench at tt). Fix (not
  made here): a last coarse trial that chooses between b and b + 1 (a step of 1 or 0 rather than
  plus or minus 1), or a fine range of at least two coarse steps; the logic's bench should then
  land on every bank code.
- **Gear integration at 25 ps reads the tank's resonance 3.3% low.** The model, from .ac of the
  core, put the whole circuit's calibrated codes (bank 14, fine 6, tt) at 2.22 GHz where the
  whole-circuit transient (gear, 25 ps, as the cal bench) read 2.146 GHz. A transient of
  reactancetrim_core alone at those codes from its operating point, tone and frequency steps as
  in the cal bench, read 2.1287 GHz with gear at 25 ps, 2.1985 GHz with gear at 10 ps and
  2.1903 GHz with the trapezoidal rule at 25 ps, with the same node voltages (VB 1.8555 V, the
  bank's off drains 2.549 V) as the .ac's operating point. Cause: the integration's own
  frequency warping at 18.7 points a period of 2.14 GHz (BDF2: -3.3%; trapezoidal: -0.9%), not
  the circuit. So every transient of this project at gear 25 ps (cal, and im3's tank) simulates a
  tank about 3.3% low: the cal bench's search chooses codes that truly resonate about 3.4% above
  the carrier, and its own read of the peak hides it. Fix in the model bench: trapezoidal at
  12.5 ps (-0.24% by the same estimate); the cal bench is not changed here.
- **The whole-circuit run stays long even from its operating point.** The model bench's
  whole-circuit transient (model/decks/whole.sp: supplies up and the fine DAC settled at t = 0,
  reset released at 50 ns, DONE 1814 ns after it, 2.11 us in all) took 19.6 minutes at tt with
  gear at 25 ps (a machine shared with four other ngspice runs), and with the trapezoidal rule
  at 12.5 ps had not ended after 40 minutes (the bench's first time-out, now 90), against the 12
  minutes planned. Cause: about 900 MOSFETs at a step bounded by the 2.14 GHz tone (and, for
  an accurate resonance, by the integration's warping, above), and ngspice lowers trtol to 1
  when XSPICE devices (the logic's d_cosim and bridges) are present. Not mended: a shorter run
  needs fewer devices (the fine DAC's 394) or a larger step, which the warping forbids.
