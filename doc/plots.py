"""The datasheet's plots, drawn from the data of one whole sign-off run.

Reads the folder that `signoff run signoff/channel.toml` leaves (build/signoff/channel: report.json,
spec/values.csv and each run's folder spec/BENCH/CORNER.../) and, for the buffer alone, the folder of
`signoff run signoff/buffer.toml` (build/signoff/buffer). Writes small PNGs (800 x 500 px); each says
in the figure that it is generated, by this script, from which run (the commit whose sources are the
run's inputs, checked file by file against the hashes in report.json) and on which netlist.
Every reader raises PlotError naming the file it could not read: no plot is drawn from missing or
garbled data.

    python3 doc/plots.py --run build/signoff/channel --buffer build/signoff/buffer --out doc/img
                         [--commit REV] [--model DIR] [--only settle loop trim offset model]

The plots:
  settle.png   fast-mode settling, V(COL2) rising and V(COL3) falling, at tt, ss_cold and ff_hot,
               with the 10 mV band (settle bench, settle.dat)
  loop.png     loop gain and phase of the channel at the three common modes, and of the drawn buffer
               alone (loop and buffer_loop benches, loop_v.dat and loop_i.dat)
  trim.png     the trimmed reference's IOUT over temperature per corner, with the iref_trimmed window
               (trim bench, command.log)
  offset.png   the offset's mismatch samples at each common mode (offset bench, run.log)
  model.png    the channel model against the transistors, V(COL2) and V(COL3) (model bench,
               xtor_settle.dat and model_settle.dat, both in settle.dat's layout)
The drawn core's picture is doc/buffer_layout.png (layout/picture.py); it is not redrawn here.
"""

import argparse
import csv
import glob
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import post_loop  # noqa: E402
import post_settle  # noqa: E402

