"""trim: the reference's production trim and its current over temperature (a command bench).

As a tester would: at 27 C and VDDA 5.0 V, IMON is read at every trim code and the code whose current is
nearest the design's trim point is chosen (R7); then, at that code, IMON is read at the corner's own supply
at -40, -15, 10, 27, 50 and 85 C. Every deck is the whole channel in its reset state (PD high, selects open),
with the trim pins from kit tie cells and IMON held at VDDA/2 through an ammeter.
One more deck holds code 15 (the reference's largest current) at the corner's supply over the same
temperatures and reads the VDDA current: in power-down the rest of the channel draws under 0.1 uA, so that
figure is an upper bound of the reference's own supply current (D11), with no ammeter inside the IP.
Prints code, untrimmed_ua (code 8 at 27 C and 5.0 V), iref_ua at each temperature and ref_idd_ua at each
temperature (code 15).
Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the cells).
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402

# The design's trim point: IMON at 27 C that centres the trimmed current's drift in the 0.94..1.06 uA
# window. The reference's curve is highest near 10-27 C and about 2 % lower at -40 and 85 C (more at
# ss, 4.5 V), so the point sits 2 % above the 1.00 uA target (notes/07).
TRIM_POINT_UA = 1.02
TESTER_VDDA = 5.0
TEMPS = [-40, -15, 10, 27, 50, 85]
RESET_CODE = 8
TOP_CODE = 15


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


def trim_pins(code):
    """Kit tie cells for the four trim pins: each pin on the HI or the LO output of its own conb_1."""
    lines = []
    for bit in range(4):
        hi = f"TRIM{bit}" if code >> bit & 1 else f"tie_nc{bit}"
        lo = f"tie_nc{bit}" if code >> bit & 1 else f"TRIM{bit}"
        lines.append(f"Xtie{bit} VSS VSS VDDD VDDD {hi} {lo} sky130_fd_sc_hd__conb_1")
    return "\n".join(lines)


def deck(header, netlist, code, vdda, vddd, temps, out):
    """One deck: the channel at `code`, an operating point at each temperature; IMON and the VDDA current
    (both in uA) echoed as `imon_at T = value` and `idd_at T = value`. `out` names the deck."""
    ops = "\n".join(
        f"option temp={t}\nop\nlet imon = 1e6*i(Vimon)\necho \"imon_at {t} = $&imon\"\n"
        f"let idd = -1e6*i(Vdda)\necho \"idd_at {t} = $&idd\"" for t in temps)
    return f"""trim: IMON of the whole channel at trim code {code}
.include {header}
.include {netlist}
.include {ROOT}/spice/demux12.spice
.include {ROOT}/spice/channel.spice
.include {ROOT}/benches/inc/tap.spice
.include {ROOT}/benches/inc/static_pins.spice
.param p_sel1=0 p_boost=0 p_eco=0
Vdda VDDA 0 {vdda}
Vddd VDDD 0 {vddd}
Vss VSS 0 0
Vpd a_pd 0 {vddd}
Vhalf imon_hold 0 {vdda / 2}
Vimon imon_hold IMON 0
Vlvl lvl 0 {vdda / 2}
Xtap lvl VIN VSS tap
XDUT VDDA VDDD VSS VIN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 BOOST PD ECO TRIM0 TRIM1 TRIM2 TRIM3 IMON channel
{trim_pins(code)}
.control
set num_threads=1
{ops}
.endc
.end
"""


ROOT = os.environ.get("SIGNOFF_ROOT", os.path.dirname(HERE))


def run(text, name):
    """Run one deck with ngspice in $SIGNOFF_DIR; return its log. Fails on any error."""
    path = os.path.join(WORK, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True,
                          timeout=600)
    log = proc.stdout + proc.stderr
    with open(os.path.join(WORK, f"{name}.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise m.MeasureError(f"ngspice failed on {name} (see {name}.log)")
    if "Transient op started" in log:
        # a failed operating point silently becomes a transient one (shared/tools.md): not a DC figure
        raise m.MeasureError(f"{name}: an operating point fell back to a transient run (see {name}.log)")
    return log


def parse_at(log, key, temps, name="deck"):
    """{temp: value} from the deck's `KEY_at T = value` lines; every temperature must be there, readable,
    finite and positive (a current in uA)."""
    line = re.compile(rf"^{key}_at (-?\d+) = (\S+)\s*$")
    got = {}
    for ln in log.splitlines():
        mt = line.match(ln.strip())
        if mt:
            try:
                v = float(mt.group(2))
            except ValueError as e:
                raise m.MeasureError(f"{name}: unreadable {key}: {ln!r}") from e
            if v != v or v in (float("inf"), float("-inf")) or v <= 0:
                raise m.MeasureError(f"{name}: {key} {v!r} uA is no current")
            got[int(mt.group(1))] = v
    missing = [t for t in temps if t not in got]
    if missing:
        raise m.MeasureError(f"{name}: no {key} at {missing} C")
    return got


def parse_imon(log, temps, name="deck"):
    """IMON in uA at each temperature."""
    return parse_at(log, "imon", temps, name)


def parse_idd(log, temps, name="deck"):
    """VDDA current in uA at each temperature."""
    return parse_at(log, "idd", temps, name)


WORK = os.environ.get("SIGNOFF_DIR", ".")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as e:
        m.main_error(f"sign-off environment not given: {e}")
    try:
        at27 = {}
        for code in range(16):
            log = run(deck(header, netlist, code, TESTER_VDDA, vddd, [27], f"code{code}"), f"code{code}")
            at27[code] = parse_imon(log, [27], f"code{code}")[27]
        code = nearest_code(at27, TRIM_POINT_UA)
        over_t = parse_imon(run(deck(header, netlist, code, vdd, vddd, TEMPS, "trimmed"), "trimmed"),
                            TEMPS, "trimmed")
        idd_top = parse_idd(run(deck(header, netlist, TOP_CODE, vdd, vddd, TEMPS, "idd"), "idd"), TEMPS, "idd")
    except m.MeasureError as e:
        m.main_error(str(e))
    print("* IMON at 27 C, 5.0 V by code: " + " ".join(f"{c}:{i:.4f}" for c, i in at27.items()))
    m.say("code", code)
    m.say("untrimmed_ua", at27[RESET_CODE])
    for t in TEMPS:
        print(f"* trimmed IMON at {t} C, {vdd} V: {over_t[t]:.4f} uA")
        m.say("iref_ua", over_t[t])
    m.say("drift_pct", 100 * (max(over_t.values()) - min(over_t.values())) / over_t[27])
    for t in TEMPS:
        print(f"* VDDA current in reset, code {TOP_CODE}, at {t} C, {vdd} V: {idd_top[t]:.4f} uA")
        m.say("ref_idd_ua", idd_top[t])


if __name__ == "__main__":
    main()
