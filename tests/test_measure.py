"""Tests of the benches' measurements (benches/measure.py and the post scripts): known answers,
both orders where a worst is picked, and missing or garbled inputs, which must fail."""

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402
import post_line  # noqa: E402
import post_idd  # noqa: E402
import post_loop  # noqa: E402
import post_settle  # noqa: E402
import post_startup  # noqa: E402
import post_wake  # noqa: E402
import trim  # noqa: E402

CASES = os.path.join(HERE, "cases")


def expo(target, step, tau, t0, t_end, n=4000):
    """v(t) = target - step exp(-(t - t0)/tau) after t0, flat at target - step before it."""
    ts = [t_end * i / n for i in range(n + 1)]
    vs = [target - step * (math.exp(-(t - t0) / tau) if t >= t0 else 1.0) for t in ts]
    return ts, vs


# ---- settle_time -------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [4.4, -4.4])
def test_settle_time_exponential_both_directions(step):
    # last time |err| >= 10 mV: tau ln(|step| / 0.01) after t0 = 100 ns
    tau = 100e-9
    ts, vs = expo(2.5, step, tau, 100e-9, 2e-6)
    got = m.settle_time(ts, vs, 2.5, 100e-9, 1.9e-6)
    assert got == pytest.approx(tau * math.log(4.4 / 0.01), rel=0.01)


def test_settle_time_counts_from_window_start():
    tau = 100e-9
    ts, vs = expo(2.5, 1.0, tau, 300e-9, 3e-6)
    # window opens 200 ns before the step: the figure includes that wait
    got = m.settle_time(ts, vs, 2.5, 100e-9, 2.9e-6)
    assert got == pytest.approx(200e-9 + tau * math.log(100), rel=0.01)


def test_settle_time_last_exit_of_ringing():
    # a ring that leaves the band again at 600 ns, after first entering it at 300 ns
    ts = [i * 1e-9 for i in range(1001)]
    vs = []
    for t in ts:
        if t < 300e-9:
            vs.append(1.0)
        elif 590e-9 <= t <= 610e-9:
            vs.append(0.05)
        else:
            vs.append(0.0)
    got = m.settle_time(ts, vs, 0.0, 0.0, 900e-9)
    assert got == pytest.approx(610e-9, abs=2e-9)


def test_settle_time_still_out_at_end_fails():
    ts, vs = expo(2.5, 4.4, 500e-9, 0.0, 1.2e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(ts, vs, 2.5, 0.0, 1.2e-6)


def test_settle_time_reversed_window_fails():
    ts, vs = expo(2.5, 1.0, 100e-9, 0.0, 1e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(ts, vs, 2.5, 0.9e-6, 0.1e-6)


# ---- edges, levels, files ----------------------------------------------------------------------

def pulse(t_rise, t_fall, high=1.8, t_end=2e-6, edge=1e-9, n=2000):
    ts = [t_end * i / n for i in range(n + 1)]
    vs = []
    for t in ts:
        if t < t_rise or t > t_fall + edge:
            vs.append(0.0)
        elif t < t_rise + edge:
            vs.append(high * (t - t_rise) / edge)
        elif t < t_fall:
            vs.append(high)
        else:
            vs.append(high * (1 - (t - t_fall) / edge))
    return ts, vs


def test_edges_rising_and_falling_are_not_swapped():
    ts, vs = pulse(0.5e-6, 1.5e-6)
    assert m.first_edge(ts, vs, 0.9, True) == pytest.approx(0.5e-6, abs=2e-9)
    assert m.first_edge(ts, vs, 0.9, False) == pytest.approx(1.5e-6, abs=2e-9)


def test_missing_edge_fails():
    ts, vs = pulse(0.5e-6, 1.5e-6)
    with pytest.raises(m.MeasureError):
        m.first_edge(ts, vs, 0.9, True, after=1.0e-6)


def test_code_levels():
    assert m.code_level(0, 5.0) == pytest.approx(0.3)
    assert m.code_level(255, 5.0) == pytest.approx(4.7)
    assert m.code_level(128, 5.0) == pytest.approx(0.3 + 128 * 4.4 / 255)
    with pytest.raises(m.MeasureError):
        m.code_level(256, 5.0)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "nan.dat", "absent.dat"])
def test_bad_files_fail(name):
    cols = ["a"] if name == "nan.dat" else ["a", "b"]
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, name), cols)


def test_value_outside_record_fails():
    with pytest.raises(m.MeasureError):
        m.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# ---- line and settle figures -------------------------------------------------------------------

