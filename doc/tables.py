"""The datasheet's parameter table, from one whole signoff run (writes doc/parameters.rst).

Reads each run's spec/values.csv (signoff writes one line per figure: row, where, value, unit, netlist)
and the rows of the configuration that made it (signoff/NAME.toml and the files it includes), and writes
one table: for every row, the least and the greatest figure over all corners and conditions, the worst at
the typical corner (the figure nearest the limit there), the limit, and what the figure was simulated on.

    python3 doc/tables.py --run "signoff run at COMMIT, DATE" --out doc/parameters.rst \
        signoff/channel.toml=build/signoff/channel signoff/buffer.toml=build/signoff/buffer

What a figure is simulated on follows the benches, not signoff's netlist column (which says "schematic"
whenever any cell of a bench is a schematic): rows of the model bench are "model" or "model vs extracted",
rows of the sequencer's benches are "RTL" (logic simulation) or "routed" (after the flow), and every other
row's bench holds the drawn buffer's extracted netlist among schematic cells ("extracted buffer").

`fill` writes the datasheet's sections whose text carries figures (the comparison with the source paper,
the held column, the line's current, the model's parameters) from a template, doc/NAME.rst.in, into doc/NAME.rst:

    python3 doc/tables.py fill --run "signoff run at COMMIT, DATE" --from build/signoff/channel \
        doc/comparison.rst.in=doc/comparison.rst doc/held_column.rst.in=doc/held_column.rst \
        doc/line_current.rst.in=doc/line_current.rst doc/model_params.rst.in=doc/model_params.rst

Each {{NAME}} in a template is a figure of the named run: its spec/values.csv and the logs of its benches'
runs (spec/BENCH/POINT/run.log, or command.log for a command bench); several --from folders may make up one run (each bench's run in one of
them). A figure the run does not hold, or a log that disagrees with values.csv, fails the fill; so does
a placeholder left in the page ({{NAME}}, or a bare NAME_TT).
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import post_idd  # noqa: E402  (the line's current at any blanking)


class TableError(Exception):
    """The table cannot be made from what was given."""


def read_rows(config):
    """The [[spec]] rows of `config` and of the files it includes, in file order: [dict]."""
    try:
        with open(config, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"cannot read {config}: {e}") from e
    rows = []
    inc = data.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        rows += read_rows(path)
    for r in data.get("spec", []):
        if "name" not in r or "figure" not in r:
            raise TableError(f"{config}: a [[spec]] row without name or figure")
        rows.append(r)
    return rows


def read_values(path):
    """signoff's spec/values.csv: {row: [(where, value, unit)]}."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise TableError(f"cannot read {path}: {e}") from e
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: no header row,where,value,unit")
    out = {}
    for n, ln in enumerate(lines[1:], 2):
        if len(ln) < 4:
            raise TableError(f"{path}:{n}: {len(ln)} fields, expected at least 4")
        try:
            v = float(ln[2])
        except ValueError as e:
            raise TableError(f"{path}:{n}: not a number: {ln[2]!r}") from e
        if math.isnan(v) or math.isinf(v):
            raise TableError(f"{path}:{n}: {ln[2]}")
        out.setdefault(ln[0], []).append((ln[1], v, ln[3]))
    return out


def typical_worst(row, values):
    """The figure at the typical corner nearest the row's limit: the greatest for a max, the least for a
    min, the largest in size for a row with both. None if nothing was measured at tt."""
    tt = [v for where, v, _ in values if where.split()[0] == "tt"]
    if not tt:
        return None
    if "max" in row and "min" in row:
        return max(tt, key=abs)
    if "min" in row:
        return min(tt)
    return max(tt)


