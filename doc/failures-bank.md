# Design failures: the coarse bank (rt_bank) and the two-phase search

Runs are single-unit copies of the bank benches and benches/bank.sp, bank_im3.sp, bank_ron.sp
through `signoff sim`, schematic, at tt, ss_cold and ff_hot unless said otherwise.

- **Off share and on Q do not close together with the switch's gate held at AC ground.**
  Cause: s_off/(1 - s_off) = w x Ron x Cd x Q_on, and Ron x Cd of the 5 V nfet (nf 2, L 0.5) is
  0.74 to 0.88 ps over the corners (bank_ron), plus the pull-up's load; the MIM is 16% above
  nominal at ss_cold (worst Q) and 15% below at ff_hot (worst s_off), so Q_on >= 40 at ss_cold
  gave s_off 0.37 to 0.39 at ff_hot. Fix: a 10 kohm res_high_po in each switch's gate, so the
  off gate follows D at 2.14 GHz and the overlap sits in series with the gate's other
  capacitances (s_off 0.04 lower, Q_on unchanged).
- **A pfet pull-up to VDD18 (n-well at VDD33) is too slow at ss_cold and lossy at ff_hot.**
  Cause: its VSG is VDD18 (1.62 V at ss_cold) against |Vt| near 1.4 V with the well 1.35 V
  above its source. W 0.5 L 0.5 took 37 ns (W 2: 21 ns) for T's capacitance to come within
  1/8 of a bank LSB after the switch opened; 3 times stronger at ff_hot, it left the off unit a
  Q of 11 to 4 and an IM3 of -49 to -39 dBc at two 0.5 V tones. The same pfet from D to T
  (only 0.3 of T's swing across it) was 2 to 3 times better in Q and IM3 and as slow. Fix: the
  pfet from VDD33 in series with a clamp nfet (gate VDD33) to D: fast at every corner, nearly
  free at 2.14 GHz once D sits at the clamp's level, no junction forward-biased.
- **s_off 0.353 at ff_hot with wsw 56.** Cause: the off share counts T's estimated wire loads
  (about 48 fF); ff_hot has the smallest MIM. Fix: wsw 52 (Q_on at ss_cold still above 40).
- **ngspice: `v(node)[i]` is read as indexing a scalar**, and `ac lin 2 f1 f2` gave one row
  here. Fix: one .ac point a run, the vector copied before indexing.