def line_waves(vdda, vddd, slots, err_v, swap_sel=False):
    """Synthetic line: slot k from 1 us + (k-1) 1.2 us, SELk high over its first 1.16 us; COLk reaches
    its target plus err_v[k-1] 100 ns in; the ladder mean lags by 5 mV."""
    n = 2000
    t_end = 1e-6 + 12 * 1.2e-6
    ts = [t_end * i / n for i in range(n + 1)]
    waves = {}
    lvl = []
    for t in ts:
        k = min(max(int((t - 1e-6) // 1.2e-6), 0), 11)
        lvl.append(m.code_level(post_line.PATTERN[k], vdda))
    waves["lvl"] = (ts, lvl)
    for k in range(1, slots + 1):
        s0 = 1e-6 + (k - 1) * 1.2e-6
        if swap_sel:
            _, sv = pulse(s0, s0 + 1.16e-6, high=vddd, t_end=t_end, n=n)
            sv = [vddd - x for x in sv]
        else:
            _, sv = pulse(s0, s0 + 1.16e-6, high=vddd, t_end=t_end, n=n)
        waves[f"sel{k}"] = (ts, sv)
        target = m.code_level(post_line.PATTERN[k - 1], vdda)
        pre = vdda - target
        col = [pre if t < s0 + 100e-9 else target + err_v[k - 1] for t in ts]
        waves[f"col{k}"] = (ts, col)
        waves[f"mean{k}"] = (ts, [x - 0.005 for x in col])
    return waves


def test_line_errors_known():
    errs = [0.001 * k for k in range(1, 13)]
    errs[4] = -0.007
    rows = post_line.line_figures(line_waves(5.0, 1.8, 12, errs), 5.0, 12, 1.8)
    assert [r[1] for r in rows] == pytest.approx([abs(1e3 * e) for e in errs], abs=1e-6)
    assert rows[0][2] == pytest.approx(1.0 - 5.0, abs=1e-6)


def test_line_inverted_select_fails():
    errs = [0.001] * 12
    with pytest.raises(m.MeasureError):
        # with SEL inverted its first fall is at the slot's start, where the tap does not match
        post_line.line_figures(line_waves(5.0, 1.8, 3, errs, swap_sel=True), 5.0, 3, 1.8)


def test_line_wrong_supply_fails():
    errs = [0.001] * 12
    with pytest.raises(m.MeasureError):
        post_line.line_figures(line_waves(5.0, 1.8, 3, errs), 4.5, 3, 1.8)


def held_waves(vdda, vddd, rel_mv, held_mv, d_s=3e-9, d_sb=12e-9, slope=1e6, t_end=None,
               swap_pair=False, slots=12):
    """Synthetic line with its 5 V select pairs, as breakpoints: slot k from 1 us + (k-1) 1.2 us, SELk high
    over its first 1.16 us (1 ns edges); S_k follows SELk's fall d_s later, SB_k rises d_sb later (2 ns
    edges). The ladder's mean sits at target + rel_mv as SELk falls, moves to target + held_mv 5 ns after
    the later edge, then drifts at `slope` V/s, so a reading at the wrong moment misses."""
    t0, ts_ = 1e-6, 1.2e-6
    last_fall = t0 + 11 * ts_ + 1.16e-6
    t_end = t_end if t_end is not None else last_fall + 0.6e-6
    waves = {}
    lt, lv = [0.0], [m.code_level(post_line.PATTERN[0], vdda)]
    for k in range(12):
        s0 = t0 + k * ts_
        lvl = m.code_level(post_line.PATTERN[k], vdda)
        lt += [s0 + 10e-9, s0 + 30e-9]
        lv += [lv[-1], lvl]
    lt.append(t_end)
    lv.append(lv[-1])
    waves["lvl"] = (lt, lv)
    for k in range(1, slots + 1):
        s0 = t0 + (k - 1) * ts_
        fall = s0 + 1.16e-6
        target = m.code_level(post_line.PATTERN[k - 1], vdda)
        waves[f"sel{k}"] = ([0.0, s0, s0 + 1e-9, fall - 0.5e-9, fall + 0.5e-9, t_end],
                            [0.0, 0.0, vddd, vddd, 0.0, 0.0])
        on, off = (vdda, 0.0) if not swap_pair else (0.0, vdda)
        waves[f"s{k}"] = ([0.0, s0 + 2e-9, s0 + 4e-9, fall + d_s - 1e-9, fall + d_s + 1e-9, t_end],
                          [off, off, on, on, off, off])
        waves[f"sb{k}"] = ([0.0, s0 + 2e-9, s0 + 4e-9, fall + d_sb - 1e-9, fall + d_sb + 1e-9, t_end],
                           [on, on, off, off, on, on])
        # the later edge's crossing: S through 10 % (0.8 ns before its mid-point), SB through 90 % (0.8 ns after)
        t_off = max(fall + d_s + 0.8e-9, fall + d_sb + 0.8e-9)
        pre = vdda - target
        waves[f"col{k}"] = ([0.0, s0 + 100e-9, s0 + 101e-9, t_end], [pre, pre, target, target])
        a = target + 1e-3 * rel_mv
        b = target + 1e-3 * held_mv
        waves[f"mean{k}"] = ([0.0, s0 + 100e-9, s0 + 101e-9, t_off, t_off + 5e-9, t_end],
                             [pre, pre, a, a, b, b + slope * (t_end - t_off - 5e-9)])
    return waves


def test_held_column_old_record_fails(tmp_path):
    # a line.dat without the select pairs (the deck before the held column): the held reading cannot be made
    names = ["lvl"] + [f"{p}{k}" for p in ("sel", "col", "mean") for k in range(1, 13)]
    path = tmp_path / "line.dat"
    path.write_text("".join(" ".join(f"{t:g} 0.3" for _ in names) + "\n" for t in (0.0, 1e-9)))
    held = names + [f"{p}{k}" for k in range(1, 13) for p in ("s", "sb")]
    assert set(m.read_wrdata(str(path), names)) == set(names)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(path), held)


def held_expected(held_mv, d_s, d_sb, slope=1e6):
    """The held reading of held_waves: held_mv plus the drift from 5 ns after the gate is off to 0.3 us after."""
    return held_mv + 1e3 * slope * (0.3e-6 - 5e-9)


@pytest.mark.parametrize("d_s,d_sb", [(3e-9, 12e-9), (12e-9, 3e-9)])
def test_held_column_known_both_orders(d_s, d_sb):
    w = held_waves(5.0, 1.8, rel_mv=-14.0, held_mv=-20.0, d_s=d_s, d_sb=d_sb)
    rows = post_line.line_figures(w, 5.0, 12, 1.8, held=True)
    for k, err, rel, hold in rows:
        assert err == pytest.approx(0.0, abs=1e-6)
        assert rel == pytest.approx(-14.0, abs=1e-3)        # the mean as SELk falls
        # read 0.3 us after the later of the pair's edges: an earlier edge would read 9 mV less drift
        assert hold == pytest.approx(held_expected(-20.0, d_s, d_sb), abs=0.05)


def test_held_column_sign_and_size():
    w = held_waves(5.0, 1.8, rel_mv=3.0, held_mv=7.5, slope=0.0)
    rows = post_line.line_figures(w, 5.0, 12, 1.8, held=True)
    assert [r[3] for r in rows] == pytest.approx([7.5] * 12, abs=1e-6)
    w = held_waves(5.0, 1.8, rel_mv=3.0, held_mv=-15.0, slope=0.0)
    assert post_line.line_figures(w, 5.0, 12, 1.8, held=True)[4][3] == pytest.approx(-15.0, abs=1e-6)


def test_held_column_not_read_without_held():
    w = held_waves(5.0, 1.8, rel_mv=3.0, held_mv=7.5, slope=0.0)
    rows = post_line.line_figures(w, 5.0, 3, 1.8)
    assert [r[3] for r in rows] == [None] * 3 and rows[0][2] == pytest.approx(3.0, abs=1e-6)


def test_held_column_record_too_short_fails():
    # the record ends 0.2 us after column 12's select falls: no held reading for it
    w = held_waves(5.0, 1.8, -14.0, -20.0, t_end=1e-6 + 11 * 1.2e-6 + 1.16e-6 + 0.2e-6)
    with pytest.raises(m.MeasureError):
        post_line.line_figures(w, 5.0, 12, 1.8, held=True)


def test_held_column_inverted_pair_fails():
    w = held_waves(5.0, 1.8, -14.0, -20.0, swap_pair=True)
    with pytest.raises(m.MeasureError):
        post_line.line_figures(w, 5.0, 12, 1.8, held=True)


def test_held_column_gate_off_late_fails():
    w = held_waves(5.0, 1.8, -14.0, -20.0, d_sb=150e-9)
    with pytest.raises(m.MeasureError):
        post_line.line_figures(w, 5.0, 12, 1.8, held=True)


def test_held_column_missing_pair_fails():
    w = held_waves(5.0, 1.8, -14.0, -20.0)
    del w["sb7"]
    with pytest.raises(KeyError):
        post_line.line_figures(w, 5.0, 12, 1.8, held=True)


def settle_waves(vdda, vddd, tau2, tau3):
    n = 6000
    t_end = 5e-6
    ts = [t_end * i / n for i in range(n + 1)]
    lo, hi = m.code_level(0, vdda), m.code_level(255, vdda)
    starts = {1: 0.4e-6, 2: 1.6e-6, 3: 2.8e-6}
    lvl = [hi if starts[2] + 10e-9 < t <= starts[3] + 10e-9 else lo for t in ts]
    slat = [1.0 if any(s <= t < s + 40e-9 for s in starts.values()) else 0.0 for t in ts]
    waves = {"lvl": (ts, lvl), "slat": (ts, slat)}
    for k, (tau, a, b) in {2: (tau2, lo, hi), 3: (tau3, hi, lo)}.items():
        s0 = starts[k]
        _, sv = pulse(s0, s0 + 1.16e-6, high=vddd, t_end=t_end, n=n)
        waves[f"sel{k}"] = (ts, sv)
        col = [a if t < s0 else b + (a - b) * math.exp(-(t - s0) / tau) for t in ts]
        waves[f"col{k}"] = (ts, col)
        waves[f"mean{k}"] = (ts, col)
    return waves


@pytest.mark.parametrize("tau2,tau3", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_settle_both_orders(tau2, tau3):
    rows = post_settle.settle_figures(settle_waves(5.0, 1.8, tau2, tau3), 5.0, 1.8)
    assert rows[0][1] == pytest.approx(1e6 * tau2 * math.log(4.4 / 0.01), rel=0.02)
    assert rows[1][1] == pytest.approx(1e6 * tau3 * math.log(4.4 / 0.01), rel=0.02)


def test_settle_unsettled_fails():
    with pytest.raises(m.MeasureError):
        post_settle.settle_figures(settle_waves(5.0, 1.8, 100e-9, 400e-9), 5.0, 1.8)


# ---- idd: the line's current, its activity and its blanking ------------------------------------

def idd_waves(vddd=1.8, i_act=100e-6, i_blank=5e-6, pd_fall=21.06e-6, pd_rise=38.66e-6, code=9, pd_again=None):
    """Two lines as benches/idd.sp runs them: PD high until pd_fall, low until pd_rise, then high (and low
    again at pd_again, if given); VDDA current i_act while PD is low and one clock before, i_blank after."""
    t_end = 41.9e-6
    start = post_idd.LINE_START
    pd_t = [0.0, pd_fall - 0.5e-9, pd_fall + 0.5e-9, pd_rise - 0.5e-9, pd_rise + 0.5e-9]
    pd_v = [vddd, vddd, 0.0, 0.0, vddd]
    if pd_again is not None:
        pd_t += [pd_again - 0.5e-9, pd_again + 0.5e-9]
        pd_v += [vddd, 0.0]
    pd_t.append(t_end)
    pd_v.append(pd_v[-1])
    i_t = [0.0, start, pd_rise - 1e-12, pd_rise + 1e-12, t_end]
    i_v = [i_blank, i_act, i_act, i_blank, i_blank]
    waves = {"idda": (i_t, i_v), "pd": (pd_t, pd_v)}
    for k in range(4):
        waves[f"trim{k}"] = ([0.0, t_end], [vddd * ((code >> k) & 1)] * 2)
    return waves


def test_idd_known_line():
    f = post_idd.idd_figures(idd_waves(), 1.8)
    assert f["line_us"] == pytest.approx(20.8, abs=1e-9)
    assert f["blank_us"] == pytest.approx(3.16, abs=1e-6)
    assert f["active_ua"] == pytest.approx(100.0, rel=1e-4)
    assert f["blank_ua"] == pytest.approx(5.0, rel=1e-4)
    assert f["avg_ua"] == pytest.approx((100.0 * 17.64 + 5.0 * 3.16) / 20.8, rel=1e-4)
    assert f["code"] == 9


def test_idd_blanking_moves_with_pd():
    # PD rising 1.2 us earlier: 1.2 us more blanking at the blanking's current
    f = post_idd.idd_figures(idd_waves(pd_rise=37.46e-6), 1.8)
    assert f["blank_us"] == pytest.approx(4.36, abs=1e-6)
    assert f["avg_ua"] == pytest.approx((100.0 * 16.44 + 5.0 * 4.36) / 20.8, rel=1e-4)


@pytest.mark.parametrize("code", [1, 8, 9, 14])
def test_idd_trim_code_bits(code):
    assert post_idd.idd_figures(idd_waves(code=code), 1.8)["code"] == code


def test_current_at_blanking_known():
    assert post_idd.at_blanking(100.0, 5.0, 17.64, 0.0) == pytest.approx(100.0)
    assert post_idd.at_blanking(100.0, 5.0, 17.64, 3.16) == pytest.approx((1764 + 15.8) / 20.8)
    assert post_idd.at_blanking(100.0, 5.0, 17.64, 17.64) == pytest.approx(52.5)
    with pytest.raises(m.MeasureError):
        post_idd.at_blanking(100.0, 5.0, 0.0, 3.16)
    with pytest.raises(m.MeasureError):
        post_idd.at_blanking(100.0, 5.0, 17.64, -1.0)


def test_idd_pd_wrong_fails():
    with pytest.raises(m.MeasureError):       # PD never rises: no blanking
        post_idd.idd_figures(idd_waves(pd_rise=45e-6), 1.8)
    with pytest.raises(m.MeasureError):       # PD falls late: the line is not where the bench put it
        post_idd.idd_figures(idd_waves(pd_fall=21.5e-6), 1.8)
    with pytest.raises(m.MeasureError):       # PD falls again inside the blanking
        post_idd.idd_figures(idd_waves(pd_again=40e-6), 1.8)


def test_idd_trim_pin_between_levels_fails():
    w = idd_waves()
    w["trim2"] = ([0.0, 41.9e-6], [0.9, 0.9])
    with pytest.raises(m.MeasureError):
        post_idd.idd_figures(w, 1.8)


def test_idd_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "idd.dat"), post_idd.NAMES)
    bad = tmp_path / "idd.dat"
    bad.write_text("0 1e-5 0 1.8 0 1.8 0 0 0 0\n")        # a column short
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(bad), post_idd.NAMES)


