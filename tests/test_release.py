"""Tests of the release bench's measurement (benches/post_release.py): a known answer, both signs, and
missing or garbled input, which must fail."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402
import post_release  # noqa: E402

CASES = os.path.join(HERE, "cases")


def kicked(level, pre, peak, t_kick, n=2000, t_end=1e-6):
    """A column at level + pre, kicked by a triangle of height `peak` (V) that starts at t_kick, lasts
    40 ns and returns."""
    ts = [t_end * i / n for i in range(n + 1)]
    vs = []
    for t in ts:
        d = t - t_kick
        k = peak * (1 - abs(d - 20e-9) / 20e-9) if 0 <= d <= 40e-9 else 0.0
        vs.append(level + pre + k)
    return ts, vs


@pytest.mark.parametrize("peak", [6e-3, -6e-3])
def test_move_known_answer_both_signs(peak):
    ts, vs = kicked(2.5, 1e-3, peak, 500e-9)
    pre, move = post_release.release_move(ts, vs, 480e-9, 900e-9, 2.5)
    assert pre == pytest.approx(1e-3, abs=1e-6)
    assert move == pytest.approx(6e-3, rel=0.01)


def test_move_measured_from_the_fall_not_the_target():
    # a column 1.5 mV below its level, kicked 3 mV up: the movement is 3 mV (not 1.5)
    ts, vs = kicked(2.5, -1.5e-3, 3e-3, 500e-9)
    pre, move = post_release.release_move(ts, vs, 480e-9, 900e-9, 2.5)
    assert move == pytest.approx(3e-3, rel=0.01)
    assert pre == pytest.approx(-1.5e-3, abs=1e-6)


def test_a_kick_before_the_fall_is_not_counted():
    ts, vs = kicked(2.5, 0.0, 20e-3, 100e-9)
    _, move = post_release.release_move(ts, vs, 480e-9, 900e-9, 2.5)
    assert move == pytest.approx(0.0, abs=1e-9)


def test_unsettled_column_has_no_figure():
    ts, vs = kicked(2.5, 3e-3, 1e-3, 500e-9)
    with pytest.raises(m.MeasureError):
        post_release.release_move(ts, vs, 480e-9, 900e-9, 2.5)


def test_empty_window_fails():
    ts, vs = kicked(2.5, 0.0, 1e-3, 500e-9)
    with pytest.raises(m.MeasureError):
        post_release.release_move(ts, vs, 600e-9, 600e-9, 2.5)


def run_post(tmp_path, src):
    if src is not None:
        with open(src) as f, open(tmp_path / "release.dat", "w") as g:
            g.write(f.read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="5.0", SIGNOFF_VDDD="1.8")
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post_release.py")],
                          env=env, capture_output=True, text=True)


def test_missing_record_fails(tmp_path):
    r = run_post(tmp_path, None)
    assert r.returncode != 0 and "move_mv" not in r.stdout


def test_garbled_record_fails(tmp_path):
    r = run_post(tmp_path, os.path.join(CASES, "garbled.dat"))
    assert r.returncode != 0 and "move_mv" not in r.stdout
