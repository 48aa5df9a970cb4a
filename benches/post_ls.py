"""Figures of the ls bench, from ls.dat (three logic pins and the two 5 V nets of each one's shifter).

For each shifter (SEL1 -> s1/sb1, BOOST -> bst_h/bstb_h, PD -> pd_h/pdb_h) and its 40 ns pin pulse:
delay_ns: from the pin through VDDD/2 to the net through VDDA/2, for the pulse's rising and falling
edge, on the true net (same sense as the pin) and the complement (opposite sense): four a shifter.
pw_err_ns: each net's pulse width (at VDDA/2) less the pin's (at VDDD/2), signed: positive when the
net's pulse is longer. R8 holds delay_ns <= 10 ns and pw_err_ns within 5 ns either way.
A net that does not flip, or is not at its rail when the pin's pulse ends, has no figure: the run fails.
Usage: python3 benches/post_ls.py   (in the bench's run folder, $SIGNOFF_DIR)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# (pin, true net, complement net) in the order the deck pulses them
SHIFTERS = [("sel1", "s1", "sb1"), ("boost", "bst_h", "bstb_h"), ("pd", "pd_h", "pdb_h")]
NAMES = [n for trio in SHIFTERS for n in trio]
# a net counts as at its rail within 10 % of VDDA
RAIL = 0.1


def shifter_figures(waves, pin, true_net, comp_net, vdda, vddd, after=0.0):
    """Return ([4 delays in s], [2 width errors in s]) of one shifter's first pin pulse after `after`.

    Delays: true net rising, true net falling, complement falling, complement rising.
    Width errors: true net's high pulse, complement's low pulse, each less the pin's high pulse.
    """
    pt, pv = waves[pin]
    p_up = m.first_edge(pt, pv, vddd / 2, True, after=after, name=pin)
    p_dn = m.first_edge(pt, pv, vddd / 2, False, after=p_up, name=pin)
    w_pin = p_dn - p_up
    half = vdda / 2
    tt, tv = waves[true_net]
    ct, cv = waves[comp_net]
    t_up = m.first_edge(tt, tv, half, True, after=p_up, name=true_net)
    t_dn = m.first_edge(tt, tv, half, False, after=max(t_up, p_dn), name=true_net)
    c_dn = m.first_edge(ct, cv, half, False, after=p_up, name=comp_net)
    c_up = m.first_edge(ct, cv, half, True, after=max(c_dn, p_dn), name=comp_net)
    # both nets at their rails as the pin's pulse ends: a real logic level, not a glitch
    if m.value_at(tt, tv, p_dn) < (1 - RAIL) * vdda:
        raise m.MeasureError(f"{true_net} is not high when {pin} falls")
    if m.value_at(ct, cv, p_dn) > RAIL * vdda:
        raise m.MeasureError(f"{comp_net} is not low when {pin} falls")
    delays = [t_up - p_up, t_dn - p_dn, c_dn - p_up, c_up - p_dn]
    widths = [(t_dn - t_up) - w_pin, (c_up - c_dn) - w_pin]
    return delays, widths


def main():
    where = os.environ.get("SIGNOFF_DIR", ".")
    vdda, vddd = m.supplies()
    try:
        waves = m.read_wrdata(os.path.join(where, "ls.dat"), NAMES)
        rows = [(trio, shifter_figures(waves, *trio, vdda, vddd)) for trio in SHIFTERS]
    except m.MeasureError as e:
        m.main_error(str(e))
    for (pin, t, c), (d, w) in rows:
        print(f"* {pin}: {t} rise {1e9 * d[0]:.3f} fall {1e9 * d[1]:.3f} ns, {c} fall {1e9 * d[2]:.3f} "
              f"rise {1e9 * d[3]:.3f} ns; width change {1e9 * w[0]:+.3f} / {1e9 * w[1]:+.3f} ns")
    for _, (d, _) in rows:
        for x in d:
            m.say("delay_ns", 1e9 * x)
    for _, (_, w) in rows:
        for x in w:
            m.say("pw_err_ns", 1e9 * x)


if __name__ == "__main__":
    main()