def simulated_on(row):
    """What the row's figure is simulated on (see the module's text)."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model vs extracted" if row["figure"] == "model.settle_err_pct" else "model"
    if bench in ("seq_bench", "seq_reset"):
        return "RTL"
    if bench == "seq_flow":
        return "routed"
    return "extracted buffer"


def fmt(v):
    return "" if v is None else f"{v:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("samples"):
        text += f" ({row.get('statistic', 'every sample')}, {row['samples']} samples)"
    return text


def table(runs):
    """runs: [(config, run folder)] -> list of table lines (rows, each a list of cells)."""
    out = []
    for config, folder in runs:
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        for row in read_rows(config):
            got = values.get(row["name"], [])
            figs = [v for _, v, _ in got]
            unit = row.get("unit", got[0][2] if got else "")
            out.append([row["name"], row.get("about", ""), fmt(min(figs) if figs else None),
                        fmt(typical_worst(row, got)), fmt(max(figs) if figs else None), unit,
                        limit_text(row), simulated_on(row) if figs else "not measured"])
    return out


def notes(runs):
    """Notes under the table: for a configuration with the row idd_fast, the line that its figure assumes
    and the shortest line at which the row holds, from that run's idd bench at its worst tap code."""
    out = []
    for config, folder in runs:
        rows = read_rows(config)
        if not any(r["name"] == "idd_fast" for r in rows):
            continue
        v = idd_tt(Run([folder]), rows)
        out.append(f"idd_fast and idd_fast_stretch: the current over a line of {v['LINE_US_TT']} us, "
                   f"{v['ACTIVE_US_TT']} us of activity and {v['BLANK_US_TT']} us of blanking in power-down "
                   f"(a WXGA panel at 60 Hz; the panel sets the line period), at tap code {v['TAP_CODE_TT']}, "
                   f"the idd bench's worst. At that code the row's {v['IDD_LIMIT']} uA holds for lines of "
                   f"{v['MIN_LINE_US_TT']} us or longer ({v['MIN_BLANK_US_TT']} us of blanking or more), "
                   f"from the bench's activity and blanking currents ({v['ACTIVE_TT']} and {v['BLANK_TT']} uA; "
                   "`Supply current over a line`_).")
    return out


def rst(lines, run, notes_text=()):
    head = ["Row", "Parameter", "Min", "Typ (tt, worst)", "Max", "Unit", "Limit", "Simulated on"]
    text = [".. Generated by doc/tables.py from the spec/values.csv of each run below; do not edit by hand.",
            "",
            f"Figures of {run}. Min and Max are over every corner, condition and sample that the row",
            "names; Typ is the figure at the typical corner nearest the limit.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            ""]
    for cells in [head] + lines:
        text.append("   * - " + (cells[0] or " "))
        text += ["     - " + (c if c else " ") for c in cells[1:]]
    if notes_text:
        text += ["", "Notes:", ""] + [f"- {n}" for n in notes_text]
    return "\n".join(text) + "\n"


# ---- figures in the datasheet's text: `tables.py fill` ------------------------------------------

PLACEHOLDER = re.compile(r"\{\{([A-Z][A-Z0-9_]*)\}\}")
# what a placeholder looks like once its braces are lost: NAME_TT, NAME_SS_COLD, NAME_FF_HOT
LEFTOVER = re.compile(r"\{\{|\}\}|\b[A-Z][A-Z0-9]*(?:_[A-Z0-9]+)*_(?:TT|SS_COLD|FF_HOT)\b")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)
# benches/post_line.py's line for each column of the line bench
COLUMN = re.compile(r"^\* column (\d+): near end as SEL\d+ falls (\S+) mV, ladder mean then (\S+) mV, "
                    r"held column (\S+) mV", re.M)
# benches/post_settle.py's line for each slot, followed by its t_us
SLOT = re.compile(r"^\* slot \d+ \((rising|falling)\): settled in ")
BLANKINGS_US = [0.0, 1.0, None, 5.0, 9.6, 20.0]   # None: the bench's own blanking
AGREE = 2e-3                                      # relative: a log's figure against values.csv's


