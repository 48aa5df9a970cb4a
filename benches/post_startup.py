"""Figures of the startup bench, from startup.dat (VDDA and the IMON current).

t_us: from the end of the VDDA ramp (VDDA first within 0.1% of its final value) to the last time IMON
is 5% or more from its final value (the value at the end of the record). iref_ua: that final IMON.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def startup_figures(waves):
    vt, vv = waves["vdda"]
    final_v = vv[-1]
    if final_v <= 0:
        raise m.MeasureError("VDDA never came up")
    ramp_end = m.first_edge(vt, vv, 0.999 * final_v, True, name="VDDA")
    it, iv = waves["imon"]
    final_i = iv[-1]
    if final_i <= 0:
        raise m.MeasureError(f"IMON ends at {1e6 * final_i:.4g} uA: the reference did not start")
    t = m.settle_time(it, iv, final_i, ramp_end, it[-1], band=0.05 * final_i)
    return t, final_i


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, i = startup_figures(m.read_wrdata(os.path.join(where, "startup.dat"), ["vdda", "imon"]))
    except m.MeasureError as e:
        m.main_error(str(e))
    m.say("t_us", 1e6 * t)
    m.say("iref_ua", 1e6 * i)


if __name__ == "__main__":
    main()
