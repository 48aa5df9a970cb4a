"""Tests of doc/plots.py: its readers on small files of known content (tests/cases/plots), the run's
commit check, the whole script on a small fake run, and missing or garbled inputs, which must stop it
with an error that names the file."""

import hashlib
import json
import math
import os
import shutil
import struct
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")


def copy_case(dst, *names):
    os.makedirs(dst, exist_ok=True)
    for n in names:
        shutil.copy(os.path.join(CASES, n), dst)
    return dst


# ---- settle.dat: COL2 rises as 4.7 - 4.4 exp(-(t - 1250 ns)/100 ns), COL3 falls as
# 0.3 + 4.4 exp(-(t - 2450 ns)/50 ns); s_latch at 1200 and 2400 ns, SEL2 falls at 2350, SEL3 at 3550.

def test_settle_traces_known_answer():
    tr = plots.settle_traces(CASES)
    # from s_latch to the last exit of the 10 mV band: 50 ns + tau ln(4.4 V / 10 mV)
    assert tr[2]["settle_us"] == pytest.approx(1e-3 * (50 + 100 * math.log(440)), rel=0.01)
    assert tr[3]["settle_us"] == pytest.approx(1e-3 * (50 + 50 * math.log(440)), rel=0.01)
    assert tr[2]["target"] == pytest.approx(4.7) and tr[3]["target"] == pytest.approx(0.3)
    # the error's sign: the rising column starts below its target, the falling one above
    assert min(tr[2]["err_mv"]) == pytest.approx(-4400, rel=1e-3)
    assert max(tr[3]["err_mv"]) == pytest.approx(4400, rel=1e-3)
    # time runs from the slot's s_latch (about 1200 ns and 2400 ns) to SELk's fall
    assert tr[2]["end_us"] == pytest.approx(1.150, abs=1e-3)
    assert tr[3]["end_us"] == pytest.approx(1.150, abs=1e-3)
    assert tr[2]["t_us"][0] == pytest.approx(-0.04, abs=0.011)


def test_settle_missing_file_names_it(tmp_path):
    copy_case(tmp_path, "run.sp")
    with pytest.raises(plots.PlotError, match="settle.dat"):
        plots.settle_traces(str(tmp_path))


def test_settle_garbled_file_names_it(tmp_path):
    copy_case(tmp_path, "run.sp")
    shutil.copy(os.path.join(HERE, "cases", "garbled.dat"), tmp_path / "settle.dat")
    with pytest.raises(plots.PlotError, match="settle.dat"):
        plots.settle_traces(str(tmp_path))


def test_settle_supplies_missing_or_disagreeing(tmp_path):
    copy_case(tmp_path, "settle.dat")
    with pytest.raises(plots.PlotError, match="run.sp"):
        plots.settle_traces(str(tmp_path))
    (tmp_path / "run.sp").write_text(".param vdd=5.0\n.param vddd=1.8\n.param vdd=4.5\n")
    with pytest.raises(plots.PlotError, match="vdd"):
        plots.settle_traces(str(tmp_path))


def test_settle_wrong_supply_is_caught(tmp_path):
    # at 4.5 V the slot asks 4.2 V: the deck's 4.7 V is not the slot's level, so no trace is drawn
    copy_case(tmp_path, "settle.dat")
    (tmp_path / "run.sp").write_text(".param vdd=4.5\n.param vddd=1.8\n")
    with pytest.raises(plots.PlotError, match="applied"):
        plots.settle_traces(str(tmp_path))


# ---- loop data: T = 1e4 / ((1 + jf/1 kHz)(1 + jf/20 MHz)), written through Tian's two runs

def pm_known():
    lo, hi = 1e6, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = 1e4 / math.hypot(1, mid / 1e3) / math.hypot(1, mid / 20e6)
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    return 180 - math.degrees(math.atan(lo / 1e3) + math.atan(lo / 20e6)), lo


def test_read_loop_known_answer():
    freqs, loop, pm, ugf = plots.read_loop(CASES)
    want_pm, want_ugf = pm_known()
    assert pm == pytest.approx(want_pm, abs=0.3)
    assert ugf == pytest.approx(want_ugf, rel=0.01)
    mag, ph = plots.bode(loop)
    assert mag[0] == pytest.approx(20 * math.log10(1e4 / math.hypot(1, 0.1)), abs=0.01)
    assert ph[0] == pytest.approx(-math.degrees(math.atan(0.1)), abs=0.01)
    # unwrapped: past -180 deg it keeps falling instead of jumping to +180
    assert ph[-1] < -170 and all(b <= a + 1e-9 for a, b in zip(ph, ph[1:]))


