"""Tests of the ls bench's measurement (benches/post_ls.py): known delays and widths, swapped nets,
a net that never flips or stops short of its rail, and a missing or garbled file, which must fail."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import measure as m  # noqa: E402
import post_ls  # noqa: E402

VDDA, VDDD = 5.5, 1.62
T_END = 400e-9
N = 8000


def trapezoid(t_up, t_dn, low, high, edge=1e-9):
    """A pulse from `low` to `high` whose edges cross the mid level at t_up and t_dn (linear, `edge` long)."""
    ts = [T_END * i / N for i in range(N + 1)]
    vs = []
    for t in ts:
        if t <= t_up - edge / 2 or t >= t_dn + edge / 2:
            vs.append(low)
        elif t < t_up + edge / 2:
            vs.append(low + (high - low) * (t - t_up + edge / 2) / edge)
        elif t <= t_dn - edge / 2:
            vs.append(high)
        else:
            vs.append(high + (low - high) * (t - t_dn + edge / 2) / edge)
    return ts, vs


def shifter_waves(t0, d):
    """Pin pulse 40 ns from t0; true net delayed d[0] (rise), d[1] (fall); complement d[2] (fall), d[3] (rise)."""
    w = 40e-9
    return {
        "pin": trapezoid(t0, t0 + w, 0.0, VDDD),
        "true": trapezoid(t0 + d[0], t0 + w + d[1], 0.0, VDDA),
        "comp": trapezoid(t0 + d[2], t0 + w + d[3], VDDA, 0.0),
    }


def test_known_delays_and_widths():
    d = [1.0e-9, 2.5e-9, 0.4e-9, 3.7e-9]
    delays, widths = post_ls.shifter_figures(shifter_waves(20e-9, d), "pin", "true", "comp", VDDA, VDDD)
    assert delays == pytest.approx(d, abs=0.02e-9)
    # true net: 40 ns + 2.5 - 1.0; complement: 40 ns + 3.7 - 0.4
    assert widths == pytest.approx([1.5e-9, 3.3e-9], abs=0.02e-9)


def test_known_delays_other_order():
    # the slower edge on the other side: figures follow their edges, not their rank
    d = [3.7e-9, 0.4e-9, 2.5e-9, 1.0e-9]
    delays, widths = post_ls.shifter_figures(shifter_waves(20e-9, d), "pin", "true", "comp", VDDA, VDDD)
    assert delays == pytest.approx(d, abs=0.02e-9)
    assert widths == pytest.approx([-3.3e-9, -1.5e-9], abs=0.02e-9)


def test_long_delay_is_not_halved():
    # 12 ns: a delay over the 10 ns budget must read as 12, not be caught by the pin's other edge
    d = [12e-9, 12e-9, 12e-9, 12e-9]
    delays, _ = post_ls.shifter_figures(shifter_waves(20e-9, d), "pin", "true", "comp", VDDA, VDDD)
    assert delays == pytest.approx(d, abs=0.02e-9)


def test_swapped_nets_fail():
    waves = shifter_waves(20e-9, [1e-9, 1e-9, 1e-9, 1e-9])
    with pytest.raises(m.MeasureError):
        post_ls.shifter_figures(waves, "pin", "comp", "true", VDDA, VDDD)


def test_net_that_never_flips_fails():
    waves = shifter_waves(20e-9, [1e-9, 1e-9, 1e-9, 1e-9])
    ts = waves["true"][0]
    waves["true"] = (ts, [0.0] * len(ts))
    with pytest.raises(m.MeasureError):
        post_ls.shifter_figures(waves, "pin", "true", "comp", VDDA, VDDD)


def test_net_short_of_its_rail_fails():
    # crosses VDDA/2 but stops at 0.8 VDDA: a weak level, not a logic high
    waves = shifter_waves(20e-9, [1e-9, 1e-9, 1e-9, 1e-9])
    ts, vs = waves["true"]
    waves["true"] = (ts, [min(v, 0.8 * VDDA) for v in vs])
    with pytest.raises(m.MeasureError):
        post_ls.shifter_figures(waves, "pin", "true", "comp", VDDA, VDDD)


def test_wrong_logic_supply_fails():
    # read against VDDA's half instead of VDDD's, the 1.62 V pin never crosses: no figure
    waves = shifter_waves(20e-9, [1e-9, 1e-9, 1e-9, 1e-9])
    with pytest.raises(m.MeasureError):
        post_ls.shifter_figures(waves, "pin", "true", "comp", VDDA, VDDA)


def write_dat(path, waves_list):
    ts = waves_list[0][0]
    with open(path, "w") as f:
        for i, t in enumerate(ts):
            f.write(" ".join(f"{t:.6e} {w[1][i]:.6e}" for w in waves_list) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDDA), SIGNOFF_VDDD=str(VDDD))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "post_ls.py")], env=env,
                          capture_output=True, text=True)


def test_main_prints_every_figure(tmp_path):
    cols = []
    for k, t0 in enumerate([20e-9, 120e-9, 220e-9]):
        w = shifter_waves(t0, [1e-9 + 0.1e-9 * k, 2e-9, 0.5e-9, 3e-9])
        cols += [w["pin"], w["true"], w["comp"]]
    write_dat(tmp_path / "ls.dat", cols)
    proc = run_post(tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    figs = [ln.split(" = ") for ln in proc.stdout.splitlines() if " = " in ln and not ln.startswith("*")]
    delays = [float(v) for n, v in figs if n == "delay_ns"]
    widths = [float(v) for n, v in figs if n == "pw_err_ns"]
    assert len(delays) == 12 and len(widths) == 6
    assert delays[4] == pytest.approx(1.1, abs=0.02)
    assert widths[0] == pytest.approx(1.0, abs=0.02)


def test_main_missing_file_fails(tmp_path):
    proc = run_post(tmp_path)
    assert proc.returncode != 0
    assert "delay_ns" not in proc.stdout


def test_main_garbled_file_fails(tmp_path):
    (tmp_path / "ls.dat").write_text("0 0 0 0\n1e-9 x 1e-9 1\n")
    proc = run_post(tmp_path)
    assert proc.returncode != 0
