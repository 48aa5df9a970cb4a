"""Logic benches of the slot sequencer under Icarus: compile, run, and read the bench's verdict.

A self-checking SystemVerilog bench prints its verdict as `name = N` (a count, one line); the scripts
benches/seq_reset.py and benches/seq_bench.py print it again for signoff. Anything that keeps the verdict
from being read fails: a missing tool or source, a compile error, a run that exits non-zero or never
reaches $finish, no verdict line, two of them, or one that is not a count.
"""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class LogicError(Exception):
    """The bench could not be compiled or run, or its verdict could not be read."""


def read_count(text, name):
    """The count N of the one line `name = N` in a bench's output."""
    lines = [ln for ln in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", ln)]
    if not lines:
        raise LogicError(f"the bench printed no `{name} = N`")
    if len(lines) > 1:
        raise LogicError(f"the bench printed `{name}` {len(lines)} times")
    m = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not m:
        raise LogicError(f"not a count: {lines[0]!r}")
    return int(m.group(1))


def run_icarus(sources, work, plusargs=(), timeout_s=600):
    """Compile `sources` (paths) with iverilog -g2012 into `work` and run them with vvp; the output text.
    The bench must end with $finish: a run without it (a hang cut by the time-out, a $fatal) fails."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for s in sources:
        if not os.path.isfile(s):
            raise LogicError(f"no source {s}")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "bench.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, *sources], capture_output=True, text=True)
    if c.returncode != 0:
        raise LogicError(f"iverilog failed:\n{c.stdout}{c.stderr}")
    try:
        r = subprocess.run(["vvp", "-n", vvp, *plusargs], capture_output=True, text=True, cwd=work,
                           timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise LogicError(f"vvp ran past {timeout_s} s") from e
    out = r.stdout + r.stderr
    with open(os.path.join(work, "bench.log"), "w") as f:
        f.write(out)
    if r.returncode != 0:
        raise LogicError(f"vvp exited with {r.returncode}:\n{out[-2000:]}")
    if "$finish called" not in out:
        raise LogicError(f"the bench did not reach $finish:\n{out[-2000:]}")
    return out