def test_bode_unwraps_both_ways():
    loop = [complex(math.cos(math.radians(a)), math.sin(math.radians(a)))
            for a in (-170, -179, 179, 170, -175)]
    _, ph = plots.bode(loop)
    assert ph == pytest.approx([-170, -179, -181, -190, -175])


def test_read_loop_missing_file_names_it(tmp_path):
    copy_case(tmp_path, "loop_v.dat")
    with pytest.raises(plots.PlotError, match="loop_i.dat"):
        plots.read_loop(str(tmp_path))


# ---- trim and offset logs

def test_read_trim_known_answer():
    assert plots.read_trim(os.path.join(CASES, "trim_command.log")) == [
        (-40.0, 4.5, 0.97612), (10.0, 4.5, 1.00401), (85.0, 4.5, 1.0523)]


def test_read_trim_disagreeing_or_missing_figure(tmp_path):
    text = open(os.path.join(CASES, "trim_command.log")).read()
    bad = tmp_path / "command.log"
    bad.write_text(text.replace("iref_ua = 1.00401", "iref_ua = 1.10401"))
    with pytest.raises(plots.PlotError, match="disagree"):
        plots.read_trim(str(bad))
    bad.write_text(text.replace("imon_ua = 1.01729", "imon_ua = 1.0729"))
    with pytest.raises(plots.PlotError, match="disagree"):
        plots.read_trim(str(bad))
    bad.write_text(text.replace("imon_ua = 1.01729\n", ""))
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.read_trim(str(bad))
    bad.write_text(text.replace("iref_ua = 1.00401\n", ""))
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.read_trim(str(bad))
    bad.write_text("drift_pct = 1\n")
    with pytest.raises(plots.PlotError, match="0 trimmed points"):
        plots.read_trim(str(bad))
    with pytest.raises(plots.PlotError, match="nothere"):
        plots.read_trim(str(tmp_path / "nothere.log"))


def test_read_vos_known_answer_and_faults(tmp_path):
    assert plots.read_vos(os.path.join(CASES, "offset_run.log")) == pytest.approx(-1.24268)
    log = tmp_path / "run.log"
    for text, what in (("no figure\n", "0 'vos_mv"), ("vos_mv = 1\nvos_mv = 2\n", "2 'vos_mv"),
                       ("vos_mv = abc\n", "not a number"), ("vos_mv = nan\n", "nan")):
        log.write_text(text)
        with pytest.raises(plots.PlotError, match=what):
            plots.read_vos(str(log))


# ---- the run's commit and netlists

def test_netlist_words_from_the_inputs():
    drawn = {"inputs": {"build/layout/buffer.gds": "0", "build/netlist/bias.spice": "0"}}
    assert plots.netlist_words(drawn).startswith("buffer extracted")
    assert plots.netlist_words({"inputs": {"build/netlist/buffer.spice": "0"}}) == (
        "all schematic")


def head_blob_hash(name):
    blob = subprocess.run(["git", "-C", ROOT, "show", f"HEAD:{name}"], capture_output=True,
                          check=True).stdout
    return hashlib.sha256(blob).hexdigest()


def test_run_commit_checks_the_inputs():
    good = {"inputs": {"Makefile": head_blob_hash("Makefile"), "build/x.spice": "0" * 64}}
    assert len(plots.run_commit(good, "HEAD")) == 7
    with pytest.raises(plots.PlotError, match="names no commit"):
        plots.run_commit(good, "")
    bad = {"inputs": {"Makefile": "0" * 64}}
    with pytest.raises(plots.PlotError, match="differs from commit"):
        plots.run_commit(bad, "HEAD")
    with pytest.raises(plots.PlotError, match="not a commit"):
        plots.run_commit(good, "no-such-revision")


# ---- the whole script on a small fake run

