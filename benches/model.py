"""model: the channel's real-number model against the extracted transistors (a command bench).

At the corner signoff gives, block runs of the whole channel (spice/channel.spice with its cells, logic pins
from kit buffers, trim pins from kit tie cells, as every bench) give the model's parameters:
  slew    every select open, fast and economy, BOOST held low, or with a line's boost history: the
          previous slot's boost window, then high from 10 ns before each step through it; VIN steps
          0.3 V -> VDDA-0.3 V and back; BUFOUT's rate at 18 levels, each direction, and its latency,
          the delay before it slews (M3)
  boost   every select open, BOOST falling 100 ns (economy 200 ns) into a rising step: the time constant
  end     of the boosted rate's decay to the normal one (M3)
  loop    benches/loop.sp at cmpos 0, 0.5, 1, every select open, boost on and off, both modes, in one
          deck: the follower's -3 dB frequency from the loop gain by Tian's double injection (M2), and
          from the same current injection (1 A AC into BUFOUT, the loop closed) BUFOUT's closed-loop
          output inductance at 1 MHz (M5)
  drive   BUFOUT held at mid-scale by the bench, VIN at either end of the code range: the current the
          output stage sources and sinks, boost on and off, both modes (M5)
  ron     PD high, SEL1 on, COL1 swept over 9 levels, +-20 uA into BUFOUT: the closed gate's Ron (M6)
  offset  benches/offset.sp at cmpos 0, 0.5, 1, in one deck (M1)
  wake    every select open: PD falls after 2 us of power-down with VIN at mid-scale; the time until
          BUFOUT is halfway to mid-scale, less the time the slew table takes over that half (M4)
No parameter comes from a column's settling waveform (R6). They go to $SIGNOFF_DIR/channel_params.txt.
Then the step set in fast mode on the transistors and, through model/channel_tb.sv (rtl/slot_seq.sv driving
model/channel_model.sv), on the model: two line-like decks (STEP_DECKS), the sequencer driving the pins as
in benches/line.sp, each slot one step from the previous slot's code, its column precharged to that level.
Deck A's first three slots are benches/settle.sp's stimulus: settle_err_pct = |t_model - t_xtor| / t_xtor
in %, rising then falling, measured by benches/post_settle.py's code (model_agreement), with both records
cut to the settle bench's length in settle.dat's layout (xtor_settle.dat, model_settle.dat) for the plots.
Every step of the set: step_err_pct in the same way (model_steps), each step's two times in the log.

    python3 benches/model.py                 the whole bench (in signoff's environment)
    python3 benches/model.py --params-only   the block runs and the parameter file only (D10)
    python3 benches/model.py --boost-only    the loop and slew block runs only, and the figures they give:
                                             boost_ratio (model_boost_ratio) and the slew rates at mid-scale
Outside signoff, --params-only needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VDDD and
SIGNOFF_DIR as signoff sets them.
"""

import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402
import post_loop  # noqa: E402
import post_settle  # noqa: E402

ROOT = os.environ.get("SIGNOFF_ROOT", os.path.dirname(HERE))

SR_FRACS = [0.05 * (k + 1) for k in range(18)]   # slew table levels: 0.05 .. 0.90 of the code range
SR_HALF = 0.02                                    # each rate over +-0.02 of the range around its level
RON_N = 9                                         # Ron table: 0.3 .. VDDA-0.3 V in 8 steps
RON_I = 20e-6                                     # A, the test current of the Ron runs
CMS = {"lo": 0.0, "mid": 0.5, "hi": 1.0}          # cmpos of the loop and offset runs
MODES = {"fast": 0, "eco": 1}
BOOSTS = {"normal": 0, "boost": 1}
V_STEP = 0.1                                      # V: an input error this large is a step (M3)
KICK_N = 65                                       # release table: BUFOUT at 0 .. 64 steps after BOOST falls
KICK_DT = 10e-9                                   # s, its step in fast mode (economy: twice)
LAT_FRAC = 0.1                                    # latency timed at 0.1 of the range into the step
LAT_REST = 15e-9                                  # s: BUFOUT's rest level read this long before the tap
                                                  # moves, before BOOST rises (its turn-on kick, 10 ns before)
SIM_TIMEOUT = 1800                                # s, one ngspice or vvp run


# ---- parameter file ------------------------------------------------------------------------------

def write_params(path, params, comments=()):
    """Write {name: value} as "name value" lines in SI units, with '#' comment lines first."""
    with open(path, "w") as f:
        for c in comments:
            f.write(f"# {c}\n")
        for name, value in params.items():
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise m.MeasureError(f"parameter name {name!r} is not a plain word")
            if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
                raise m.MeasureError(f"parameter {name} = {value!r} is not a finite number")
            f.write(f"{name} {value:.9g}\n")


def read_params(path):
    """{name: value} from a parameter file; a missing file, a garbled line or a name given twice fails."""
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e}") from e
    out = {}
    for n, ln in enumerate(lines, 1):
        body = ln.split("#", 1)[0].strip()
        if not body:
            continue
        parts = body.split()
        if len(parts) != 2:
            raise m.MeasureError(f"{path}:{n}: garbled line {ln.strip()!r}")
        try:
            v = float(parts[1])
        except ValueError as e:
            raise m.MeasureError(f"{path}:{n}: {parts[1]!r} is not a number") from e
        if math.isnan(v) or math.isinf(v):
            raise m.MeasureError(f"{path}:{n}: {parts[0]} is not finite")
        if parts[0] in out:
            raise m.MeasureError(f"{path}:{n}: {parts[0]} given twice")
        out[parts[0]] = v
    return out


def param_names():
    """Every name the model reads (model/channel_model.sv), in the file's order."""
    names = []
    for cm in CMS:
        names += [f"cm_{cm}_v", f"vos_{cm}_v"]
    for cm in CMS:
        for mode in MODES:
            for bo in BOOSTS:
                names.append(f"ugf_{mode}_{bo}_{cm}_hz")
    for cm in CMS:
        for mode in MODES:
            for bo in BOOSTS:
                names.append(f"lout_{mode}_{bo}_{cm}_h")
    for k in range(len(SR_FRACS)):
        names.append(f"sr_level_{k}_v")
        for mode in MODES:
            for bo in BOOSTS:
                names += [f"sr_{mode}_{bo}_rise_{k}_vps", f"sr_{mode}_{bo}_fall_{k}_vps"]
    for mode in MODES:
        for bo in BOOSTS:
            names += [f"lat_{mode}_{bo}_rise_s", f"lat_{mode}_{bo}_fall_s"]
    for mode in MODES:
        for bo in BOOSTS:
            names += [f"ilim_{mode}_{bo}_src_a", f"ilim_{mode}_{bo}_snk_a"]
    for k in range(RON_N):
        names += [f"ron_level_{k}_v", f"ron_{k}_ohm"]
    names += ["tau_boost_fast_s", "tau_boost_eco_s", "t_wake_fast_s", "t_wake_eco_s"]
    for mode in MODES:
        for cm in CMS:
            names += [f"kick_{mode}_{cm}_{j}_v" for j in range(KICK_N)]
    return names


# ---- measurements ---------------------------------------------------------------------------------

def rate_at(t, v, level, half, rising, t0, t1):
    """Slope of v (V/s) through `level`: the span 2 `half` over the time between v's crossings of
    level -+ half, the first ones after t0 in the given direction; both must fall before t1."""
    lo, hi = level - half, level + half
    first, second = (lo, hi) if rising else (hi, lo)
    ta = m.first_edge(t, v, first, rising, after=t0, name="BUFOUT")
    tb = m.first_edge(t, v, second, rising, after=ta, name="BUFOUT")
    if tb > t1:
        raise m.MeasureError(f"BUFOUT passes {level:.3f} V after the step's window")
    if tb <= ta:
        raise m.MeasureError(f"BUFOUT crosses {level:.3f} V in no time")
    return 2 * half / (tb - ta)