def read_corners(config):
    """Names of the [[corner]] entries of `config` and the files it includes, in file order."""
    try:
        with open(config, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"cannot read {config}: {e}") from e
    names = []
    inc = data.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        names += read_corners(path)
    return names + [c["name"] for c in data.get("corner", [])]


def parse_where(where):
    """values.csv's 'tt eco=0.0' -> ('tt', {'eco': 0.0}); a part that is no key=number is kept as text."""
    words = where.replace(",", " ").split()
    cond = {}
    for w in words[1:]:
        k, _, v = w.partition("=")
        try:
            cond[k] = float(v)
        except ValueError:
            cond[w] = None
    return (words[0] if words else ""), cond


def parse_folder(name, corner):
    """A point's folder, 'tt_eco_0.0' (CORNER then KEY_NUMBER pairs) -> ('tt', {'eco': 0.0}); a folder of
    another corner -> ('', {})."""
    if name != corner and not name.startswith(corner + "_"):
        return "", {}
    rest = name[len(corner):].lstrip("_")
    pairs = re.findall(r"([a-z][a-z0-9]*)_([-+0-9.eE]+)(?:_|$)", rest)
    if "_".join(f"{k}_{v}" for k, v in pairs) != rest:
        return "", {}
    return corner, {k: float(v) for k, v in pairs}


def same_point(parsed, corner, cond):
    """Whether a parsed point is `corner` with exactly the conditions `cond`, numerically."""
    c, got = parsed
    return c == corner and set(got) == set(cond) and all(got[k] == float(v) for k, v in cond.items())


class Run:
    """One named run, from one or more run folders: its values.csv rows and its benches' logs."""

    def __init__(self, folders):
        if not folders:
            raise TableError("no run folder")
        self.folders = folders
        self.values = {}
        for i, f in enumerate(folders):
            for row, items in read_values(os.path.join(f, "spec", "values.csv")).items():
                for where, v, unit in items:
                    if any(w == where and j != i for w, _, _, j in self.values.get(row, [])):
                        raise TableError(f"row {row} at {where!r} is in two of the run's folders")
                    self.values.setdefault(row, []).append((where, v, unit, i))

    def at(self, row, corner, **cond):
        """The figures of `row` at `corner` and the conditions `cond` (values.csv's second field, such
        as 'tt eco=0', whose conditions signoff may print as 'eco=0.0')."""
        return [v for w, v, _, _ in self.values.get(row, []) if same_point(parse_where(w), corner, cond)]

    def log(self, bench, corner, **cond):
        """What the bench printed at one point: spec/BENCH/POINT/run.log (a deck's output) and, where its
        post script ran, post.log after it; command.log for a command bench. Exactly one folder of the run
        must hold the point."""
        found = []
        for f in self.folders:
            base = os.path.join(f, "spec", bench)
            names = sorted(os.listdir(base)) if os.path.isdir(base) else []
            found += [os.path.join(base, n) for n in names
                      if same_point(parse_folder(n, corner), corner, cond)
                      and any(os.path.isfile(os.path.join(base, n, log)) for log in ("run.log", "command.log"))]
        if len(found) != 1:
            point = " ".join([corner] + [f"{k}={v:g}" for k, v in cond.items()])
            raise TableError(f"{len(found)} runs of {bench} at {point} in the run (spec/{bench}/...)")
        text = ""
        for name in ("run.log", "post.log", "command.log"):
            path = os.path.join(found[0], name)
            if os.path.isfile(path):
                with open(path) as f:
                    text += f.read()
        return text


def number(text):
    """A figure from a log: a finite number, or the fill fails."""
    try:
        v = float(text)
    except ValueError as e:
        raise TableError(f"{text!r} is not a number") from e
    if math.isnan(v) or math.isinf(v):
        raise TableError(f"{text!r} is not a finite number")
    return v


def figures_of(text, name):
    """Every figure `name = value` in a log, in order."""
    return [number(v) for n, v in FIGURE.findall(text) if n == name]