def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def fake_run(tmp_path):
    run = tmp_path / "channel"
    buf = tmp_path / "buffer"
    (run / "spec").mkdir(parents=True)
    (buf / "spec").mkdir(parents=True)
    report = {"name": "channel", "inputs": {"Makefile": head_blob_hash("Makefile")}}
    (run / "report.json").write_text(json.dumps(report))
    rows = ["row,where,value,unit,netlist"]
    for row in ("settle_fast", "phase_margin", "iref_trimmed"):
        rows.append(f"{row},tt,1,x,schematic")
    for cm in ("0", "0.5", "1"):
        rows += [f'offset,"tt cmpos={cm}, 3sigma of 50 samples",-4.5,mV,schematic',
                 f'offset,"tt cmpos={cm}, 3sigma of 50 samples",4.5,mV,schematic']
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (buf / "report.json").write_text(json.dumps(report))
    for c in plots.CORNERS:
        copy_case(run / "spec" / "settle" / f"{c}_eco_0", "settle.dat", "run.sp")
        trim = run / "spec" / "trim" / c
        trim.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "trim_command.log"), trim / "command.log")
    for cm in ("0", "0.5", "1"):
        copy_case(run / "spec" / "loop" / f"tt_boost_0_cmpos_{cm}_column_1_eco_0",
                  "loop_v.dat", "loop_i.dat")
        for n in range(1, 51):
            d = run / "spec" / "offset" / f"tt_cmpos_{cm}_sample_{n}"
            d.mkdir(parents=True)
            (d / "run.log").write_text(f"vos_mv = {0.1 * (n - 25):.3f}\n")
    copy_case(buf / "spec" / "buffer_loop" / "tt_boost_0_cmpos_0.5_column_1_eco_0",
              "loop_v.dat", "loop_i.dat")
    # the model bench's two files, in settle.dat's layout: the model here is the same record
    model = tmp_path / "model"
    copy_case(model, "settle.dat")
    os.rename(model / "settle.dat", model / "xtor_settle.dat")
    shutil.copy(model / "xtor_settle.dat", model / "model_settle.dat")
    return run, buf, model


def test_whole_script_on_a_fake_run(tmp_path):
    run, buf, model = fake_run(tmp_path)
    out = tmp_path / "img"
    rc = plots.main(["--run", str(run), "--buffer", str(buf), "--out", str(out),
                     "--commit", "HEAD", "--model", str(model)])
    assert rc == 0
    for name in plots.PLOTS:
        path = out / f"{name}.png"
        assert path.stat().st_size < 100 * 1024
        assert png_size(path) == (800, 500)


@pytest.mark.parametrize("victim", ["spec/settle/ss_cold_eco_0/settle.dat",
                                    "spec/trim/ff_hot/command.log",
                                    "spec/offset/tt_cmpos_0.5_sample_7/run.log",
                                    "spec/loop/tt_boost_0_cmpos_1_column_1_eco_0/loop_v.dat",
                                    "report.json", "spec/values.csv"])
def test_whole_script_stops_on_a_missing_file(tmp_path, capsys, victim):
    run, buf, model = fake_run(tmp_path)
    os.remove(run / victim)
    rc = plots.main(["--run", str(run), "--buffer", str(buf), "--out", str(tmp_path / "img"),
                     "--commit", "HEAD", "--model", str(model)])
    assert rc == 1
    assert os.path.basename(victim) in capsys.readouterr().err


def test_model_plot_without_model_data_fails(tmp_path, capsys):
    run, buf, _ = fake_run(tmp_path)
    rc = plots.main(["--run", str(run), "--buffer", str(buf), "--out", str(tmp_path / "img"),
                     "--commit", "HEAD", "--only", "model"])
    assert rc == 1
    assert "spec/model" in capsys.readouterr().err
    assert not (tmp_path / "img" / "model.png").exists()


def test_model_plot_garbled_model_file(tmp_path, capsys):
    run, buf, model = fake_run(tmp_path)
    shutil.copy(os.path.join(HERE, "cases", "short_row.dat"), model / "model_settle.dat")
    rc = plots.main(["--run", str(run), "--buffer", str(buf), "--out", str(tmp_path / "img"),
                     "--commit", "HEAD", "--model", str(model), "--only", "model"])
    assert rc == 1
    assert "model_settle.dat" in capsys.readouterr().err


def test_offset_sample_count_must_match_the_row(tmp_path, capsys):
    run, buf, model = fake_run(tmp_path)
    shutil.rmtree(run / "spec" / "offset" / "tt_cmpos_1_sample_50")
    rc = plots.main(["--run", str(run), "--buffer", str(buf), "--out", str(tmp_path / "img"),
                     "--commit", "HEAD", "--only", "offset"])
    assert rc == 1
    assert "49 samples at cmpos 1" in capsys.readouterr().err


def test_model_folder_found_in_the_run(tmp_path):
    run, buf, model = fake_run(tmp_path)
    for corner in ("ss_cold", "tt"):
        shutil.copytree(model, run / "spec" / "model" / corner)
    rc = plots.main(["--run", str(run), "--buffer", str(buf), "--out", str(tmp_path / "img"),
                     "--commit", "HEAD", "--only", "model"])
    assert rc == 0 and (tmp_path / "img" / "model.png").exists()