# ---- wake and start-up -------------------------------------------------------------------------

def test_wake_time_and_pd_current():
    vdda, vddd = 5.0, 1.8
    mid = m.code_level(128, vdda)
    n = 5000
    ts = [6e-6 * i / n for i in range(n + 1)]
    pd = [vddd if t < 1.5e-6 else 0.0 for t in ts]
    col = [0.3 if t < 1.5e-6 else mid + (0.3 - mid) * math.exp(-(t - 1.5e-6) / 200e-9) for t in ts]
    idda = [5e-6 if t < 1.5e-6 else 80e-6 for t in ts]
    waves = {"pd": (ts, pd), "col": (ts, col), "lvl": (ts, [mid] * len(ts)), "idda": (ts, idda)}
    assert post_wake.wake_time(waves, vdda, vddd) == pytest.approx(
        200e-9 * math.log((mid - 0.3) / 0.01), rel=0.02)
    assert post_wake.pd_current(waves, vddd) == pytest.approx(5e-6, rel=1e-6)


def test_startup_known_and_dead():
    n = 4000
    ts = [100e-6 * i / n for i in range(n + 1)]
    vd = [min(5.0, 5.0 * t / 10e-6) for t in ts]
    im = [1e-6 * (1 - math.exp(-t / 2e-6)) if t > 10e-6 else 0.0 for t in ts]
    im = [1e-6 * (1 - math.exp(-(t - 10e-6) / 2e-6)) if t > 10e-6 else 0.0 for t in ts]
    t, i = post_startup.startup_figures({"vdda": (ts, vd), "imon": (ts, im)})
    assert t == pytest.approx(2e-6 * math.log(20), rel=0.03)
    assert i == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(m.MeasureError):
        post_startup.startup_figures({"vdda": (ts, vd), "imon": (ts, [0.0] * len(ts))})


