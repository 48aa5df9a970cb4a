"""Waveform measurements of the channel's benches.

The benches write their waveforms with ngspice's `wrdata` (columns: time, value, time, value, ...);
these functions read them and compute the figures the benches print as `name = number`.
Every function raises MeasureError rather than return a figure it could not establish: a missing or
garbled file, a signal that never crosses, a column still out of its band when the window ends (R5).
"""

import math
import os
import sys


class MeasureError(Exception):
    """A figure could not be established from the waveform."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into {name: (times, values)}, one pair of columns per name."""
    try:
        with open(path) as f:
            lines = [ln for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasureError(f"{path} is empty")
    width = 2 * len(names)
    rows = []
    for n, ln in enumerate(lines, 1):
        parts = ln.split()
        if len(parts) != width:
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, expected {width}")
        try:
            row = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: not a number: {e}") from e
        if any(math.isnan(x) or math.isinf(x) for x in row):
            raise MeasureError(f"{path}:{n}: nan or inf")
        rows.append(row)
    out = {}
    for i, name in enumerate(names):
        t = [r[2 * i] for r in rows]
        v = [r[2 * i + 1] for r in rows]
        if any(b < a for a, b in zip(t, t[1:])):
            raise MeasureError(f"{path}: time of {name} goes backwards")
        out[name] = (t, v)
    return out


def value_at(t, v, when):
    """Linear interpolation of v at time `when`, which must lie inside the record."""
    if not t or when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def edges(t, v, level, rising, after=None):
    """Times at which v crosses `level` upward (rising) or downward, interpolated, from `after` on."""
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        up = a < 0 <= b
        down = a >= 0 > b
        if (rising and up) or (not rising and down):
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if after is None or tc >= after:
                found.append(tc)
    return found


def first_edge(t, v, level, rising, after=None, name="signal"):
    found = edges(t, v, level, rising, after)
    if not found:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"{name} has no {kind} edge through {level:.4g}"
                           + ("" if after is None else f" after {after:.4g} s"))
    return found[0]


def settle_time(t, v, target, start, end, band=0.010):
    """Time from `start` to the last moment in [start, end] at which |v - target| >= band.

    The column must be inside the band when the window ends; if it is not, the column has not
    settled in its slot and no figure exists (MeasureError). A column that is inside the band
    for the whole window settles at once (0).
    """
    if end <= start:
        raise MeasureError("settling window is empty or reversed")
    if abs(value_at(t, v, end) - target) >= band:
        raise MeasureError(
            f"still {1e3 * (value_at(t, v, end) - target):+.2f} mV from target at the window's end")
    last_out = None
    prev_t = start
    prev_e = abs(value_at(t, v, start) - target)
    if prev_e >= band:
        last_out = start
    pts = [(tt, vv) for tt, vv in zip(t, v) if start < tt < end] + [(end, value_at(t, v, end))]
    for tt, vv in pts:
        e = abs(vv - target)
        if prev_e >= band > e:
            # leaves the band's outside between prev_t and tt: interpolate the crossing
            last_out = prev_t + (tt - prev_t) * (prev_e - band) / (prev_e - e)
        elif e >= band:
            last_out = tt
        prev_t, prev_e = tt, e
    return 0.0 if last_out is None else last_out - start


def code_level(code, vdda):
    """Tap voltage of code c: 0.3 + c (VDDA - 0.6) / 255 V."""
    if not 0 <= code <= 255:
        raise MeasureError(f"code {code} out of 0..255")
    return 0.3 + code * (vdda - 0.6) / 255.0


def say(name, value):
    print(f"{name} = {value:.6g}")


def supplies():
    """(VDDA, VDDD) of the run from signoff's environment; a missing or garbled value ends the post
    script with a measure error."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as e:
        main_error(f"supply not given: {e}")


def main_error(msg):
    print(f"measure error: {msg}", file=sys.stderr)
    print(f"measure error: {msg}")
    sys.exit(1)


def tian_loop_gain(v_left_vinj, i_right_iinj):
    """Loop gain T at one frequency by Tian's double injection.

    The loop is cut between its driving side L and its returning side R by a voltage source Vinj
    (v(R) - v(L) = Vinj) and a current source Iinj into L. Run 1: Vinj = 1, Iinj = 0, read
    v_left_vinj = v(L). Run 2: Vinj = 0, Iinj = 1, read i_right_iinj, the current from L through Vinj
    into R. Then Tv = -v(L)/v(R), Ti = (1 - i)/i and T = (Tv Ti - 1)/(Tv + Ti + 2); T is positive at
    low frequency for negative feedback.
    """
    vl = complex(v_left_vinj)
    ir = complex(i_right_iinj)
    if ir == 0 or vl + 1 == 0:
        raise MeasureError("degenerate injection data")
    tv = -vl / (vl + 1)
    ti = (1 - ir) / ir
    den = tv + ti + 2
    if den == 0:
        raise MeasureError("degenerate injection data")
    return (tv * ti - 1) / den


def unwrapped_phase(loop):
    """Phases of complex loop gains in degrees, unwrapped from the first point (no jump over 180 deg)."""
    phases = []
    prev = None
    for x in loop:
        ph = math.degrees(math.atan2(x.imag, x.real))
        if prev is not None:
            while ph - prev > 180:
                ph -= 360
            while ph - prev < -180:
                ph += 360
        phases.append(ph)
        prev = ph
    return phases


def phase_margin(freqs, loop):
    """(worst phase margin in degrees, unity-gain frequency of that crossing) of loop gains T(f).

    The phase is unwrapped from the lowest frequency, where T must exceed 1 (a loop with gain);
    the margin is 180 + phase(T) at each downward crossing of |T| = 1, the worst of them returned.
    """
    if len(freqs) != len(loop) or len(freqs) < 2:
        raise MeasureError("loop gain record too short or mismatched")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("frequencies not increasing")
    mags = [abs(x) for x in loop]
    if mags[0] <= 1:
        raise MeasureError(f"loop gain {mags[0]:.3g} at the lowest frequency: no loop to judge")
    ph0 = math.degrees(math.atan2(loop[0].imag, loop[0].real))
    if not -135.0 <= ph0 <= 45.0:
        # a negative-feedback loop starts at 0 deg, or near -90 deg past its dominant pole
        raise MeasureError(f"loop gain phase {ph0:.0f} deg at the lowest frequency: "
                           "positive feedback or a sign slip")
    phases = unwrapped_phase(loop)
    worst = None
    for i in range(1, len(freqs)):
        if mags[i - 1] >= 1 > mags[i]:
            # interpolate on log |T| against log f
            a, b = math.log(mags[i - 1]), math.log(mags[i])
            r = a / (a - b)
            lf = math.log(freqs[i - 1]) + r * (math.log(freqs[i]) - math.log(freqs[i - 1]))
            ph = phases[i - 1] + r * (phases[i] - phases[i - 1])
            pm = 180.0 + ph
            if worst is None or pm < worst[0]:
                worst = (pm, math.exp(lf))
    if worst is None:
        raise MeasureError("|T| never falls through 1 in the swept range")
    return worst
