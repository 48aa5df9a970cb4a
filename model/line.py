"""make model-line: the channel model through every code at each corner, in both speeds.

For each corner (tt, ss_cold, ff_hot) the model bench runs under signoff, on signoff's netlists
(`signoff sim signoff/channel.toml model --corner C -j 1 --out build/model_line/C`): its block runs write
the corner's parameter file, and it prints the model's agreement with the transistors (settle_err_pct).
Then model/channel_tb.sv drives rtl/slot_seq.sv and model/channel_model.sv through whole lines of 12
slots, fast and economy: slot s of the run (line s // 12, column s % 12 + 1) takes code 107 s mod 256
(107 is odd, so the first 256 slots take every code once and the tap jumps 107 codes, about 1.8 V, from
slot to slot); the 8 slots past 256 take codes 0 and 255 in turn. Each column is precharged as its line
starts to the far end of the code range from its target (0.3 V for codes 128 and above, VDDA-0.3 V
below): the longest step a column can take. The error at release is |COLk - target| as SELk falls (the
near end); the held column is the ladder's mean less the target as SELk falls: the model's gate opens
with no charge injection and no current enters an open column, so that mean is what the column holds
(the line bench's mean_err_mv, on transistors, also carries the gate's injection).
Writes doc/model_line.rst (generated). Runs by count: WORKERS at a time.

    python3 model/line.py --workers 2
"""

import argparse
import concurrent.futures as cf
import datetime
import glob
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import model as mb  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SPEEDS = {"fast": 0, "economy": 1}
NCOL = 12
STRIDE = 107                      # codes from one slot to the next
NSLOTS = 22 * NCOL                # 22 lines: every code once, then 8 more slots
LIMIT_MV = 10.0                   # the line rows' bar at the demultiplexer output
HELD_MV = 10.0                    # the stretch row line_mean_err's bar on the held column
AGREEMENT_PCT = 10.0              # model_agreement's bar
OUT = os.path.join(ROOT, "build", "model_line")
DOC = os.path.join(ROOT, "doc", "model_line.rst")


def slot_codes(nslots=NSLOTS, stride=STRIDE):
    """Code of every slot: stride s mod 256 for the first 256 slots, then 0 and 255 in turn."""
    if stride % 2 == 0:
        raise ValueError("an even stride misses codes")
    return [(stride * s) % 256 if s < 256 else (0 if s % 2 == 0 else 255) for s in range(nslots)]


def precharge_level(code, vdda):
    """The far end of the code range from the target."""
    return m.code_level(0 if code >= 128 else 255, vdda)


def stimulus(vdda, vddd, eco):
    codes = slot_codes()
    lines = [f"vdda {vdda} vddd {vddd}"]
    for l in range(len(codes) // NCOL):
        c = codes[l * NCOL:(l + 1) * NCOL]
        pre = [precharge_level(x, vdda) for x in c]
        lines.append(f"eco {eco} " + " ".join(map(str, c)) + " " + " ".join(f"{x:.6f}" for x in pre))
    return "\n".join(lines) + "\n"


def read_result(path, nslots=NSLOTS):
    """[(line, column, code, err_mv, held_mv)] from the bench's result file; every slot must be there once.
    err_mv = |COLk - target| as SELk falls; held_mv = the ladder's mean less the target then (signed)."""
    rows = []
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e}") from e
    for n, ln in enumerate(text.splitlines(), 1):
        parts = ln.split()
        if len(parts) != 6:
            raise m.MeasureError(f"{path}:{n}: garbled line {ln!r}")
        try:
            line, col, code = int(parts[0]), int(parts[1]), int(parts[2])
            target, v, mean = float(parts[3]), float(parts[4]), float(parts[5])
        except ValueError as e:
            raise m.MeasureError(f"{path}:{n}: {e}") from e
        if v != v:
            raise m.MeasureError(f"{path}:{n}: the column's level is not a number")
        if mean != mean:
            raise m.MeasureError(f"{path}:{n}: the ladder's mean is not a number")
        rows.append((line, col, code, 1e3 * abs(v - target), 1e3 * (mean - target)))
    seen = {(r[0], r[1]) for r in rows}
    if len(rows) != nslots or len(seen) != nslots:
        raise m.MeasureError(f"{path}: {len(rows)} releases ({len(seen)} distinct), expected {nslots}")
    return rows


def worst_held(rows):
    """The row whose held column is furthest from its target (either sign)."""
    if not rows:
        raise m.MeasureError("no release to judge")
    return max(rows, key=lambda r: abs(r[4]))


def worst_by(rows, key):
    """{key value: (worst err_mv, the row)}: the largest error for each code or column."""
    out = {}
    for r in rows:
        k = r[key]
        if k not in out or r[3] > out[k][0]:
            out[k] = (r[3], r)
    return out