# ---- loop gain ---------------------------------------------------------------------------------

def _ngspice(deck, outdir):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(os.path.join(CASES, deck), outdir)
    subprocess.run(["ngspice", "-b", deck], cwd=outdir, check=True, capture_output=True, timeout=120)


def test_tian_matches_exact_break(tmp_path):
    # the same ideal two-stage amplifier: Tian's injection at the output against a break at the
    # first stage's controlling input, which is exact; UGF near gm1/(2 pi Cc) = 15.9 MHz
    _ngspice("tian_loop.sp", tmp_path)
    _ngspice("exact_loop.sp", tmp_path)
    run_v = m.read_wrdata(str(tmp_path / "tian_v.dat"), ["re", "im"])
    run_i = m.read_wrdata(str(tmp_path / "tian_i.dat"), ["re", "im"])
    pm, ugf = post_loop.loop_figures(run_v, run_i)
    ex = m.read_wrdata(str(tmp_path / "exact.dat"), ["re", "im"])
    loop = [complex(a, b) for a, b in zip(ex["re"][1], ex["im"][1])]
    pm_x, ugf_x = m.phase_margin(ex["re"][0], loop)
    assert pm == pytest.approx(pm_x, abs=0.5)
    assert ugf == pytest.approx(ugf_x, rel=0.01)
    assert ugf == pytest.approx(100e-6 / (2 * math.pi * 1e-12), rel=0.1)
    assert 50 < pm < 80


