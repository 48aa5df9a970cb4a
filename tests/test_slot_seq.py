"""The slot sequencer's timing against the plan, clock by clock in both speeds (R2: sel_k on clocks
0..N-2, every select open on N-1), with Icarus; and the same bench on a copy with sel_k held through
clock N-1 (the slip R2 names), which it must catch."""

import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TB = os.path.join(HERE, "cases", "slot_seq_timing_tb.sv")


def run_tb(rtl, work):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    vvp = os.path.join(work, "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, TB, rtl], check=True)
    out = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, check=True).stdout
    mm = re.search(r"^mismatches = (\d+)$", out, re.M)
    ed = re.search(r"^edges = (\d+)$", out, re.M)
    assert mm and ed, f"the bench printed no verdict:\n{out}"
    return int(mm.group(1)), int(ed.group(1))


def test_slot_timing_both_speeds(tmp_path):
    mism, edges = run_tb(os.path.join(ROOT, "rtl", "slot_seq.sv"), str(tmp_path))
    assert edges == 2 * 86 + 12 * (30 + 60)  # every edge of a fast and an economy line compared
    assert mism == 0


def test_select_held_through_last_clock_is_caught(tmp_path):
    src = open(os.path.join(ROOT, "rtl", "slot_seq.sv")).read()
    slip = "(cnt_d < n_slot - 1'b1)"
    assert slip in src
    bad = tmp_path / "slot_seq.sv"
    bad.write_text(src.replace(slip, "(cnt_d < n_slot)"))
    mism, _ = run_tb(str(bad), str(tmp_path))
    assert mism > 0
