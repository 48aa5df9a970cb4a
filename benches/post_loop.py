"""Figures of the loop bench: phase margin and unity-gain frequency from Tian's double injection.

Reads loop_v.dat (run 1: v(BUFOUT), real and imaginary, with Vinj = 1) and loop_i.dat (run 2: the
current through Vinj, with Iinj = 1), both written by benches/loop.sp in $SIGNOFF_DIR.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def loop_gain(run_v, run_i):
    """run_v: {'re','im'} of v(L) with Vinj; run_i: {'re','im'} of i(Vinj) with Iinj (ngspice's sign,
    current from R through Vinj to L). Returns (frequencies, loop gains T)."""
    f_v, re_v = run_v["re"]
    _, im_v = run_v["im"]
    f_i, re_i = run_i["re"]
    _, im_i = run_i["im"]
    if f_v != f_i:
        raise m.MeasureError("the two injection runs have different frequencies")
    loop = [m.tian_loop_gain(complex(a, b), -complex(c, d))
            for a, b, c, d in zip(re_v, im_v, re_i, im_i)]
    return f_v, loop


def loop_figures(run_v, run_i):
    """(pm_deg, ugf_hz) of the loop gain that the two injection runs give (see loop_gain)."""
    return m.phase_margin(*loop_gain(run_v, run_i))


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    try:
        run_v = m.read_wrdata(os.path.join(where, "loop_v.dat"), ["re", "im"])
        run_i = m.read_wrdata(os.path.join(where, "loop_i.dat"), ["re", "im"])
        pm, ugf = loop_figures(run_v, run_i)
    except m.MeasureError as e:
        m.main_error(str(e))
    m.say("pm_deg", pm)
    m.say("ugf_mhz", ugf / 1e6)


if __name__ == "__main__":
    main()