def two_pole(freqs, a0, p1, p2, sign=1):
    return [sign * a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]


def test_phase_margin_two_pole_known():
    # T = A0/((1+s/p1)(1+s/p2)), A0 1e4, p1 1 kHz, p2 10 MHz: UGF 7.86 MHz, PM 180 - 90 - 38.2 = 51.8
    freqs = [10 ** (2 + i / 100) for i in range(700)]
    pm, ugf = m.phase_margin(freqs, two_pole(freqs, 1e4, 1e3, 1e7))
    wu = 1e7 * math.sqrt((math.sqrt(1 + 4 * (1e7 / 1e7) ** 2) - 1) / 2)
    assert ugf == pytest.approx(wu, rel=0.02)
    assert pm == pytest.approx(180 - 90 - math.degrees(math.atan(wu / 1e7)), abs=0.5)


def crossing_twice(ph_first, ph_second):
    """|T| falls through 1 near 1 MHz, rises over 1 again and falls through it near 10 MHz; the phase
    is ph_first up to 3 MHz and ph_second beyond (degrees), starting at 0 deg at the lowest frequency."""
    freqs = [1e4 * 10 ** (i / 100) for i in range(400)]
    loop = []
    for f in freqs:
        if f < 1e6:
            mag = 1e6 / f
        elif f < 3e6:
            mag = 1e6 / f if f < 1.5e6 else 0.66 * (f / 1.5e6) ** 2
        else:
            mag = 2.6 * (3e6 / f) ** 1.5 if f > 3e6 else 2.6
        ph = 0.0 if f < 2e4 else (ph_first if f < 3e6 else ph_second)
        loop.append(mag * complex(math.cos(math.radians(ph)), math.sin(math.radians(ph))))
    return freqs, loop


