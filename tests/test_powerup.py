"""Tests of the power-up measurements (benches/post_powerup.py): known answers on synthetic waveforms,
unequal values in both orders where a worst is picked, and missing or garbled inputs, which must fail."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import measure as m  # noqa: E402
import post_powerup as pp  # noqa: E402

STEP = 20e-9


def grid(t_end):
    n = int(round(t_end / STEP))
    return [i * STEP for i in range(n + 1)]


def ramp(t, t0, t1, v0, v1):
    if t <= t0:
        return v0
    if t >= t1:
        return v1
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def bump(t, t0, t1, height):
    return height if t0 <= t <= t1 else 0.0


# ---- vddd -----------------------------------------------------------------------------------------

VDDA, VDDD = 5.0, 1.8
D_ON = 51e-6


def vddd_waves(sel_absent=0.2, sel_late=0.3, d_on=D_ON, vddd=VDDD, code_late=8):
    ts = grid(d_on + 1e-6 + 40e-6)
    w = {"vdda": [ramp(t, 0, 1e-6, 0, VDDA) for t in ts],
         "vddd": [ramp(t, d_on, d_on + 1e-6, 0, vddd) for t in ts]}
    # pd_h tracks VDDA, with a dip to 4.9 V while VDDD is absent and to 4.8 V as it ramps
    w["pd_h"] = [ramp(t, 0, 1e-6, 0, VDDA) - bump(t, 20e-6, 21e-6, 0.1) - bump(t, d_on + 0.5e-6, d_on + 0.6e-6, 0.2)
                 for t in ts]
    for n in pp.SEL_NETS:
        w[n] = [0.0 for _ in ts]
    w["s7"] = [bump(t, 30e-6, 31e-6, sel_absent) for t in ts]
    w["bst_h"] = [bump(t, d_on + 0.5e-6, d_on + 0.7e-6, sel_late) for t in ts]
    for bit, n in enumerate(pp.TRIM_NETS):
        w[n] = [VDDA if (code_late >> bit & 1) and t > d_on + 0.5e-6 else 0.0 for t in ts]
    # IMON: 0.8 uA with tau 3 us from the ramp's end, then to 1.0 uA with tau 2 us from VDDD's ramp end
    def imon(t):
        if t < 1e-6:
            return 0.0
        if t < d_on + 1e-6:
            return 0.8e-6 * (1 - math.exp(-(t - 1e-6) / 3e-6))
        i0 = 0.8e-6 * (1 - math.exp(-(d_on + 1e-6 - 1e-6) / 3e-6))
        return 1.0e-6 + (i0 - 1.0e-6) * math.exp(-(t - d_on - 1e-6) / 2e-6)
    w["imon"] = [imon(t) for t in ts]
    # 3 uA until VDDD passes 0.18 V, 20 uA for the rest of its ramp, then 3.4 uA
    w["idda"] = [3e-6 if t < d_on + 0.1e-6 else (20e-6 if t < d_on + 1e-6 else 3.4e-6) for t in ts]
    return {k: (ts, v) for k, v in w.items()}


def figs_dict(figs):
    return dict(figs)


def test_vddd_known_figures():
    f = figs_dict(pp.vddd_figures(vddd_waves()))
    assert f["absent_pd_h_pct"] == pytest.approx(98.0, abs=0.05)
    assert f["absent_sel_pct"] == pytest.approx(4.0, abs=0.05)
    assert f["absent_code"] == 0
    assert f["absent_imon_ua"] == pytest.approx(0.8, rel=1e-3)
    assert f["absent_t_us"] == pytest.approx(3 * math.log(20), rel=0.01)
    assert f["absent_idda_ua"] == pytest.approx(3.0, rel=1e-3)
    assert f["late_pd_h_pct"] == pytest.approx(96.0, abs=0.05)
    assert f["late_sel_pct"] == pytest.approx(6.0, abs=0.05)
    assert f["late_code"] == 8
    assert f["late_imon_ua"] == pytest.approx(1.0, rel=1e-3)
    assert f["late_t_us"] == pytest.approx(2 * math.log(4), rel=0.01)
    assert f["late_idda_ua"] == pytest.approx(3.4, rel=1e-3)
    # VDDD's ramp from 5 % (51.05 us) to 99.9 % (51.9995 us): 0.05 us at 3 uA, the rest at 20 uA
    assert f["late_idda_ramp_ua"] == pytest.approx((0.05 * 3 + 0.8995 * 20) / 0.9495, rel=0.01)


def test_vddd_worst_select_in_either_window():
    # the higher bump is the one reported, in whichever window it falls
    f = figs_dict(pp.vddd_figures(vddd_waves(sel_absent=0.4, sel_late=0.1)))
    assert f["absent_sel_pct"] == pytest.approx(8.0, abs=0.05)
    assert f["late_sel_pct"] == pytest.approx(2.0, abs=0.05)


def test_vddd_code_bits_in_order():
    f = figs_dict(pp.vddd_figures(vddd_waves(code_late=1)))
    assert f["late_code"] == 1


def test_vddd_never_arrives_fails():
    with pytest.raises(m.MeasureError):
        pp.vddd_figures(vddd_waves(vddd=0.0))


def test_vddd_too_early_for_an_absent_window_fails():
    with pytest.raises(m.MeasureError):
        pp.vddd_figures(vddd_waves(d_on=5e-6))


# ---- dip ------------------------------------------------------------------------------------------

def dip_waves(i_end=1.0e-6, v_low=3.0, col_off=3e-3):
    ts = grid(62e-6)
    vdda = [ramp(t, 5e-6, 6e-6, VDDA, v_low) if t < 10e-6 else ramp(t, 16e-6, 17e-6, v_low, VDDA) for t in ts]

    def imon(t):
        if t < 5e-6:
            return 1.0e-6
        if t < 17e-6:
            return 0.1e-6
        return i_end + (0.1e-6 - i_end) * math.exp(-(t - 17e-6) / 2e-6)
    lvl = 2.5
    return {"vdda": (ts, vdda), "lvl": (ts, [lvl for _ in ts]),
            "col": (ts, [lvl + col_off for _ in ts]), "s1": (ts, vdda),
            "pd_h": (ts, [0.0 for _ in ts]), "imon": (ts, [imon(t) for t in ts])}


def test_dip_known_figures():
    f = figs_dict(pp.dip_figures(dip_waves()))
    assert f["dip_v"] == pytest.approx(3.0)
    assert f["imon_before_ua"] == pytest.approx(1.0)
    assert f["dip_imon_min_ua"] == pytest.approx(0.1)
    assert f["imon_after_ua"] == pytest.approx(1.0, rel=1e-4)
    assert f["recovered"] == 1
    # from 0.1 to 1.0 uA with tau 2 us: |error| = 0.9 exp(-t/2) falls through 0.05 at 2 ln 18
    assert f["t_us"] == pytest.approx(2 * math.log(18), rel=0.01)
    assert f["col_err_mv"] == pytest.approx(3.0, rel=1e-6)
    assert f["after_s1_pct"] == pytest.approx(100.0)
    assert f["after_pd_h_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("off", [4e-3, -4e-3])
def test_dip_column_error_either_side(off):
    f = figs_dict(pp.dip_figures(dip_waves(col_off=off)))
    assert f["col_err_mv"] == pytest.approx(4.0, rel=1e-6)


def test_dip_not_recovered_has_no_time():
    f = figs_dict(pp.dip_figures(dip_waves(i_end=0.5e-6)))
    assert f["recovered"] == 0
    assert "t_us" not in f
    assert f["imon_change_pct"] == pytest.approx(-50.0, rel=1e-3)


def test_dip_too_shallow_fails():
    with pytest.raises(m.MeasureError):
        pp.dip_figures(dip_waves(v_low=4.8))


# ---- pd -------------------------------------------------------------------------------------------

def pd_waves(up=True, t_pd=1.6e-6):
    ts = grid(11.8e-6)
    v0, v1 = (0.3, 4.7) if up else (4.7, 0.3)
    sign = 1 if up else -1
    pd = [ramp(t, t_pd - 0.5e-9, t_pd + 0.5e-9, 0, VDDD) for t in ts]
    lvl = [ramp(t, 1e-6, 1.02e-6, v0, v1) for t in ts]

    def mean(t):
        # slewing at 4 V/us until 0.1 us after PD, then a 1 mV/us leak the other way
        t_stop = t_pd + 0.1e-6
        if t < 1e-6:
            return v0
        if t < t_stop:
            return v0 + sign * 4e6 * (t - 1e-6)
        return v0 + sign * 4e6 * (t_stop - 1e-6) - sign * 1e3 * (t - t_stop)
    col = [mean(t) + sign * 0.05 for t in ts]
    return {"pd": (ts, pd), "lvl": (ts, lvl), "col": (ts, col), "mean": (ts, [mean(t) for t in ts])}


@pytest.mark.parametrize("up", [True, False])
def test_pd_known_figures_both_directions(up):
    f = figs_dict(pp.pd_figures(pd_waves(up), VDDD))
    s = 1 if up else -1
    # 0.1 us more slewing at 4 V/us, then 0.1 us of leak
    assert f["cut_mv"] == pytest.approx(s * (400 - 0.1), abs=1)
    assert f["droop_mv"] == pytest.approx(-s * 9.8, abs=0.05)
    # at PD: 0.6 us of slewing, 2.4 V moved of 4.4 V, plus the 50 mV the column is ahead
    assert f["err_at_pd_mv"] == pytest.approx(-s * (2000 - 50), abs=1)


def test_pd_without_a_step_fails():
    w = pd_waves()
    ts = w["lvl"][0]
    w["lvl"] = (ts, [0.3 for _ in ts])
    with pytest.raises(m.MeasureError):
        pp.pd_figures(w, VDDD)


def test_pd_record_too_short_fails():
    w = pd_waves(t_pd=5e-6)
    with pytest.raises(m.MeasureError):
        pp.pd_figures(w, VDDD)


# ---- files ----------------------------------------------------------------------------------------

def write_dat(path, waves, names):
    ts = waves[names[0]][0]
    with open(path, "w") as f:
        for i, t in enumerate(ts):
            f.write(" ".join(f"{t:.9e} {waves[n][1][i]:.9e}" for n in names) + "\n")


def run_post(folder, mode):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDDA), SIGNOFF_VDDD=str(VDDD))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "post_powerup.py"), mode], env=env,
                          capture_output=True, text=True)


def test_main_dip_prints_figures(tmp_path):
    write_dat(tmp_path / "powerup_dip.dat", dip_waves(), pp.COLUMNS["dip"])
    proc = run_post(tmp_path, "dip")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "recovered = 1" in proc.stdout
    assert "t_us = " in proc.stdout


@pytest.mark.parametrize("mode", ["vddd", "dip", "pd"])
def test_main_missing_file_fails(tmp_path, mode):
    proc = run_post(tmp_path, mode)
    assert proc.returncode != 0
    assert " = " not in proc.stdout.replace("measure error", "")


def test_main_garbled_file_fails(tmp_path):
    (tmp_path / "powerup_pd.dat").write_text("0 0 0 0 0 0 0 0\n1e-9 1 1e-9 x 1e-9 1 1e-9 1\n")
    proc = run_post(tmp_path, "pd")
    assert proc.returncode != 0


def test_main_unknown_mode_fails(tmp_path):
    proc = run_post(tmp_path, "ramp")
    assert proc.returncode != 0
