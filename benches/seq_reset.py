"""seq_reset: the sequencer's reset test under Icarus (tb/seq_reset_tb.sv around rtl/slot_seq.sv).
Prints `unknown_outputs = N`, the output bits that were X or Z once rst_n had been asserted, and the
bench's lines naming them. A logic simulation: no process corner bears on it (no_corners).
Works in $SIGNOFF_DIR (or build/seq_reset when run by hand); exits non-zero when the run fails."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic  # noqa: E402


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(logic.ROOT, "build", "seq_reset")
    sources = [os.path.join(logic.ROOT, "tb", "seq_reset_tb.sv"), os.path.join(logic.ROOT, "rtl", "slot_seq.sv")]
    try:
        out = logic.run_icarus(sources, os.path.join(work, "icarus"))
        n = logic.read_count(out, "unknown_outputs")
        if logic.read_count(out, "samples") == 0:
            raise logic.LogicError("the bench sampled no output")
    except logic.LogicError as e:
        print(f"seq_reset error: {e}")
        return 1
    for ln in out.splitlines():
        if ln.startswith("unknown:"):
            print(ln)
    print(f"unknown_outputs = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
