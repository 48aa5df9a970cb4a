"""Tests of the sequencer's self-checking bench (tb/seq_bench_tb.sv) and its command (benches/seq_bench.py).

The bench runs here around tests/cases/channel_standin.sv, a fixture with the model's ports whose columns
land exactly a given offset from their tap: 0 and +-8 mV pass with worst_err_mv 8.000, +-12 mV fail all 78
driven columns (so the tap level, the select's falling edge and the 10 mV limit are what the bench uses).
Slips in copies of rtl/slot_seq.sv must each be caught, with the check that names them."""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

TB = os.path.join(ROOT, "tb", "seq_bench_tb.sv")
RTL = os.path.join(ROOT, "rtl", "slot_seq.sv")
STANDIN = os.path.join(HERE, "cases", "channel_standin.sv")
COLUMNS = 78   # six whole lines and six slots before the reset in line 5


def bench(work, rtl=RTL, offset_mv=0.0, vdda=5.0):
    plus = [f"+vdda={vdda}", f"+standin_offset_mv={offset_mv}"]
    out = logic.run_icarus([TB, rtl, STANDIN], str(work), plusargs=plus)
    return logic.read_count(out, "failures"), out


def worst_mv(out):
    line = [ln for ln in out.splitlines() if ln.startswith("worst_err_mv = ")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def slip(tmp_path, old, new):
    src = open(RTL).read()
    assert old in src
    p = tmp_path / "slot_seq.sv"
    p.write_text(src.replace(old, new))
    return str(p)


def test_present_rtl_passes_and_checks_every_column(tmp_path):
    n, out = bench(tmp_path)
    assert n == 0, out
    assert logic.read_count(out, "columns_checked") == COLUMNS
    assert logic.read_count(out, "edges_checked") > 4000


@pytest.mark.parametrize("offset", [8.0, -8.0])
def test_column_inside_10_mv_passes_with_its_error(tmp_path, offset):
    n, out = bench(tmp_path, offset_mv=offset)
    assert n == 0
    assert worst_mv(out) == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("offset", [12.0, -12.0])
def test_column_outside_10_mv_fails_every_column(tmp_path, offset):
    n, out = bench(tmp_path, offset_mv=offset)
    assert n == COLUMNS
    assert out.count("as its select opened") == COLUMNS
    assert worst_mv(out) == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("vdda", [4.5, 5.5])
def test_tap_level_is_the_code_level_at_the_corners_supply(tmp_path, vdda):
    # every failure line names the column's code and tap level: both must be 0.3 + c (VDDA - 0.6) / 255,
    # and the column 12 mV above it
    n, out = bench(tmp_path, offset_mv=12.0, vdda=vdda)
    assert n == COLUMNS
    rows = re.findall(r"at (\S+) V as its select opened, tap (\S+) V \(code (\d+),", out)
    assert len(rows) == COLUMNS
    codes = set()
    for col, tap, code in rows:
        codes.add(int(code))
        assert float(tap) == pytest.approx(0.3 + int(code) * (vdda - 0.6) / 255.0, abs=1e-4)
        assert float(col) - float(tap) == pytest.approx(0.012, abs=2e-4)
    assert {0, 128, 255} <= codes and len(codes) > 10   # full-scale, mid-scale and random codes


def test_select_held_through_the_last_clock_is_caught(tmp_path):
    bad = slip(tmp_path, "(cnt_d < n_slot - 1'b1)", "(cnt_d < n_slot)")
    n, out = bench(tmp_path, rtl=bad)
    assert n > 0
    assert "break before make" in out


def test_boost_from_the_present_state_is_caught(tmp_path):
    bad = slip(tmp_path, "boost   <= (state_d == SLOT) && (cnt_d < n_boost);",
               "boost   <= (state_q == SLOT) && (cnt_q < n_boost);")
    n, out = bench(tmp_path, rtl=bad)
    assert n > 0
    assert "boost: rose without s_latch" in out


def test_eco_taken_during_a_line_is_caught(tmp_path):
    bad = slip(tmp_path, "if (state_q == IDLE && start) eco_q <= eco;", "eco_q <= eco;")
    n, out = bench(tmp_path, rtl=bad)
    assert n > 0


def test_overrun_that_restarts_nothing_but_is_not_set_is_caught(tmp_path):
    bad = slip(tmp_path, "if (state_q != IDLE && start) overrun <= 1'b1;", "")
    n, out = bench(tmp_path, rtl=bad)
    assert n > 0


def test_level_started_line_is_caught(tmp_path):
    bad = slip(tmp_path, "IDLE: if (start) state_d = ARM;", "IDLE: if (line_start) state_d = ARM;")
    n, out = bench(tmp_path, rtl=bad)
    assert n > 0


def test_reset_that_misses_an_output_is_caught(tmp_path):
    bad = slip(tmp_path, "      overrun <= 1'b0;\n", "")
    n, out = bench(tmp_path, rtl=bad)
    assert n > 0
    assert "reset:" in out


def test_no_vdda_is_a_failure(tmp_path):
    out = logic.run_icarus([TB, RTL, STANDIN], str(tmp_path))
    assert logic.read_count(out, "failures") == 1


def test_command_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "seq_bench.py")], capture_output=True,
                       text=True, cwd=ROOT, env=env)
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_command_with_failing_block_runs_fails(tmp_path):
    # SIGNOFF_HEADER and SIGNOFF_NETLIST missing: the model's block runs cannot run, so neither can the bench
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="5.0")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "seq_bench.py")], capture_output=True,
                       text=True, cwd=ROOT, env=env, timeout=600)
    assert r.returncode != 0
    assert "failures =" not in r.stdout