def corner_bench(corner, reuse=False):
    """signoff sim of the model bench at one corner; returns (parameter file, the bench's log).
    signoff exits non-zero when a row is missed at the corner: that is a figure, recorded in the page; the
    corner fails here only when the bench wrote no parameter file. With reuse, a previous run's files."""
    where = os.path.join(OUT, corner)
    if not reuse:
        proc = subprocess.run(["signoff", "sim", "signoff/channel.toml", "model", "--corner", corner, "-j", "1",
                               "--out", where], cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(OUT, f"signoff_{corner}.log"), "w") as f:
            f.write(proc.stdout + proc.stderr)
    params = glob.glob(os.path.join(where, "spec", "model", "*", "channel_params.txt"))
    cmdlog = glob.glob(os.path.join(where, "spec", "model", "*", "command.log"))
    if len(params) != 1 or len(cmdlog) != 1:
        raise m.MeasureError(f"model bench at {corner} wrote no parameter file (build/model_line/signoff_{corner}.log)")
    mb.read_params(params[0])
    with open(cmdlog[0]) as f:
        figs = f.read()
    return params[0], figs


def model_run(vvp, corner, pfile, speed, eco):
    vals = mb.read_params(pfile)
    vdda = vals["cm_hi_v"] + 0.3
    where = os.path.join(OUT, corner)
    t0 = time.time()
    res = mb.run_model(vvp, where, pfile, stimulus(vdda, VDDD[corner], eco), f"line_{speed}")
    return read_result(res), time.time() - t0


REUSE = False
VDDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def figure(text, name):
    vals = re.findall(rf"^{name} = (\S+)$", text, re.M)
    return [float(v) for v in vals]


def commit():
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
        return h.stdout.strip() + (" (with uncommitted changes)" if d.stdout.strip() else "")
    except OSError:
        return "unknown"