def slew_from_rate(rate, lin):
    """The slew rate SR of M3 (dV/dt = SR tanh(r_lin / SR)) that gives the measured `rate` where the
    single pole alone would move at `lin` = 2 pi f_u |error|. Where the measured rate is near or above
    `lin`, the buffer moves as the single pole there, and SR is taken where SR tanh(lin / SR) = 0.97 lin."""
    if rate <= 0 or lin <= 0:
        raise m.MeasureError(f"rate {rate!r} or linear rate {lin!r} is not positive")
    target = min(rate, 0.97 * lin)
    lo, hi = target, target * 1e3
    # SR tanh(lin / SR) rises with SR from tanh(1) lin ... lin: bisect on it
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if mid * math.tanh(lin / mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def latency(t, v, lt, lv, t0, level, levels, rates, v_step=None):
    """Slew latency (s) of M3: BUFOUT's crossing of `level`, less the time the slew table takes from where
    BUFOUT stood to `level`, less the moment the tap had moved V_STEP away from BUFOUT (the model's step).
    t, v: BUFOUT; lt, lv: the tap's level; the step starts after t0."""
    v_step = V_STEP if v_step is None else v_step
    v0 = m.value_at(t, v, t0)
    rising = level > v0
    ref = m.first_edge(lt, lv, v0 + v_step if rising else v0 - v_step, rising, after=t0, name="the tap")
    cross = m.first_edge(t, v, level, rising, after=t0, name="BUFOUT")
    return cross - ref - travel_time(v0, level, levels, rates)


def boost_decay(t, v, t_f, v_stop, levels, sr_normal, sr_boost, dt=10e-9):
    """Time constant (s) of the boosted rate's decay after BOOST falls at t_f: the share
    x = (rate - SR_normal(v)) / (SR_boost(v) - SR_normal(v)) of BUFOUT's rising rate, clipped to 0..1,
    integrated from t_f until BUFOUT reaches v_stop (for x = exp(-t / tau) the integral is tau)."""
    total = 0.0
    tt = t_f
    v_f = m.value_at(t, v, t_f)
    if v_f >= v_stop:
        raise m.MeasureError(f"BUFOUT is at {v_f:.3f} V as BOOST falls, past {v_stop:.3f} V: no decay to read")
    while True:
        a, b = m.value_at(t, v, tt), m.value_at(t, v, tt + dt)
        if b >= v_stop:
            break
        rate = (b - a) / dt
        vm = 0.5 * (a + b)
        n_, b_ = interp(vm, levels, sr_normal), interp(vm, levels, sr_boost)
        if b_ <= n_:
            raise m.MeasureError(f"the boosted rate is not above the normal one at {vm:.3f} V")
        total += min(max((rate - n_) / (b_ - n_), 0.0), 1.0) * dt
        tt += dt
    if tt == t_f:
        raise m.MeasureError("BUFOUT passed the end of the decay window at once")
    return total


def release_table(t, v, t_f, dt, n, t_end, rest=50e-9, tol=2e-3):
    """BUFOUT's disturbance as BOOST falls at t_f (M8): [v(t_f + j dt) - v(t_f + t_end) for j < n], against
    the level it comes to rest at, t_end after the fall. The column must be at rest as BOOST falls: BUFOUT
    moves no more than `tol` over the `rest` before t_f. Entry 0 is the level with BOOST high less the level
    after (the boost units' share of the offset)."""
    if not 0 < (n - 1) * dt <= t_end:
        raise m.MeasureError(f"release table of {n} points at {dt:.3g} s runs past its rest level at {t_end:.3g} s")
    drift = m.value_at(t, v, t_f) - m.value_at(t, v, t_f - rest)
    if abs(drift) > tol:
        raise m.MeasureError(f"BUFOUT moves {1e3 * drift:+.2f} mV in the {1e9 * rest:.0f} ns before BOOST falls: "
                             "the column is not at rest")
    v_end = m.value_at(t, v, t_f + t_end)
    return [m.value_at(t, v, t_f + j * dt) - v_end for j in range(n)]


def release_peak(table):
    """The release table's largest disturbance, with its sign (the first of equal magnitudes)."""
    if not table:
        raise m.MeasureError("empty release table")
    peak = table[0]
    for d in table[1:]:
        if abs(d) > abs(peak):
            peak = d
    return peak


def inductance_at(freqs, re, im, f0):
    """L (H) = Im Z / (2 pi f) at f0 (which must be a point of the sweep) of an impedance Z = re + j im."""
    for f, a, b in zip(freqs, re, im):
        if abs(f - f0) <= 1e-6 * f0:
            if b <= 0:
                raise m.MeasureError(f"Z = {a:.4g} {b:+.4g}j Ohm at {f0:.4g} Hz is not inductive")
            return b / (2 * math.pi * f)
    raise m.MeasureError(f"no point at {f0:.4g} Hz in the impedance sweep")


def ron_from_sweep(v_plus, v_minus, current):
    """Ron (Ohm) at each level from BUFOUT's voltage with +current and -current into it."""
    if len(v_plus) != len(v_minus) or not v_plus:
        raise m.MeasureError("Ron sweeps of unequal or no length")
    if current <= 0:
        raise m.MeasureError("Ron test current must be positive")
    out = []
    for a, b in zip(v_plus, v_minus):
        r = (a - b) / (2 * current)
        if not 0 < r < 1e6:
            raise m.MeasureError(f"Ron {r!r} Ohm: the gate is not closed or the sweep is swapped")
        out.append(r)
    return out


def closed_loop_bw(freqs, loop):
    """The unity-gain follower's -3 dB frequency (Hz) from its loop gain T(f): the first frequency at which
    |T / (1 + T)| falls through 1/sqrt(2), interpolated on log f. For T = f_u / (j f) it is f_u."""
    if len(freqs) != len(loop) or len(freqs) < 2:
        raise m.MeasureError("loop gain record too short or mismatched")
    mag = [abs(t / (1 + t)) for t in loop]
    if mag[0] < 0.9:
        raise m.MeasureError(f"closed-loop gain {mag[0]:.3g} at the lowest frequency: no follower")
    lim = 1 / math.sqrt(2)
    for i in range(1, len(freqs)):
        if mag[i - 1] >= lim > mag[i]:
            r = (mag[i - 1] - lim) / (mag[i - 1] - mag[i])
            return math.exp(math.log(freqs[i - 1]) + r * (math.log(freqs[i]) - math.log(freqs[i - 1])))
    raise m.MeasureError("the closed-loop gain never falls through -3 dB in the swept range")


def travel_time(v0, v1, levels, rates, n=200):
    """Time (s) to slew from v0 to v1 at the rate table `rates` (V/s) over `levels` (V), interpolated as the
    model does: the integral of dv / SR(v)."""
    if v1 == v0:
        return 0.0
    h = (v1 - v0) / n
    total = 0.0
    for i in range(n):
        sr = interp(v0 + (i + 0.5) * h, levels, rates)
        if not sr > 0:
            raise m.MeasureError(f"slew rate {sr!r} is not positive")
        total += abs(h) / sr
    return total


def wake_delay(t, v, t_pd, v_target, levels, rates):
    """Restart delay (s) of M4: from PD's fall to BUFOUT's first crossing of the level halfway from where it
    rested to `v_target`, less the time the slew table (`rates` at `levels`) takes over that half. The
    halfway crossing is past the output stage's glitch as it wakes."""
    v0 = m.value_at(t, v, t_pd)
    half = 0.5 * (v0 + v_target)
    if abs(v_target - v0) < 0.2:
        raise m.MeasureError(f"BUFOUT rests at {v0:.3f} V, too near its target {v_target:.3f} V to time a wake")
    cross = m.first_edge(t, v, half, v_target > v0, after=t_pd, name="BUFOUT")
    return max(cross - t_pd - travel_time(v0, half, levels, rates), 0.0)


def err_pct(t_model, t_xtor):
    """|t_model - t_xtor| / t_xtor in %."""
    if not t_xtor > 0 or t_model < 0:
        raise m.MeasureError(f"settling times {t_model!r}, {t_xtor!r} cannot be compared")
    return 100.0 * abs(t_model - t_xtor) / t_xtor


def parse_echo(log, key, name="deck"):
    """Every `key = value` line of a log, in order, as floats."""
    vals = []
    for ln in log.splitlines():
        mt = re.match(rf"^\s*{re.escape(key)}\s*=\s*(\S+)\s*$", ln)
        if mt:
            try:
                vals.append(float(mt.group(1)))
            except ValueError as e:
                raise m.MeasureError(f"{name}: unreadable {key}: {ln!r}") from e
    if not vals:
        raise m.MeasureError(f"{name}: no {key}")
    if any(math.isnan(x) or math.isinf(x) for x in vals):
        raise m.MeasureError(f"{name}: {key} is not finite")
    return vals


# ---- decks ----------------------------------------------------------------------------------------

def inline(text, seen=()):
    """The deck with its relative .include lines replaced by the files (as signoff does), $ROOT resolved."""
    out = []
    for ln in text.splitlines():
        mt = re.match(r"^\s*\.include\s+(\S+)\s*$", ln, re.I)
        if mt and not os.path.isabs(mt.group(1)) and not mt.group(1).startswith("$"):
            path = os.path.join(ROOT, mt.group(1))
            if path in seen:
                raise m.MeasureError(f"{path} includes itself")
            with open(path) as f:
                out.append(inline(f.read(), seen + (path,)))
        else:
            out.append(ln.replace("$ROOT", ROOT))
    return "\n".join(out)


def from_bench(name, params, renames=()):
    """A bench of benches/ as a deck for this corner: its title, .param lines for the values signoff
    would give it, the header and netlist, then its body with the includes inlined."""
    with open(os.path.join(ROOT, "benches", name)) as f:
        text = f.read()
    title, body = text.split("\n", 1)
    for a, b in renames:
        if a not in body:
            raise m.MeasureError(f"benches/{name} has no {a!r} to rename")
        body = body.replace(a, b)
    pars = "\n".join(f".param {k}={v}" for k, v in params.items())
    return f"{title}\n{head(pars)}\n{inline(body)}\n"


def sweep_bench(name, params, configs):
    """One deck that runs a bench of benches/ once for each configuration, [(alters, renames)]: the bench's
    circuit with `params`, then for each configuration its `alters` (ngspice alter lines on the bench's
    sources: a new level needs no reset, so the kit's models are loaded and set up once, the longest part
    of a short run) and the bench's .control lines with `renames` applied. Each altered source must be an
    element of the deck."""
    deck = from_bench(name, params)
    if deck.count("\n.control\n") != 1 or deck.count("\n.endc") != 1:
        raise m.MeasureError(f"benches/{name}: not one .control section")
    top, rest = deck.split("\n.control\n", 1)
    ctl, tail = rest.split("\n.endc", 1)
    elements = {ln.split()[0].lower() for ln in top.splitlines() if ln.strip() and ln[0].isalpha()}
    lines = "\n".join(ln for ln in ctl.splitlines() if ln.strip() and ln.strip() != "set num_threads=1")
    out = ["set num_threads=1"]
    for alters, renames in configs:
        for a in alters:
            words = a.split()
            if len(words) < 3 or words[0] != "alter" or words[1].lower() not in elements:
                raise m.MeasureError(f"benches/{name}: {a!r} alters no source of the deck")
        out += list(alters)
        body = lines
        for a, b in renames:
            if a not in body:
                raise m.MeasureError(f"benches/{name} has no {a!r} to rename")
            body = body.replace(a, b)
        out.append(body)
    return f"{top}\n.control\n" + "\n".join(out) + f"\n.endc{tail}"


def tap_alter(cmpos):
    """The alter line that puts the tap's ideal level at 0.3 + cmpos (VDDA - 0.6), as loop.sp and offset.sp
    set it from their cmpos."""
    return f"alter Vlvl dc={0.3 + cmpos * (ENV['vdd'] - 0.6):.9g}"


def head(extra=""):
    return (f".include {ENV['header']}\n.include {ENV['netlist']}\n"
            f".param vdd={ENV['vdd']} vddd={ENV['vddd']}\n{extra}")


CHANNEL_INCLUDES = """.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/static_pins.spice
.include benches/inc/trim8.spice
"""
SUPPLIES = """Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vhalf imon_hold 0 {vdd/2}
Vimon imon_hold IMON 0
"""
PINS = "+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON"
COLS = "COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12"


BOOST_LEAD = 10e-9   # s: BOOST rises with s_latch, 10 ns before the tap moves (architecture.md, Timing)
SLOT_S = 1.2e-6      # s, a fast slot (economy: twice); BOOST is high for its first 0.4
STEP_AT = 3e-6       # s, the rising step; the falling one t_half later


def boost_pwl(edges):
    """A 0/VDDD PWL for the BOOST buffer's input from [(t_rise, t_fall)] pulses with 1 ns edges."""
    pts = ["0 0"]
    for tr, tf in edges:
        pts += [f"{tr:.6g} 0", f"{tr + 1e-9:.6g} {{vddd}}", f"{tf:.6g} {{vddd}}", f"{tf + 1e-9:.6g} 0"]
    return "PWL(" + " ".join(pts) + ")"


def slew_boost_edges(mode, t_half, t1=STEP_AT):
    """BOOST in the boost runs: before each step, the previous slot's boost window (0.4 of a slot, ending
    0.6 slot before the step), then high from 10 ns before the step (as in a slot) until halfway to the
    next step, so the boosted rate is read over the whole swing with the boost history of a line."""
    slot = SLOT_S * (1 + mode)
    t2 = t1 + t_half
    out = []
    for ts, t_end in ((t1, t1 + t_half / 2), (t2, t2 + t_half)):
        out.append((ts - BOOST_LEAD - slot, ts - BOOST_LEAD - 0.6 * slot))
        out.append((ts - BOOST_LEAD, t_end))
    if any(b <= a for a, b in out) or any(c <= b for (_, b), (c, _) in zip(out, out[1:])):
        raise m.MeasureError("boost pulses of the slew run overlap")
    return out


def deck_slew(mode, boost, t_half, t1=STEP_AT):
    """Every select open: VIN 0.3 -> VDDA-0.3 V at t1, back at t2 = t1 + t_half (20 ns edges).
    boost = 0: BOOST held low; boost = 1: BOOST as slew_boost_edges."""
    t2 = t1 + t_half
    pins = inline(CHANNEL_INCLUDES)
    fixed = "Va_boost a_boost 0 {p_boost*vddd}"
    if fixed not in pins:
        raise m.MeasureError("benches/inc/static_pins.spice has no BOOST source to template")
    if boost:
        pins = pins.replace(fixed, f"Va_boost a_boost 0 {boost_pwl(slew_boost_edges(mode, t_half, t1))}")
    return f"""model slew: BUFOUT with every select open, VIN full-scale up and down, mode {mode}, boost {boost}
{head()}
{pins}
.param p_sel1=0 p_boost={boost} p_eco={mode}
{SUPPLIES}Vpd a_pd 0 0
Vlvl lvl 0 PWL(0 0.3 {t1} 0.3 {t1 + 20e-9} {{vdd-0.3}} {t2} {{vdd-0.3}} {t2 + 20e-9} 0.3)
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} channel
.control
set num_threads=1
save v(xdut.bufout) v(lvl)
tran 5n {t2 + t_half}
wrdata slew_{mode}_{boost}.dat v(xdut.bufout) v(lvl)
.endc
.end
"""


BOOST_END_AFTER = 100e-9   # s: in the boost-end run, BOOST falls this long into a fast step (economy: twice)


def deck_boost_end(mode, t1=STEP_AT):
    """Every select open: VIN 0.3 -> VDDA-0.3 V at t1 with the previous slot's boost window, BOOST high from
    10 ns before the step and falling BOOST_END_AFTER (x2 in economy) into it, while BUFOUT still slews."""
    slot = SLOT_S * (1 + mode)
    t_off = t1 + BOOST_END_AFTER * (1 + mode)
    pins = inline(CHANNEL_INCLUDES)
    fixed = "Va_boost a_boost 0 {p_boost*vddd}"
    edges = [(t1 - BOOST_LEAD - slot, t1 - BOOST_LEAD - 0.6 * slot), (t1 - BOOST_LEAD, t_off)]
    pins = pins.replace(fixed, f"Va_boost a_boost 0 {boost_pwl(edges)}")
    t_end = t1 + 3e-6 * (1 + mode)
    return f"""model boost end: BUFOUT with every select open, BOOST falling during a full-scale rising step, mode {mode}
{head()}
{pins}
.param p_sel1=0 p_boost=1 p_eco={mode}
{SUPPLIES}Vpd a_pd 0 0
Vlvl lvl 0 PWL(0 0.3 {t1} 0.3 {t1 + 20e-9} {{vdd-0.3}})
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} channel
.control
set num_threads=1
save v(xdut.bufout) v(BOOST)
tran 5n {t_end}
wrdata bend_{mode}.dat v(xdut.bufout) v(BOOST)
.endc
.end
"""


KICK_T0 = 0.5e-6     # s: the release run's first slot
KICK_LEVELS = [("lo", 0.0), ("mid", 0.5), ("hi", 1.0)]   # the release run's levels, cmpos of the code range


def release_slots(mode):
    """(BOOST pulses, tap moves, read slots) of the release run: six slots of a line's timing (BOOST high from
    10 ns before each slot's tap moment for 0.4 of the slot). The tap moves to the next level in slots 2 and
    4 and stands still in the others; BOOST's fall is read in slots 1, 3 and 5, a slot after any move, with
    the column at rest (slot 0 gives the first read the previous slot's boost window)."""
    slot = SLOT_S * (1 + mode)
    starts = [KICK_T0 + k * slot for k in range(6)]
    pulses = [(ts - BOOST_LEAD, ts - BOOST_LEAD + 0.4 * slot) for ts in starts]
    moves = [starts[2], starts[4]]
    reads = [pulses[1][1], pulses[3][1], pulses[5][1]]
    return pulses, moves, reads


def deck_release(mode):
    """SEL1 on, its column at rest at each level in turn, BOOST pulsing as in a line: BUFOUT as BOOST falls."""
    slot = SLOT_S * (1 + mode)
    pulses, moves, _ = release_slots(mode)
    pins = inline(CHANNEL_INCLUDES)
    fixed = "Va_boost a_boost 0 {p_boost*vddd}"
    if fixed not in pins:
        raise m.MeasureError("benches/inc/static_pins.spice has no BOOST source to template")
    pins = pins.replace(fixed, f"Va_boost a_boost 0 {boost_pwl(pulses)}")
    lv = [f"{{0.3+{pos}*(vdd-0.6)}}" for _, pos in KICK_LEVELS]
    pwl = (f"0 {lv[0]} {moves[0]:.6g} {lv[0]} {moves[0] + 20e-9:.6g} {lv[1]} "
           f"{moves[1]:.6g} {lv[1]} {moves[1] + 20e-9:.6g} {lv[2]}")
    t_end = KICK_T0 + 6 * slot
    return f"""model release: BUFOUT as BOOST falls with SEL1 on and its column at rest, at three levels, mode {mode}
{head()}
{pins}
.param p_sel1=1 p_boost=1 p_eco={mode}
{SUPPLIES}Vpd a_pd 0 0
Vlvl lvl 0 PWL({pwl})
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} channel
Xc1 COL1 VSS panel_column
.ic v(COL1)=0.3 v(xc1.n1)=0.3 v(xc1.n2)=0.3 v(xc1.n3)=0.3 v(xc1.n4)=0.3 v(xc1.n5)=0.3
.control
set num_threads=1
save v(xdut.bufout) v(BOOST)
tran 5n {t_end:.6g}
wrdata release_{mode}.dat v(xdut.bufout) v(BOOST)
.endc
.end
"""


ZOUT_F = 1e6   # Hz: BUFOUT's closed-loop output inductance read here, inside the loop's bandwidth
# benches/loop.sp's second run (Vinj 0, 1 A AC into BUFOUT) writes the current through Vinj; the model's loop
# runs write v(BUFOUT) of the same run too: BUFOUT's closed-loop output impedance (M5)
LOOP_I_WRITE = "wrdata loop_i.dat real(i(Vinj)) imag(i(Vinj))"
LOOP_AC_RESTORE = ["alter Vinj acmag=1", "alter Iinj acmag=0"]   # loop.sp's first injection, before each run


def deck_drive():
    """BUFOUT held at mid-scale through an ammeter, VIN at either end: the output stage's current."""
    runs = []
    for mode in (0, 1):
        for boost in (0, 1):
            for end, lvl in (("src", "{vdd-0.3}"), ("snk", "0.3")):
                runs.append(f"alterparam p_eco={mode}\nalterparam p_boost={boost}\nalterparam vtap={lvl}\n"
                            f"reset\nop\nlet i = i(Vhold)\n"
                            f"echo \"ilim_{mode}_{boost}_{end} = $&i\"")
    body = "\n".join(runs)
    return f"""model drive: BUFOUT held at mid-scale, VIN at either end of the code range, the output current
{head()}
{inline(CHANNEL_INCLUDES)}
.param p_sel1=0 p_boost=0 p_eco=0 vtap=0.3
{SUPPLIES}Vpd a_pd 0 0
Vlvl lvl 0 {{vtap}}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} BUFOUT BUFOUT channel_open
Vhold BUFOUT 0 {{0.3+128*(vdd-0.6)/255}}
.control
set num_threads=1
{body}
.endc
.end
"""


def deck_ron(levels):
    """PD high, SEL1 on, COL1 held at each level, +-RON_I into BUFOUT."""
    return f"""model ron: the closed demultiplexer gate's resistance against its level (PD high, SEL1 on)
{head()}
{inline(CHANNEL_INCLUDES)}
.param p_sel1=1 p_boost=0 p_eco=0
{SUPPLIES}Vpd a_pd 0 {{vddd}}
Vlvl lvl 0 {{vdd/2}}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} BUFOUT BUFOUT channel_open
Vcol COL1 0 0.3
Itest 0 BUFOUT {RON_I}
.control
set num_threads=1
dc Vcol {levels[0]:.6f} {levels[-1] + 1e-6:.6f} {levels[1] - levels[0]:.6f}
wrdata ron_p.dat v(BUFOUT)
alter Itest dc={-RON_I}
dc Vcol {levels[0]:.6f} {levels[-1] + 1e-6:.6f} {levels[1] - levels[0]:.6f}
wrdata ron_m.dat v(BUFOUT)
.endc
.end
"""


def deck_wake(mode, t_end):
    """Every select open: BUFOUT settled at 0.3 V, PD high at 1 us, VIN to mid-scale at 1.5 us, PD falls at 3 us."""
    return f"""model wake: BUFOUT with every select open, PD falls after 2 us of power-down, mode {mode}
{head()}
{inline(CHANNEL_INCLUDES)}
.param p_sel1=0 p_boost=0 p_eco={mode}
{SUPPLIES}Vpd a_pd 0 PWL(0 0 1u 0 1.001u {{vddd}} 3u {{vddd}} 3.001u 0)
Vlvl lvl 0 PWL(0 0.3 1.5u 0.3 1.52u {{0.3+128*(vdd-0.6)/255}})
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} channel
.control
set num_threads=1
save v(xdut.bufout) v(PD)
tran 5n {t_end}
wrdata wake_{mode}.dat v(xdut.bufout) v(PD)
.endc
.end
"""


def run_deck(text, name):
    """Run one deck with ngspice in the work folder; return its log. Any error fails the bench."""
    path = os.path.join(ENV["dir"], f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    t0 = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", path], cwd=ENV["dir"], capture_output=True, text=True,
                              timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired as e:
        raise m.MeasureError(f"ngspice timed out on {name}") from e
    log = proc.stdout + proc.stderr
    with open(os.path.join(ENV["dir"], f"{name}.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise m.MeasureError(f"ngspice failed on {name} (see {name}.log)")
    if "Transient op started" in log and "tran" not in text.split(".control", 1)[1]:
        raise m.MeasureError(f"{name}: an operating point fell back to a transient run (see {name}.log)")
    print(f"* {name}: {time.time() - t0:.0f} s")
    return log


def dat(name, names):
    return m.read_wrdata(os.path.join(ENV["dir"], name), names)


# ---- the block runs -------------------------------------------------------------------------------

def block_runs(boost_only=False):
    """Run every block simulation at this corner; return the parameters. boost_only: the loop and slew runs
    only, the parameters that boost_ratio reads (no parameter file is written from them)."""
    vdda = ENV["vdd"]
    span = vdda - 0.6
    p = {}
    # offset and loop at the three common modes
    for cm, pos in CMS.items():
        p[f"cm_{cm}_v"] = 0.3 + pos * span
    # offset: benches/offset.sp at the three common modes, one deck
    if not boost_only:
        log = run_deck(sweep_bench("offset.sp", {"cmpos": 0.0}, [([tap_alter(pos)], []) for pos in CMS.values()]),
                       "offset")
        vos = parse_echo(log, "vos_mv", "offset")
        if len(vos) != len(CMS):
            raise m.MeasureError(f"offset: {len(vos)} figures, expected {len(CMS)}")
        for cm, v in zip(CMS, vos):
            p[f"vos_{cm}_v"] = 1e-3 * v
    # loop: benches/loop.sp at every common mode, mode and boost, one deck. Its current injection (Vinj a
    # short in AC, 1 A into BUFOUT, every select open) is also the output-impedance test: v(BUFOUT) of that
    # run is BUFOUT's closed-loop output impedance (M5)
    configs, tags = [], []
    for cm, pos in CMS.items():
        for mode, e in MODES.items():
            for bo, b in BOOSTS.items():
                tag = f"{mode}_{bo}_{cm}"
                tags.append((tag, cm, mode, bo))
                configs.append(([tap_alter(pos), f"alter Va_boost dc={b * ENV['vddd']:.9g}",
                                 f"alter Va_eco dc={e * ENV['vddd']:.9g}"] + LOOP_AC_RESTORE,
                                [("loop_v.dat", f"loop_v_{tag}.dat"),
                                 (LOOP_I_WRITE, LOOP_I_WRITE.replace("loop_i.dat", f"loop_i_{tag}.dat")
                                  + f"\nwrdata zout_{tag}.dat real(v(BUFOUT)) imag(v(BUFOUT))")]))
    run_deck(sweep_bench("loop.sp", {"cmpos": 0.0, "column": 0, "boost": 0, "eco": 0}, configs), "loop")
    for tag, cm, mode, bo in tags:
        p[f"ugf_{mode}_{bo}_{cm}_hz"] = closed_loop_bw(*post_loop.loop_gain(dat(f"loop_v_{tag}.dat", ["re", "im"]),
                                                                 dat(f"loop_i_{tag}.dat", ["re", "im"])))
        w = dat(f"zout_{tag}.dat", ["re", "im"])
        p[f"lout_{mode}_{bo}_{cm}_h"] = inductance_at(w["re"][0], w["re"][1], w["im"][1], ZOUT_F)
    # slew: rates at the table's levels, each turned into M3's SR with the single pole at that level
    levels = [0.3 + f * span for f in SR_FRACS]
    for k, lv in enumerate(levels):
        p[f"sr_level_{k}_v"] = lv
    for mode, e in MODES.items():
        t_half = 3e-6 * (1 + e)
        for bo, b in BOOSTS.items():
            run_deck(deck_slew(e, b, t_half), f"slew_{e}_{b}")
            w = dat(f"slew_{e}_{b}.dat", ["out", "lvl"])
            t, v = w["out"]
            t1, t2 = STEP_AT, STEP_AT + t_half
            for k, lv in enumerate(levels):
                fu = interp(lv, [p[f"cm_{c}_v"] for c in CMS], [p[f"ugf_{mode}_{bo}_{c}_hz"] for c in CMS])
                r = rate_at(t, v, lv, SR_HALF * span, True, t1, t2)
                p[f"sr_{mode}_{bo}_rise_{k}_vps"] = slew_from_rate(r, 2 * math.pi * fu * (vdda - 0.3 - lv))
                f_ = rate_at(t, v, lv, SR_HALF * span, False, t2, t2 + t_half)
                p[f"sr_{mode}_{bo}_fall_{k}_vps"] = slew_from_rate(f_, 2 * math.pi * fu * (lv - 0.3))
            lt, lv_ = w["lvl"]
            for d, ts, lat_level in (("rise", t1, 0.3 + LAT_FRAC * span), ("fall", t2, vdda - 0.3 - LAT_FRAC * span)):
                rates = [p[f"sr_{mode}_{bo}_{d}_{k}_vps"] for k in range(len(levels))]
                p[f"lat_{mode}_{bo}_{d}_s"] = latency(t, v, lt, lv_, ts - LAT_REST, lat_level, levels, rates)
    if boost_only:
        return p
    # the end of boost: the boosted rate's decay after BOOST falls in a rising step. A boost that does not
    # raise the rate has no decay to read: the model has no parameter file then (UNREAD), and the block
    # runs' figures still stand
    for mode, e in MODES.items():
        run_deck(deck_boost_end(e), f"bend_{e}")
        w = dat(f"bend_{e}.dat", ["out", "boost"])
        bt, bv = w["boost"]
        t_f = m.first_edge(bt, bv, ENV["vddd"] / 2, False, after=STEP_AT, name="BOOST")
        ot, ov = w["out"]
        try:
            p[f"tau_boost_{mode}_s"] = boost_decay(
                ot, ov, t_f, 0.3 + 0.8 * span, levels,
                [p[f"sr_{mode}_normal_rise_{k}_vps"] for k in range(len(levels))],
                [p[f"sr_{mode}_boost_rise_{k}_vps"] for k in range(len(levels))])
        except m.MeasureError as err:
            UNREAD.append(f"tau_boost_{mode}_s: {err}")
    # output drive
    log = run_deck(deck_drive(), "drive")
    for mode, e in MODES.items():
        for bo, b in BOOSTS.items():
            src = parse_echo(log, f"ilim_{e}_{b}_src", "drive")[0]
            snk = -parse_echo(log, f"ilim_{e}_{b}_snk", "drive")[0]
            if src <= 0 or snk <= 0:
                raise m.MeasureError(f"drive: the output does not source ({src:.3g} A) and sink "
                                     f"({snk:.3g} A) into the held level: swapped or dead")
            p[f"ilim_{mode}_{bo}_src_a"] = src
            p[f"ilim_{mode}_{bo}_snk_a"] = snk
    # the gate's Ron
    rl = [0.3 + k * span / (RON_N - 1) for k in range(RON_N)]
    run_deck(deck_ron(rl), "ron")
    sweeps = []
    for name in ("ron_p.dat", "ron_m.dat"):
        lv, vb = dat(name, ["bufout"])["bufout"]
        if len(lv) != RON_N or any(abs(a - b) > 1e-6 for a, b in zip(lv, rl)):
            raise m.MeasureError(f"ron: {name} swept {lv}, expected {rl}")
        sweeps.append(vb)
    ron = ron_from_sweep(sweeps[0], sweeps[1], RON_I)
    if len(ron) != RON_N:
        raise m.MeasureError(f"ron: {len(ron)} levels, expected {RON_N}")
    for k, (lv, r) in enumerate(zip(rl, ron)):
        p[f"ron_level_{k}_v"] = lv
        p[f"ron_{k}_ohm"] = r
    # wake: restart delay, less BUFOUT's first move at its slew rate there
    for mode, e in MODES.items():
        run_deck(deck_wake(e, 3e-6 + 2e-6 * (1 + e)), f"wake_{e}")
        w = dat(f"wake_{e}.dat", ["out", "pd"])
        pt, pv = w["pd"]
        t_pd = m.first_edge(pt, pv, ENV["vddd"] / 2, False, name="PD")
        ot, ov = w["out"]
        v0 = m.value_at(ot, ov, t_pd)
        target = m.code_level(128, vdda)
        d = "rise" if target > v0 else "fall"
        rates = [p[f"sr_{mode}_normal_{d}_{k}_vps"] for k in range(len(levels))]
        # the model's restart meets an input error of volts: M3's latency follows the wake delay
        p[f"t_wake_{mode}_s"] = max(wake_delay(ot, ov, t_pd, target, levels, rates)
                                    - max(p[f"lat_{mode}_normal_{d}_s"], 0.0), 0.0)
    # the boost release: BUFOUT's disturbance as BOOST falls with a column at rest, at the three levels
    for mode, e in MODES.items():
        run_deck(deck_release(e), f"release_{e}")
        w = dat(f"release_{e}.dat", ["out", "boost"])
        bt, bv = w["boost"]
        ot, ov = w["out"]
        _, _, reads = release_slots(e)
        falls = m.edges(bt, bv, ENV["vddd"] / 2, False)
        slot = SLOT_S * (1 + e)
        for (cm, _), t_read in zip(KICK_LEVELS, reads):
            near = [f for f in falls if abs(f - t_read) < 20e-9]
            if len(near) != 1:
                raise m.MeasureError(f"release_{e}: {len(near)} BOOST falls near {t_read:.4g} s")
            tab = release_table(ot, ov, near[0], KICK_DT * (1 + e), KICK_N, 0.55 * slot)
            for j, d in enumerate(tab):
                p[f"kick_{mode}_{cm}_{j}_v"] = d
    return {k: p[k] for k in param_names() if k in p}


UNREAD = []   # parameters the block runs could not establish, with the reason


def interp(x, xs, ys):
    """Linear interpolation in a table, flat outside it (the model's tables)."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for i in range(len(xs) - 1):
        if x < xs[i + 1]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    return ys[-1]


# ---- the settle stimulus: benches/settle.sp's record layout and length --------------------------

SETTLE_NAMES = ["lvl", "slat", "sel2", "sel3", "col2", "col3", "mean2", "mean3"]
SETTLE_TSTOP_NS = 3460 + 3 * 1200 + 100   # benches/settle.sp, fast mode


# ---- the step set on both ------------------------------------------------------------------------

# Each deck is one fast line, the sequencer driving the pins as in benches/line.sp: slot k's tap steps
# 10 ns after its s_latch from slot k-1's code to its own, and column k is precharged to slot k-1's level,
# where the buffer stands as the slot starts; so each slot from the second on is one step of the set, for
# the buffer and its column alike, with a line's boost history before it. Slot 1 holds the wake level.
# Deck A's slots 1-3 are benches/settle.sp's stimulus (col1, col2 at 0.3 V, col3 at VDDA-0.3 V; codes 0,
# 255, 0): model_agreement is read there. A deck stops 0.1 us after its last slot.
SMALL_CODES = 15     # a small step: 15 codes, under 1/16 of the range
STEP_DECKS = {
    #     slot 1 (wake level), then one step a slot
    "A": (0, 255, 0, 15, 0, 128, 0, 64, 192, 64, 120, 135),
    "B": (255, 240, 255, 127, 255, 135, 120),
}
TSLOT1_NS = 3460     # slot 1's s_latch (benches/settle.sp, benches/line.sp)
TSLOT_NS = 1200      # a fast slot
NCOL = 12


def step_names():
    """The columns of a step deck's record (both sides): tap level, s_latch, every select, every column's
    near end, every ladder's mean."""
    return (["lvl", "slat"] + [f"sel{k}" for k in range(1, NCOL + 1)] + [f"col{k}" for k in range(1, NCOL + 1)]
            + [f"mean{k}" for k in range(1, NCOL + 1)])


def step_tstop_ns(codes):
    return TSLOT1_NS + len(codes) * TSLOT_NS + 100


def step_set(decks=None):
    """[(deck, slot, from_code, to_code)] for every step of the decks (slot 2 on)."""
    decks = STEP_DECKS if decks is None else decks
    out = []
    for name, codes in decks.items():
        if not 2 <= len(codes) <= NCOL:
            raise m.MeasureError(f"step deck {name}: {len(codes)} slots, expected 2..{NCOL}")
        for c in codes:
            if not (isinstance(c, int) and 0 <= c <= 255):
                raise m.MeasureError(f"step deck {name}: code {c!r} is not 0..255")
        for k in range(2, len(codes) + 1):
            if codes[k - 1] == codes[k - 2]:
                raise m.MeasureError(f"step deck {name}: slot {k} does not step")
            out.append((name, k, codes[k - 2], codes[k - 1]))
    return out


def step_kind(c0, c1):
    """Words for a step: its size (small, partial, full), direction and place in the range."""
    d = abs(c1 - c0)
    size = "full" if d == 255 else ("small" if d * 16 <= 255 else "partial")
    lo, hi = min(c0, c1), max(c0, c1)
    place = "rail to rail" if (lo == 0 and hi == 255) else (
        "low rail" if lo == 0 else ("high rail" if hi == 255 else "mid-scale"))
    return f"{size}, {'rising' if c1 > c0 else 'falling'}, {place}"


def step_precharge(codes, vdda):
    """Column k's start level: slot k-1's (column 1: the wake level); the columns after the last slot sit
    at mid-supply."""
    lv = [m.code_level(codes[0], vdda)] + [m.code_level(c, vdda) for c in codes[:-1]]
    return lv + [vdda / 2] * (NCOL - len(codes))


def deck_steps(name, codes):
    """The transistor deck of one line of the step set (benches/line.sp's pins, load and tap)."""
    vdda = ENV["vdd"]
    pre = step_precharge(codes, vdda)
    lvl = [f"{{0.3+{codes[0]}*(vdd-0.6)/255}}"]
    pwl = [f"0 {lvl[0]}"]
    for k in range(1, len(codes)):
        t0 = TSLOT1_NS + k * TSLOT_NS
        pwl.append(f"{t0 + 10}n {{0.3+{codes[k - 1]}*(vdd-0.6)/255}} {t0 + 30}n {{0.3+{codes[k]}*(vdd-0.6)/255}}")
    cols = "\n".join(f"Xc{k} COL{k} VSS panel_column" for k in range(1, NCOL + 1))
    ics = "\n".join(f".ic v(COL{k})={v:.6f} " + " ".join(f"v(xc{k}.n{j})={v:.6f}" for j in range(1, 6))
                    for k, v in enumerate(pre, 1))
    means = "\n".join(f"let mean{k} = (" + "+".join(f"v(xc{k}.n{j})" for j in range(1, 6)) + ")/5"
                      for k in range(1, NCOL + 1))
    save = " ".join(["v(lvl)", "v(slat)"] + [f"v(SEL{k})" for k in range(1, NCOL + 1)]
                    + [f"v(COL{k})" for k in range(1, NCOL + 1)]
                    + [f"v(xc{k}.n{j})" for k in range(1, NCOL + 1) for j in range(1, 6)])
    vecs = " ".join(["v(lvl)", "v(slat)"] + [f"v(SEL{k})" for k in range(1, NCOL + 1)]
                    + [f"v(COL{k})" for k in range(1, NCOL + 1)] + [f"mean{k}" for k in range(1, NCOL + 1)])
    return f"""model steps {name}: whole channel, one fast line, each slot one step of the set (codes {' '.join(map(str, codes))})
* Stimulus: slot sequencer (d_cosim) in fast mode, as benches/line.sp; slot k's tap steps from slot k-1's code.
* Load: twelve 5 x (3 kOhm, 4 pF) columns, column k precharged to slot k-1's level; trim code 8 from tie cells.
{head()}
{inline(STEP_INCLUDES)}
* supplies, logic inputs, IMON held at VDDA/2 through an ammeter
Vdda VDDA 0 {{vdd}}
Vddd VDDD 0 {{vddd}}
Vss VSS 0 0
Vls ls_a 0 PWL(0 0 190n 0 191n 1 230n 1 231n 0)
Veco eco_a 0 0
Vhalf imon_hold 0 {{vdd/2}}
Vimon imon_hold IMON 0
* the tap: an ideal level stepping 10 ns after each s_latch with 20 ns edges, behind 20 kOhm
Vlvl lvl 0 PWL({' '.join(pwl)})
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} channel
{cols}
{ics}
.control
set num_threads=1
save {save}
tran 5n {step_tstop_ns(codes)}n
{means}
wrdata steps_{name}.dat {vecs}
.endc
.end
"""


STEP_INCLUDES = """.include spice/demux12.spice
.include spice/channel.spice
.include benches/inc/column.spice
.include benches/inc/tap.spice
.include benches/inc/seq_pins.spice
.include benches/inc/trim8.spice
"""


def step_stim(codes, vdda, vddd):
    """The model bench's stimulus of one step deck: the same codes and precharge levels."""
    full = list(codes) + [codes[-1]] * (NCOL - len(codes))
    return (f"vdda {vdda} vddd {vddd}\neco 0 " + " ".join(map(str, full)) + " "
            + " ".join(f"{x:.6f}" for x in step_precharge(codes, vdda)) + "\n")


def slot_settle(waves, k, code, vdda, vddd):
    """Settling time (s) of slot k to `code`: from its s_latch (the last one that rose before SELk, both on
    the slot's clock 0) to the last time COLk is 10 mV or more from the code's level, in the window that ends
    as SELk falls; the deck must have applied that level. Still out at the window's end: MeasureError (R5)."""
    target = m.code_level(code, vdda)
    st, sv = waves["slat"]
    sel_t, sel_v = waves[f"sel{k}"]
    rise = m.first_edge(sel_t, sel_v, vddd / 2, True, name=f"SEL{k}")
    fall = m.first_edge(sel_t, sel_v, vddd / 2, False, after=rise, name=f"SEL{k}")
    latches = [t for t in m.edges(st, sv, 0.5, True) if t <= rise + 20e-9]
    if not latches:
        raise m.MeasureError(f"no s_latch before SEL{k}")
    lt, lv = waves["lvl"]
    applied = m.value_at(lt, lv, fall)
    if abs(applied - target) > 1e-3:
        raise m.MeasureError(f"slot {k}: the deck applied {applied:.4f} V, the slot asks {target:.4f} V")
    ct, cv = waves[f"col{k}"]
    return m.settle_time(ct, cv, target, latches[-1], fall)


def step_times(waves, codes, vdda, vddd):
    """{slot: settling time (s)} of every step of one deck's record (slots 2 on)."""
    return {k: slot_settle(waves, k, codes[k - 1], vdda, vddd) for k in range(2, len(codes) + 1)}


def write_wrdata(path, waves, names, t_end):
    """Write {name: (t, v)} as ngspice's wrdata layout, the points up to t_end (a record's first part)."""
    t = waves[names[0]][0]
    n = sum(1 for x in t if x <= t_end)
    if n < 2:
        raise m.MeasureError(f"no record before {t_end:.4g} s to write to {path}")
    with open(path, "w") as f:
        for i in range(n):
            f.write(" ".join(f"{waves[k][0][i]:.9e} {waves[k][1][i]:.9e}" for k in names) + "\n")


def build_model(where):
    """Compile the model's bench with Icarus into `where`; return the .vvp path."""
    out = os.path.join(where, "channel_tb.vvp")
    src = [os.path.join(ROOT, "model", "channel_tb.sv"), os.path.join(ROOT, "model", "channel_model.sv"),
           os.path.join(ROOT, "rtl", "slot_seq.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-o", out] + src, capture_output=True, text=True)
    if proc.returncode != 0:
        raise m.MeasureError(f"iverilog failed: {proc.stdout}{proc.stderr}")
    return out


def run_model(vvp, where, params, stim_text, tag, wave=None, tstop_ns=None, wave_all=None):
    """Run the model's bench; return the path of its result file."""
    stim = os.path.join(where, f"{tag}_stim.txt")
    with open(stim, "w") as f:
        f.write(stim_text)
    res = os.path.join(where, f"{tag}_result.txt")
    args = ["vvp", "-n", vvp, f"+channel_params={params}", f"+stim={stim}", f"+result={res}"]
    if wave:
        args.append(f"+wave={wave}")
    if wave_all:
        args.append(f"+wave_all={wave_all}")
    if tstop_ns:
        args.append(f"+tstop_ns={tstop_ns}")
    try:
        proc = subprocess.run(args, cwd=where, capture_output=True, text=True, timeout=SIM_TIMEOUT * 4)
    except subprocess.TimeoutExpired as e:
        raise m.MeasureError(f"the model's bench timed out ({tag})") from e
    log = proc.stdout + proc.stderr
    with open(os.path.join(where, f"{tag}.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"FATAL|error", log, re.I):
        raise m.MeasureError(f"the model's bench failed ({tag}): {log.strip()[-400:]}")
    return res


ENV = {}


def environment():
    try:
        ENV.update(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                   vdd=float(os.environ["SIGNOFF_VDD"]), vddd=float(os.environ["SIGNOFF_VDDD"]),
                   dir=os.path.abspath(os.environ.get("SIGNOFF_DIR", ".")),
                   corner=os.environ.get("SIGNOFF_CORNER", "?"))
    except (KeyError, ValueError) as e:
        m.main_error(f"sign-off environment not given: {e}")


def main():
    params_only = "--params-only" in sys.argv[1:]
    boost_only = "--boost-only" in sys.argv[1:]
    environment()
    t_start = time.time()
    try:
        params = block_runs(boost_only)
    except m.MeasureError as e:
        m.main_error(str(e))
    if boost_only:
        report_boost(params)
        print(f"* loop and slew block runs: {time.time() - t_start:.0f} s")
        return
    report_params(params)
    if UNREAD:
        # a parameter that cannot be read leaves the model without a file: the sequencer's bench
        # (--params-only) fails; the whole bench prints no settle_err_pct, so model_agreement has no value
        for u in UNREAD:
            print(f"* measure error: {u}")
        if params_only:
            m.main_error("parameters not established: " + "; ".join(UNREAD))
        print("* no parameter file and no settle_err_pct at this corner")
        return
    try:
        ppath = os.path.join(ENV["dir"], "channel_params.txt")
        write_params(ppath, params, [f"channel model parameters, corner {ENV['corner']}, VDDA {ENV['vdd']} V, "
                                     f"from the block runs of benches/model.py (SI units)"])
        read_params(ppath)
    except m.MeasureError as e:
        m.main_error(str(e))
    print(f"* block runs: {time.time() - t_start:.0f} s; parameters in {ppath}")
    if params_only:
        return
    # the step decks on both: a failed simulation fails the bench. Deck A's slots 2 and 3 are the settle
    # stimulus (model_agreement); every slot from 2 on is a step of the set (model_steps). A column that
    # does not settle in its slot (R5) leaves its row without a value, which fails it, and the block
    # runs' figures above still stand
    waves = {}
    try:
        vvp = build_model(ENV["dir"])
        for name, codes in STEP_DECKS.items():
            t0 = time.time()
            run_deck(deck_steps(name, codes), f"steps_{name}")
            t_x = time.time() - t0
            t0 = time.time()
            run_model(vvp, ENV["dir"], ppath, step_stim(codes, ENV["vdd"], ENV["vddd"]), f"model_steps_{name}",
                      wave_all=os.path.join(ENV["dir"], f"model_steps_{name}.dat"), tstop_ns=step_tstop_ns(codes))
            print(f"* step deck {name}: transistors {t_x:.0f} s, model {time.time() - t0:.1f} s")
            waves[name] = (dat(f"steps_{name}.dat", step_names()), dat(f"model_steps_{name}.dat", step_names()))
        # the settle record of each (the first three slots of deck A, in settle.dat's layout) for the plots
        for side, w in (("xtor", waves["A"][0]), ("model", waves["A"][1])):
            write_wrdata(os.path.join(ENV["dir"], f"{side}_settle.dat"), w, SETTLE_NAMES, 1e-9 * SETTLE_TSTOP_NS)
    except m.MeasureError as e:
        m.main_error(str(e))
    settle_pair(*waves["A"])
    steps(waves)


def settle_pair(xw, mw):
    """settle_err_pct (model_agreement): slots 2 (rising) and 3 (falling) of deck A, the settle stimulus."""
    try:
        xt = post_settle.settle_figures(xw, ENV["vdd"], ENV["vddd"])
        mo = post_settle.settle_figures(mw, ENV["vdd"], ENV["vddd"])
    except m.MeasureError as e:
        print(f"* measure error: {e}: no settle_err_pct (model_agreement has no value at this corner)")
        return
    for (k, tx, _), (_, tm, _) in zip(xt, mo):
        print(f"* slot {k} ({post_settle.SLOTS[k][1]}): transistors {tx:.4f} us, model {tm:.4f} us")
    for (k, tx, _), (_, tm, _) in zip(xt, mo):
        m.say("settle_err_pct", err_pct(tm, tx))
    for (k, tx, _), (_, tm, _) in zip(xt, mo):
        m.say(f"t_xtor_{post_settle.SLOTS[k][1]}_us", tx)
        m.say(f"t_model_{post_settle.SLOTS[k][1]}_us", tm)


def step_rows(waves, decks=None, vdda=None, vddd=None):
    """[(deck, slot, from, to, t_xtor_s, t_model_s, err_pct)] of the whole step set; `waves` maps each deck
    to its (transistor, model) records. Any step that cannot be measured on either side fails the set."""
    decks = STEP_DECKS if decks is None else decks
    vdda = ENV["vdd"] if vdda is None else vdda
    vddd = ENV["vddd"] if vddd is None else vddd
    rows = []
    times = {}
    for name, codes in decks.items():
        if name not in waves:
            raise m.MeasureError(f"no record of step deck {name}")
        xw, mw = waves[name]
        times[name] = (step_times(xw, codes, vdda, vddd), step_times(mw, codes, vdda, vddd))
    for name, k, c0, c1 in step_set(decks):
        tx, tm = times[name][0][k], times[name][1][k]
        rows.append((name, k, c0, c1, tx, tm, err_pct(tm, tx)))
    return rows


def steps(waves):
    """step_err_pct for every step of the set (model_steps), each with its two times in the log."""
    try:
        rows = step_rows(waves)
    except m.MeasureError as e:
        print(f"* measure error: {e}: no step_err_pct (model_steps has no value at this corner)")
        return
    print("* step set: deck slot  from -> to  (kind): transistors, model, error")
    for name, k, c0, c1, tx, tm, e in rows:
        print(f"* {name}{k:<2d} {c0:3d} -> {c1:3d} ({step_kind(c0, c1)}): transistors {1e6 * tx:.4f} us, "
              f"model {1e6 * tm:.4f} us, error {e:.2f} %")
    for row in rows:
        m.say("step_err_pct", row[6])
    for row in rows:
        m.say("t_step_xtor_us", 1e6 * row[4])
    for row in rows:
        m.say("t_step_model_us", 1e6 * row[5])


BOOST_LEVEL = len(SR_FRACS) // 2 - 1   # the slew table's level at mid-scale (0.45 of the code range)


def boost_ratio(p, mode, k=BOOST_LEVEL):
    """The boosted internal slew rate over the normal one at table level k, the smaller of the two
    directions, in one mode: what the boost buys the slot's timing."""
    ratios = []
    for d in ("rise", "fall"):
        normal = p[f"sr_{mode}_normal_{d}_{k}_vps"]
        if not normal > 0:
            raise m.MeasureError(f"normal {d} slew rate {normal!r} is not positive")
        ratios.append(p[f"sr_{mode}_boost_{d}_{k}_vps"] / normal)
    return min(ratios)


def report_boost(p):
    """The slew rates at mid-scale and boost_ratio, fast and economy (the loop and slew runs' figures)."""
    mid = BOOST_LEVEL
    for mode in MODES:
        for bo in BOOSTS:
            for d in ("rise", "fall"):
                m.say(f"sr_{mode}_{bo}_{d}_vus", 1e-6 * p[f"sr_{mode}_{bo}_{d}_{mid}_vps"])
    for mode in MODES:
        m.say("boost_ratio", boost_ratio(p, mode))


def report_params(params):
    """The main parameters as figures with units in their names (those the block runs established)."""
    p = params
    report_boost(p)
    for cm in CMS:
        m.say(f"ugf_fast_normal_{cm}_mhz", 1e-6 * p[f"ugf_fast_normal_{cm}_hz"])
    for d in ("rise", "fall"):
        m.say(f"lat_fast_boost_{d}_ns", 1e9 * p[f"lat_fast_boost_{d}_s"])
    for mode in MODES:
        if f"tau_boost_{mode}_s" in p:
            m.say(f"tau_boost_{mode}_ns", 1e9 * p[f"tau_boost_{mode}_s"])
    for cm in CMS:
        m.say(f"lout_fast_normal_{cm}_uh", 1e6 * p[f"lout_fast_normal_{cm}_h"])
    m.say("ron_max_kohm", 1e-3 * max(p[f"ron_{k}_ohm"] for k in range(RON_N)))
    m.say("ilim_src_ma", 1e3 * p["ilim_fast_boost_src_a"])
    m.say("ilim_snk_ma", 1e3 * p["ilim_fast_boost_snk_a"])
    for cm in CMS:
        m.say(f"vos_{cm}_mv", 1e3 * p[f"vos_{cm}_v"])
    for mode in MODES:
        m.say(f"t_wake_{mode}_us", 1e6 * p[f"t_wake_{mode}_s"])
    for mode in MODES:
        for cm in CMS:
            tab = [p[f"kick_{mode}_{cm}_{j}_v"] for j in range(KICK_N)]
            m.say(f"release_{mode}_{cm}_mv", 1e3 * release_peak(tab))


if __name__ == "__main__":
    main()