def agree(got, want, what, printed=0.0):
    """The log's figures `got` against `want` (as multisets), to AGREE relative or to `printed`, the
    rounding of figures that the log prints to fewer digits."""
    if len(got) != len(want) or any(abs(a - b) > max(AGREE * abs(b), printed)
                                    for a, b in zip(sorted(got), sorted(want))):
        raise TableError(f"{what}: the log gives {got}, values.csv {want}")


def settle_tt(run):
    """RISE_TT and FALL_TT: fast settling at tt, rising and falling (settle bench, eco 0)."""
    text = run.log("settle", "tt", eco=0)
    by_dir, pending = {}, None
    for ln in text.splitlines():
        mt = SLOT.match(ln)
        if mt:
            pending = mt.group(1)
            continue
        mf = FIGURE.match(ln)
        if mf and mf.group(1) == "t_us" and pending:
            if pending in by_dir:
                raise TableError(f"settle at tt: two {pending} figures")
            by_dir[pending] = number(mf.group(2))
            pending = None
    if set(by_dir) != {"rising", "falling"}:
        raise TableError(f"settle at tt: figures for {sorted(by_dir)}, not rising and falling")
    agree(list(by_dir.values()), run.at("settle_fast", "tt", eco=0), "settle_fast at tt")
    return {"RISE_TT": f"{by_dir['rising']:.4g}", "FALL_TT": f"{by_dir['falling']:.4g}"}


IDD_NAMES = ("avg_ua", "active_ua", "blank_ua", "line_us", "blank_us", "code")


def idd_records(text):
    """The idd bench's figures by tap code, [(tap code, {name: value})] in the log's order: each record opens
    with `tap_code = C` and holds each of IDD_NAMES once; a code run twice, a figure outside a record or
    missing from one fails."""
    records = []
    for name, value in FIGURE.findall(text):
        if name == "tap_code":
            code = number(value)
            if code != int(code) or any(c == int(code) for c, _ in records):
                raise TableError(f"idd at tt: tap code {value} is no code or is run twice")
            records.append((int(code), {}))
        elif name in IDD_NAMES:
            if not records or name in records[-1][1]:
                raise TableError(f"idd at tt: {name} outside a tap code's record, or twice in one")
            records[-1][1][name] = number(value)
    if not records:
        raise TableError("idd at tt: no tap code's figures")
    for code, f in records:
        if set(f) != set(IDD_NAMES):
            raise TableError(f"idd at tt, tap code {code}: missing {sorted(set(IDD_NAMES) - set(f))}")
    return records


def shortest_line(active_ua, blank_ua, active_us, limit_ua):
    """The shortest line (us) whose average current is within `limit_ua`: the activity of `active_us` at
    `active_ua`, then blanking at `blank_ua` as long as the limit needs (none if the activity alone is
    within it); None if no blanking brings it there."""
    if active_us <= 0:
        raise TableError("a line needs activity")
    if active_ua <= limit_ua:
        return active_us
    if blank_ua >= limit_ua:
        return None
    return active_us + active_us * (active_ua - limit_ua) / (limit_ua - blank_ua)


def row_limit(rows, name):
    """The max of the [[spec]] row `name`."""
    found = [r["max"] for r in rows if r.get("name") == name and "max" in r]
    if len(found) != 1:
        raise TableError(f"{len(found)} rows {name} with a max in the configuration")
    return float(found[0])