@pytest.mark.parametrize("first,second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_phase_margin_worst_of_two_crossings_both_orders(first, second):
    freqs, loop = crossing_twice(first, second)
    pm, ugf = m.phase_margin(freqs, loop)
    assert pm == pytest.approx(30.0, abs=0.5)
    assert ugf == pytest.approx(1e6 if first == -150.0 else 3e6 * 2.6 ** (1 / 1.5), rel=0.05)


def test_phase_margin_positive_feedback_fails():
    freqs = [10 ** (2 + i / 100) for i in range(700)]
    with pytest.raises(m.MeasureError):
        m.phase_margin(freqs, two_pole(freqs, 1e4, 1e3, 1e7, sign=-1))


def test_phase_margin_no_crossing_fails():
    freqs = [10 ** (2 + i / 100) for i in range(300)]
    with pytest.raises(m.MeasureError):
        m.phase_margin(freqs, two_pole(freqs, 1e4, 1e3, 1e9))


# ---- trim: the search on IMON, IOUT and IMON over temperature ------------------------------------

TRIM_CASES = os.path.join(CASES, "trim")


def test_nearest_code_known():
    cur = {c: 0.8 + 0.4 * c / 15 for c in range(16)}
    assert trim.nearest_code(cur, 1.005) == 8
    assert trim.nearest_code(cur, 0.81) == 0
    assert trim.nearest_code(cur, 1.25) == 15
    cur2 = {c: 0.7 + 0.04 * c for c in range(16)}
    assert trim.nearest_code(cur2, 1.001) == 8  # 0.98 at 7, 1.02 at 8
    assert trim.nearest_code(cur2, 0.999) == 7


def test_nearest_code_tie_both_orders():
    a = {3: 0.9, 4: 1.1}
    b = {4: 1.1, 3: 0.9}
    assert trim.nearest_code(a, 1.0) == trim.nearest_code(b, 1.0) == 3


@pytest.mark.parametrize("bad", [{}, {16: 1.0}, {3: -0.1}, {3: float("nan")}])
def test_nearest_code_bad_input_fails(bad):
    with pytest.raises(m.MeasureError):
        trim.nearest_code(bad, 1.0)


def test_check_search_known_both_orders():
    # the tester's three readings: 8 and the bracket 9..10 around 1.02 uA; 10 is nearer
    reads = {8: 0.97, 9: 0.995, 10: 1.025}
    assert trim.check_search(reads, 10, 1.02) == 10
    assert trim.check_search(dict(reversed(list(reads.items()))), 10, 1.02) == 10
    # the bracket 9..10 with 9 nearer
    assert trim.check_search({8: 0.97, 9: 1.015, 10: 1.045}, 9, 1.02) == 9
    # the end of the range: code 15 still under the trim point is the nearest code of all
    assert trim.check_search({8: 0.80, 15: 0.95, 14: 0.94}, 15, 1.02) == 15
    assert trim.check_search({8: 1.30, 0: 1.10, 1: 1.11}, 0, 1.02) == 0


def test_check_search_refuses_a_wrong_choice_or_no_bracket():
    with pytest.raises(m.MeasureError):          # 9 was chosen, 10 is nearer
        trim.check_search({8: 0.97, 9: 0.995, 10: 1.025}, 9, 1.02)
    with pytest.raises(m.MeasureError):          # chosen a code never read
        trim.check_search({8: 0.97, 9: 0.995, 10: 1.025}, 11, 1.02)
    with pytest.raises(m.MeasureError):          # both neighbours under the point: 11 may be nearer
        trim.check_search({8: 0.97, 9: 0.99, 10: 1.00}, 10, 1.02)
    with pytest.raises(m.MeasureError):          # IMON falls with the code (swapped bits)
        trim.check_search({8: 1.05, 9: 1.03, 10: 1.01}, 10, 1.02)


def test_set_code_and_trim_pins():
    text = trim.set_code(9, 1.8)
    assert text.splitlines()[0] == "let tcode = 9"
    # bit k of the code on buffer input k: 9 = 1001b
    for k in range(4):
        assert f"floor(tcode/{2 ** k}) - 2*floor(tcode/{2 ** (k + 1)})" in text
        assert f"alter Va_t{k} dc = $&tbit" in text
    pins = trim.trim_pins()
    assert "Xbt3 a_t3 VSS VSS VDDD VDDD TRIM3 sky130_fd_sc_hd__buf_2" in pins
    assert "Va_t0 a_t0 0 0" in pins


def code_bits(code, vddd=1.8):
    """The pin levels set_code gives, by ngspice's arithmetic done here."""
    return [vddd * (math.floor(code / 2 ** k) - 2 * math.floor(code / 2 ** (k + 1))) for k in range(4)]


@pytest.mark.parametrize("code", [1, 6, 8, 9, 14])
def test_set_code_levels(code):
    assert code_bits(code) == [1.8 * ((code >> k) & 1) for k in range(4)]


# the deck's log as ngspice writes it: the three readings and the choice, with ngspice's own lines between
SEARCH_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
search 8 0.99874 0.999965
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
search 9 1.02463 1.02589
chosen 9
Note: Simulation executed from .control section
"""


def test_parse_search_known():
    reads, chosen = trim.parse_search(SEARCH_LOG)
    assert reads == {8: (0.99874, 0.999965), 9: (1.02463, 1.02589)}   # (IMON, IOUT): not swapped
    assert chosen == 9


@pytest.mark.parametrize("log", [
    "",                                                                   # nothing read
    SEARCH_LOG.replace("chosen 9\n", ""),                                # no choice
    SEARCH_LOG + "chosen 8\n",                                           # two choices
    SEARCH_LOG.replace("1.02589", "1.0x589"),                             # garbled IOUT
    SEARCH_LOG.replace("1.02589", "nan"),                                 # no IOUT
    SEARCH_LOG.replace("1.02589", "-1.02589"),                            # sign
    SEARCH_LOG.replace("search 9", "search 16"),                          # no code
    SEARCH_LOG + "search 9 1.02463 1.03\n",                              # one code, two readings
    SEARCH_LOG.replace("chosen 9", "chosen 9.5"),
])
def test_parse_search_missing_or_garbled_fails(log):
    with pytest.raises(m.MeasureError):
        trim.parse_search(log)


def test_trimmed_and_supply_currents_known():
    imon, iout = trim.trimmed_currents(os.path.join(TRIM_CASES, "trimmed.dat"))
    assert imon[0] == pytest.approx(1.0042261, rel=1e-6)      # -40 C, in uA
    assert iout[0] == pytest.approx(1.0057126, rel=1e-6)      # IOUT is the second column, not IMON
    assert iout[-1] == pytest.approx(1.0055073, rel=1e-6)     # 85 C
    idd = trim.supply_currents(os.path.join(TRIM_CASES, "idd.dat"))
    assert idd[0] == pytest.approx(4.1514107, rel=1e-6)       # into the channel: positive
    assert idd[-1] == pytest.approx(2.9543441, rel=1e-6)


def test_trimmed_currents_missing_wrong_sweep_and_sign_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        trim.trimmed_currents(str(tmp_path / "trimmed.dat"))
    lines = open(os.path.join(TRIM_CASES, "trimmed.dat")).read().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:-1]) + "\n")             # 85 C missing
    with pytest.raises(m.MeasureError):
        trim.trimmed_currents(str(short))
    neg = tmp_path / "neg.dat"
    neg.write_text("\n".join(lines).replace(" 1.0057125977e-06", "-1.0057125977e-06") + "\n")
    with pytest.raises(m.MeasureError):
        trim.trimmed_currents(str(neg))
    wrong = tmp_path / "wrong.dat"                             # swept at other temperatures
    wrong.write_text("\n".join(lines).replace("-4.0000000000e+01", "-3.0000000000e+01") + "\n")
    with pytest.raises(m.MeasureError):
        trim.trimmed_currents(str(wrong))
    sourced = tmp_path / "idd.dat"                             # VDDA taking current back: no supply current
    sourced.write_text(open(os.path.join(TRIM_CASES, "idd.dat")).read().replace("-4.15", " 4.15"))
    with pytest.raises(m.MeasureError):
        trim.supply_currents(str(sourced))


def test_drift_pct_known():
    assert trim.drift_pct([0.99, 1.01, 1.00]) == pytest.approx(2.0)
    assert trim.drift_pct([1.01, 0.99, 1.00]) == pytest.approx(2.0)


def test_deck_reads_iout_at_the_diode_and_sweeps_temperature():
    text = trim.deck("h.spice", "n.spice", 4.5, 1.62, nominal=True)
    assert "Vdda VDDA 0 5.0" in text                          # the tester's supply for the search
    assert "alter Vdda dc = 4.5" in text                      # then the corner's
    assert "option temp=27" in text
    assert "let iout = 1e6*@m.xdut.xch.xbias.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]" in text
    assert "dc temp -40 85 25" in text
    assert "wrdata trimmed.dat i(Vimon) @m.xdut.xch.xbias.xmni" in text
    assert "wrdata idd.dat i(Vdda)" in text
    assert "Vpd a_pd 0 1.62" in text                          # reset state: PD high
    assert "set num_threads=1" in text
    sample = trim.deck("h.spice", "n.spice", 4.5, 1.62, nominal=False)
    assert "idd.dat" not in sample


def run_main(tmp_path, monkeypatch, log, seed=""):
    """main() with ngspice replaced: the log given, and the case files as the sweep's output."""
    for name in ("trimmed.dat", "idd.dat"):
        shutil.copy(os.path.join(TRIM_CASES, name), tmp_path / name)
    monkeypatch.setattr(trim, "WORK", str(tmp_path))
    monkeypatch.setattr(trim, "run", lambda text, name: log)
    for k, v in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "5.0"),
                 ("SIGNOFF_VDDD", "1.8"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(k, v)
    trim.main()


def test_main_prints_iout_beside_imon(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, SEARCH_LOG)
    out = capsys.readouterr().out
    figs = {}
    for ln in out.splitlines():
        if " = " in ln and not ln.startswith("*"):
            k, v = ln.split(" = ")
            figs.setdefault(k, []).append(float(v))
    assert figs["code"] == [9]
    assert figs["untrimmed_ua"] == [pytest.approx(0.999965)]          # IOUT at code 8
    assert figs["untrimmed_imon_ua"] == [pytest.approx(0.99874)]
    assert figs["track_pct"] == [pytest.approx(100 * (1.02589 / 1.02463 - 1), rel=1e-4)]   # IOUT over IMON
    assert figs["iref_ua"][0] == pytest.approx(1.0057126, rel=1e-5)   # iref_ua is IOUT
    assert figs["imon_ua"][0] == pytest.approx(1.0042261, rel=1e-5)
    assert len(figs["iref_ua"]) == len(figs["ref_idd_ua"]) == 6
    assert "IOUT 1.0057 uA, IMON 1.0042 uA" in out


def test_main_sample_skips_the_supply_sweep(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, SEARCH_LOG, seed="3")
    assert "ref_idd_ua" not in capsys.readouterr().out


@pytest.mark.parametrize("log", [SEARCH_LOG.replace("search 8 0.99874 0.999965\n", ""),   # no reset code
                                 SEARCH_LOG.replace("chosen 9", "chosen 8")])             # 9 was nearer
def test_main_fails_on_a_bad_search(tmp_path, monkeypatch, log):
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path, monkeypatch, log)
    assert e.value.code == 1


