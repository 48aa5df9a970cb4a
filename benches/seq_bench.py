"""seq_bench: the slot sequencer's self-checking bench around the channel's real-number model, at the corner
signoff gives (its row names tt).

  1. `python3 benches/model.py --params-only`: the model bench's block runs on the transistors at this corner
     (the same script, run again: benches share no results, D10); they write $SIGNOFF_DIR/channel_params.txt;
  2. tb/seq_bench_tb.sv around rtl/slot_seq.sv and model/channel_model.sv under Icarus, with
     +channel_params=that file and +vdda=$SIGNOFF_VDD.
Prints the bench's failure lines, worst_err_mv (the driven columns' worst error through the model) and
`failures = N`. Exits non-zero when the block runs, the compile or the
logic run fail, or the verdict cannot be read (a bench that checked no column is such a case).
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic  # noqa: E402

PARAMS_TIMEOUT_S = 3600   # the block runs: a hang fails the bench


def main():
    work = os.environ.get("SIGNOFF_DIR")
    vdda = os.environ.get("SIGNOFF_VDD")
    if not work or not vdda:
        print("seq_bench error: SIGNOFF_DIR and SIGNOFF_VDD are not set (run it under signoff)")
        return 1
    try:
        float(vdda)
    except ValueError:
        print(f"seq_bench error: SIGNOFF_VDD is not a number: {vdda!r}")
        return 1
    params = os.path.join(work, "channel_params.txt")
    if os.path.exists(params):
        os.remove(params)
    try:
        r = subprocess.run([sys.executable, os.path.join(logic.ROOT, "benches", "model.py"), "--params-only"],
                           cwd=logic.ROOT, capture_output=True, text=True, timeout=PARAMS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        print(f"seq_bench error: the model's block runs ran past {PARAMS_TIMEOUT_S} s")
        return 1
    with open(os.path.join(work, "model_params.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        print(f"seq_bench error: benches/model.py --params-only exited with {r.returncode}:\n"
              f"{(r.stdout + r.stderr)[-2000:]}")
        return 1
    if not os.path.isfile(params) or os.path.getsize(params) == 0:
        print(f"seq_bench error: the block runs wrote no {params}")
        return 1
    sources = [os.path.join(logic.ROOT, p) for p in
               ("tb/seq_bench_tb.sv", "rtl/slot_seq.sv", "model/channel_model.sv")]
    try:
        out = logic.run_icarus(sources, os.path.join(work, "icarus"),
                               plusargs=[f"+channel_params={params}", f"+vdda={vdda}"])
        n = logic.read_count(out, "failures")
        if logic.read_count(out, "columns_checked") == 0:
            raise logic.LogicError("the bench checked no column")
    except logic.LogicError as e:
        print(f"seq_bench error: {e}")
        return 1
    worst = [ln for ln in out.splitlines() if ln.startswith("worst_err_mv = ")]
    for ln in out.splitlines():
        if ln.startswith("FAIL"):
            print(ln)
    if len(worst) == 1:
        print(worst[0])   # the driven columns' worst error through the model, for the record
    print(f"failures = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