def idd_tt(run, spec_rows):
    """The line's current at tt at the idd bench's worst tap code (the one that draws most): its figures,
    the code, every code's average, the current at other blankings, and the shortest line at which the
    row idd_fast holds at that code."""
    records = idd_records(run.log("idd", "tt"))
    agree([f["avg_ua"] for _, f in records], run.at("idd_fast", "tt"), "idd_fast at tt")
    tap, f = max(records, key=lambda r: (r[1]["avg_ua"], -r[0]))
    active_us = f["line_us"] - f["blank_us"]
    if not abs(post_idd.at_blanking(f["active_ua"], f["blank_ua"], active_us, f["blank_us"]) - f["avg_ua"]) \
            <= AGREE * f["avg_ua"]:
        raise TableError("idd at tt: activity and blanking do not add up to the line's average")
    rows = []
    for b in BLANKINGS_US:
        blank = f["blank_us"] if b is None else b
        what = ("back to back" if blank == 0 else "this bench (WXGA, 60 Hz)" if b is None else "")
        rows.append((f"{blank:.2f}", f"{active_us + blank:.2f}",
                     f"{post_idd.at_blanking(f['active_ua'], f['blank_ua'], active_us, blank):.1f}", what))
    table = ["==============  ==============  ==============  ==============================",
             "blanking (us)   line (us)       VDDA (uA)       note",
             "==============  ==============  ==============  =============================="]
    table += [f"{a:<14}  {b:<14}  {c:<14}  {d}".rstrip() for a, b, c, d in rows]
    table.append(table[0])
    limit = row_limit(spec_rows, "idd_fast")
    shortest = shortest_line(f["active_ua"], f["blank_ua"], active_us, limit)
    if shortest is None:
        raise TableError(f"idd at tt: the blanking's {f['blank_ua']} uA is not under the row's {limit} uA")
    return {"IDD_TT": f"{f['avg_ua']:.1f}", "TAP_CODE_TT": f"{tap}", "IDD_LIMIT": f"{limit:g}",
            "MIN_LINE_US_TT": f"{shortest:.2f}", "MIN_BLANK_US_TT": f"{shortest - active_us:.2f}",
            "IDD_CODES_TT": ", ".join(f"{g['avg_ua']:.1f} uA at code {c}" for c, g in sorted(records)),
            "ACTIVE_TT": f"{f['active_ua']:.1f}",
            "BLANK_TT": f"{f['blank_ua']:.2f}", "LINE_US_TT": f"{f['line_us']:.2f}",
            "ACTIVE_US_TT": f"{active_us:.2f}", "BLANK_US_TT": f"{f['blank_us']:.2f}",
            "CODE_TT": f"{f['code']:.0f}", "BLANKING_TABLE_TT": "\n".join(table)}


# the model-parameter table: (label, [(figure, index among the figures of that name)], digits)
MODEL_ROWS = [
    ("internal slew, normal, rise / fall (V/us)", [("sr_fast_normal_rise_vus", 0), ("sr_fast_normal_fall_vus", 0)]),
    ("internal slew, boosted, rise / fall (V/us)", [("sr_fast_boost_rise_vus", 0), ("sr_fast_boost_fall_vus", 0)]),
    ("internal slew, economy, rise / fall (V/us)", [("sr_eco_normal_rise_vus", 0), ("sr_eco_normal_fall_vus", 0)]),
    ("internal slew, economy, boosted, rise / fall (V/us)", [("sr_eco_boost_rise_vus", 0), ("sr_eco_boost_fall_vus", 0)]),
    ("boost ratio, fast / economy (row model_boost_ratio)", [("boost_ratio", 0), ("boost_ratio", 1)]),
    ("loop unity-gain frequency at 0.3 V / mid / VDDA-0.3 V (MHz)",
     [("ugf_fast_normal_lo_mhz", 0), ("ugf_fast_normal_mid_mhz", 0), ("ugf_fast_normal_hi_mhz", 0)]),
    ("slew latency after a boosted step, rise / fall (ns)", [("lat_fast_boost_rise_ns", 0), ("lat_fast_boost_fall_ns", 0)]),
    ("boost decay after BOOST falls, fast / economy (ns)", [("tau_boost_fast_ns", 0), ("tau_boost_eco_ns", 0)]),
    ("output inductance at 0.3 V / mid / VDDA-0.3 V (uH)",
     [("lout_fast_normal_lo_uh", 0), ("lout_fast_normal_mid_uh", 0), ("lout_fast_normal_hi_uh", 0)]),
    ("gate Ron, largest over 0.3 .. VDDA-0.3 V (kOhm)", [("ron_max_kohm", 0)]),
    ("output current limit, source / sink (mA)", [("ilim_src_ma", 0), ("ilim_snk_ma", 0)]),
    ("systematic offset at 0.3 V / mid / VDDA-0.3 V (mV)", [("vos_lo_mv", 0), ("vos_mid_mv", 0), ("vos_hi_mv", 0)]),
    ("wake delay, fast / economy (us)", [("t_wake_fast_us", 0), ("t_wake_eco_us", 0)]),
    ("release kick, fast, at 0.3 V / mid / VDDA-0.3 V (mV)",
     [("release_fast_lo_mv", 0), ("release_fast_mid_mv", 0), ("release_fast_hi_mv", 0)]),
    ("release kick, economy, at 0.3 V / mid / VDDA-0.3 V (mV)",
     [("release_eco_lo_mv", 0), ("release_eco_mid_mv", 0), ("release_eco_hi_mv", 0)]),
    ("settle, rising, transistors / model (us)", [("t_xtor_rising_us", 0), ("t_model_rising_us", 0)]),
    ("settle, falling, transistors / model (us)", [("t_xtor_falling_us", 0), ("t_model_falling_us", 0)]),
    ("model_agreement, rising / falling (%)", [("settle_err_pct", 0), ("settle_err_pct", 1)]),
]


