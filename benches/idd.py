"""idd: the whole channel's average VDDA current over a fast line held at a constant code, at each tap code
of a list (a command bench, one deck a code).

The row idd_fast holds at any constant code, and the channel's current depends on the code through the
buffer's common mode (note 22). Each code runs benches/idd.sp, the deck of the bench, with its tap at that
code: two fast lines 520 clocks apart, every column precharged to the tap's level; its figures come from
benches/post_idd.py over the second line. The codes:
  64     the quarter scale (1.40 V at 5.0 V), on the rise of the drawn output stage's rest current at low
         output levels (note 22);
  WORST  the code that the sweep of the tap over the whole range (`make idd-sweep`, doc/line_current.rst)
         found to draw most at tt, with the circuit as it now is: 52 (1.19 V).
With SIGNOFF_TAP_CODE set (signoff sim ... idd --at tap_code=C, as `make idd-sweep` does), the one code C.
Prints, for each code in turn: tap_code, then avg_ua (the row's figure), active_ua, blank_ua, line_us,
blank_us and code (the trim code on the pins), as post_idd.py defines them.
Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the cells).
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402
import model  # noqa: E402  (the deck of a bench for this corner, and one ngspice run)
import post_idd  # noqa: E402

QUARTER = 64
WORST = 52            # the sweep's worst code at tt (doc/line_current.rst); set from `make idd-sweep`
CODES = tuple(sorted({QUARTER, WORST}))
DECK_DEFAULT = ".param tap_code=128"   # the deck's own code line, which each run replaces


def tap_codes(env):
    """The tap codes to run: SIGNOFF_TAP_CODE alone when it is set (a sweep point), else CODES."""
    given = env.get("SIGNOFF_TAP_CODE")
    if given is None:
        return list(CODES)
    try:
        value = float(given)
    except ValueError as e:
        raise m.MeasureError(f"tap_code {given!r} is not a number") from e
    if not 0 <= value <= 255 or value != int(value):
        raise m.MeasureError(f"tap_code {given!r} is not a code of 0..255")
    return [int(value)]


def deck(code):
    """The idd deck for this corner with its tap at `code`, writing idd_CODE.dat."""
    return model.from_bench("idd.sp", {}, renames=[(DECK_DEFAULT, f".param tap_code={code}"),
                                                   ("wrdata idd.dat", f"wrdata idd_{code}.dat")])


def main():
    model.environment()
    try:
        codes = tap_codes(os.environ)
        for code in codes:
            model.run_deck(deck(code), f"idd_{code}")
            waves = m.read_wrdata(os.path.join(model.ENV["dir"], f"idd_{code}.dat"), post_idd.NAMES)
            f = post_idd.idd_figures(waves, model.ENV["vddd"])
            print(f"* tap code {code}: line {f['line_us']:.3f} us: activity {f['line_us'] - f['blank_us']:.3f} us "
                  f"at {f['active_ua']:.2f} uA, blanking {f['blank_us']:.3f} us in power-down at "
                  f"{f['blank_ua']:.2f} uA; trim code {f['code']}")
            m.say("tap_code", code)
            for name in ("avg_ua", "active_ua", "blank_ua", "line_us", "blank_us", "code"):
                m.say(name, f[name])
    except m.MeasureError as e:
        m.main_error(str(e))


if __name__ == "__main__":
    main()
