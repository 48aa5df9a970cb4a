"""Figures of the wake bench, from wake_blank.dat (10 us of power-down) and wake_dc.dat (from the DC state).

t_us: from PD's fall (through VDDD/2) to the last time V(COL1) is 10 mV or more from mid-scale, in a
window of 4 us; still out at its end: no figure, the run fails. pd_ua: VDDA current averaged over the
last 0.2 us before PD falls in the run from the DC state (power-down settled).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

WINDOW = 4e-6


def wake_time(waves, vdda, vddd):
    target = m.code_level(128, vdda)
    pt, pv = waves["pd"]
    t0 = m.first_edge(pt, pv, vddd / 2, False, name="PD")
    lt, lv = waves["lvl"]
    if abs(m.value_at(lt, lv, t0) - target) > 1e-3:
        raise m.MeasureError("the tap is not at mid-scale when PD falls")
    ct, cv = waves["col"]
    return m.settle_time(ct, cv, target, t0, min(t0 + WINDOW, ct[-1]))


def pd_current(waves, vddd):
    pt, pv = waves["pd"]
    t0 = m.first_edge(pt, pv, vddd / 2, False, name="PD")
    it, iv = waves["idda"]
    pts = [(t, i) for t, i in zip(it, iv) if t0 - 0.2e-6 <= t <= t0 - 0.01e-6]
    if len(pts) < 2:
        raise m.MeasureError("too few points before PD falls")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    vdda, vddd = m.supplies()
    try:
        blank = m.read_wrdata(os.path.join(where, "wake_blank.dat"), ["pd", "col", "lvl"])
        dc = m.read_wrdata(os.path.join(where, "wake_dc.dat"), ["pd", "col", "lvl", "idda"])
        t_blank = wake_time(blank, vdda, vddd)
        t_dc = wake_time(dc, vdda, vddd)
        i_pd = pd_current(dc, vddd)
    except m.MeasureError as e:
        m.main_error(str(e))
    print(f"* after 10 us of power-down: {1e6 * t_blank:.4f} us; from the DC state: {1e6 * t_dc:.4f} us")
    m.say("t_us", 1e6 * t_blank)
    m.say("t_us", 1e6 * t_dc)
    m.say("pd_ua", 1e6 * i_pd)


if __name__ == "__main__":
    main()
