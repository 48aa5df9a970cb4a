"""Figures of the settle bench, from the waveforms that the deck wrote (settle.dat).

t_us for slot 2 (rising, 0.3 V to VDDA-0.3 V) and slot 3 (falling): from s_latch to the last time
V(COLk) is 10 mV or more from the slot's ideal level, in the window that ends as SELk falls; a column
still out of the band at the window's end has no figure, and the run fails (R5).
mean_err_mv: the column ladder's mean less the target as SELk falls, a design figure (R1).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# slot: (code of the target, what the figure is called in the log)
SLOTS = {2: (255, "rising"), 3: (0, "falling")}


def slot_window(waves, k, vdda, vddd):
    """(start, end, target) of slot k: from its s_latch to the fall of SELk, against the slot's
    ideal level; the deck must have applied that level."""
    code = SLOTS[k][0]
    target = m.code_level(code, vdda)
    st, sv = waves["slat"]
    lt, lv = waves["lvl"]
    sel_t, sel_v = waves[f"sel{k}"]
    rise = m.first_edge(sel_t, sel_v, vddd / 2, True, name=f"SEL{k}")
    fall = m.first_edge(sel_t, sel_v, vddd / 2, False, after=rise, name=f"SEL{k}")
    # s_latch of slot k: the last one that rose before SELk did (both on clock 0 of the slot)
    latches = [t for t in m.edges(st, sv, 0.5, True) if t <= rise + 20e-9]
    if not latches:
        raise m.MeasureError(f"no s_latch before SEL{k}")
    applied = m.value_at(lt, lv, fall)
    if abs(applied - target) > 1e-3:
        raise m.MeasureError(
            f"slot {k}: the deck applied {applied:.4f} V, the slot asks {target:.4f} V")
    return latches[-1], fall, target


def settle_figures(waves, vdda, vddd):
    """Return [(slot, t_us, mean_err_mv)] for slots 2 and 3."""
    out = []
    for k in SLOTS:
        start, fall, target = slot_window(waves, k, vdda, vddd)
        ct, cv = waves[f"col{k}"]
        t = m.settle_time(ct, cv, target, start, fall)
        mt, mv = waves[f"mean{k}"]
        out.append((k, 1e6 * t, 1e3 * (m.value_at(mt, mv, fall) - target)))
    return out


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    vdda, vddd = m.supplies()
    names = ["lvl", "slat", "sel2", "sel3", "col2", "col3", "mean2", "mean3"]
    try:
        rows = settle_figures(m.read_wrdata(os.path.join(where, "settle.dat"), names), vdda, vddd)
    except m.MeasureError as e:
        m.main_error(str(e))
    for k, t_us, mean_err in rows:
        print(f"* slot {k} ({SLOTS[k][1]}): settled in {t_us:.4f} us, ladder mean {mean_err:+.2f} mV")
        m.say("t_us", t_us)
    for k, t_us, mean_err in rows:
        m.say("mean_err_mv", abs(mean_err))


if __name__ == "__main__":
    main()
