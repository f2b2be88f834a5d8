#!/usr/bin/env python3
"""im3_post: two-tone figures of the im3 bench.

Reads im3_wave.txt (wrdata of v(T) of the stack, single-varactor and MIM copies) in
$SIGNOFF_DIR (or the folder given as the only argument). Over the coherent window 110..310 ns
(427 and 429 periods of 2.135 and 2.145 GHz) it checks that every tone of every copy is
0.5 V +-2% at T, then prints, in dBc against the tones (the worse of the two products):

    im3_stack_dbc, im3_single_dbc, floor_dbc
    improvement_db = im3_single_dbc - im3_stack_dbc
    tone_err_pct   the largest tone-level error of the six tones (magnitude)

and refuses a value (exit 1) when a tone is off level or the floor is not 10 dB under the stack.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import rtmeas  # noqa: E402

F1, F2 = 2.135e9, 2.145e9
T0, T1 = 110e-9, 310e-9
LEVEL, TOL = 0.5, 0.02


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, (vs, v1, vm) = rtmeas.read_wrdata(os.path.join(d, "im3_wave.txt"), 3)
        res = {}
        err = 0.0
        for name, v in (("stack", vs), ("single", v1), ("floor", vm)):
            dbc, amps = rtmeas.im3(t, v, F1, F2, T0, T1)
            for k in ("f1", "f2"):
                e = abs(amps[k] / LEVEL - 1)
                err = max(err, e)
                if e > TOL:
                    raise rtmeas.MeasureError("%s copy: tone %s is %.4f V at T, not 0.5 V +-2%%"
                                              % (name, k, amps[k]))
            res[name] = dbc
        if res["floor"] > res["stack"] - 10:
            raise rtmeas.MeasureError("floor %.2f dBc is not 10 dB under the stack's %.2f dBc"
                                      % (res["floor"], res["stack"]))
    except rtmeas.MeasureError as e:
        print("im3_post: error: %s" % e)
        return 1
    print("im3_stack_dbc = %.3f" % res["stack"])
    print("im3_single_dbc = %.3f" % res["single"])
    print("floor_dbc = %.3f" % res["floor"])
    print("improvement_db = %.3f" % (res["single"] - res["stack"]))
    print("tone_err_pct = %.3f" % (100 * err))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