def test_main_fails_without_the_sweep(tmp_path, monkeypatch):
    os.makedirs(tmp_path / "empty")
    monkeypatch.setattr(shutil, "copy", lambda *a: None)      # the deck wrote no trimmed.dat, no idd.dat
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path / "empty", monkeypatch, SEARCH_LOG)
    assert e.value.code == 1


def test_run_refuses_a_transient_operating_point_and_a_missing_probe(tmp_path, monkeypatch):
    # a failed operating point that ngspice turned into a transient one is no DC figure
    class Done:
        returncode = 0
        stdout = "Note: Transient op started\nNote: Transient op finished successfully\n" + SEARCH_LOG
        stderr = ""
    monkeypatch.setattr(trim, "WORK", str(tmp_path))
    monkeypatch.setattr(trim.subprocess, "run", lambda *a, **k: Done())
    with pytest.raises(m.MeasureError):
        trim.run("deck", "trim")
    # a device probe that ngspice cannot find
    Done.stdout = SEARCH_LOG + "Error: no such vector @m.xdut.xch.xbias.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]\n"
    with pytest.raises(m.MeasureError):
        trim.run("deck", "trim")
    Done.stdout = SEARCH_LOG
    assert trim.parse_search(trim.run("deck", "trim"))[1] == 9


