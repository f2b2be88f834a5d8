#!/usr/bin/env python3
"""cal_post: figures of the cal bench's frequency steps after DONE.

Reads, in $SIGNOFF_DIR (or the folder given as the only argument), cal_sweep.txt (wrdata of
v(T) and v(RFOUT)) and cal_sweep_info.txt (start of the steps, step length, source EMF
amplitude, time of DONE, carrier f0), both written by benches/cal.sp. It refuses a value unless DONE came at
least DONE_LEAD before the steps (the bypass open and the final code held). For each of the 7 steps, f0 x (1 + k x 2.5%),
k = -3..3, it takes the tone's amplitude over whole periods of the step's last 8 ns; it fits the
tank's resonance to the amplitudes at T (tools/rtmeas.py) and prints

    peak_ghz  the calibrated tank peak
    peak_err_pct  the peak against the carrier f0, in %
    gain_db   transducer gain at f0, 50 ohm source EMF Vs into 50 ohm:
              P_load / P_available = (|Vout|^2 / 2R) / (|Vs|^2 / 8R) = (2 |Vout| / |Vs|)^2
    vt_peak_v the tone's amplitude at T at f0 (the calibration level, DR4)

Exits non-zero, printing why, when any input is missing or cannot be measured.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import rtmeas  # noqa: E402

F_MIN, F_MAX = 1.5e9, 3.0e9     # a carrier outside this is a garbled record, not a tank
STEPS = [-3, -2, -1, 0, 1, 2, 3]
SPACING = 0.025
TAIL = 8e-9
DONE_LEAD = 80e-9


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t_sw, t_seg, a_src, t_done, f0 = rtmeas.read_numbers(os.path.join(d, "cal_sweep_info.txt"), 5)
        if not (F_MIN <= f0 <= F_MAX):
            raise rtmeas.MeasureError("cal_sweep_info.txt: carrier %g Hz outside %g to %g" % (f0, F_MIN, F_MAX))
        if t_seg <= TAIL or a_src <= 0:
            raise rtmeas.MeasureError("cal_sweep_info.txt: step %g s or amplitude %g unusable" % (t_seg, a_src))
        if not (0 < t_done <= t_sw - DONE_LEAD):
            raise rtmeas.MeasureError("DONE at %g s, not %g s before the steps at %g s: "
                                      "the calibration had not ended" % (t_done, DONE_LEAD, t_sw))
        t, (vt, vo) = rtmeas.read_wrdata(os.path.join(d, "cal_sweep.txt"), 2)
        freqs, at, ao = [], [], []
        for i, k in enumerate(STEPS):
            f = f0 * (1 + SPACING * k)
            t1 = t_sw + (i + 1) * t_seg
            freqs.append(f)
            at.append(abs(rtmeas.tone(t, vt, f, t1 - TAIL, t1)))
            ao.append(abs(rtmeas.tone(t, vo, f, t1 - TAIL, t1)))
        peak = rtmeas.resonance(freqs, at)
        i0 = STEPS.index(0)
        gain_db = 20 * math.log10(2 * ao[i0] / a_src)
    except (rtmeas.MeasureError, ValueError, OSError) as e:
        print("cal_post: error: %s" % e)
        return 1
    for f, a in zip(freqs, at):
        print("# step %.4f GHz: |v(T)| = %.5f V" % (f / 1e9, a))
    print("peak_ghz = %.5f" % (peak / 1e9))
    print("peak_err_pct = %.3f" % (100 * (peak / f0 - 1)))
    print("gain_db = %.3f" % gain_db)
    print("vt_peak_v = %.4f" % at[i0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