# the columns of settle.dat (benches/settle.sp's wrdata), also those of the model bench's files
SETTLE_NAMES = ["lvl", "slat", "sel2", "sel3", "col2", "col3", "mean2", "mean3"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PLOTS = ["settle", "loop", "trim", "offset", "model"]
SIZE_IN = (8.0, 5.0)
DPI = 100


class PlotError(Exception):
    """A plot's input is missing or garbled; the message names it."""


# ---- readers ------------------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e


def read_report(run_dir):
    path = os.path.join(run_dir, "report.json")
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise PlotError(f"{path}: not JSON: {e}") from e
    if not isinstance(report, dict) or not isinstance(report.get("inputs"), dict):
        raise PlotError(f"{path}: no inputs table")
    return report


def run_commit(report, given, path="report.json", repo=ROOT):
    """The commit of the run: report.json's inputs name it (key 'commit'), or it is given. Every
    tracked source among the inputs must hash as in that commit; build products are not checked."""
    inputs = report["inputs"]
    rev = inputs.get("commit") or given
    if not rev:
        raise PlotError(f"{path} names no commit: give the run's commit (RUN=...)")
    try:
        full = subprocess.run(["git", "-C", repo, "rev-parse", "--verify", f"{rev}^{{commit}}"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise PlotError(f"{rev} is not a commit of {repo}") from e
    checked = 0
    for name, digest in sorted(inputs.items()):
        if name == "commit" or name.startswith("build/"):
            continue
        try:
            blob = subprocess.run(["git", "-C", repo, "show", f"{full}:{name}"],
                                  capture_output=True, check=True).stdout
        except subprocess.CalledProcessError as e:
            raise PlotError(f"{path}: input {name} is not in commit {full[:7]}") from e
        if hashlib.sha256(blob).hexdigest() != digest:
            raise PlotError(f"{path}: input {name} differs from commit {full[:7]}: "
                            "the run was not made from that commit")
        checked += 1
    if checked == 0:
        raise PlotError(f"{path}: no source among the inputs to check against {full[:7]}")
    return full[:7]


def read_values(run_dir):
    """spec/values.csv as a list of dicts (row, where, value, unit, netlist)."""
    path = os.path.join(run_dir, "spec", "values.csv")
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    need = {"row", "where", "value", "unit", "netlist"}
    if not rows or not need <= set(rows[0]):
        raise PlotError(f"{path}: not a values table (columns {sorted(need)})")
    for n, r in enumerate(rows, 2):
        try:
            r["value"] = float(r["value"])
        except (TypeError, ValueError) as e:
            raise PlotError(f"{path}:{n}: value {r['value']!r} is not a number") from e
    return rows


def netlist_words(report):
    """Which netlists the run simulated, from its inputs: a cell whose layout (build/layout/CELL.gds)
    is an input is simulated extracted, every other cell from its schematic. (values.csv says
    "schematic" for a row whenever any cell of its bench is one, so it cannot tell.)"""
    drawn = sorted(os.path.basename(n)[:-4] for n in report["inputs"]
                   if n.startswith("build/layout/") and n.endswith(".gds"))
    if not drawn:
        return "all schematic"
    return f"{', '.join(drawn)} extracted, other cells schematic"


def read_limits(path):
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as e:
        raise PlotError(f"{path}: not TOML: {e}") from e
    return {s["name"]: s for s in data.get("spec", []) if "name" in s}


def limit_of(limits, row, path):
    spec = limits.get(row)
    if spec is None or "min" not in spec or "max" not in spec:
        raise PlotError(f"{path}: no row {row} with min and max")
    return float(spec["min"]), float(spec["max"])


def read_waves(path, names=SETTLE_NAMES):
    try:
        return m.read_wrdata(path, names)
    except m.MeasureError as e:
        raise PlotError(str(e)) from e


def read_supplies(run_sp):
    """(vdd, vddd) from the deck's `.param vdd=...` and `.param vddd=...` lines (signoff writes its
    header twice; every line of a name must give the same value)."""
    text = read_text(run_sp)
    got = {}
    for key in ("vdd", "vddd"):
        found = re.findall(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not found or len(set(found)) != 1:
            raise PlotError(f"{run_sp}: lines '.param {key}=' give {found or 'nothing'}, "
                            "expected one value")
        try:
            got[key] = float(found[0])
        except ValueError as e:
            raise PlotError(f"{run_sp}: .param {key}={found[0]} is not a number") from e
    return got["vdd"], got["vddd"]


def settle_traces(folder):
    """Slots 2 (COL2 rising) and 3 (COL3 falling) of one settle run, each as
    {t_us: time from its s_latch, v: V(COLk), err_mv: V(COLk) - target, settle_us}; the windows,
    targets and settling times are those of benches/post_settle.py."""
    waves = read_waves(os.path.join(folder, "settle.dat"))
    vdd, vddd = read_supplies(os.path.join(folder, "run.sp"))
    out = {}
    for k in post_settle.SLOTS:
        try:
            start, end, target = post_settle.slot_window(waves, k, vdd, vddd)
            ct, cv = waves[f"col{k}"]
            settle = m.settle_time(ct, cv, target, start, end)
        except m.MeasureError as e:
            raise PlotError(f"{folder}/settle.dat: {e}") from e
        keep = [(t, v) for t, v in zip(ct, cv) if start - 50e-9 <= t <= end]
        out[k] = {"t_us": [1e6 * (t - start) for t, _ in keep],
                  "v": [v for _, v in keep],
                  "err_mv": [1e3 * (v - target) for _, v in keep],
                  "settle_us": 1e6 * settle, "end_us": 1e6 * (end - start), "target": target}
    return out


def read_loop(folder):
    """(frequencies, loop gains) of one loop or buffer_loop run, as benches/post_loop.py forms them."""
    try:
        run_v = m.read_wrdata(os.path.join(folder, "loop_v.dat"), ["re", "im"])
        run_i = m.read_wrdata(os.path.join(folder, "loop_i.dat"), ["re", "im"])
        freqs, loop = post_loop.loop_gain(run_v, run_i)
        pm, ugf = m.phase_margin(freqs, loop)
    except m.MeasureError as e:
        raise PlotError(f"{folder}: {e}") from e
    return freqs, loop, pm, ugf


def bode(loop):
    """(|T| in dB, phase of T in degrees unwrapped from the first point) of loop gains T."""
    if any(x == 0 for x in loop):
        raise PlotError("loop gain of zero")
    return [20 * math.log10(abs(x)) for x in loop], m.unwrapped_phase(loop)


TRIM_LINE = re.compile(r"^\* trimmed at (-?[0-9.]+) C, ([0-9.]+) V: IOUT ([0-9.]+) uA, IMON ([0-9.]+) uA$")


def read_trim(path):
    """[(temperature C, supply V, IOUT uA)] of one trim run's command.log (benches/trim.py): each
    '* trimmed at T C, V V: IOUT I uA, IMON J uA' line and the 'iref_ua = I' and 'imon_ua = J' lines that
    follow it, which must agree with it."""
    lines = read_text(path).splitlines()
    out = []
    for n, ln in enumerate(lines):
        hit = TRIM_LINE.match(ln.strip())
        if not hit:
            continue
        nxt = [lines[k].strip() if k < len(lines) else "" for k in (n + 1, n + 2)]
        fig = re.fullmatch(r"iref_ua = (\S+)", nxt[0])
        mon = re.fullmatch(r"imon_ua = (\S+)", nxt[1])
        if not fig or not mon:
            raise PlotError(f"{path}:{n + 2}: no 'iref_ua = ...' and 'imon_ua = ...' after the trimmed line")
        try:
            temp, vdd, i_note, m_note, i_fig, m_fig = (float(hit[1]), float(hit[2]), float(hit[3]),
                                                       float(hit[4]), float(fig[1]), float(mon[1]))
        except ValueError as e:
            raise PlotError(f"{path}:{n + 1}: not a number: {e}") from e
        if math.isnan(i_fig) or math.isnan(m_fig) or abs(i_note - i_fig) > 1e-4 or abs(m_note - m_fig) > 1e-4:
            raise PlotError(f"{path}:{n + 1}: IOUT {i_note} / IMON {m_note} and iref_ua {fig[1]} / "
                            f"imon_ua {mon[1]} disagree")
        out.append((temp, vdd, i_fig))
    if len(out) < 2:
        raise PlotError(f"{path}: {len(out)} trimmed points, expected one per temperature")
    temps = [t for t, _, _ in out]
    if temps != sorted(set(temps)):
        raise PlotError(f"{path}: temperatures not increasing and distinct: {temps}")
    return out


def read_vos(path):
    """The one 'vos_mv = x' figure of an offset run's log."""
    found = re.findall(r"^vos_mv = (\S+)\s*$", read_text(path), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} 'vos_mv = ' lines, expected one")
    try:
        v = float(found[0])
    except ValueError as e:
        raise PlotError(f"{path}: vos_mv {found[0]!r} is not a number") from e
    if math.isnan(v) or math.isinf(v):
        raise PlotError(f"{path}: vos_mv is {found[0]}")
    return v


def folder(run_dir, bench, name):
    path = os.path.join(run_dir, "spec", bench, name)
    if not os.path.isdir(path):
        raise PlotError(f"no run folder {path}")
    return path


# ---- figures ------------------------------------------------------------------------------------

def new_figure(rows=1, cols=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, cols, figsize=SIZE_IN, dpi=DPI, **kw)
    return plt, fig, axes


def provenance(ctx, source, netlist):
    return (f"Generated by doc/plots.py from run '{ctx.name}' of {ctx.commit} ({source}; "
            f"netlist: {netlist}); simulated")


def save(plt, fig, out_dir, name, note):
    # the provenance line, wrapped to the figure's width (about 190 characters at this size)
    fig.text(0.005, 0.005, "\n".join(textwrap.wrap(note, 190)), fontsize=6, color="0.35",
             ha="left", va="bottom")
    path = os.path.join(out_dir, f"{name}.png")
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def plot_settle(ctx):
    plt, fig, axes = new_figure(2, 2, sharex="col")
    for corner in CORNERS:
        tr = settle_traces(folder(ctx.run, "settle", f"{corner}_eco_0"))
        for col, (k, what) in enumerate(((2, "COL2 rising"), (3, "COL3 falling"))):
            s = tr[k]
            c = COLOURS[corner]
            axes[0][col].plot(s["t_us"], s["v"], color=c, lw=1.0, label=corner)
            axes[1][col].plot(s["t_us"], s["err_mv"], color=c, lw=1.0,
                              label=f"{corner}: {s['settle_us']:.3f} us")
            axes[1][col].axvline(s["settle_us"], color=c, lw=0.6, ls=":")
            axes[0][col].set_title(f"V({what.split()[0]}), {what.split()[1]}, fast mode", fontsize=9)
    for col in range(2):
        axes[1][col].axhspan(-10, 10, color="0.85", zorder=0, label="10 mV band")
        axes[1][col].set_ylim(-40, 40)
        axes[1][col].set_xlabel("time from s_latch (us)", fontsize=8)
        axes[1][col].legend(fontsize=7, loc="upper right")
        axes[0][col].legend(fontsize=7, loc="center right")
    axes[0][0].set_ylabel("V(COLk) (V)", fontsize=8)
    axes[1][0].set_ylabel("V(COLk) - target (mV)", fontsize=8)
    for ax in (a for row in axes for a in row):
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    fig.suptitle("Settling at the demultiplexer output: tt, ss_cold, ff_hot (settle bench, eco 0)",
                 fontsize=10)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return save(plt, fig, ctx.out, "settle",
                provenance(ctx, "spec/settle/*_eco_0/settle.dat",
                           ctx.netlist))


def plot_loop(ctx):
    plt, fig, (ax_m, ax_p) = new_figure(2, 1, sharex=True)
    state = "boost_0_cmpos_{cm}_column_1_eco_0"
    curves = []
    for cm, c in (("0", "tab:blue"), ("0.5", "tab:green"), ("1", "tab:red")):
        f, t, pm, ugf = read_loop(folder(ctx.run, "loop", "tt_" + state.format(cm=cm)))
        curves.append((f, t, f"channel, cmpos {cm}: PM {pm:.1f} deg at {ugf / 1e6:.2f} MHz",
                       c, "-"))
    f, t, pm, ugf = read_loop(folder(ctx.buffer, "buffer_loop", "tt_" + state.format(cm="0.5")))
    curves.append((f, t, f"buffer alone, cmpos 0.5: PM {pm:.1f} deg at {ugf / 1e6:.2f} MHz",
                   "0.3", "--"))
    for f, t, label, c, ls in curves:
        mag, ph = bode(t)
        ax_m.semilogx(f, mag, color=c, ls=ls, lw=1.0, label=label)
        ax_p.semilogx(f, ph, color=c, ls=ls, lw=1.0)
    ax_m.axhline(0, color="k", lw=0.5)
    ax_p.axhline(-180, color="k", lw=0.5)
    ax_m.set_ylim(-60, 110)
    ax_p.set_ylim(-270, 30)
    ax_m.set_ylabel("|T| (dB)", fontsize=8)
    ax_p.set_ylabel("phase of T (deg)", fontsize=8)
    ax_p.set_xlabel("frequency (Hz)", fontsize=8)
    ax_m.legend(fontsize=7, loc="lower left")
    for ax in (ax_m, ax_p):
        ax.tick_params(labelsize=7)
        ax.grid(True, which="both", lw=0.3)
    fig.suptitle("Loop gain at tt, SEL1 on with its column, boost off, fast mode "
                 "(loop and buffer_loop benches)", fontsize=10)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return save(plt, fig, ctx.out, "loop",
                provenance(ctx, "spec/loop/tt_*, buffer run spec/buffer_loop/tt_*",
                           ctx.netlist if ctx.buffer_netlist == ctx.netlist
                           else f"{ctx.netlist}; buffer run: {ctx.buffer_netlist}"))


def plot_trim(ctx):
    lo, hi = limit_of(ctx.limits, "iref_trimmed", ctx.limits_path)
    plt, fig, ax = new_figure()
    samples = sorted(glob.glob(os.path.join(ctx.run, "spec", "trim", "tt_sample_*")))
    seen = []
    for n, s in enumerate(samples):
        pts = read_trim(os.path.join(s, "command.log"))
        seen += [p[2] for p in pts]
        ax.plot([p[0] for p in pts], [p[2] for p in pts], color="0.7", lw=0.7,
                label="tt, mismatch samples" if n == 0 else None)
    for corner in CORNERS:
        pts = read_trim(os.path.join(folder(ctx.run, "trim", corner), "command.log"))
        ax.plot([p[0] for p in pts], [p[2] for p in pts], marker="o", ms=3, lw=1.2,
                color=COLOURS[corner], label=f"{corner}, VDDA {pts[0][1]:g} V")
    ax.axhspan(lo, hi, color="tab:green", alpha=0.08, zorder=0)
    for y in (lo, hi):
        ax.axhline(y, color="tab:green", lw=0.8, ls="--")
    ax.text(0.99, hi, f" iref_trimmed {lo:g}-{hi:g} uA ", transform=ax.get_yaxis_transform(),
            ha="right", va="bottom", fontsize=7, color="tab:green")
    # every sample in view: those outside the window are trim_reach's misses
    ax.set_ylim(min([lo - 0.02] + [v - 0.01 for v in seen]), max([hi + 0.02] + [v + 0.01 for v in seen]))
    ax.set_xlabel("temperature (C)", fontsize=8)
    ax.set_ylabel("IOUT, trimmed (uA)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower center")
    fig.suptitle("Trimmed reference: IOUT over temperature (trim bench: code chosen on IMON at 27 C, 5.0 V)",
                 fontsize=10)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return save(plt, fig, ctx.out, "trim",
                provenance(ctx, "spec/trim/*/command.log",
                           ctx.netlist))


def plot_offset(ctx):
    lo, hi = limit_of(ctx.limits, "offset", ctx.limits_path)
    want = int(ctx.limits["offset"].get("samples", 0))
    plt, fig, axes = new_figure(1, 3, sharey=True)
    for ax, cm in zip(axes, ("0", "0.5", "1")):
        runs = glob.glob(os.path.join(ctx.run, "spec", "offset", f"tt_cmpos_{cm}_sample_*"))
        if want and len(runs) != want:
            raise PlotError(f"{ctx.run}/spec/offset: {len(runs)} samples at cmpos {cm}, "
                            f"the offset row asks {want}")
        if len(runs) < 2:
            raise PlotError(f"{ctx.run}/spec/offset: {len(runs)} samples at cmpos {cm}")
        vos = [read_vos(os.path.join(r, "run.log")) for r in runs]
        mean = sum(vos) / len(vos)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in vos) / (len(vos) - 1))
        edge = math.ceil(max(abs(lo), abs(hi), *(abs(v) for v in vos)) + 1)
        ax.hist(vos, bins=[0.5 * x for x in range(-2 * edge, 2 * edge + 1)], color="tab:blue",
                alpha=0.8)
        for y in (lo, hi):
            ax.axvline(y, color="tab:red", lw=0.8, ls="--")
        three = [r["value"] for r in ctx.values
                 if r["row"] == "offset" and f"cmpos={cm}," in r["where"]]
        if len(three) != 2:
            raise PlotError(f"spec/values.csv: {len(three)} offset figures at cmpos {cm}, "
                            "expected two (low and high)")
        for y in three:
            ax.axvline(y, color="0.3", lw=0.8, ls=":")
        ax.set_title(f"cmpos {cm}\nmean {mean:+.2f} mV, sigma {sigma:.2f} mV", fontsize=8)
        ax.set_xlabel("vos (mV)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel(f"samples (of {want or len(vos)})", fontsize=8)
    fig.suptitle(f"Input offset, mismatch samples at tt (offset bench); dashed: limits {lo:g}/"
                 f"{hi:g} mV, dotted: 3-sigma figures", fontsize=9)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return save(plt, fig, ctx.out, "offset",
                provenance(ctx, "spec/offset/tt_cmpos_*_sample_*/run.log",
                           ctx.netlist))


def model_folder(ctx):
    """The model bench's run folder: --model, else the one folder under spec/model/ that holds
    xtor_settle.dat (the tt one when there are several)."""
    if ctx.model:
        return ctx.model
    base = os.path.join(ctx.run, "spec", "model")
    found = sorted(os.path.dirname(p)
                   for p in glob.glob(os.path.join(base, "*", "xtor_settle.dat")))
    if len(found) > 1:
        found = [f for f in found if os.path.basename(f).startswith("tt")]
    if len(found) != 1:
        raise PlotError(f"{base}: {len(found)} run folders of the model bench with xtor_settle.dat, "
                        "expected one (give --model DIR, or leave the plot out with PLOTS=...)")
    return found[0]


def plot_model(ctx):
    import numpy as np
    where = model_folder(ctx)
    xtor = read_waves(os.path.join(where, "xtor_settle.dat"))
    model = read_waves(os.path.join(where, "model_settle.dat"))
    plt, fig, (ax_v, ax_e) = new_figure(2, 1, sharex=True,
                                        gridspec_kw={"height_ratios": [2, 1]})
    for k, c in (("col2", "tab:blue"), ("col3", "tab:red")):
        tx, vx = (np.array(a) for a in xtor[k])
        tm, vm = (np.array(a) for a in model[k])
        # the two records end a time step apart (the model's fixed step, ngspice's last point): the
        # difference is drawn where both exist, and a model record short by more than 1 % is an error
        lo, hi = max(tm[0], tx[0]), min(tm[-1], tx[-1])
        if hi - lo < 0.99 * (tx[-1] - tx[0]):
            raise PlotError(f"{where}/model_settle.dat: {k} does not span the transistors' "
                            f"record ({tx[0]:.3g}..{tx[-1]:.3g} s)")
        both = (tx >= lo) & (tx <= hi)
        ax_v.plot(1e6 * tx, vx, color=c, lw=1.0, label=f"V({k.upper()}), transistors")
        ax_v.plot(1e6 * tm, vm, color=c, lw=1.0, ls="--", label=f"V({k.upper()}), model")
        ax_e.plot(1e6 * tx[both], 1e3 * (np.interp(tx[both], tm, vm) - vx[both]), color=c, lw=0.8,
                  label=f"{k.upper()}: model - transistors")
    ax_e.axhspan(-10, 10, color="0.85", zorder=0, label="10 mV")
    ax_e.set_ylim(-100, 100)
    # slots 2 and 3 (1.2 us each, fast mode) and the 0.1 us after them end the record: show those
    ax_e.set_xlim(1e6 * (tx[-1] - 2.6e-6), 1e6 * tx[-1])
    ax_v.set_ylabel("V (V)", fontsize=8)
    ax_e.set_ylabel("difference (mV)", fontsize=8)
    ax_e.set_xlabel("time (us)", fontsize=8)
    for ax in (ax_v, ax_e):
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="upper right")
    fig.suptitle("Channel model against the transistors: COL2 rising, COL3 falling (model bench)",
                 fontsize=10)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    rel = os.path.relpath(where, ctx.run) if where.startswith(ctx.run) else where
    return save(plt, fig, ctx.out, "model",
                provenance(ctx, f"{rel}/xtor_settle.dat, model_settle.dat",
                           ctx.netlist))


DRAW = {"settle": plot_settle, "loop": plot_loop, "trim": plot_trim, "offset": plot_offset,
        "model": plot_model}


class Context:
    def __init__(self, args):
        self.run = os.path.normpath(args.run)
        self.buffer = os.path.normpath(args.buffer)
        self.out = args.out
        self.model = args.model
        report = read_report(self.run)
        self.name = report.get("name") or os.path.basename(self.run)
        self.commit = run_commit(report, args.commit, os.path.join(self.run, "report.json"))
        self.values = read_values(self.run)
        self.limits_path = os.path.join(ROOT, "signoff", "channel.limits.toml")
        self.limits = read_limits(self.limits_path)
        self.netlist = netlist_words(report)
        self.buffer_netlist = (netlist_words(read_report(self.buffer)) if "loop" in args.only
                               else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/channel")
    ap.add_argument("--buffer", default="build/signoff/buffer")
    ap.add_argument("--out", default="doc/img")
    ap.add_argument("--commit", default="")
    ap.add_argument("--model", default="")
    ap.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    args = ap.parse_args(argv)
    try:
        os.makedirs(args.out, exist_ok=True)
        ctx = Context(args)
        for name in args.only:
            path = DRAW[name](ctx)
            print(f"{path}: {os.path.getsize(path) // 1024} kB")
    except PlotError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
