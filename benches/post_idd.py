"""Figures of the idd bench, from idd.dat (VDDA current, the PD pin, the TRIM pins).

The bench runs two fast lines 520 clocks (20.8 us) apart and judges the second, from the clock edge that
samples its line_start (21.02 us) to the next line's (41.82 us). Inside it PD falls one clock after the
line starts and rises when the twelfth slot ends (line_start's clock to PD's rise: 441 clocks, 17.64 us,
the activity); the rest is blanking in power-down (79 clocks, 3.16 us), as a WXGA panel at 60 Hz.

avg_ua:    VDDA current averaged over the whole line (the row idd_fast's figure).
active_ua: averaged over the activity alone, from the line's start to PD's rise through VDDD/2: the
           current of lines back to back, with no blanking.
blank_ua:  averaged over the blanking, from PD's rise to the line's end (power-down, its entry included).
line_us, blank_us: the line period and the blanking, the latter measured on PD.
code:      the trim code on TRIM3..TRIM0 (each pin above VDDD/2 is a 1).
A line of activity T_a and blanking T_b draws (active_ua T_a + blank_ua T_b) / (T_a + T_b) on average;
with this run's T_b it is avg_ua.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

T_CLK = 40e-9
LINE_START = 21.02e-6     # the clock edge that samples the second line's line_start (benches/idd.sp)
LINE_CLKS = 520           # the line period in clocks
NAMES = ["idda", "pd", "trim0", "trim1", "trim2", "trim3"]


def average(t, v, t0, t1):
    """Mean of v over [t0, t1] by the trapezoid rule, the ends interpolated; the record must cover it."""
    if t1 <= t0:
        raise m.MeasureError("averaging window empty or reversed")
    pts = [(t0, m.value_at(t, v, t0))] + [(a, b) for a, b in zip(t, v) if t0 < a < t1] \
        + [(t1, m.value_at(t, v, t1))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def trim_code(waves, vddd, when):
    """The code on the TRIM pins at `when`: TRIM3 the most significant bit."""
    code = 0
    for k in range(4):
        t, v = waves[f"trim{k}"]
        x = m.value_at(t, v, when)
        if 0.1 * vddd < x < 0.9 * vddd:
            raise m.MeasureError(f"TRIM{k} at {x:.3f} V is neither low nor high")
        code += (x > vddd / 2) << k
    return code


def idd_figures(waves, vddd, start=LINE_START, clks=LINE_CLKS):
    """{avg_ua, active_ua, blank_ua, line_us, blank_us, code} of the line from `start`, `clks` clocks long."""
    end = start + clks * T_CLK
    pt, pv = waves["pd"]
    it, iv = waves["idda"]
    # PD: low one clock after the line starts, high again once in the line, and high at its end
    fall = m.first_edge(pt, pv, vddd / 2, False, after=start, name="PD")
    if fall > start + 2 * T_CLK:
        raise m.MeasureError(f"PD falls {1e9 * (fall - start):.0f} ns after the line starts, not one clock")
    rise = m.first_edge(pt, pv, vddd / 2, True, after=fall, name="PD")
    if rise >= end:
        raise m.MeasureError("PD does not rise inside the line: no blanking")
    if m.edges(pt, pv, vddd / 2, False, after=rise) and m.first_edge(pt, pv, vddd / 2, False, after=rise) < end:
        raise m.MeasureError("PD falls again inside the line's blanking")
    return {
        "avg_ua": 1e6 * average(it, iv, start, end),
        "active_ua": 1e6 * average(it, iv, start, rise),
        "blank_ua": 1e6 * average(it, iv, rise, end),
        "line_us": 1e6 * (end - start),
        "blank_us": 1e6 * (end - rise),
        "code": trim_code(waves, vddd, start),
    }


def at_blanking(active_ua, blank_ua, active_us, blank_us):
    """Average current of a line with `active_us` of activity and `blank_us` of blanking."""
    if active_us <= 0 or blank_us < 0:
        raise m.MeasureError("a line needs activity and no negative blanking")
    return (active_ua * active_us + blank_ua * blank_us) / (active_us + blank_us)


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    _, vddd = m.supplies()
    try:
        waves = m.read_wrdata(os.path.join(where, "idd.dat"), NAMES)
        f = idd_figures(waves, vddd)
    except m.MeasureError as e:
        m.main_error(str(e))
    print(f"* line {f['line_us']:.3f} us: activity {f['line_us'] - f['blank_us']:.3f} us at {f['active_ua']:.2f} uA, "
          f"blanking {f['blank_us']:.3f} us in power-down at {f['blank_ua']:.2f} uA; trim code {f['code']}")
    for name in ("avg_ua", "active_ua", "blank_ua", "line_us", "blank_us", "code"):
        m.say(name, f[name])


if __name__ == "__main__":
    main()
