#!/usr/bin/env python3
"""im3_post: two-tone figures of the im3 bench, from each tuning element's own current.

Reads im3_wave.txt (wrdata of v(T) and the element's current, for the stack copy and for the
single-varactor copy, in that order) in $SIGNOFF_DIR (or the folder given as the only argument).
Over the coherent window 110..310 ns (427 and 429 periods of 2.135 and 2.145 GHz) it checks that
both tones of both copies are 0.5 V +-2% at T, then prints, in dBc of the element's fundamental
current (the worse of the two products, tools/rtmeas.py own_im3):

    im3_stack_dbc, im3_single_dbc   each element's own third-order products: its current less
                                    its linear response to the products already on T
    improvement_db = im3_single_dbc - im3_stack_dbc
    floor_dbc       the products on T (from the driver and the detector) as seen through the
                    stack, in the same units: the part subtracted
    vt_im3_stack_dbc, vt_im3_single_dbc   the products at T against the tones, for reference
    tone_err_pct    the largest tone-level error of the four tones (magnitude)

The subtraction interpolates the element's admittance between the tones (10 MHz apart); a
relative error e of it moves the own product by e x 10^((floor - own)/20) of itself. For a
capacitance-like element the linear interpolation's error over 10 MHz at 2.14 GHz is of order
(10/2140)^2 = 2e-5, so the result is refused (exit 1) when the floor lies more than 40 dB above
an element's own products (an error of at most 0.2%), or when a tone is off level.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import rtmeas  # noqa: E402

F1, F2 = 2.135e9, 2.145e9
T0, T1 = 110e-9, 310e-9
LEVEL, TOL = 0.5, 0.02
MAX_FLOOR_DB = 40.0


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, (vs, is_, v1, i1) = rtmeas.read_wrdata(os.path.join(d, "im3_wave.txt"), 4)
        res = {}
        err = 0.0
        for name, v, i in (("stack", vs, is_), ("single", v1, i1)):
            at_t, amps = rtmeas.im3(t, v, F1, F2, T0, T1)
            for k in ("f1", "f2"):
                e = abs(amps[k] / LEVEL - 1)
                err = max(err, e)
                if e > TOL:
                    raise rtmeas.MeasureError("%s copy: tone %s is %.4f V at T, not 0.5 V +-2%%"
                                              % (name, k, amps[k]))
            own, lin, _ = rtmeas.own_im3(t, v, i, F1, F2, T0, T1, MAX_FLOOR_DB)
            res[name] = (own, lin, at_t)
    except rtmeas.MeasureError as e:
        print("im3_post: error: %s" % e)
        return 1
    print("im3_stack_dbc = %.3f" % res["stack"][0])
    print("im3_single_dbc = %.3f" % res["single"][0])
    print("improvement_db = %.3f" % (res["single"][0] - res["stack"][0]))
    print("floor_dbc = %.3f" % res["stack"][1])
    print("vt_im3_stack_dbc = %.3f" % res["stack"][2])
    print("vt_im3_single_dbc = %.3f" % res["single"][2])
    print("tone_err_pct = %.3f" % (100 * err))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
