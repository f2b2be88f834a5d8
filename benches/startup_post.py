#!/usr/bin/env python3
"""startup_post: the fine DAC's ready time from the startup bench.

Reads, in $SIGNOFF_DIR (or the folder given as the only argument), startup_vtap.txt (wrdata of
the 100 ns ramp copy's VTAP) and startup_info.txt (VTAP's value at the end of the transient and
1 when the bench judged that copy's DAC started by its own transfer, else 0), both written by
benches/startup.sp, and prints

    dac_ready_fast_us  the time from the start of the supply ramp after which VTAP stays within
                       BAND of its value at the end (tools/rtmeas.py settle_time)

Exits non-zero, printing why, when an input is missing, the DAC did not start, or VTAP ends
outside the band.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import rtmeas  # noqa: E402

BAND = 5e-3     # volts: under an LSB of the DAC (about 6.7 mV)


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        v_exp, started = rtmeas.read_numbers(os.path.join(d, "startup_info.txt"), 2)
        if started != 1:
            raise rtmeas.MeasureError("the DAC of the 100 ns ramp copy did not start (flag %g)" % started)
        t, (v,) = rtmeas.read_wrdata(os.path.join(d, "startup_vtap.txt"), 1)
        ts = rtmeas.settle_time(t, v, v_exp, BAND)
    except (OSError, ValueError, rtmeas.MeasureError) as e:
        print("startup_post: %s" % e, file=sys.stderr)
        return 1
    print("dac_ready_fast_us = %.4f" % (ts * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
