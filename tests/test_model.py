"""Tests of the model bench's measurements (benches/model.py) and of the channel model itself
(model/channel_model.sv under Icarus): known answers, both orders where a worst is picked, and missing or
garbled inputs, which must fail."""

import math
import os
import re
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import model as mb  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))
import line  # noqa: E402


LV = [0.5, 4.5]   # levels of a two-point slew table


def ramp(v0, rate, t0, t_end, n=20000, v_end=None):
    """v0 until t0, then v0 + rate (t - t0), clipped at v_end."""
    ts = [t_end * i / n for i in range(n + 1)]
    vs = []
    for t in ts:
        v = v0 + rate * max(t - t0, 0.0)
        if v_end is not None:
            v = min(v, v_end) if rate > 0 else max(v, v_end)
        vs.append(v)
    return ts, vs


# ---- rate_at -------------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [5e6, 12e6])
def test_rate_at_rising_ramp(rate):
    ts, vs = ramp(0.3, rate, 1e-6, 2e-6, v_end=4.7)
    assert mb.rate_at(ts, vs, 2.5, 0.088, True, 1e-6, 2e-6) == pytest.approx(rate, rel=1e-3)


def test_rate_at_falling_ramp():
    ts, vs = ramp(4.7, -8e6, 0.5e-6, 2e-6, v_end=0.3)
    assert mb.rate_at(ts, vs, 2.5, 0.088, False, 0.5e-6, 2e-6) == pytest.approx(8e6, rel=1e-3)


def test_rate_at_wrong_direction_fails():
    ts, vs = ramp(0.3, 8e6, 1e-6, 2e-6, v_end=4.7)
    with pytest.raises(m.MeasureError):
        mb.rate_at(ts, vs, 2.5, 0.088, False, 1e-6, 2e-6)


def test_rate_at_level_never_reached_fails():
    ts, vs = ramp(0.3, 1e6, 1e-6, 2e-6, v_end=4.7)
    with pytest.raises(m.MeasureError):
        mb.rate_at(ts, vs, 2.5, 0.088, True, 1e-6, 2e-6)


def test_rate_at_two_slopes_reads_each_level():
    # 10 V/us up to 2.5 V, then 4 V/us: each level reads its own
    ts = [i * 1e-9 for i in range(2001)]
    vs = []
    for t in ts:
        v = 0.3 + 10e6 * t
        if v > 2.5:
            t1 = (2.5 - 0.3) / 10e6
            v = 2.5 + 4e6 * (t - t1)
        vs.append(min(v, 4.7))
    assert mb.rate_at(ts, vs, 1.5, 0.05, True, 0, 2e-6) == pytest.approx(10e6, rel=1e-3)
    assert mb.rate_at(ts, vs, 3.5, 0.05, True, 0, 2e-6) == pytest.approx(4e6, rel=1e-3)


# ---- slew_from_rate -------------------------------------------------------------------------------

@pytest.mark.parametrize("sr,lin", [(8e6, 40e6), (8e6, 12e6), (20e6, 30e6)])
def test_slew_from_rate_inverts_tanh(sr, lin):
    rate = sr * math.tanh(lin / sr)
    assert mb.slew_from_rate(rate, lin) == pytest.approx(sr, rel=1e-6)


def test_slew_from_rate_deep_slew_is_the_rate():
    assert mb.slew_from_rate(6e6, 600e6) == pytest.approx(6e6, rel=1e-6)


def test_slew_from_rate_linear_region_caps():
    # measured at or above the single pole's rate: SR where SR tanh(lin / SR) = 0.97 lin
    sr = mb.slew_from_rate(50e6, 20e6)
    assert sr * math.tanh(20e6 / sr) == pytest.approx(0.97 * 20e6, rel=1e-6)


@pytest.mark.parametrize("rate,lin", [(0, 1e6), (-1e6, 1e6), (1e6, 0)])
def test_slew_from_rate_rejects_no_rate(rate, lin):
    with pytest.raises(m.MeasureError):
        mb.slew_from_rate(rate, lin)


# ---- latency ----------------------------------------------------------------------------------

def tap_and_out(v0, v1, t0, lat, rate, dip=0.0):
    """The tap ramps v0 -> v1 in 20 ns from t0; BUFOUT holds (with an optional wrong-way dip) until the
    tap is 0.1 V away plus `lat`, then slews at `rate`."""
    ts = [i * 0.5e-9 for i in range(8001)]
    sgn = 1 if v1 > v0 else -1
    ref = t0 + 20e-9 * 0.1 / abs(v1 - v0)
    lv = [v0 if t < t0 else (v1 if t > t0 + 20e-9 else v0 + (v1 - v0) * (t - t0) / 20e-9) for t in ts]
    out = []
    for t in ts:
        if t < ref + lat:
            out.append(v0 - sgn * (dip if t > t0 else 0.0))
        else:
            x = v0 + sgn * rate * (t - ref - lat)
            out.append(min(x, v1) if sgn > 0 else max(x, v1))
    return ts, out, lv


@pytest.mark.parametrize("v0,v1,level", [(0.3, 4.7, 0.74), (4.7, 0.3, 4.26)])
@pytest.mark.parametrize("lat", [0.0, 30e-9])
def test_latency_known(v0, v1, level, lat):
    ts, out, lv = tap_and_out(v0, v1, 1e-6, lat, 8e6, dip=0.1)
    got = mb.latency(ts, out, ts, lv, 0.9e-6, level, LV, [8e6, 8e6])
    assert got == pytest.approx(lat, abs=1e-9)


@pytest.mark.parametrize("v0,v1,level,kick", [(0.3, 4.7, 0.74, -0.12), (4.7, 0.3, 4.26, 0.12)])
def test_latency_from_the_level_before_boost_rises(v0, v1, level, kick):
    # BOOST rises 10 ns before the tap moves and throws BUFOUT 120 mV the wrong way until the tap moves
    # (ss_cold's boosted slew run): read from LAT_REST before the tap, the latency is the one without the
    # kick; read from inside the kick, the tap never moves 0.1 V away from where BUFOUT stands, and it fails
    t_tap, lat = 1e-6, 20e-9
    ts, out, lv = tap_and_out(v0, v1, t_tap, lat, 8e6)
    out = [o + (kick if t_tap - mb.BOOST_LEAD <= t < t_tap else 0.0) for t, o in zip(ts, out)]
    got = mb.latency(ts, out, ts, lv, t_tap - mb.LAT_REST, level, LV, [8e6, 8e6])
    assert got == pytest.approx(lat, abs=1e-9)
    assert mb.LAT_REST > mb.BOOST_LEAD
    with pytest.raises(m.MeasureError, match="no (rising|falling) edge"):
        mb.latency(ts, out, ts, lv, t_tap - 5e-9, level, LV, [8e6, 8e6])


def test_latency_reads_the_table_not_a_constant():
    # BUFOUT at 8 V/us read against a 4 V/us table: the travel is long and the latency negative
    ts, out, lv = tap_and_out(0.3, 4.7, 1e-6, 0.0, 8e6)
    got = mb.latency(ts, out, ts, lv, 0.9e-6, 0.74, LV, [4e6, 4e6])
    assert got == pytest.approx(0.44 / 8e6 - 0.44 / 4e6, abs=1e-9)


