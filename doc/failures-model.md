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
- **The whole-circuit run stays long even from its operating point.** The model bench's
  whole-circuit transient (model/decks/whole.sp: supplies up and the fine DAC settled at t = 0,
  reset released at 50 ns, 2.11 us at 25 ps steps) took the time recorded in model/bench.py's
  head at tt, against the 12 minutes planned. Cause: about 900 MOSFETs at a step bounded by the
  2.14 GHz tone, and ngspice lowers trtol to 1 when XSPICE devices (the logic's d_cosim and
  bridges) are present. Not mended: shortening the run further would need fewer devices (the
  fine DAC's 394) or a larger step, which the tone's 16 points a period forbid.
