"""trim: the reference's production trim, chosen on IMON and judged on IOUT (a command bench, one deck a run).

As a tester would (R7, D15): at 27 C and VDDA 5.0 V the code whose IMON is nearest the design's trim point is
found; then, at that code and the corner's own supply, IOUT (the current the reference puts into the bias
generator's input diode, the one that biases the channel) and IMON are read at -40, -15, 10, 35, 60 and 85 C.
The whole channel is in its reset state (PD high, selects open); the trim pins come from kit buffers on VDDD
whose inputs the deck sets (the tester's levels); IMON is held at VDDA/2 through an ammeter.

The search reads IMON at few codes: the reset code 8; the code that the trim law I(c) = I(8) (30 + c) / 38
predicts for the trim point; and that code's neighbour on the target's side. The two last bracket the trim
point unless the predicted code is an end of the range, so the nearer of them is the nearest code of all
(the DAC is monotonic); the deck chooses it, and this script checks the choice and the bracket from the
printed readings, or fails the run.

IOUT is read as the drain current of the bias generator's input diode (XMNI, a schematic device, probed by its
name, @m.xdut.xch.xbias.xmni...[id]); a probe that cannot be read leaves no value and fails the run.
In the nominal run only, one more sweep holds code 15 (the reference's largest current) at the corner's
supply over the same temperatures and reads the VDDA current: in power-down the rest of the channel draws
under 0.1 uA, so that figure bounds the reference's own supply current (D11). Mismatch samples skip it:
its row (ref_idd) judges the nominal runs.
Prints: code; untrimmed_ua and untrimmed_imon_ua (code 8, 27 C, 5.0 V: IOUT and IMON); track_pct
(IOUT / IMON - 1 at the chosen code, 27 C, 5.0 V); iref_ua (IOUT) and imon_ua at each temperature;
drift_pct; ref_idd_ua at each temperature (nominal run).
Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the cells).
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402

# The design's trim point: IMON at 27 C and 5.0 V that centres the trimmed current's drift in the
# 0.94..1.06 uA window (notes/07, notes/19).
TRIM_POINT_UA = 1.02
TESTER_VDDA = 5.0
TRIM_TEMP = 27
# the trimmed curve and the supply bound: one DC sweep of temperature, -40..85 C in 25 C steps
T_START, T_STOP, T_STEP = -40, 85, 25
TEMPS = list(range(T_START, T_STOP + 1, T_STEP))
RESET_CODE = 8
TOP_CODE = 15
BASE_UNITS = 30   # the DAC's base units: I(c) = unit (30 + c), so I(c) / I(8) = (30 + c) / 38
# IOUT: the drain current of the bias generator's input diode, into which the reference's IOUT flows
IOUT_PROBE = "@m.xdut.xch.xbias.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]"
# readings print with 5 or 6 digits: a deck's choice within this of the nearest counts as the nearest
TIE_UA = 2e-5


def nearest_code(currents, target):
    """The code whose current is nearest `target`; on a tie, the lower code. `currents`: {code: uA}."""
    if not currents:
        raise m.MeasureError("no trim code was measured")
    for code, i in currents.items():
        if not isinstance(code, int) or not 0 <= code <= 15:
            raise m.MeasureError(f"trim code {code!r} out of 0..15")
        if i is None or i != i or i <= 0:
            raise m.MeasureError(f"code {code}: IMON {i!r} uA is no current")
    return min(sorted(currents), key=lambda c: abs(currents[c] - target))


def check_search(imon, chosen, target):
    """The code the deck chose, checked against its readings {code: IMON uA}: it must be the nearest of
    them, and the readings must bracket `target` between two neighbouring codes, or reach the end of the
    range on the target's side; otherwise the nearest code of all is not known and the run fails."""
    best = nearest_code(imon, target)
    if chosen not in imon:
        raise m.MeasureError(f"the deck chose code {chosen}, which it never read")
    if abs(imon[chosen] - target) > abs(imon[best] - target) + TIE_UA:
        raise m.MeasureError(f"the deck chose code {chosen} ({imon[chosen]} uA), but code {best} "
                             f"({imon[best]} uA) is nearer {target} uA")
    codes = sorted(imon)
    if any(imon[b] <= imon[a] for a, b in zip(codes, codes[1:])):
        raise m.MeasureError(f"IMON does not rise with the code: {imon}")
    bracketed = any(b == a + 1 and imon[a] <= target <= imon[b] for a, b in zip(codes, codes[1:]))
    at_end = (15 in imon and imon[15] <= target) or (0 in imon and imon[0] >= target)
    if not (bracketed or at_end):
        raise m.MeasureError(f"the readings {imon} do not bracket {target} uA: the nearest code is not known")
    return chosen


