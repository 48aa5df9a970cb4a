"""Figures of the release bench (benches/release.sp), from release.dat: the boost release (D13).

For slots 2 and 3 (small steps of 16 codes, up and down at mid-scale; slot 5, down onto the low rail after slot 4
brings BUFOUT near it, is printed as a design note): pre_mv, V(COLk) less the slot's ideal level as BOOST falls, which must lie within 2 mV (a settled
column; else no figure exists and the run fails); move_mv, the largest |V(COLk) - V(COLk at BOOST's fall)|
from BOOST's fall to the fall of SELk.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# slot: (code of the target, what the slot is)
SLOTS = {2: (144, "up at mid-scale"), 3: (128, "down at mid-scale"), 5: (0, "down onto the low rail")}
FIGURE_SLOTS = (2, 3)   # the row's figures; slot 5 is printed as a design note (near the low rail the column
                        # may still be a few mV out as BOOST falls at ff_hot, so it has no settled level to hold)
PRE_BAND = 2e-3   # V: the column must be this near its level as BOOST falls


def release_move(t, v, t_fall, t_end, target, band=PRE_BAND):
    """(pre, move) in V: v less `target` at `t_fall`, and the largest |v(t) - v(t_fall)| over
    [t_fall, t_end]. A column farther than `band` from its target at `t_fall` has no figure."""
    if t_end <= t_fall:
        raise m.MeasureError("release window is empty or reversed")
    v0 = m.value_at(t, v, t_fall)
    pre = v0 - target
    if abs(pre) > band:
        raise m.MeasureError(f"column {1e3 * pre:+.2f} mV from its level as BOOST falls: not settled")
    pts = [vv for tt, vv in zip(t, v) if t_fall < tt < t_end] + [m.value_at(t, v, t_end)]
    return pre, max(abs(vv - v0) for vv in pts)


def slot_release(waves, k, vdda, vddd):
    """(pre, move) of slot k: BOOST's fall inside SELk's window, to SELk's fall."""
    code = SLOTS[k][0]
    target = m.code_level(code, vdda)
    st, sv = waves[f"sel{k}"]
    rise = m.first_edge(st, sv, vddd / 2, True, name=f"SEL{k}")
    fall = m.first_edge(st, sv, vddd / 2, False, after=rise, name=f"SEL{k}")
    bt, bv = waves["boost"]
    b_fall = m.first_edge(bt, bv, vddd / 2, False, after=rise, name="BOOST")
    if b_fall >= fall:
        raise m.MeasureError(f"slot {k}: BOOST does not fall inside SEL{k}'s window")
    lt, lv = waves["lvl"]
    applied = m.value_at(lt, lv, fall)
    if abs(applied - target) > 1e-3:
        raise m.MeasureError(f"slot {k}: the deck applied {applied:.4f} V, the slot asks {target:.4f} V")
    ct, cv = waves[f"col{k}"]
    return release_move(ct, cv, b_fall, fall, target)


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    vdda, vddd = m.supplies()
    names = ["lvl", "boost", "sel2", "sel3", "sel5", "col2", "col3", "col5"]
    try:
        waves = m.read_wrdata(os.path.join(where, "release.dat"), names)
        rows = [(k,) + slot_release(waves, k, vdda, vddd) for k in FIGURE_SLOTS]
    except m.MeasureError as e:
        m.main_error(str(e))
    try:
        pre5, move5 = slot_release(waves, 5, vdda, vddd)
        print(f"* slot 5 ({SLOTS[5][1]}, design note): {1e3 * pre5:+.2f} mV from its level as BOOST falls, "
              f"moves {1e3 * move5:.2f} mV after")
    except m.MeasureError as e:
        print(f"* slot 5 ({SLOTS[5][1]}, design note): no figure: {e}")
    for k, pre, move in rows:
        print(f"* slot {k} ({SLOTS[k][1]}): {1e3 * pre:+.2f} mV from its level as BOOST falls, "
              f"moves {1e3 * move:.2f} mV after")
    for k, pre, move in rows:
        m.say("pre_mv", abs(1e3 * pre))
    for k, pre, move in rows:
        m.say("move_mv", 1e3 * move)


if __name__ == "__main__":
    main()
