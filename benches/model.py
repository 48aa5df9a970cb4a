"""model: the channel's real-number model against the extracted transistors (a command bench).

At the corner signoff gives, block runs of the whole channel (spice/channel.spice with its cells, logic pins
from kit buffers, trim pins from kit tie cells, as every bench) give the model's parameters:
  slew    every select open, fast and economy, BOOST held low, or with a line's boost history: the
          previous slot's boost window, then high from 10 ns before each step through it; VIN steps
          0.3 V -> VDDA-0.3 V and back; BUFOUT's rate at 18 levels, each direction, and its latency,
          the delay before it slews (M3)
  boost   every select open, BOOST falling 100 ns (economy 200 ns) into a rising step: the time constant
  end     of the boosted rate's decay to the normal one (M3)
  zout    every select open, the loop closed, AC current into BUFOUT at cmpos 0, 0.5, 1, both modes, boost
          on and off: BUFOUT's closed-loop output inductance at 1 MHz (M5)
  drive   BUFOUT held at mid-scale by the bench, VIN at either end of the code range: the current the
          output stage sources and sinks, boost on and off, both modes (M5)
  loop    benches/loop.sp at cmpos 0, 0.5, 1, every select open, boost on and off, both modes: the loop's
          unity-gain frequency by Tian's double injection (M2)
  ron     PD high, SEL1 on, COL1 swept over 9 levels, +-20 uA into BUFOUT: the closed gate's Ron (M6)
  offset  benches/offset.sp at cmpos 0, 0.5, 1 (M1)
  wake    every select open: PD falls after 2 us of power-down with VIN at mid-scale; the time until
          BUFOUT is halfway to mid-scale, less the time the slew table takes over that half (M4)
No parameter comes from a column's settling waveform (R6). They go to $SIGNOFF_DIR/channel_params.txt.
Then the settle stimulus in fast mode (benches/settle.sp with eco = 0, templated) on the transistors and,
through model/channel_tb.sv (rtl/slot_seq.sv driving model/channel_model.sv), on the model; both
waveforms in settle.dat's layout (xtor_settle.dat, model_settle.dat), both measured by
benches/post_settle.py's code; settle_err_pct = |t_model - t_xtor| / t_xtor in %, rising then falling.

    python3 benches/model.py                 the whole bench (in signoff's environment)
    python3 benches/model.py --params-only   the block runs and the parameter file only (D10)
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
LAT_FRAC = 0.1                                    # latency timed at 0.1 of the range into the step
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


ZOUT_F = 1e6   # Hz: BUFOUT's closed-loop output inductance read here, inside the loop's bandwidth


def deck_zout(mode, boost, cmpos):
    """Every select open, the loop closed (FB on BUFOUT), 1 A AC into BUFOUT: its closed-loop impedance."""
    return f"""model zout: BUFOUT's closed-loop output impedance, every select open, mode {mode}, boost {boost}, cmpos {cmpos}
{head()}
{inline(CHANNEL_INCLUDES)}
.param p_sel1=0 p_boost={boost} p_eco={mode}
{SUPPLIES}Vpd a_pd 0 0
Vlvl lvl 0 {{0.3+{cmpos}*(vdd-0.6)}}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN {COLS}
{PINS} BUFOUT BUFOUT channel_open
Iinj 0 BUFOUT DC 0 AC 1
.control
set num_threads=1
ac dec 10 {ZOUT_F / 10:.6g} {ZOUT_F * 10:.6g}
wrdata zout_{mode}_{boost}_{cmpos}.dat real(v(BUFOUT)) imag(v(BUFOUT))
.endc
.end
"""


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

def block_runs():
    """Run every block simulation at this corner; return the parameters."""
    vdda = ENV["vdd"]
    span = vdda - 0.6
    p = {}
    # offset and loop at the three common modes
    for cm, pos in CMS.items():
        p[f"cm_{cm}_v"] = 0.3 + pos * span
    for cm, pos in CMS.items():
        log = run_deck(from_bench("offset.sp", {"cmpos": pos}), f"offset_{cm}")
        p[f"vos_{cm}_v"] = 1e-3 * parse_echo(log, "vos_mv", f"offset_{cm}")[0]
    for cm, pos in CMS.items():
        for mode, e in MODES.items():
            for bo, b in BOOSTS.items():
                tag = f"{mode}_{bo}_{cm}"
                run_deck(from_bench("loop.sp", {"cmpos": pos, "column": 0, "boost": b, "eco": e},
                                    renames=[("loop_v.dat", f"loop_v_{tag}.dat"),
                                             ("loop_i.dat", f"loop_i_{tag}.dat")]), f"loop_{tag}")
                p[f"ugf_{mode}_{bo}_{cm}_hz"] = closed_loop_bw(*post_loop.loop_gain(dat(f"loop_v_{tag}.dat", ["re", "im"]),
                                                                         dat(f"loop_i_{tag}.dat", ["re", "im"])))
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
                p[f"lat_{mode}_{bo}_{d}_s"] = latency(t, v, lt, lv_, ts - 5e-9, lat_level, levels, rates)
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
    # BUFOUT's closed-loop output inductance at the three common modes
    for cm, pos in CMS.items():
        for mode, e in MODES.items():
            for bo, b in BOOSTS.items():
                run_deck(deck_zout(e, b, pos), f"zout_{e}_{b}_{pos}")
                w = dat(f"zout_{e}_{b}_{pos}.dat", ["re", "im"])
                p[f"lout_{mode}_{bo}_{cm}_h"] = inductance_at(w["re"][0], w["re"][1], w["im"][1], ZOUT_F)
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


# ---- the settle stimulus on both ----------------------------------------------------------------

SETTLE_NAMES = ["lvl", "slat", "sel2", "sel3", "col2", "col3", "mean2", "mean3"]
SETTLE_TSTOP_NS = 3460 + 3 * 1200 + 100   # benches/settle.sp, fast mode


def settle_stim(vdda, vddd):
    """One fast line as benches/settle.sp: slot 1 code 0, slot 2 code 255, slot 3 code 0 (the tap then
    stays at 0.3 V); col1, col2 precharged to 0.3 V, col3 to VDDA-0.3 V, the rest to mid-supply."""
    codes = [0, 255, 0] + [0] * 9
    pre = [0.3, 0.3, vdda - 0.3] + [vdda / 2] * 9
    return (f"vdda {vdda} vddd {vddd}\neco 0 " + " ".join(map(str, codes)) + " "
            + " ".join(f"{x:.6f}" for x in pre) + "\n")


def build_model(where):
    """Compile the model's bench with Icarus into `where`; return the .vvp path."""
    out = os.path.join(where, "channel_tb.vvp")
    src = [os.path.join(ROOT, "model", "channel_tb.sv"), os.path.join(ROOT, "model", "channel_model.sv"),
           os.path.join(ROOT, "rtl", "slot_seq.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-o", out] + src, capture_output=True, text=True)
    if proc.returncode != 0:
        raise m.MeasureError(f"iverilog failed: {proc.stdout}{proc.stderr}")
    return out


