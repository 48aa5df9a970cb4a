"""Tests of the sequencer's reset test (benches/seq_reset.py, tb/seq_reset_tb.sv) and of the verdict
reader it shares with seq_bench (benches/logic.py): the present RTL gives no unknown output; copies with
one and with two registered outputs left out of the reset give exactly 1 and 2; a missing, repeated or
garbled verdict, a bench that does not compile and one that never reaches $finish must fail."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

TB = os.path.join(ROOT, "tb", "seq_reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "slot_seq.sv")


def unknown_outputs(rtl, work):
    out = logic.run_icarus([TB, rtl], str(work))
    return logic.read_count(out, "unknown_outputs"), out


def rtl_without(tmp_path, lines):
    src = open(RTL).read()
    for ln in lines:
        assert ln in src
        src = src.replace(ln, "")
    p = tmp_path / "slot_seq.sv"
    p.write_text(src)
    return str(p)


def test_present_rtl_has_no_unknown_output(tmp_path):
    n, out = unknown_outputs(RTL, tmp_path)
    assert n == 0
    assert logic.read_count(out, "samples") > 3000


def test_one_output_out_of_reset_counts_one(tmp_path):
    n, out = unknown_outputs(rtl_without(tmp_path, ["      eco_q   <= 1'b0;\n"]), tmp_path)
    assert n == 1
    assert "unknown: eco_q" in out


def test_two_outputs_out_of_reset_count_two(tmp_path):
    bad = rtl_without(tmp_path, ["      eco_q   <= 1'b0;\n", "      overrun <= 1'b0;\n"])
    n, out = unknown_outputs(bad, tmp_path)
    assert n == 2
    assert "unknown: overrun" in out


def test_command_bench_prints_the_figure():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "seq_reset.py")], capture_output=True,
                       text=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=""))
    assert r.returncode == 0, r.stdout + r.stderr
    assert logic.read_count(r.stdout, "unknown_outputs") == 0


def test_read_count_known_answers():
    assert logic.read_count("x\nfailures = 3\n", "failures") == 3
    assert logic.read_count("failures=0", "failures") == 0


@pytest.mark.parametrize("text", ["", "failure = 1\n", "failures = 1\nfailures = 0\n", "failures = -1\n",
                                  "failures = 2.5\n", "failures = x\n", "failures =\n"])
def test_missing_repeated_or_garbled_verdict_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


def test_bench_that_does_not_compile_fails(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text("module bad; initial begin $display(\"failures = 0\") $finish; end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run_icarus([str(bad)], str(tmp_path / "w"))


def test_bench_without_finish_fails(tmp_path):
    tb = tmp_path / "nofinish.sv"
    tb.write_text("module nofinish; initial $display(\"failures = 0\"); endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run_icarus([str(tb)], str(tmp_path / "w"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_icarus([str(tmp_path / "absent.sv")], str(tmp_path / "w"))