def test_latency_no_move_fails():
    ts, _, lv = tap_and_out(0.3, 4.7, 1e-6, 0.0, 8e6)
    with pytest.raises(m.MeasureError):
        mb.latency(ts, [0.3] * len(ts), ts, lv, 0.9e-6, 0.74, LV, [8e6, 8e6])


# ---- boost_decay ----------------------------------------------------------------------------------

def decaying_ramp(t_f, tau, sr_n, sr_b, v_f=1.0, n=4000, dt=0.5e-9):
    """BUFOUT rising at sr_b until t_f, then at sr_n + (sr_b - sr_n) exp(-(t - t_f) / tau)."""
    ts, vs, v = [], [], v_f - sr_b * t_f
    for i in range(n):
        t = i * dt
        ts.append(t)
        vs.append(v)
        r = sr_b if t < t_f else sr_n + (sr_b - sr_n) * math.exp(-(t - t_f) / tau)
        v += r * dt
    return ts, vs


@pytest.mark.parametrize("tau", [50e-9, 120e-9])
def test_boost_decay_known(tau):
    ts, vs = decaying_ramp(100e-9, tau, 3e6, 9e6)
    got = mb.boost_decay(ts, vs, 100e-9, 4.0, LV, [3e6, 3e6], [9e6, 9e6], dt=2e-9)
    assert got == pytest.approx(tau, rel=0.05)


def test_boost_decay_at_once_is_zero():
    ts, vs = decaying_ramp(100e-9, 1e-12, 3e6, 9e6)
    assert mb.boost_decay(ts, vs, 100e-9, 4.0, LV, [3e6, 3e6], [9e6, 9e6], dt=2e-9) < 3e-9


def test_boost_decay_swapped_tables_fail():
    ts, vs = decaying_ramp(100e-9, 50e-9, 3e6, 9e6)
    with pytest.raises(m.MeasureError):
        mb.boost_decay(ts, vs, 100e-9, 4.0, LV, [9e6, 9e6], [3e6, 3e6])


def test_boost_decay_past_the_window_fails():
    ts, vs = decaying_ramp(100e-9, 50e-9, 3e6, 9e6)
    with pytest.raises(m.MeasureError):
        mb.boost_decay(ts, vs, 100e-9, 0.5, LV, [3e6, 3e6], [9e6, 9e6])


def test_slew_boost_edges_like_a_slot():
    e = mb.slew_boost_edges(0, 3e-6, t1=3e-6)
    # the previous slot's window (0.48 us, ending 0.72 us before), then high from 10 ns before the step
    assert e[0] == pytest.approx((3e-6 - 10e-9 - 1.2e-6, 3e-6 - 10e-9 - 0.72e-6))
    assert e[1][0] == pytest.approx(3e-6 - 10e-9)
    assert e[3][0] == pytest.approx(6e-6 - 10e-9)
    with pytest.raises(m.MeasureError):
        mb.slew_boost_edges(1, 1e-6, t1=3e-6)


# ---- closed_loop_bw, inductance_at -------------------------------------------------------------------

FREQS = [10 ** (3 + i / 40) for i in range(241)]


@pytest.mark.parametrize("fu", [3e6, 8e6])
def test_closed_loop_bw_single_pole_is_fu(fu):
    loop = [fu / (1j * f) for f in FREQS]
    assert mb.closed_loop_bw(FREQS, loop) == pytest.approx(fu, rel=0.01)


def test_closed_loop_bw_two_poles_is_above_fu():
    # T = A / ((1 + j f / f1)(1 + j f / f2)), A f1 = 5 MHz, f2 = 20 MHz: the follower's bandwidth lies above
    # the loop's unity-gain frequency (about 4.5 MHz) and below f2
    a, f1, f2 = 1e4, 500.0, 20e6
    loop = [a / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) for f in FREQS]
    bw = mb.closed_loop_bw(FREQS, loop)
    assert 5e6 < bw < 20e6


def test_closed_loop_bw_no_follower_or_no_crossing_fails():
    with pytest.raises(m.MeasureError):
        mb.closed_loop_bw(FREQS, [0.1 / (1j * f) for f in FREQS])
    with pytest.raises(m.MeasureError):
        mb.closed_loop_bw(FREQS, [1e12 / (1j * f) for f in FREQS])


def test_inductance_at_known():
    fs = [1e5, 1e6, 1e7]
    assert mb.inductance_at(fs, [1, 10, 100], [2 * math.pi * f * 13e-6 for f in fs], 1e6) == pytest.approx(13e-6)


def test_inductance_at_capacitive_or_missing_fails():
    fs = [1e5, 1e6]
    with pytest.raises(m.MeasureError):
        mb.inductance_at(fs, [1, 1], [-5, -50], 1e6)
    with pytest.raises(m.MeasureError):
        mb.inductance_at(fs, [1, 1], [5, 50], 3e6)


# ---- ron_from_sweep -------------------------------------------------------------------------------

def test_ron_known():
    i = 20e-6
    vp = [0.3 + 400 * i, 2.5 + 900 * i]
    vm = [0.3 - 400 * i, 2.5 - 900 * i]
    assert mb.ron_from_sweep(vp, vm, i) == pytest.approx([400, 900], rel=1e-9)


def test_ron_swapped_sign_fails():
    i = 20e-6
    with pytest.raises(m.MeasureError):
        mb.ron_from_sweep([0.3 - 400 * i], [0.3 + 400 * i], i)


def test_ron_unequal_lengths_fail():
    with pytest.raises(m.MeasureError):
        mb.ron_from_sweep([1.0, 2.0], [1.0], 20e-6)


def test_ron_open_gate_fails():
    # an open gate: BUFOUT runs away by volts under 20 uA
    with pytest.raises(m.MeasureError):
        mb.ron_from_sweep([30.0], [-30.0], 20e-6)


# ---- wake_delay, travel_time -----------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1, -1])
def test_wake_delay_known(direction):
    # PD falls at 3 us, BUFOUT rests 0.8 us at 2.0 V, then slews at 5 V/us towards 2.0 +- 1.0 V: delay 0.8 us
    ts, vs = ramp(2.0, direction * 5e6, 3.8e-6, 6e-6, v_end=2.0 + direction * 1.0)
    got = mb.wake_delay(ts, vs, 3e-6, 2.0 + direction * 1.0, LV, [5e6, 5e6])
    assert got == pytest.approx(0.8e-6, abs=2e-9)


def test_wake_delay_ignores_a_glitch_before_the_drive():
    # a 0.15 V bump just after PD falls, then the slew from 3.8 us: still 0.8 us
    ts, vs = ramp(1.0, 5e6, 3.8e-6, 6e-6, v_end=2.5)
    vs = [v + (0.15 if 3.1e-6 <= t <= 3.3e-6 else 0.0) for t, v in zip(ts, vs)]
    assert mb.wake_delay(ts, vs, 3e-6, 2.5, LV, [5e6, 5e6]) == pytest.approx(0.8e-6, abs=2e-9)


def test_wake_delay_never_moves_fails():
    ts = [i * 1e-8 for i in range(600)]
    with pytest.raises(m.MeasureError):
        mb.wake_delay(ts, [1.0] * len(ts), 3e-6, 2.5, LV, [5e6, 5e6])


def test_wake_delay_no_step_fails():
    ts = [i * 1e-8 for i in range(600)]
    with pytest.raises(m.MeasureError):
        mb.wake_delay(ts, [2.45] * len(ts), 3e-6, 2.5, LV, [5e6, 5e6])