def model_table(run, corners):
    """MODEL_TABLE: the model bench's figures at every corner (its command.log), one row of MODEL_ROWS a
    line, three significant digits; model_agreement's pair agrees with values.csv."""
    cells = {}
    for c in corners:
        text = run.log("model", c)
        figs = {}
        for name, value in FIGURE.findall(text):
            figs.setdefault(name, []).append(number(value))
        agree(figs.get("settle_err_pct", []), run.at("model_agreement", c), f"model_agreement at {c}")
        for label, parts in MODEL_ROWS:
            texts = []
            for name, k in parts:
                got = figs.get(name, [])
                if len(got) <= k:
                    raise TableError(f"model at {c}: {len(got)} figures {name}, the table wants #{k + 1}")
                texts.append(f"{got[k]:.3g}")
            cells[(label, c)] = " / ".join(texts)
    w0 = max(len(label) for label, _ in MODEL_ROWS)
    w = max([len(c) for c in corners] + [len(v) for v in cells.values()])
    rule = "  ".join(["=" * w0] + ["=" * w] * len(corners))
    lines = [rule, "  ".join([f"{'Parameter (model bench figure)':<{w0}}"] + [f"{c:<{w}}" for c in corners]).rstrip(),
             rule]
    for label, _ in MODEL_ROWS:
        lines.append("  ".join([f"{label:<{w0}}"] + [f"{cells[(label, c)]:<{w}}" for c in corners]).rstrip())
    lines.append(rule)
    return {"MODEL_TABLE": "\n".join(lines)}


def held_column(run, corners):
    """The line bench at each corner: the near end's worst and the held column's worst, with the
    ladder's mean as the select fell on that column."""
    lines = ["=========  =============  =============  ======  ================  ================",
             "corner     near end,      held column,   column  ladder mean as    injection and",
             "           worst (mV)     worst (mV)             SELk falls (mV)   sharing (mV)",
             "=========  =============  =============  ======  ================  ================"]
    out = {}
    for c in corners:
        text = run.log("line", c)
        cols = [(int(k), number(e), number(r), number(h)) for k, e, r, h in COLUMN.findall(text)]
        if sorted(k for k, *_ in cols) != list(range(1, 13)):
            raise TableError(f"line at {c}: columns {sorted(k for k, *_ in cols)}, not 1..12")
        # the columns' lines print mV to three decimals
        agree([e for _, e, _, _ in cols], figures_of(text, "err_mv"), f"line at {c}: err_mv", 0.0005)
        agree([abs(h) for *_, h in cols], figures_of(text, "mean_err_mv"), f"line at {c}: mean_err_mv", 0.0005)
        row = run.at("line_mean_err", c)
        if not row:
            raise TableError(f"line_mean_err at {c}: not in values.csv")
        agree([max(abs(h) for *_, h in cols)], [max(row)], f"line_mean_err at {c}", 0.0005)
        near = max(e for _, e, _, _ in cols)
        k, _, rel, held = max(cols, key=lambda x: abs(x[3]))
        lines.append(f"{c:<9}  {near:<13.2f}  {held:<+13.2f}  {k:<6}  {rel:<+16.2f}  {held - rel:+.2f}")
        out[f"HELD_{c.upper()}"] = f"{abs(held):.1f}"
        out[f"NEAR_{c.upper()}"] = f"{near:.2f}"
    lines.append(lines[0])
    out["HELD_TABLE"] = "\n".join(lines)
    return out