def test_supplies_read_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "4.5")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.62")
    assert m.supplies() == (4.5, 1.62)


@pytest.mark.parametrize("vdd, vddd", [(None, "1.8"), ("5.0", None), ("five", "1.8"), ("5.0", "")])
def test_supplies_missing_or_garbled_fail(monkeypatch, vdd, vddd):
    for name, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_VDDD", vddd)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as e:
        m.supplies()
    assert e.value.code == 1


def test_unwrapped_phase_has_no_jump_and_keeps_its_sign():
    # a phase that falls through -180 deg: atan2 jumps to +179, the unwrapped phase goes on to -181
    pts = [complex(math.cos(math.radians(a)), math.sin(math.radians(a))) for a in (-10, -170, -181, -270)]
    got = m.unwrapped_phase(pts)
    assert [round(g) for g in got] == [-10, -170, -181, -270]
    # rising phase the other way round
    back = m.unwrapped_phase(list(reversed(pts)))
    assert [round(g) for g in back] == [90, 179, 190, 350]


# ---- idd.py: the tap codes a run holds ---------------------------------------------------------------

def test_idd_tap_codes_list_and_sweep_point():
    import idd
    assert idd.tap_codes({}) == list(idd.CODES) and 64 in idd.CODES
    assert idd.tap_codes({"SIGNOFF_TAP_CODE": "112"}) == [112]
    assert idd.tap_codes({"SIGNOFF_TAP_CODE": "16.0"}) == [16]      # as signoff sim passes --at values
    assert idd.tap_codes({"SIGNOFF_TAP_CODE": "0"}) == [0]


@pytest.mark.parametrize("given", ["", "abc", "12.5", "-1", "256", "nan"])
def test_idd_tap_code_garbled_fails(given):
    import idd
    with pytest.raises(m.MeasureError):
        idd.tap_codes({"SIGNOFF_TAP_CODE": given})


def test_idd_deck_holds_the_code():
    import idd
    import model
    model.ENV.update(header="/h.spice", netlist="/n.spice", vdd=5.0, vddd=1.8)
    text = idd.deck(64)
    assert ".param tap_code=64\n" in text and ".param tap_code=128" not in text
    assert "wrdata idd_64.dat" in text and "wrdata idd.dat" not in text
    assert ".include /h.spice" in text and ".param vdd=5.0 vddd=1.8" in text