def test_travel_time_two_rates():
    # 10 V/us at 0.5 V, 2 V/us at 4.5 V, linear between: time = integral of dv / SR
    want = sum(0.04 / (10e6 + (2e6 - 10e6) * ((0.5 + (i + 0.5) * 0.04) - 0.5) / 4.0) for i in range(100))
    assert mb.travel_time(0.5, 4.5, LV, [10e6, 2e6]) == pytest.approx(want, rel=1e-3)
    assert mb.travel_time(4.5, 0.5, LV, [10e6, 2e6]) == pytest.approx(want, rel=1e-3)
    assert mb.travel_time(1.0, 2.0, LV, [5e6, 5e6]) == pytest.approx(0.2e-6, rel=1e-9)


def test_travel_time_zero_rate_fails():
    with pytest.raises(m.MeasureError):
        mb.travel_time(1.0, 2.0, LV, [0.0, 0.0])


# ---- err_pct ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("tm,tx,want", [(0.66, 0.60, 10.0), (0.54, 0.60, 10.0), (0.6, 0.6, 0.0)])
def test_err_pct_both_orders(tm, tx, want):
    assert mb.err_pct(tm, tx) == pytest.approx(want, rel=1e-9, abs=1e-12)


def test_err_pct_is_relative_to_transistors():
    # a model twice as slow is 100 % off, twice as fast 50 %
    assert mb.err_pct(1.2, 0.6) == pytest.approx(100.0)
    assert mb.err_pct(0.3, 0.6) == pytest.approx(50.0)


@pytest.mark.parametrize("tm,tx", [(0.5, 0.0), (0.5, -1.0), (-0.1, 0.5)])
def test_err_pct_rejects(tm, tx):
    with pytest.raises(m.MeasureError):
        mb.err_pct(tm, tx)


# ---- parameter file --------------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    p = {"a_v": 1.5, "b_hz": 12.5e6, "c_ohm": 432.1}
    path = tmp_path / "p.txt"
    mb.write_params(path, p, ["a comment"])
    assert mb.read_params(path) == pytest.approx(p, rel=1e-8)
    assert path.read_text().startswith("# a comment\n")


@pytest.mark.parametrize("text", ["a_v 1.5 2.0\n", "a_v\n", "a_v one\n", "a_v nan\n", "a_v 1\na_v 2\n"])
def test_params_garbled_fail(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        mb.read_params(path)


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        mb.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("name,value", [("a b", 1.0), ("x", float("nan")), ("y", float("inf"))])
def test_params_writer_rejects(tmp_path, name, value):
    with pytest.raises(m.MeasureError):
        mb.write_params(tmp_path / "p.txt", {name: value})


def test_interp_flat_outside_and_linear_inside():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 0.0]
    assert mb.interp(0.0, xs, ys) == 10.0
    assert mb.interp(5.0, xs, ys) == 0.0
    assert mb.interp(1.5, xs, ys) == pytest.approx(15.0)
    assert mb.interp(3.0, xs, ys) == pytest.approx(10.0)


# ---- the model under Icarus ---------------------------------------------------------------------

def ideal_params(vdda, sr=1e12, ugf=150e6, ron=1e-3, t_wake=0.0, lat=0.0, lout=1e-12, kick=None):
    """Parameters of an ideal buffer and gate: the ladder alone decides."""
    p = {}
    span = vdda - 0.6
    for cm, pos in mb.CMS.items():
        p[f"cm_{cm}_v"] = 0.3 + pos * span
        p[f"vos_{cm}_v"] = 0.0
        for mode in mb.MODES:
            for bo in mb.BOOSTS:
                p[f"ugf_{mode}_{bo}_{cm}_hz"] = ugf
                p[f"lout_{mode}_{bo}_{cm}_h"] = lout
    for k, f in enumerate(mb.SR_FRACS):
        p[f"sr_level_{k}_v"] = 0.3 + f * span
        for mode in mb.MODES:
            for bo in mb.BOOSTS:
                p[f"sr_{mode}_{bo}_rise_{k}_vps"] = sr
                p[f"sr_{mode}_{bo}_fall_{k}_vps"] = sr
    for mode in mb.MODES:
        for bo in mb.BOOSTS:
            p[f"lat_{mode}_{bo}_rise_s"] = lat
            p[f"lat_{mode}_{bo}_fall_s"] = lat
            p[f"ilim_{mode}_{bo}_src_a"] = 1.0
            p[f"ilim_{mode}_{bo}_snk_a"] = 1.0
    for k in range(mb.RON_N):
        p[f"ron_level_{k}_v"] = 0.3 + k * span / (mb.RON_N - 1)
        p[f"ron_{k}_ohm"] = ron
    p["tau_boost_fast_s"] = 1e-9
    p["tau_boost_eco_s"] = 1e-9
    p["t_wake_fast_s"] = t_wake
    p["t_wake_eco_s"] = t_wake
    for mode in mb.MODES:
        for cm in mb.CMS:
            for j in range(mb.KICK_N):
                p[f"kick_{mode}_{cm}_{j}_v"] = (kick or {}).get((mode, j), 0.0)
    return {k: p[k] for k in mb.param_names()}


def ladder_mean_closed_form(v0, v1, t, n=5, r=3e3, c=4e-12):
    """Mean of the n capacitor nodes of a uniform RC ladder, all at v0, its near end stepped to v1 at t = 0
    through no resistance, far end open. C dv/dt = -(1/R) T v with T tridiagonal (2 on the diagonal, 1
    in the last place, -1 beside it): eigenvalues 4 sin^2((2k-1) pi / (2 (2n+1))) / (RC) and
    eigenvectors sin((2k-1) j pi / (2n+1)), j = 1..n."""
    total = 0.0
    for k in range(1, n + 1):
        th = (2 * k - 1) * math.pi / (2 * n + 1)
        lam = 4 * math.sin(th / 2) ** 2 / (r * c)
        u = [math.sin(th * j) for j in range(1, n + 1)]
        norm = sum(x * x for x in u)
        proj = sum(u) * (v0 - v1) / norm       # the initial error's share in this mode
        total += proj * sum(u) / n * math.exp(-lam * t)
    return v1 + total


def test_closed_form_is_the_ladder():
    # the eigenpairs solve T u = lambda R C u (checks the closed form used below)
    n = 5
    for k in range(1, n + 1):
        th = (2 * k - 1) * math.pi / (2 * n + 1)
        lam = 4 * math.sin(th / 2) ** 2
        u = [0.0] + [math.sin(th * j) for j in range(1, n + 1)] + [0.0]
        for j in range(1, n + 1):
            tu = 2 * u[j] - u[j - 1] - (u[j + 1] if j < n else 0.0) - (u[j] if j == n else 0.0)
            assert tu == pytest.approx(lam * u[j], abs=1e-12)
    assert ladder_mean_closed_form(0.3, 4.7, 0.0) == pytest.approx(0.3)
    assert ladder_mean_closed_form(0.3, 4.7, 1e-3) == pytest.approx(4.7)


