"""Figures of the power-up benches (R9), from the waveforms that each deck wrote.

vddd (powerup_vddd.dat): VDDA comes up with VDDD absent, VDDD arrives late.
  absent_*: from the end of the VDDA ramp until VDDD starts (VDDD absent): pd_h's lowest level and the
  highest select, boost or economy net, in % of VDDA; the trim code the shifters give the reference; IMON
  at the end of the window and its settling time (5 %) from the ramp's end; VDDA current over the
  window's last 2 us. late_*: from VDDD's start to the end of the record: the same levels, the code and
  IMON at the end, IMON's settling time (5 % of its final value) from the end of VDDD's ramp, VDDA
  current over the last 2 us and its average while VDDD ramps (a crowbar path would show there).
dip (powerup_dip.dat): VDDA dips and returns. dip_v, the lowest VDDA; imon_before_ua as the dip
  starts, dip_imon_min_ua during it, imon_after_ua at the end, imon_change_pct; t_us from VDDA's return
  until IMON stays within 5 % of its value before the dip, printed only if it is back there at the end
  (`recovered` = 1, else 0); col_err_mv, the column against the tap at the end; after_s1_pct and
  after_pd_h_pct, the select and PD nets at the end in % of VDDA.
pd (powerup_pd.dat): PD rises mid-slot with the select on. cut_mv: the column ladder's mean moves from
  PD's rise to 0.2 us later (charge while the output turns off); droop_mv: its move over the next
  9.8 us, with the output off (the column holding); err_at_pd_mv: the column against the tap as PD rises.
Usage: python3 benches/post_powerup.py vddd|dip|pd   (in the bench's run folder, $SIGNOFF_DIR)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

SEL_NETS = [f"s{k}" for k in range(1, 13)] + ["bst_h", "eco_h"]
TRIM_NETS = ["t0_h", "t1_h", "t2_h", "t3_h"]
COLUMNS = {
    "vddd": ["vdda", "vddd", "pd_h"] + SEL_NETS + TRIM_NETS + ["imon", "idda"],
    "dip": ["vdda", "lvl", "col", "s1", "pd_h", "imon"],
    "pd": ["pd", "lvl", "col", "mean"],
}
# the least VDDD-absent window that shows a settled state, and the averaging window of supply currents
MIN_ABSENT = 10e-6
AVG = 2e-6
HOLD_FROM, HOLD_TO = 0.2e-6, 10e-6
BEFORE = 0.5e-6


def window(t, v, t0, t1):
    """The samples of v in [t0, t1], with the values at both ends interpolated."""
    if t1 <= t0:
        raise m.MeasureError("empty window")
    pts = [(a, b) for a, b in zip(t, v) if t0 < a < t1]
    return [(t0, m.value_at(t, v, t0))] + pts + [(t1, m.value_at(t, v, t1))]


def average(t, v, t0, t1):
    pts = window(t, v, t0, t1)
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def extreme(t, v, t0, t1, highest):
    vals = [b for _, b in window(t, v, t0, t1)]
    return max(vals) if highest else min(vals)


def trim_code(waves, when, vdda):
    """The code the reference sees: each shifted trim bit high if above VDDA/2."""
    code = 0
    for bit, net in enumerate(TRIM_NETS):
        t, v = waves[net]
        if m.value_at(t, v, when) > vdda / 2:
            code |= 1 << bit
    return code


def vddd_figures(waves):
    vt, vv = waves["vdda"]
    vdda = vv[-1]
    if vdda < 1.0:
        raise m.MeasureError(f"VDDA ends at {vdda:.3g} V")
    ramp_end = m.first_edge(vt, vv, 0.999 * vdda, True, name="VDDA")
    dt, dv = waves["vddd"]
    vddd = dv[-1]
    if vddd < 1.0:
        raise m.MeasureError(f"VDDD ends at {vddd:.3g} V: it never arrived")
    d_start = m.first_edge(dt, dv, 0.05 * vddd, True, name="VDDD")
    d_end = m.first_edge(dt, dv, 0.999 * vddd, True, after=d_start, name="VDDD")
    if d_start - ramp_end < MIN_ABSENT:
        raise m.MeasureError(f"VDDD started {1e6 * (d_start - ramp_end):.2f} us after VDDA: no absent window")
    t_end = vt[-1]
    if t_end - d_end < AVG:
        raise m.MeasureError("the record ends too soon after VDDD's ramp")
    it, iv = waves["imon"]
    at, av = waves["idda"]
    pt, pv = waves["pd_h"]
    figs = []

    def levels(prefix, t0, t1):
        pd_low = extreme(pt, pv, t0, t1, highest=False)
        sel_high = max(extreme(*waves[n], t0, t1, highest=True) for n in SEL_NETS)
        figs.append((f"{prefix}_pd_h_pct", 100 * pd_low / vdda))
        figs.append((f"{prefix}_sel_pct", 100 * sel_high / vdda))

    # VDDD absent
    levels("absent", ramp_end, d_start)
    figs.append(("absent_code", trim_code(waves, d_start, vdda)))
    i_abs = m.value_at(it, iv, d_start)
    if i_abs <= 0:
        raise m.MeasureError(f"IMON {1e6 * i_abs:.4g} uA with VDDD absent: the reference did not start")
    figs.append(("absent_imon_ua", 1e6 * i_abs))
    figs.append(("absent_t_us", 1e6 * m.settle_time(it, iv, i_abs, ramp_end, d_start, band=0.05 * i_abs)))
    figs.append(("absent_idda_ua", 1e6 * average(at, av, d_start - AVG, d_start)))
    # VDDD late
    levels("late", d_start, t_end)
    figs.append(("late_code", trim_code(waves, t_end, vdda)))
    i_fin = iv[-1]
    if i_fin <= 0:
        raise m.MeasureError(f"IMON ends at {1e6 * i_fin:.4g} uA")
    figs.append(("late_imon_ua", 1e6 * i_fin))
    figs.append(("late_t_us", 1e6 * m.settle_time(it, iv, i_fin, d_end, t_end, band=0.05 * i_fin)))
    figs.append(("late_idda_ua", 1e6 * average(at, av, t_end - AVG, t_end)))
    figs.append(("late_idda_ramp_ua", 1e6 * average(at, av, d_start, d_end)))
    return figs


def dip_figures(waves):
    vt, vv = waves["vdda"]
    v0 = vv[0]
    if abs(vv[-1] - v0) > 1e-3 * v0:
        raise m.MeasureError("VDDA does not return to where it started")
    d_start = m.first_edge(vt, vv, 0.999 * v0, False, name="VDDA")
    d_end = m.first_edge(vt, vv, 0.999 * v0, True, after=d_start, name="VDDA")
    v_min = extreme(vt, vv, d_start, d_end, highest=False)
    if v0 - v_min < 0.5:
        raise m.MeasureError(f"VDDA dips only to {v_min:.3g} V")
    it, iv = waves["imon"]
    # IMON before the dip: 0.5 us before VDDA starts to fall
    i0 = m.value_at(it, iv, d_start - BEFORE)
    if i0 <= 0:
        raise m.MeasureError(f"IMON {1e6 * i0:.4g} uA before the dip: the reference was not running")
    i_end = iv[-1]
    t_end = it[-1]
    figs = [("dip_v", v_min), ("imon_before_ua", 1e6 * i0),
            ("dip_imon_min_ua", 1e6 * extreme(it, iv, d_start, d_end, highest=False)),
            ("imon_after_ua", 1e6 * i_end), ("imon_change_pct", 100 * (i_end - i0) / i0)]
    back = abs(i_end - i0) < 0.05 * i0
    figs.append(("recovered", 1 if back else 0))
    if back:
        figs.append(("t_us", 1e6 * m.settle_time(it, iv, i0, d_end, t_end, band=0.05 * i0)))
    ct, cv = waves["col"]
    lt, lv = waves["lvl"]
    figs.append(("col_err_mv", 1e3 * abs(cv[-1] - lv[-1])))
    st, sv = waves["s1"]
    pt, pv = waves["pd_h"]
    figs.append(("after_s1_pct", 100 * sv[-1] / vv[-1]))
    figs.append(("after_pd_h_pct", 100 * pv[-1] / vv[-1]))
    return figs


def pd_figures(waves, vddd):
    pt, pv = waves["pd"]
    t_pd = m.first_edge(pt, pv, vddd / 2, True, name="PD")
    lt, lv = waves["lvl"]
    if abs(m.value_at(lt, lv, t_pd) - lv[0]) < 1.0:
        raise m.MeasureError("the tap made no full-scale step before PD rose")
    mt, mv = waves["mean"]
    if mt[-1] < t_pd + HOLD_TO:
        raise m.MeasureError("the record ends before the hold does")
    m0 = m.value_at(mt, mv, t_pd)
    m1 = m.value_at(mt, mv, t_pd + HOLD_FROM)
    m2 = m.value_at(mt, mv, t_pd + HOLD_TO)
    ct, cv = waves["col"]
    return [("cut_mv", 1e3 * (m1 - m0)), ("droop_mv", 1e3 * (m2 - m1)),
            ("err_at_pd_mv", 1e3 * (m.value_at(ct, cv, t_pd) - m.value_at(lt, lv, t_pd)))]


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in COLUMNS:
        m.main_error(f"usage: post_powerup.py {'|'.join(COLUMNS)}")
    where = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as e:
        m.main_error(f"supply not given: {e}")
    try:
        waves = m.read_wrdata(os.path.join(where, f"powerup_{mode}.dat"), COLUMNS[mode])
        if mode == "vddd":
            figs = vddd_figures(waves)
        elif mode == "dip":
            figs = dip_figures(waves)
        else:
            figs = pd_figures(waves, vddd)
    except m.MeasureError as e:
        m.main_error(str(e))
    for name, value in figs:
        m.say(name, value)


if __name__ == "__main__":
    main()