def run_model(vvp, where, params, stim_text, tag, wave=None, tstop_ns=None):
    """Run the model's bench; return the path of its result file."""
    stim = os.path.join(where, f"{tag}_stim.txt")
    with open(stim, "w") as f:
        f.write(stim_text)
    res = os.path.join(where, f"{tag}_result.txt")
    args = ["vvp", "-n", vvp, f"+channel_params={params}", f"+stim={stim}", f"+result={res}"]
    if wave:
        args.append(f"+wave={wave}")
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
    environment()
    t_start = time.time()
    try:
        params = block_runs()
    except m.MeasureError as e:
        m.main_error(str(e))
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
    # the settle stimulus on both: a failed simulation fails the bench; a column that does not settle in
    # its slot (R5) leaves settle_err_pct without a value, which fails model_agreement, and the block
    # runs' figures above still stand
    try:
        t0 = time.time()
        run_deck(from_bench("settle.sp", {"eco": 0}, renames=[("settle.dat", "xtor_settle.dat")]),
                 "xtor_settle")
        t_x = time.time() - t0
        t0 = time.time()
        vvp = build_model(ENV["dir"])
        run_model(vvp, ENV["dir"], ppath, settle_stim(ENV["vdd"], ENV["vddd"]), "model_settle",
                  wave=os.path.join(ENV["dir"], "model_settle.dat"), tstop_ns=SETTLE_TSTOP_NS)
        t_m = time.time() - t0
        xw = dat("xtor_settle.dat", SETTLE_NAMES)
        mw = dat("model_settle.dat", SETTLE_NAMES)
    except m.MeasureError as e:
        m.main_error(str(e))
    print(f"* transistor settle run {t_x:.0f} s, model settle run {t_m:.1f} s")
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


def report_params(params):
    """The main parameters as figures with units in their names (those the block runs established)."""
    p = params
    mid = BOOST_LEVEL
    for mode in MODES:
        for bo in BOOSTS:
            for d in ("rise", "fall"):
                m.say(f"sr_{mode}_{bo}_{d}_vus", 1e-6 * p[f"sr_{mode}_{bo}_{d}_{mid}_vps"])
    for mode in MODES:
        m.say("boost_ratio", boost_ratio(p, mode))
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


if __name__ == "__main__":
    main()
