"""Figures of the line benches (line, line_short), from the waveforms that the deck wrote.

err_mv: for each driven column k, |V(COLk) - target_k| at the moment SELk falls (the demultiplexer
output as its select opens, R1). Targets come from the line's code pattern and the supply, and are
checked against the ideal tap level the deck applied.
mean_err_mv (line): the held column (D17), |mean - target_k| where mean is the column ladder's mean
voltage (its five capacitor nodes) HOLD after gate k is off. Gate k is off once its 5 V select pair,
inside the channel, has left the on state: S below 10 % of VDDA and SB above 90 % (the nfet and the pfet
both at most 0.2 V of overdrive on a column at 0.3..VDDA-0.3 V). By then the gate's charge injection has
passed into the ladder through its first 3 kOhm, and no other current enters it: what the pixel settles to.
mean_err_mv (line_short): the ladder's mean less the target as SELk falls, a design figure (its deck
stops too soon after the last select for the held column).
Usage: python3 benches/post_line.py line|line_short   (in the bench's run folder, $SIGNOFF_DIR)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# Line pattern: targets alternate between VDDA-0.3 V and 0.3 V (codes 255 and 0), mid-scale (code 128)
# in slots 5 and 9; each column is precharged to VDDA minus its target.
PATTERN = [255, 0, 255, 0, 128, 0, 255, 0, 128, 0, 255, 0]
# bench: (driven slots, whether it reads the held column)
SLOTS = {"line": (12, True), "line_short": (3, False)}
HOLD = 0.3e-6        # the held column is read this long after the gate is off
GATE_OFF_MAX = 0.1e-6  # the select pair must leave the on state this soon after the SELk pin falls
OFF_LOW, OFF_HIGH = 0.1, 0.9  # S below OFF_LOW VDDA and SB above OFF_HIGH VDDA: the gate is off


def release(waves, k, vdda, vddd):
    """(time SELk falls through VDDD/2, target of column k); the deck must have applied the target."""
    target = m.code_level(PATTERN[k - 1], vdda)
    lvl_t, lvl_v = waves["lvl"]
    st, sv = waves[f"sel{k}"]
    rise = m.first_edge(st, sv, vddd / 2, True, name=f"SEL{k}")
    fall = m.first_edge(st, sv, vddd / 2, False, after=rise, name=f"SEL{k}")
    applied = m.value_at(lvl_t, lvl_v, fall)
    if abs(applied - target) > 1e-3:
        raise m.MeasureError(
            f"slot {k}: the deck applied {applied:.4f} V, the pattern asks {target:.4f} V")
    return fall, target


def gate_off(waves, k, vdda, fall):
    """Time after the SELk pin's fall `fall` at which gate k is off: the later of S falling through
    OFF_LOW VDDA and SB rising through OFF_HIGH VDDA; both must come within GATE_OFF_MAX."""
    s_t, s_v = waves[f"s{k}"]
    b_t, b_v = waves[f"sb{k}"]
    # the pair must be in the on state as the pin falls (S high, SB low)
    if m.value_at(s_t, s_v, fall) < vdda / 2 or m.value_at(b_t, b_v, fall) > vdda / 2:
        raise m.MeasureError(f"gate {k}: its select pair is not on as SEL{k} falls")
    t_s = m.first_edge(s_t, s_v, OFF_LOW * vdda, False, after=fall, name=f"S{k}")
    t_b = m.first_edge(b_t, b_v, OFF_HIGH * vdda, True, after=fall, name=f"SB{k}")
    off = max(t_s, t_b)
    if off - fall > GATE_OFF_MAX:
        raise m.MeasureError(f"gate {k} is off only {1e9 * (off - fall):.1f} ns after SEL{k} falls")
    return off


def line_figures(waves, vdda, slots, vddd, held=False):
    """Return [(column, err_mv, release_mean_mv, held_mean_mv or None)] for the first `slots` columns:
    the near end's error as SELk falls, the ladder's mean less the target then, and (held) the ladder's
    mean less the target HOLD after the gate is off (signed, mV)."""
    out = []
    for k in range(1, slots + 1):
        fall, target = release(waves, k, vdda, vddd)
        ct, cv = waves[f"col{k}"]
        err = abs(m.value_at(ct, cv, fall) - target)
        mt, mv = waves[f"mean{k}"]
        at_release = m.value_at(mt, mv, fall) - target
        hold = None
        if held:
            when = gate_off(waves, k, vdda, fall) + HOLD
            if when > mt[-1]:
                raise m.MeasureError(f"column {k}: the record ends {1e9 * (when - mt[-1]):.0f} ns before "
                                     "its held reading")
            hold = 1e3 * (m.value_at(mt, mv, when) - target)
        out.append((k, 1e3 * err, 1e3 * at_release, hold))
    return out


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in SLOTS:
        m.main_error(f"usage: post_line.py {'|'.join(SLOTS)}")
    slots, held = SLOTS[bench]
    where = os.environ.get("SIGNOFF_DIR", ".")
    vdda, vddd = m.supplies()
    names = ["lvl"] + [f"sel{k}" for k in range(1, slots + 1)] \
        + [f"col{k}" for k in range(1, slots + 1)] + [f"mean{k}" for k in range(1, slots + 1)]
    if held:
        names += [f"{p}{k}" for k in range(1, slots + 1) for p in ("s", "sb")]
    try:
        waves = m.read_wrdata(os.path.join(where, f"{bench}.dat"), names)
        rows = line_figures(waves, vdda, slots, vddd, held)
    except m.MeasureError as e:
        m.main_error(str(e))
    for k, err, rel, hold in rows:
        text = f"* column {k}: near end as SEL{k} falls {err:.3f} mV, ladder mean then {rel:+.3f} mV"
        if hold is not None:
            text += f", held column {hold:+.3f} mV (injection and sharing {hold - rel:+.3f} mV)"
        print(text)
        m.say("err_mv", err)
    for k, err, rel, hold in rows:
        m.say("mean_err_mv", abs(rel if hold is None else hold))


if __name__ == "__main__":
    main()
