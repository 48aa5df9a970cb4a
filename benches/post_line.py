"""Figures of the line benches (line, line_short), from the waveforms that the deck wrote.

err_mv: for each driven column k, |V(COLk) - target_k| at the moment SELk falls (the demultiplexer
output as its select opens, R1). mean_err_mv: the column ladder's mean voltage (its five capacitor
nodes) less the target at that moment, a design figure. Targets come from the line's code pattern and
the supply, and are checked against the ideal tap level the deck applied.
Usage: python3 benches/post_line.py line|line_short   (in the bench's run folder, $SIGNOFF_DIR)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# Line pattern: targets alternate between VDDA-0.3 V and 0.3 V (codes 255 and 0), mid-scale (code 128)
# in slots 5 and 9; each column is precharged to VDDA minus its target.
PATTERN = [255, 0, 255, 0, 128, 0, 255, 0, 128, 0, 255, 0]
SLOTS = {"line": 12, "line_short": 3}


def line_figures(waves, vdda, slots, vddd):
    """Return [(column, err_mv, mean_err_mv)] for the first `slots` columns."""
    out = []
    lvl_t, lvl_v = waves["lvl"]
    for k in range(1, slots + 1):
        target = m.code_level(PATTERN[k - 1], vdda)
        st, sv = waves[f"sel{k}"]
        rise = m.first_edge(st, sv, vddd / 2, True, name=f"SEL{k}")
        fall = m.first_edge(st, sv, vddd / 2, False, after=rise, name=f"SEL{k}")
        applied = m.value_at(lvl_t, lvl_v, fall)
        if abs(applied - target) > 1e-3:
            raise m.MeasureError(
                f"slot {k}: the deck applied {applied:.4f} V, the pattern asks {target:.4f} V")
        ct, cv = waves[f"col{k}"]
        err = abs(m.value_at(ct, cv, fall) - target)
        mt, mv = waves[f"mean{k}"]
        mean_err = m.value_at(mt, mv, fall) - target
        out.append((k, 1e3 * err, 1e3 * mean_err))
    return out


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in SLOTS:
        m.main_error(f"usage: post_line.py {'|'.join(SLOTS)}")
    slots = SLOTS[bench]
    where = os.environ.get("SIGNOFF_DIR", ".")
    vdda, vddd = m.supplies()
    names = ["lvl"] + [f"sel{k}" for k in range(1, slots + 1)] \
        + [f"col{k}" for k in range(1, slots + 1)] + [f"mean{k}" for k in range(1, slots + 1)]
    try:
        waves = m.read_wrdata(os.path.join(where, f"{bench}.dat"), names)
        rows = line_figures(waves, vdda, slots, vddd)
    except m.MeasureError as e:
        m.main_error(str(e))
    for k, err, mean_err in rows:
        print(f"* column {k}: error at release {err:.3f} mV, ladder mean {mean_err:+.3f} mV")
        m.say("err_mv", err)
    for k, err, mean_err in rows:
        m.say("mean_err_mv", abs(mean_err))


if __name__ == "__main__":
    main()