def build_tb(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not installed: the model's tests cannot run")
    return mb.build_model(str(tmp_path))


def stim_text(vdda, codes, pre):
    return (f"vdda {vdda} vddd 1.8\neco 0 " + " ".join(map(str, codes)) + " "
            + " ".join(f"{x:.6f}" for x in pre) + "\n")


def test_model_ladder_step_against_closed_form(tmp_path):
    # the tap sits at code 255 from the start; column 2 is precharged to 0.3 V; as SEL2 closes (slot 2)
    # the ideal buffer's level reaches the ladder through no resistance: its mean is the closed form
    vdda = 5.0
    vvp = build_tb(tmp_path)
    params = tmp_path / "p.txt"
    mb.write_params(params, ideal_params(vdda))
    wave = tmp_path / "w.dat"
    mb.run_model(vvp, str(tmp_path), str(params), stim_text(vdda, [255] * 12, [0.3] * 12), "t",
                 wave=str(wave), tstop_ns=5300)
    w = m.read_wrdata(str(wave), mb.SETTLE_NAMES)
    st, sv = w["sel2"]
    t_on = m.first_edge(st, sv, 0.9, True, name="SEL2")
    mt, mv = w["mean2"]
    hi = m.code_level(255, vdda)
    for dt in (10e-9, 30e-9, 100e-9, 300e-9):
        got = m.value_at(mt, mv, t_on + dt)
        want = ladder_mean_closed_form(0.3, hi, dt)
        assert got == pytest.approx(want, abs=0.01 + 0.01 * abs(want - hi)), f"at {dt * 1e9:.0f} ns"


def test_model_slew_limits_the_column(tmp_path):
    # the same step with a 4 V/us slew rate and the column fed through no resistance: the buffer moves
    # 0.3 -> 4.7 V in 1.1 us, so the column's near end at 0.55 us after slot 2's tap step is near 2.5 V,
    # and a falling step (slot 3) comes down at the same rate
    vdda = 5.0
    vvp = build_tb(tmp_path)
    params = tmp_path / "p.txt"
    mb.write_params(params, ideal_params(vdda, sr=4e6))
    wave = tmp_path / "w.dat"
    mb.run_model(vvp, str(tmp_path), str(params), stim_text(vdda, [0, 255, 0] + [0] * 9, [0.3, 0.3, 4.7] + [0.3] * 9),
                 "t", wave=str(wave), tstop_ns=7200)
    w = m.read_wrdata(str(wave), mb.SETTLE_NAMES)
    lt, lv = w["lvl"]
    t_up = m.first_edge(lt, lv, 2.5, True, name="lvl")
    ct, cv = w["col2"]
    # the buffer starts when the tap is at its middle (10 ns into the 20 ns edge): about 2.2 V in 0.55 us
    assert m.value_at(ct, cv, t_up + 0.55e-6) == pytest.approx(0.3 + 4e6 * 0.55e-6, abs=0.15)
    t_dn = m.first_edge(lt, lv, 2.5, False, name="lvl")
    ct3, cv3 = w["col3"]
    assert m.value_at(ct3, cv3, t_dn + 0.55e-6) == pytest.approx(4.7 - 4e6 * 0.55e-6, abs=0.15)


@pytest.mark.parametrize("lat", [0.0, 100e-9])
def test_model_latency_delays_the_slew(tmp_path, lat):
    # as above with a 100 ns latency: the column is 0.4 V behind (4 V/us for 100 ns), both directions
    vdda = 5.0
    vvp = build_tb(tmp_path)
    params = tmp_path / "p.txt"
    mb.write_params(params, ideal_params(vdda, sr=4e6, lat=lat))
    wave = tmp_path / "w.dat"
    mb.run_model(vvp, str(tmp_path), str(params), stim_text(vdda, [0, 255, 0] + [0] * 9, [0.3, 0.3, 4.7] + [0.3] * 9),
                 "t", wave=str(wave), tstop_ns=7200)
    w = m.read_wrdata(str(wave), mb.SETTLE_NAMES)
    lt, lv = w["lvl"]
    t_up = m.first_edge(lt, lv, 0.4, True, name="lvl")
    ct, cv = w["col2"]
    assert m.value_at(ct, cv, t_up + 0.5e-6) == pytest.approx(0.3 + 4e6 * (0.5e-6 - lat), abs=0.05)
    t_dn = m.first_edge(lt, lv, 4.6, False, name="lvl")
    ct3, cv3 = w["col3"]
    assert m.value_at(ct3, cv3, t_dn + 0.5e-6) == pytest.approx(4.7 - 4e6 * (0.5e-6 - lat), abs=0.05)


def test_model_missing_parameter_is_fatal(tmp_path):
    vvp = build_tb(tmp_path)
    p = ideal_params(5.0)
    del p["ron_3_ohm"]
    params = tmp_path / "p.txt"
    mb.write_params(params, p)
    with pytest.raises(m.MeasureError, match="ron_3_ohm"):
        mb.run_model(vvp, str(tmp_path), str(params), stim_text(5.0, [0] * 12, [0.3] * 12), "t", tstop_ns=500)


def test_model_garbled_line_is_fatal(tmp_path):
    vvp = build_tb(tmp_path)
    params = tmp_path / "p.txt"
    mb.write_params(params, ideal_params(5.0))
    with open(params, "a") as f:
        f.write("t_wake_eco_s zero\n")
    with pytest.raises(m.MeasureError, match="garbled"):
        mb.run_model(vvp, str(tmp_path), str(params), stim_text(5.0, [0] * 12, [0.3] * 12), "t", tstop_ns=500)


def test_model_missing_file_is_fatal(tmp_path):
    vvp = build_tb(tmp_path)
    with pytest.raises(m.MeasureError, match="cannot open"):
        mb.run_model(vvp, str(tmp_path), str(tmp_path / "none.txt"), stim_text(5.0, [0] * 12, [0.3] * 12), "t",
                     tstop_ns=500)


# ---- boost_ratio ---------------------------------------------------------------------------------

@pytest.mark.parametrize("rise,fall,want", [(3.0, 2.0, 2.0), (2.0, 3.0, 2.0)])
def test_boost_ratio_takes_the_smaller_direction(rise, fall, want):
    k = mb.BOOST_LEVEL
    p = {f"sr_fast_normal_rise_{k}_vps": 5e6, f"sr_fast_normal_fall_{k}_vps": 4e6,
         f"sr_fast_boost_rise_{k}_vps": rise * 5e6, f"sr_fast_boost_fall_{k}_vps": fall * 4e6}
    assert mb.boost_ratio(p, "fast") == pytest.approx(want)


def test_boost_ratio_swapped_polarity_reads_below_one():
    k = mb.BOOST_LEVEL
    p = {f"sr_fast_normal_rise_{k}_vps": 15e6, f"sr_fast_normal_fall_{k}_vps": 15e6,
         f"sr_fast_boost_rise_{k}_vps": 5e6, f"sr_fast_boost_fall_{k}_vps": 5e6}
    assert mb.boost_ratio(p, "fast") == pytest.approx(1 / 3)


def test_boost_ratio_missing_or_zero_fails():
    k = mb.BOOST_LEVEL
    with pytest.raises(KeyError):
        mb.boost_ratio({}, "fast")
    p = {f"sr_fast_normal_rise_{k}_vps": 0.0, f"sr_fast_normal_fall_{k}_vps": 4e6,
         f"sr_fast_boost_rise_{k}_vps": 1e6, f"sr_fast_boost_fall_{k}_vps": 1e6}
    with pytest.raises(m.MeasureError):
        mb.boost_ratio(p, "fast")


# ---- the model line (model/line.py) ----------------------------------------------------------------

def test_slot_codes_cover_every_code_once():
    codes = line.slot_codes()
    assert sorted(codes[:256]) == list(range(256))
    assert codes[256:] == [0, 255] * 4
    assert abs(codes[1] - codes[0]) == 107


def test_slot_codes_even_stride_refused():
    with pytest.raises(ValueError):
        line.slot_codes(stride=106)


def test_precharge_is_the_far_end():
    assert line.precharge_level(255, 5.0) == pytest.approx(0.3)
    assert line.precharge_level(128, 5.0) == pytest.approx(0.3)
    assert line.precharge_level(127, 5.0) == pytest.approx(4.7)
    assert line.precharge_level(0, 5.0) == pytest.approx(4.7)


def write_result(path, rows, means=None):
    """The model bench's result file: line column code target COLk mean, the mean equal to COLk unless given."""
    with open(path, "w") as f:
        for i, (ln, col, code, target, v) in enumerate(rows):
            mean = v if means is None else means[i]
            f.write(f"{ln} {col} {code} {target:.6e} {v:.6e} {mean:.6e}\n")


def test_read_result_error_and_worst_both_orders(tmp_path):
    rows = [(0, 1, 10, 0.4725, 0.4755), (0, 2, 20, 0.645, 0.640), (1, 1, 20, 0.645, 0.6451)]
    for order in (rows, rows[::-1]):
        path = tmp_path / "r.txt"
        write_result(path, order)
        got = line.read_result(path, nslots=3)
        by_col = line.worst_by(got, 1)
        by_code = line.worst_by(got, 2)
        assert by_col[1][0] == pytest.approx(3.0, abs=1e-3)    # mV, column 1's worst: code 10
        assert by_col[2][0] == pytest.approx(5.0, abs=1e-3)
        assert by_code[20][0] == pytest.approx(5.0, abs=1e-3)   # code 20's worst: column 2
        assert by_code[10][0] == pytest.approx(3.0, abs=1e-3)


def test_read_result_missing_release_fails(tmp_path):
    path = tmp_path / "r.txt"
    write_result(path, [(0, 1, 10, 0.4725, 0.4755)])
    with pytest.raises(m.MeasureError):
        line.read_result(path, nslots=2)


def test_read_result_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("0 1 10 0.47 nonsense 0.47\n")
    with pytest.raises(m.MeasureError):
        line.read_result(path, nslots=1)
    with pytest.raises(m.MeasureError):
        line.read_result(tmp_path / "none.txt", nslots=1)


def test_read_result_held_column_known_both_orders(tmp_path):
    rows = [(0, 1, 10, 0.4725, 0.4726), (0, 2, 20, 0.645, 0.6451), (1, 1, 20, 0.645, 0.6449)]
    means = [0.4725 - 0.0122, 0.645 + 0.0031, 0.645 - 0.0007]   # held: -12.2, +3.1, -0.7 mV
    for order in ((rows, means), (rows[::-1], means[::-1])):
        path = tmp_path / "r.txt"
        write_result(path, *order)
        got = line.read_result(path, nslots=3)
        held = {(r[0], r[1]): r[4] for r in got}
        assert held[(0, 1)] == pytest.approx(-12.2, abs=1e-3)      # signed, in mV, against the target
        assert held[(0, 2)] == pytest.approx(3.1, abs=1e-3)
        w = line.worst_held(got)
        assert (w[0], w[1]) == (0, 1) and w[4] == pytest.approx(-12.2, abs=1e-3)
        # the near end is still |COLk - target|, read apart from the mean
        assert {(r[0], r[1]): r[3] for r in got}[(0, 1)] == pytest.approx(0.1, abs=1e-3)


def test_read_result_held_column_nan_or_missing_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("0 1 10 0.4725 0.4726 nan\n")
    with pytest.raises(m.MeasureError):
        line.read_result(path, nslots=1)
    path.write_text("0 1 10 0.4725 0.4726\n")                  # the mean's field missing
    with pytest.raises(m.MeasureError):
        line.read_result(path, nslots=1)
    with pytest.raises(m.MeasureError):
        line.worst_held([])


def test_model_line_page_reports_the_held_column(tmp_path, monkeypatch):
    # one corner's results (the others failed): near end and held column side by side, each worst at its
    # own release (near end: line 0 column 6; held column: line 2 column 7, negative)
    full = [(i // 12, i % 12 + 1, code, 0.1 + 0.001 * (code % 7), -0.2) for i, code in enumerate(range(256))]
    full[5] = (0, 6, 5, 0.25, -0.2)
    full[30] = (2, 7, 30, 0.1, -14.5)
    results = {("tt", "fast"): (full, 60.0), ("tt", "economy"): (full, 120.0)}
    bench = "settle_err_pct = 5.0\nsettle_err_pct = 2.0\n"
    monkeypatch.setattr(line, "DOC", str(tmp_path / "page.rst"))
    monkeypatch.setattr(line, "commit", lambda: "abc1234")
    import datetime
    line.write_doc(results, {"tt": bench}, [], datetime.datetime(2026, 1, 1), 1.0, 1)
    text = (tmp_path / "page.rst").read_text()
    summary = [ln for ln in text.splitlines() if ln.startswith("tt         fast")][0]
    assert summary.split()[2:11] == ["0.250", "0,", "6,", "5", "-14.500", "2,", "7,", "30", "60"]
    assert "tt fast: 1 of 256 releases at 10 mV or more" in text
    assert "ss_cold    fast      failed" in text


# ---- the step set (step decks, slot_settle, step_rows) ---------------------------------------------

def test_step_set_lists_every_step_in_slot_order():
    got = mb.step_set({"X": (0, 255, 0, 15), "Y": (255, 240)})
    assert got == [("X", 2, 0, 255), ("X", 3, 255, 0), ("X", 4, 0, 15), ("Y", 2, 255, 240)]


@pytest.mark.parametrize("deck", [(0,), (0, 0, 255), (0, 256), (0, 12.5), tuple(range(13))])
def test_step_set_refuses_a_garbled_deck(deck):
    with pytest.raises(m.MeasureError):
        mb.step_set({"X": deck})


def test_step_set_covers_sizes_directions_and_places():
    # the specified set: small (1/16 of the range or less), partial (about half) and full scale, both
    # directions, at mid-scale and near both rails
    kinds = {mb.step_kind(c0, c1) for _, _, c0, c1 in mb.step_set()}
    for size, places in (("small", ("low rail", "mid-scale", "high rail")),
                         ("partial", ("low rail", "mid-scale", "high rail")), ("full", ("rail to rail",))):
        for d in ("rising", "falling"):
            for place in places:
                assert f"{size}, {d}, {place}" in kinds
    for _, _, c0, c1 in mb.step_set():
        if mb.step_kind(c0, c1).startswith("small"):
            assert abs(c1 - c0) * 16 <= 255
    # deck A opens with the settle stimulus: model_agreement is read on its slots 2 and 3
    assert mb.STEP_DECKS["A"][:3] == (0, 255, 0)


def test_step_kind_words():
    assert mb.step_kind(0, 255) == "full, rising, rail to rail"
    assert mb.step_kind(255, 240) == "small, falling, high rail"
    assert mb.step_kind(64, 192) == "partial, rising, mid-scale"
    assert mb.step_kind(16, 0) == "partial, falling, low rail"   # 16 codes is over 1/16 of 255


def test_step_precharge_is_the_previous_slot():
    pre = mb.step_precharge((0, 255, 0, 128), 5.0)
    assert pre[:4] == pytest.approx([0.3, 0.3, 4.7, 0.3])
    assert pre[4:] == pytest.approx([2.5] * 8)
    assert len(pre) == 12


def test_step_stim_has_twelve_codes_and_levels():
    text = mb.step_stim((0, 255, 0), 5.0, 1.8)
    first, second = text.splitlines()
    assert first == "vdda 5.0 vddd 1.8"
    f = second.split()
    assert f[0] == "eco" and f[1] == "0"
    assert [int(x) for x in f[2:14]] == [0, 255] + [0] * 10
    assert [float(x) for x in f[14:]] == pytest.approx([0.3, 0.3, 4.7] + [2.5] * 9)


def test_deck_steps_taps_and_precharges():
    mb.ENV.update(header="/h.spice", netlist="/n.spice", vdd=5.0, vddd=1.8)
    text = mb.deck_steps("X", (0, 255, 0))
    # slot 2's tap moves 10 ns after its s_latch (3460 + 1200 ns), slot 3's a slot later
    assert "4670n {0.3+0*(vdd-0.6)/255} 4690n {0.3+255*(vdd-0.6)/255}" in text
    assert "5870n {0.3+255*(vdd-0.6)/255} 5890n {0.3+0*(vdd-0.6)/255}" in text
    assert ".ic v(COL3)=4.700000 v(xc3.n1)=4.700000" in text
    assert "tran 5n 7160n" in text        # the settle bench's length for three slots
    assert "wrdata steps_X.dat v(lvl) v(slat) v(SEL1)" in text
    assert "set num_threads=1" in text


VDDD = 1.8


def step_record(codes, vdda, taus, t_end_ns=None, dt=1e-9, hold=None):
    """A step deck's record: s_latch and SELk as the sequencer makes them (slot k from 3460 + (k-1) 1200 ns,
    SELk high on clocks 0..28), the tap stepping 10 ns after s_latch, and COLk reaching its level as
    target + (start - target) exp(-(t - t_s) / tau_k) from t_s = s_latch + 30 ns (no move before)."""
    n = len(codes)
    t_end = 1e-9 * (t_end_ns or mb.step_tstop_ns(codes))
    ts = [i * dt for i in range(int(t_end / dt) + 1)]
    w = {nm: (ts, []) for nm in mb.step_names()}
    lv = [m.code_level(c, vdda) for c in codes]
    pre = mb.step_precharge(codes, vdda)
    for t in ts:
        tn = t * 1e9
        slot = int((tn - mb.TSLOT1_NS) // mb.TSLOT_NS) + 1 if tn >= mb.TSLOT1_NS else 0
        into = tn - mb.TSLOT1_NS - (slot - 1) * mb.TSLOT_NS
        w["slat"][1].append(1.0 if 1 <= slot <= 12 and into < 40 else 0.0)
        # the tap: slot k-1's level until 10 ns into slot k, its own from 30 ns
        k = min(max(slot, 1), n)
        if slot < 2 or slot > n:
            lvl = lv[k - 1]
        elif into < 10:
            lvl = lv[slot - 2]
        elif into < 30:
            lvl = lv[slot - 2] + (lv[slot - 1] - lv[slot - 2]) * (into - 10) / 20
        else:
            lvl = lv[slot - 1]
        w["lvl"][1].append(lvl)
        for j in range(1, 13):
            on = slot == j and j <= n and into < 29 * 40
            w[f"sel{j}"][1].append(VDDD if on else 0.0)
            if j > n:
                v = pre[j - 1]
            else:
                ts_j = 1e-9 * (mb.TSLOT1_NS + (j - 1) * mb.TSLOT_NS + 30)
                if t < ts_j:
                    v = pre[j - 1]
                else:
                    tau = taus[j - 1]
                    v = lv[j - 1] + (pre[j - 1] - lv[j - 1]) * math.exp(-(t - ts_j) / tau)
                    if hold is not None and j == hold[0] and t > ts_j + hold[1]:
                        v = lv[j - 1] + 0.05   # thrown off and never back: no figure
            w[f"col{j}"][1].append(v)
            w[f"mean{j}"][1].append(v)
    return w


def want_settle(codes, vdda, taus, k):
    d = abs(m.code_level(codes[k - 1], vdda) - m.code_level(codes[k - 2], vdda))
    return 30e-9 + taus[k - 1] * math.log(d / 0.010)


def test_slot_settle_known_answer_both_directions():
    codes = (0, 255, 0, 15)
    taus = [10e-9, 80e-9, 40e-9, 25e-9]
    w = step_record(codes, 5.0, taus)
    got = mb.step_times(w, codes, 5.0, VDDD)
    assert set(got) == {2, 3, 4}
    for k in (2, 3, 4):
        assert got[k] == pytest.approx(want_settle(codes, 5.0, taus, k), abs=2e-9), f"slot {k}"
    # a factor of 2 in a time constant shows
    w2 = step_record(codes, 5.0, [10e-9, 160e-9, 40e-9, 25e-9])
    assert mb.step_times(w2, codes, 5.0, VDDD)[2] > 1.5 * got[2] - 30e-9


def test_slot_settle_wrong_level_or_unsettled_fails():
    codes = (0, 255, 0)
    w = step_record(codes, 5.0, [10e-9, 60e-9, 60e-9])
    with pytest.raises(m.MeasureError, match="applied"):
        mb.slot_settle(w, 2, 254, 5.0, VDDD)
    w = step_record(codes, 5.0, [10e-9, 60e-9, 60e-9], hold=(3, 300e-9))
    with pytest.raises(m.MeasureError, match="window"):
        mb.step_times(w, codes, 5.0, VDDD)


def test_slot_settle_missing_select_fails():
    codes = (0, 255)
    w = step_record(codes, 5.0, [10e-9, 60e-9])
    ts = w["sel2"][0]
    w["sel2"] = (ts, [0.0] * len(ts))
    with pytest.raises(m.MeasureError, match="SEL2"):
        mb.slot_settle(w, 2, 255, 5.0, VDDD)


def test_step_rows_model_against_transistors():
    decks = {"X": (0, 255, 0), "Y": (255, 240)}
    xt = {"X": [10e-9, 80e-9, 50e-9], "Y": [10e-9, 40e-9]}
    mo = {"X": [10e-9, 88e-9, 45e-9], "Y": [10e-9, 20e-9]}
    waves = {k: (step_record(c, 5.0, xt[k]), step_record(c, 5.0, mo[k])) for k, c in decks.items()}
    rows = mb.step_rows(waves, decks, 5.0, VDDD)
    assert [r[:4] for r in rows] == [("X", 2, 0, 255), ("X", 3, 255, 0), ("Y", 2, 255, 240)]
    for (name, k, _, _, tx, tm, e) in rows:
        wx = want_settle(decks[name], 5.0, xt[name], k)
        wm = want_settle(decks[name], 5.0, mo[name], k)
        assert tx == pytest.approx(wx, abs=2e-9)
        assert tm == pytest.approx(wm, abs=2e-9)
        assert e == pytest.approx(100 * abs(wm - wx) / wx, abs=0.5)
    # the model early on the small step: about half the transistors' time, not the other way round
    assert rows[2][5] < rows[2][4]


def test_step_rows_missing_deck_fails():
    decks = {"X": (0, 255), "Y": (255, 240)}
    w = step_record(decks["X"], 5.0, [10e-9, 50e-9])
    with pytest.raises(m.MeasureError, match="Y"):
        mb.step_rows({"X": (w, w)}, decks, 5.0, VDDD)


def test_write_wrdata_round_trip_and_cut(tmp_path):
    codes = (0, 255, 0)
    w = step_record(codes, 5.0, [10e-9, 60e-9, 60e-9])
    path = tmp_path / "s.dat"
    mb.write_wrdata(str(path), w, mb.SETTLE_NAMES, 1e-9 * mb.SETTLE_TSTOP_NS)
    back = m.read_wrdata(str(path), mb.SETTLE_NAMES)
    t, v = back["col2"]
    assert t[-1] == pytest.approx(1e-9 * mb.SETTLE_TSTOP_NS, abs=1.01e-9)
    assert m.value_at(t, v, 5e-6) == pytest.approx(m.value_at(*w["col2"], 5e-6), abs=1e-6)
    with pytest.raises(m.MeasureError):
        mb.write_wrdata(str(path), w, mb.SETTLE_NAMES, -1.0)


def test_model_wave_all_matches_the_settle_wave(tmp_path):
    # the model bench's two records of one run: every column of +wave_all is the same signal as +wave's
    vdda = 5.0
    vvp = build_tb(tmp_path)
    params = tmp_path / "p.txt"
    mb.write_params(params, ideal_params(vdda, sr=8e6))
    codes = (0, 255, 0)
    mb.run_model(vvp, str(tmp_path), str(params), mb.step_stim(codes, vdda, 1.8), "t",
                 wave=str(tmp_path / "w.dat"), wave_all=str(tmp_path / "a.dat"), tstop_ns=mb.step_tstop_ns(codes))
    w = m.read_wrdata(str(tmp_path / "w.dat"), mb.SETTLE_NAMES)
    a = m.read_wrdata(str(tmp_path / "a.dat"), mb.step_names())
    for k in mb.SETTLE_NAMES:
        assert a[k][1] == pytest.approx(w[k][1], abs=1e-6), k
    # and the step times read on it: the 8 V/us ramp over 4.4 V takes 0.55 us from the tap's move, and
    # with no gate resistance the near end is BUFOUT
    got = mb.step_times(a, codes, vdda, 1.8)
    assert got[2] == pytest.approx(got[3], rel=0.05)
    assert got[2] == pytest.approx(0.02e-6 + 4.4 / 8e6, abs=0.03e-6)


# ---- sweep_bench: one deck for a bench's configurations ---------------------------------------------

def test_sweep_bench_runs_the_bench_once_per_configuration():
    mb.ENV.update(header="/h.spice", netlist="/n.spice", vdd=5.0, vddd=1.8)
    text = mb.sweep_bench("offset.sp", {"cmpos": 0.0}, [([mb.tap_alter(pos)], []) for pos in (0.0, 0.5, 1.0)])
    ctl = text.split("\n.control\n", 1)[1].split("\n.endc", 1)[0].splitlines()
    assert ctl[0] == "set num_threads=1" and ctl.count("set num_threads=1") == 1
    assert ctl.count("op") == 3 and "reset" not in ctl
    # each configuration sets the tap's level (0.3 + cmpos (VDDA - 0.6)) before its run
    assert ".param cmpos=0.0" in text
    i_lo, i_mid, i_hi = (ctl.index(f"alter Vlvl dc={v}") for v in ("0.3", "2.5", "4.7"))
    ops = [i for i, ln in enumerate(ctl) if ln == "op"]
    assert i_lo < ops[0] < i_mid < ops[1] < i_hi < ops[2]
    assert ctl[-1].startswith("echo")


def test_sweep_bench_renames_each_configuration():
    mb.ENV.update(header="/h.spice", netlist="/n.spice", vdd=5.0, vddd=1.8)
    cfg = [([mb.tap_alter(p)] + mb.LOOP_AC_RESTORE,
            [("loop_v.dat", f"v{i}.dat"), (mb.LOOP_I_WRITE, mb.LOOP_I_WRITE.replace("loop_i.dat", f"i{i}.dat")
                                           + f"\nwrdata z{i}.dat real(v(BUFOUT)) imag(v(BUFOUT))")])
           for i, p in enumerate((0.0, 1.0))]
    text = mb.sweep_bench("loop.sp", {"cmpos": 0.0, "column": 0, "boost": 0, "eco": 0}, cfg)
    ctl = text.split("\n.control\n", 1)[1]
    for i in (0, 1):
        assert f"wrdata v{i}.dat" in ctl and f"wrdata i{i}.dat" in ctl and f"wrdata z{i}.dat" in ctl
    assert "loop_v.dat" not in ctl and "loop_i.dat" not in ctl
    # the voltage injection comes back before each configuration's first run
    assert ctl.count("alter Vinj acmag=1") == 2
    assert ctl.index("wrdata i0.dat") < ctl.index("wrdata z0.dat") < ctl.index("alter Vlvl dc=4.7")


def test_sweep_bench_refuses_a_missing_rename_or_source():
    mb.ENV.update(header="/h.spice", netlist="/n.spice", vdd=5.0, vddd=1.8)
    with pytest.raises(m.MeasureError, match="rename"):
        mb.sweep_bench("offset.sp", {"cmpos": 0.0}, [([], [("no_such.dat", "x.dat")])])
    with pytest.raises(m.MeasureError, match="alters no source"):
        mb.sweep_bench("offset.sp", {"cmpos": 0.0}, [(["alter Vnone dc=1"], [])])
    with pytest.raises(m.MeasureError, match="alters no source"):
        mb.sweep_bench("offset.sp", {"cmpos": 0.0}, [(["alterparam cmpos=1"], [])])


# ---- the boost release (M8): release_table, release_peak, release_slots, the model's kick ---------------

def kicked(t_f, shape, t_end=2e-6, dt=1e-9, level=2.5, before=0.0):
    """BUFOUT at `level` + `before` until t_f, then level + shape(t - t_f)."""
    ts = [i * dt for i in range(int(t_end / dt) + 1)]
    return ts, [level + (before if t < t_f else shape(t - t_f)) for t in ts]


def test_release_table_known_answer():
    # 3 ns after the pin's fall (the shifter), +40 mV decaying with 30 ns, then a -15 mV lobe around 100 ns;
    # 9 mV of the boost units' offset before
    shape = lambda x: -0.009 if x < 3e-9 else (0.040 * math.exp(-(x - 3e-9) / 30e-9)
                                                - 0.015 * math.exp(-((x - 100e-9) / 30e-9) ** 2))
    ts, vs = kicked(1e-6, shape, before=-0.009)
    tab = mb.release_table(ts, vs, 1e-6, 10e-9, 41, 660e-9)
    assert len(tab) == 41
    assert tab[0] == pytest.approx(-0.009, abs=1e-4)      # BOOST high: the level before, less the rest level
    assert tab[1] == pytest.approx(shape(10e-9), abs=1e-4)
    assert tab[10] == pytest.approx(shape(100e-9), abs=1e-4)
    assert tab[10] < -0.010
    assert tab[40] == pytest.approx(shape(400e-9), abs=1e-4)
    # a kick the other way reads the other sign
    ts, vs = kicked(1e-6, lambda x: -shape(x), before=0.009)
    assert mb.release_table(ts, vs, 1e-6, 10e-9, 41, 660e-9)[10] > 0.010


def test_release_table_against_the_rest_level():
    # BUFOUT comes to rest 9 mV above where it stood with BOOST high: entry 0 reads -9 mV
    ts, vs = kicked(1e-6, lambda x: 0.009 * (1 - math.exp(-x / 50e-9)))
    tab = mb.release_table(ts, vs, 1e-6, 10e-9, 41, 660e-9)
    assert tab[0] == pytest.approx(-0.009, abs=1e-4)
    assert tab[-1] == pytest.approx(-0.009 * math.exp(-8), abs=1e-4)


def test_release_table_refuses_a_moving_column_or_a_short_record():
    ts, vs = kicked(1e-6, lambda x: 0.0)
    vs = [v + (0.02 * (t - 0.9e-6) / 0.1e-6 if 0.9e-6 < t < 1e-6 else 0.0) for t, v in zip(ts, vs)]
    with pytest.raises(m.MeasureError, match="not at rest"):
        mb.release_table(ts, vs, 1e-6, 10e-9, 41, 660e-9)
    ts, vs = kicked(1e-6, lambda x: 0.0, t_end=1.3e-6)
    with pytest.raises(m.MeasureError, match="outside"):
        mb.release_table(ts, vs, 1e-6, 10e-9, 41, 660e-9)
    with pytest.raises(m.MeasureError, match="past"):
        mb.release_table(ts, vs, 1e-6, 20e-9, 41, 660e-9)


@pytest.mark.parametrize("tab,want", [([0.0, 0.03, -0.04, 0.01], -0.04), ([0.0, -0.03, 0.04, 0.01], 0.04),
                                      ([0.002, -0.001], 0.002)])
def test_release_peak_both_orders(tab, want):
    assert mb.release_peak(tab) == pytest.approx(want)


def test_release_peak_empty_fails():
    with pytest.raises(m.MeasureError):
        mb.release_peak([])


@pytest.mark.parametrize("mode", [0, 1])
def test_release_slots_read_a_slot_after_each_move(mode):
    slot = 1.2e-6 * (1 + mode)
    pulses, moves, reads = mb.release_slots(mode)
    assert len(pulses) == 6 and len(reads) == 3
    for a, b in pulses:
        assert b - a == pytest.approx(0.4 * slot)
    for r in reads:
        assert r in [b for _, b in pulses]
        # no tap move in the read slot or the 0.6 slot before its fall's window ends
        assert all(not (r - 0.4 * slot - 0.6 * slot < mv < r + 0.55 * slot) for mv in moves)
    # each read comes a whole slot after the tap's move
    assert reads[1] - moves[0] == pytest.approx(slot + 0.4 * slot - 10e-9)


def test_model_release_kick_follows_the_table(tmp_path):
    # an ideal buffer and gate: COL2 is BUFOUT. The fast table holds +50 mV from 100 to 200 ns after BOOST
    # falls and 5 mV at entry 0 (while BOOST is high); the economy one -50 mV, which a fast line must not use
    vdda = 5.0
    kick = {("fast", 0): 0.005}
    for j in range(10, 21):
        kick[("fast", j)] = 0.05
        kick[("eco", j)] = -0.05
    vvp = build_tb(tmp_path)
    params = tmp_path / "p.txt"
    mb.write_params(params, ideal_params(vdda, kick=kick))
    codes = (128, 128, 128)
    mb.run_model(vvp, str(tmp_path), str(params), mb.step_stim(codes, vdda, 1.8), "t",
                 wave_all=str(tmp_path / "a.dat"), tstop_ns=mb.step_tstop_ns(codes))
    w = m.read_wrdata(str(tmp_path / "a.dat"), mb.step_names())
    level = m.code_level(128, vdda)
    t2 = 1e-9 * (mb.TSLOT1_NS + mb.TSLOT_NS)          # slot 2's s_latch; BOOST falls 0.48 us later
    t_f = t2 + 0.48e-6
    ct, cv = w["col2"]
    assert m.value_at(ct, cv, t_f - 0.2e-6) - level == pytest.approx(0.005, abs=1e-3)
    assert m.value_at(ct, cv, t_f + 0.15e-6) - level == pytest.approx(0.05, abs=2e-3)
    assert m.value_at(ct, cv, t_f + 0.05e-6) - level == pytest.approx(0.0, abs=2e-3)
    assert m.value_at(ct, cv, t_f + 0.5e-6) - level == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("tau", [50e-9, 200e-9])
def test_model_release_kick_in_a_step_grows_with_the_boost_decay(tmp_path, tau):
    # BOOST falls 0.48 us into a 4 V/us full-scale step, 1.9 V short of the level (M8's a = 0): the table
    # (+50 mV from 100 to 200 ns) lands weighted 1 - exp(-x / tau_b), x the time since the fall, on top of
    # the column without it (the ideal buffer's rates and bandwidth are the same boosted and not, so tau_b
    # moves nothing else). A weight of 1 or 0 throughout, or tau_b read twice too long or short, fails
    vdda = 5.0
    kick = {("fast", j): 0.05 for j in range(10, 21)}
    vvp = build_tb(tmp_path)
    codes = (0, 255)
    cols = []
    for tag, k in (("with", kick), ("without", None)):
        p = ideal_params(vdda, sr=4e6, kick=k)
        p["tau_boost_fast_s"] = tau
        params = tmp_path / f"p_{tag}.txt"
        mb.write_params(params, p)
        mb.run_model(vvp, str(tmp_path), str(params), mb.step_stim(codes, vdda, 1.8), tag,
                     wave_all=str(tmp_path / f"{tag}.dat"), tstop_ns=mb.step_tstop_ns(codes))
        cols.append(m.read_wrdata(str(tmp_path / f"{tag}.dat"), mb.step_names())["col2"])
    t_f = 1e-9 * (mb.TSLOT1_NS + mb.TSLOT_NS) + 0.48e-6
    for x in (110e-9, 150e-9, 190e-9):
        got = m.value_at(*cols[0], t_f + x) - m.value_at(*cols[1], t_f + x)
        assert got == pytest.approx(0.05 * (1 - math.exp(-x / tau)), abs=1.5e-3), f"at {x * 1e9:.0f} ns"
    for x in (0.05e-6, 0.3e-6):   # outside the table's lobe: no kick
        assert m.value_at(*cols[0], t_f + x) == pytest.approx(m.value_at(*cols[1], t_f + x), abs=1e-4)


def test_release_table_reaches_the_high_rails_late_kick():
    # the release run at the high rail (tt): a -5 mV lobe 420 ns after BOOST falls, as the last boost units
    # let go on their ramped gates; the bench's table (KICK_N points of KICK_DT, rest level 0.55 slot after)
    # must hold it, and the model must have as many points
    shape = lambda x: -0.005 * math.exp(-((x - 420e-9) / 15e-9) ** 2)
    ts, vs = kicked(1e-6, shape)
    tab = mb.release_table(ts, vs, 1e-6, mb.KICK_DT, mb.KICK_N, 0.55 * mb.SLOT_S)
    assert len(tab) == mb.KICK_N
    assert tab[42] == pytest.approx(-0.005, abs=2e-4)
    assert mb.release_peak(tab) == pytest.approx(-0.005, abs=2e-4)
    sv = open(os.path.join(mb.ROOT, "model", "channel_model.sv")).read()
    assert re.search(rf"localparam int\s+NKICK\s*=\s*{mb.KICK_N};", sv)
    # economy: twice the step, still before its rest level
    assert (mb.KICK_N - 1) * 2 * mb.KICK_DT < 0.55 * 2 * mb.SLOT_S