def fields(run, corners, run_text, spec_rows=()):
    """Every figure a template may name: {NAME: text}. `spec_rows`: the configuration's [[spec]] rows
    (for the limits that a figure is set against). A group the run cannot give is left out, and a
    template that names one of its figures fails with that group's reason."""
    out, why = {"RUN": run_text}, []
    for group in (lambda: settle_tt(run), lambda: idd_tt(run, spec_rows), lambda: held_column(run, corners),
                  lambda: model_table(run, corners)):
        try:
            out.update(group())
        except TableError as e:
            why.append(str(e))
    return out, why


def fill(template, values, reasons=()):
    """The template's text with each {{NAME}} replaced; a name without a figure, or a placeholder
    left in the result, fails."""
    missing = sorted({n for n in PLACEHOLDER.findall(template) if n not in values})
    if missing:
        raise TableError(f"no figure for {', '.join(missing)}" + (f" ({'; '.join(reasons)})" if reasons else ""))
    text = PLACEHOLDER.sub(lambda mt: values[mt.group(1)], template)
    left = LEFTOVER.search(text)
    if left:
        raise TableError(f"a placeholder is left in the page: {left.group(0)!r}")
    return text


def fill_main(argv):
    ap = argparse.ArgumentParser(prog="tables.py fill", description="the datasheet's sections with figures")
    ap.add_argument("--run", required=True, help="which run, e.g. 'signoff run at 1234abc, 2026-12-23'")
    ap.add_argument("--config", default="signoff/channel.toml", help="its configuration (for the corners)")
    ap.add_argument("--from", dest="folders", action="append", required=True, help="a run folder (repeat)")
    ap.add_argument("pairs", nargs="+", help="TEMPLATE=OUT")
    a = ap.parse_args(argv)
    try:
        values, reasons = fields(Run(a.folders), read_corners(a.config), a.run, read_rows(a.config))
        pages = []
        for p in a.pairs:
            if "=" not in p:
                raise TableError(f"{p!r} is not TEMPLATE=OUT")
            src, dst = p.split("=", 1)
            try:
                with open(src) as f:
                    template = f.read()
            except OSError as e:
                raise TableError(f"cannot read {src}: {e}") from e
            pages.append((dst, fill(template, values, reasons)))
    except TableError as e:
        print(f"tables.py fill: {e}", file=sys.stderr)
        return 1
    for dst, text in pages:
        with open(dst, "w") as f:
            f.write(text)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["fill"]:
        return fill_main(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="which run, e.g. 'signoff run at 1234abc, 2026-12-23'")
    ap.add_argument("--out", required=True)
    ap.add_argument("pairs", nargs="+", help="CONFIG=RUN_FOLDER")
    a = ap.parse_args(argv)
    runs = []
    for p in a.pairs:
        if "=" not in p:
            ap.error(f"{p!r} is not CONFIG=RUN_FOLDER")
        runs.append(tuple(p.split("=", 1)))
    try:
        text = rst(table(runs), a.run, notes(runs))
    except TableError as e:
        print(f"tables.py: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