def trim_pins():
    """The four trim pins from kit buffers on VDDD; the deck sets their inputs a_t0..a_t3 (Va_t0..Va_t3)."""
    lines = []
    for bit in range(4):
        lines.append(f"Va_t{bit} a_t{bit} 0 0")
        lines.append(f"Xbt{bit} a_t{bit} VSS VSS VDDD VDDD TRIM{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def set_code(expr, vddd):
    """Control lines that put the code `expr` (a number or a $variable) on the trim pins' buffer inputs."""
    lines = [f"let tcode = {expr}"]
    for bit in range(4):
        lines.append(f"let tbit = {vddd}*(floor(tcode/{2 ** bit}) - 2*floor(tcode/{2 ** (bit + 1)}))")
        lines.append(f"alter Va_t{bit} dc = $&tbit")
    return "\n".join(lines)


def read_code(expr, vddd, var):
    """Control lines: the code `expr` on the pins, an operating point, IMON and IOUT (uA) echoed as
    `search CODE IMON IOUT`, IMON kept in the variable `var`."""
    return f"""{set_code(expr, vddd)}
op
let imon = 1e6*i(Vimon)
let iout = 1e6*{IOUT_PROBE}
echo "search $&tcode $&imon $&iout"
set {var} = "$&imon"
"""


def clamp(name):
    """Control lines that hold the vector `name` inside 0..15."""
    return (f"let {name} = ({name} + abs({name}))/2\n"
            f"let {name} = 15 - (15 - {name} + abs(15 - {name}))/2")


def deck(header, netlist, vdda, vddd, nominal):
    """The one deck of a run: the search at 27 C and 5.0 V, then the trimmed sweep at `vdda`; with
    `nominal`, the code-15 supply sweep too. Writes trimmed.dat (and idd.dat)."""
    sweep = f"dc temp {T_START} {T_STOP} {T_STEP}"
    idd = f"""
* code 15 at the corner's supply: the reference's largest current, VDDA current over temperature
{set_code(TOP_CODE, vddd)}
{sweep}
wrdata idd.dat i(Vdda)
""" if nominal else ""
    return f"""trim: production trim on IMON, then IOUT and IMON of the whole channel over temperature
.include {header}
.include {netlist}
.include {ROOT}/spice/demux12.spice
.include {ROOT}/spice/channel.spice
.include {ROOT}/benches/inc/tap.spice
.include {ROOT}/benches/inc/static_pins.spice
.param p_sel1=0 p_boost=0 p_eco=0
Vdda VDDA 0 {TESTER_VDDA}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 {vddd}
Vhalf imon_hold 0 {TESTER_VDDA / 2}
Vimon imon_hold IMON 0
Vlvl lvl 0 {TESTER_VDDA / 2}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
{trim_pins()}
.control
set num_threads=1
set tp = {TRIM_POINT_UA}
option temp={TRIM_TEMP}
* the tester: IMON at the reset code, at the code the trim law predicts, and at its neighbour on the
* target's side; the nearer of the last two is the code
{read_code(RESET_CODE, vddd, "i8")}
let p = floor({BASE_UNITS + RESET_CODE}*$tp/$i8 - {BASE_UNITS} + 0.5)
{clamp("p")}
set p = "$&p"
if $p eq {RESET_CODE}
  set ip = "$i8"
else
{read_code("$p", vddd, "ip")}
end
let q = $p + 2*($ip lt $tp) - 1
{clamp("q")}
set q = "$&q"
if $q eq $p
  set iq = "$ip"
else
if $q eq {RESET_CODE}
  set iq = "$i8"
else
{read_code("$q", vddd, "iq")}
end
end
let c = $p + ($q - $p)*(abs($iq - $tp) lt abs($ip - $tp))
echo "chosen $&c"
set ctrim = "$&c"
* the trimmed part at the corner's supply, over temperature
alter Vdda dc = {vdda}
alter Vhalf dc = {vdda / 2}
alter Vlvl dc = {vdda / 2}
{set_code("$ctrim", vddd)}
save i(Vimon) i(Vdda) {IOUT_PROBE}
{sweep}
wrdata trimmed.dat i(Vimon) {IOUT_PROBE}
{idd}.endc
.end
"""


ROOT = os.environ.get("SIGNOFF_ROOT", os.path.dirname(HERE))
WORK = os.environ.get("SIGNOFF_DIR", ".")


def run(text, name):
    """Run one deck with ngspice in $SIGNOFF_DIR; return its log. Fails on any error."""
    path = os.path.join(WORK, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True,
                          timeout=1800)
    log = proc.stdout + proc.stderr
    with open(os.path.join(WORK, f"{name}.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"^\s*error|no such (device|vector)|not available", log, re.I | re.M):
        raise m.MeasureError(f"ngspice failed on {name} (see {name}.log)")
    if "Transient op started" in log:
        # a failed operating point silently becomes a transient one (tools.md): not a DC figure
        raise m.MeasureError(f"{name}: an operating point fell back to a transient run (see {name}.log)")
    return log


def _number(text, what):
    try:
        v = float(text)
    except ValueError as e:
        raise m.MeasureError(f"unreadable {what}: {text!r}") from e
    if v != v or v in (float("inf"), float("-inf")):
        raise m.MeasureError(f"{what} is {v}")
    return v


def parse_search(log):
    """({code: (IMON uA, IOUT uA)}, chosen code) from the deck's `search CODE IMON IOUT` and `chosen CODE`
    lines. A code read twice must read the same; every current must be positive; exactly one choice."""
    reads = {}
    for mt in re.finditer(r"^search (\S+) (\S+) (\S+)\s*$", log, re.M):
        code = _number(mt.group(1), "search code")
        if code != int(code) or not 0 <= code <= 15:
            raise m.MeasureError(f"search code {mt.group(1)} is no trim code")
        imon, iout = _number(mt.group(2), "IMON"), _number(mt.group(3), "IOUT")
        if imon <= 0 or iout <= 0:
            raise m.MeasureError(f"code {int(code)}: IMON {imon} uA, IOUT {iout} uA: no current")
        if int(code) in reads and reads[int(code)] != (imon, iout):
            raise m.MeasureError(f"code {int(code)} read twice with different currents")
        reads[int(code)] = (imon, iout)
    chosen = re.findall(r"^chosen (\S+)\s*$", log, re.M)
    if not reads:
        raise m.MeasureError("the deck read no trim code")
    if len(chosen) != 1:
        raise m.MeasureError(f"{len(chosen)} chosen codes in the log, expected one")
    c = _number(chosen[0], "chosen code")
    if c != int(c):
        raise m.MeasureError(f"chosen code {chosen[0]} is no trim code")
    return reads, int(c)


def read_sweep(path, names):
    """{name: [value at each of TEMPS]} of a temperature sweep's wrdata file; the sweep's temperatures must
    be TEMPS."""
    waves = m.read_wrdata(path, names)
    out = {}
    for name in names:
        temps, vals = waves[name]
        if len(temps) != len(TEMPS) or any(abs(a - b) > 1e-6 for a, b in zip(temps, TEMPS)):
            raise m.MeasureError(f"{path}: temperatures {temps}, expected {TEMPS}")
        out[name] = vals
    return out


def trimmed_currents(path):
    """(IMON uA, IOUT uA) at each of TEMPS from trimmed.dat (i(Vimon), then the IOUT probe, in A); both
    must be positive."""
    w = read_sweep(path, ["imon", "iout"])
    imon, iout = [1e6 * x for x in w["imon"]], [1e6 * x for x in w["iout"]]
    if any(x <= 0 for x in imon + iout):
        raise m.MeasureError(f"{path}: a current is not positive (IMON {imon}, IOUT {iout})")
    return imon, iout


def supply_currents(path):
    """VDDA current in uA at each of TEMPS from idd.dat (i(Vdda), negative when VDDA supplies current)."""
    idd = [-1e6 * x for x in read_sweep(path, ["idd"])["idd"]]
    if any(x <= 0 for x in idd):
        raise m.MeasureError(f"{path}: VDDA supplies no current: {idd} uA")
    return idd


def drift_pct(values):
    """Span of a curve over temperature in % of its mean."""
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as e:
        m.main_error(f"sign-off environment not given: {e}")
    nominal = not os.environ.get("SIGNOFF_SEED")
    try:
        log = run(deck(header, netlist, vdd, vddd, nominal), "trim")
        reads, chosen = parse_search(log)
        code = check_search({c: r[0] for c, r in reads.items()}, chosen, TRIM_POINT_UA)
        if RESET_CODE not in reads:
            raise m.MeasureError("the reset code was not read")
        imon, iout = trimmed_currents(os.path.join(WORK, "trimmed.dat"))
        idd = supply_currents(os.path.join(WORK, "idd.dat")) if nominal else None
    except m.MeasureError as e:
        m.main_error(str(e))
    print(f"* tester, {TRIM_TEMP} C, {TESTER_VDDA} V: " + " ".join(
        f"code {c}: IMON {r[0]:.5f} uA, IOUT {r[1]:.5f} uA;" for c, r in sorted(reads.items())))
    m.say("code", code)
    m.say("untrimmed_ua", reads[RESET_CODE][1])
    m.say("untrimmed_imon_ua", reads[RESET_CODE][0])
    m.say("track_pct", 100 * (reads[code][1] / reads[code][0] - 1))
    for t, i_o, i_m in zip(TEMPS, iout, imon):
        print(f"* trimmed at {t} C, {vdd} V: IOUT {i_o:.4f} uA, IMON {i_m:.4f} uA")
        m.say("iref_ua", i_o)
        m.say("imon_ua", i_m)
    m.say("drift_pct", drift_pct(iout))
    if idd is not None:
        for t, i in zip(TEMPS, idd):
            print(f"* VDDA current in reset, code {TOP_CODE}, at {t} C, {vdd} V: {i:.4f} uA")
            m.say("ref_idd_ua", i)


if __name__ == "__main__":
    main()