def write_doc(results, benches, failures, started, minutes, workers):
    L = []
    L.append("Model line: every code through the channel model at each corner")
    L.append("=" * len(L[0]))
    L.append("")
    how = (f"``python3 model/line.py --workers {workers} --reuse``" if REUSE else
           f"``make model-line WORKERS={workers}`` (``python3 model/line.py --workers {workers}``)")
    L.append(f"Generated by {how} at commit {commit()}, {started:%Y-%m-%d %H:%M} UTC, "
             f"in {minutes:.0f} minutes; do not edit.")
    if REUSE:
        L.append("")
        L.append("The corners' parameters and model-bench figures are those of the last ``make model-line`` "
                 "run in build/model_line (this run made no signoff runs).")
    L.append("")
    L.append("Each corner's parameters come from the model bench's block runs on signoff's netlists (extracted "
             "buffer); the model then runs 22 lines of 12 slots in each speed. Slot *s* takes code 107 *s* "
             "mod 256 (every code once, then codes 0 and 255), the tap jumping about 1.8 V from slot to slot; "
             "each column is precharged to the far end of the code range from its target. Error: "
             f"\\|COLk - target\\| as SELk falls (the near end), in mV, against the line rows' {LIMIT_MV:g} mV. "
             "Held column: the ladder's mean (its five nodes) less the target as SELk falls, signed, in mV, "
             f"against the stretch row line_mean_err's {HELD_MV:g} mV; the model's gate opens with no charge "
             "injection and no current enters an open column, so this is the level the column holds (on "
             "transistors, the line bench reads it 0.3 us after the gate is off, its injection included).")
    L.append("")
    L.append("Model against transistors (the bench's settle stimulus, fast mode)")
    L.append("-" * len(L[-1]))
    L.append("")
    L.append("=========  ==================  ==================  ====================  ====================")
    L.append("corner     err rising (%)      err falling (%)     t rising x / m (us)   t falling x / m (us)")
    L.append("=========  ==================  ==================  ====================  ====================")
    for c in CORNERS:
        if c in benches:
            f = benches[c]
            e = figure(f, "settle_err_pct")
            tr = figure(f, "t_xtor_rising_us") + figure(f, "t_model_rising_us")
            tf = figure(f, "t_xtor_falling_us") + figure(f, "t_model_falling_us")
            for d, x in zip(("rising", "falling"), e):
                if x > AGREEMENT_PCT:
                    failures.append(f"{c}: model_agreement missed, settle_err_pct {x:.2f} % {d} "
                                    f"(at most {AGREEMENT_PCT:g} %)")
            if len(e) == 2 and len(tr) == 2 and len(tf) == 2:
                rise, fall = f"{tr[0]:.4f} / {tr[1]:.4f}", f"{tf[0]:.4f} / {tf[1]:.4f}"
                L.append(f"{c:<9}  {e[0]:<18.2f}  {e[1]:<18.2f}  {rise:<20}  {fall}")
            else:
                failures.append(f"{c}: the model bench gave no settle_err_pct (a column out of its band "
                                "at its window's end, see its command.log)")
                L.append(f"{c:<9}  {'no value':<18}  {'no value':<18}  {'':<20}  {'':<20}")
        else:
            L.append(f"{c:<9}  {'failed':<18}  {'failed':<18}  {'':<20}  {'':<20}")
    L.append("=========  ==================  ==================  ====================  ====================")
    L.append("")
    L.append("Worst error at release")
    L.append("-" * len(L[-1]))
    L.append("")
    rule = "=========  ========  ==========  ======================  ===========  ======================  ========="
    L.append(rule)
    L.append("corner     speed     near end    line, column, code      held column  line, column, code      run (s)")
    L.append("                     worst (mV)                          worst (mV)")
    L.append(rule)
    for c in CORNERS:
        for s in SPEEDS:
            if (c, s) in results:
                rows, secs = results[(c, s)]
                w = max(rows, key=lambda r: r[3])
                h = worst_held(rows)
                where = f"{w[0]}, {w[1]}, {w[2]}"
                hwhere = f"{h[0]}, {h[1]}, {h[2]}"
                L.append(f"{c:<9}  {s:<8}  {w[3]:<10.3f}  {where:<22}  {h[4]:<+11.3f}  {hwhere:<22}  {secs:<9.0f}")
            else:
                L.append(f"{c:<9}  {s:<8}  {'failed':<10}  {'':<22}  {'failed':<11}  {'':<22}  {'':<9}")
    L.append(rule)
    L.append("")
    keys = [(c, s) for c in CORNERS for s in SPEEDS if (c, s) in results]
    head = "  ".join(f"{c + ' ' + s[:4]:<12}" for c, s in keys)
    rule = "======  " + "  ".join("=" * 12 for _ in keys)
    L.append("Worst error by column (mV)")
    L.append("-" * len(L[-1]))
    L.append("")
    L.append(rule)
    L.append("column  " + head)
    L.append(rule)
    for col in range(1, NCOL + 1):
        L.append(f"{col:<6}  " + "  ".join(f"{worst_by(results[k][0], 1)[col][0]:<12.3f}" for k in keys))
    L.append(rule)
    L.append("")
    L.append("Worst error by code (mV)")
    L.append("-" * len(L[-1]))
    L.append("")
    L.append(rule.replace("======", "======"))
    L.append("code    " + head)
    L.append(rule)
    for code in range(256):
        L.append(f"{code:<6}  " + "  ".join(f"{worst_by(results[k][0], 2)[code][0]:<12.3f}" for k in keys))
    L.append(rule)
    L.append("")
    L.append("Failures")
    L.append("-" * len(L[-1]))
    L.append("")
    over = [(k, r) for k in keys for r in results[k][0] if r[3] >= LIMIT_MV]
    if not failures and not over:
        L.append("None: every run finished and every release is within "
                 f"{LIMIT_MV:g} mV.")
    for f in failures:
        L.append(f"- {f}")
    for (c, s), r in over:
        L.append(f"- {c} {s}: line {r[0]}, column {r[1]}, code {r[2]}: {r[3]:.3f} mV")
    L.append("")
    L.append("Held column beyond the stretch bar")
    L.append("-" * len(L[-1]))
    L.append("")
    L.append(f"The stretch row line_mean_err (printed, gates nothing) asks {HELD_MV:g} mV of the held column.")
    L.append("")
    for k in keys:
        n = sum(1 for r in results[k][0] if abs(r[4]) >= HELD_MV)
        L.append(f"- {k[0]} {k[1]}: {n} of {len(results[k][0])} releases at {HELD_MV:g} mV or more")
    L.append("")
    with open(DOC, "w") as f:
        f.write("\n".join(L))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--reuse", action="store_true",
                    help="take each corner's parameters from the last run in build/model_line (no signoff runs)")
    a = ap.parse_args()
    global REUSE
    REUSE = a.reuse
    if a.workers < 1:
        ap.error("--workers must be at least 1")
    started = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.time()
    os.makedirs(OUT, exist_ok=True)
    failures, benches, params, results = [], {}, {}, {}
    with cf.ThreadPoolExecutor(max_workers=a.workers) as pool:
        futs = {pool.submit(corner_bench, c, a.reuse): c for c in CORNERS}
        for fu in cf.as_completed(futs):
            c = futs[fu]
            try:
                params[c], benches[c] = fu.result()
                print(f"* {c}: model bench done ({time.time() - t0:.0f} s)", flush=True)
            except m.MeasureError as e:
                failures.append(str(e))
                print(f"* {c}: {e}", flush=True)
    vvp = mb.build_model(OUT)
    with cf.ThreadPoolExecutor(max_workers=a.workers) as pool:
        futs = {pool.submit(model_run, vvp, c, params[c], s, e): (c, s)
                for c in CORNERS if c in params for s, e in SPEEDS.items()}
        for fu in cf.as_completed(futs):
            k = futs[fu]
            try:
                results[k] = fu.result()
                w = max(results[k][0], key=lambda r: r[3])
                h = worst_held(results[k][0])
                print(f"* {k[0]} {k[1]}: worst {w[3]:.3f} mV, held column {h[4]:+.3f} mV "
                      f"({results[k][1]:.0f} s)", flush=True)
            except m.MeasureError as e:
                failures.append(f"{k[0]} {k[1]}: {e}")
                print(f"* {k[0]} {k[1]}: {e}", flush=True)
    write_doc(results, benches, failures, started, (time.time() - t0) / 60, a.workers)
    print(f"* wrote {DOC}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
