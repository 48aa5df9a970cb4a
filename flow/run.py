"""seq_flow: rtl/slot_seq.sv through the kit's stock ORFS flow ($FLOW_HOME, platform sky130hd, 25 MHz),
then the routed block timed at each corner with that corner's Liberty alone.

  1. `make finish` in $FLOW_HOME with DESIGN_CONFIG = flow/config.mk (CORNERS = slow fast, both repaired,
     HOLD_SLACK_MARGIN, the SDC's 5 % derate), WORK_HOME in the output folder;
  2. flow/sta.tcl in OpenROAD once for the slow (ss 100 C 1.60 V) and once for the fast (ff -40 C 1.95 V)
     Liberty, on 6_final.odb with the flow's extracted 6_final.spef (the platform's one set of RCX rules);
  3. prints setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns (the worst
     of setup and recovery, of hold and removal) and route_violations: the detailed router's last
     violation count plus the pins that break the antenna rule on the routed block.
Runs in $SIGNOFF_DIR (or --out); exits non-zero when a step fails or a figure cannot be read.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FLOW_TIMEOUT_S = 1800   # a hung step fails the bench
STA_TIMEOUT_S = 300


class FlowError(Exception):
    """A flow step failed or one of its reports could not be read."""


# ---- report readers ---------------------------------------------------------------------------------

def worst_slack(text, kind):
    """OpenSTA's `report_worst_slack -max|-min`: the one line `worst slack max|min S`, in ns."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one `worst slack {kind}` line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError as e:
        raise FlowError(f"worst slack {kind} is not a number: {found[0]!r}") from e
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {kind} is {found[0]} (no path timed)")
    return slack


def antenna_pins(text):
    """OpenROAD's check_antennas: N of the one line `[INFO ANT-0001] Found N pin violations.`"""
    found = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one antenna pin count (ANT-0001), found {len(found)}")
    return int(found[0])


def drc_count(route_log, drc_report):
    """The detailed router's violations after its last iteration: the last `Number of violations = N.`
    (DRT-0199) of its log, which must agree with the violations listed in its DRC report."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.M)
    if not found:
        raise FlowError("the detailed-route log has no violation count (DRT-0199)")
    n_log = int(found[-1])
    n_rpt = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if n_rpt == 0 and drc_report.strip():
        raise FlowError("the detailed-route DRC report lists no violation type but is not empty")
    if n_rpt != n_log:
        raise FlowError(f"detailed route: {n_log} violations in the log, {n_rpt} in the DRC report")
    return n_log


def route_violations(drc, antenna_by_corner):
    """Detailed-route DRC count plus the antenna pins: the most any corner's session counted (the same
    routed block, so they should agree)."""
    if not antenna_by_corner:
        raise FlowError("no antenna check was read")
    return drc + max(antenna_by_corner)


# ---- steps ------------------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"cannot read {path}: {e}") from e


def run(cmd, log, timeout_s, env=None, cwd=None):
    with open(log, "w") as f:
        try:
            r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=timeout_s, env=env, cwd=cwd)
        except subprocess.TimeoutExpired as e:
            raise FlowError(f"{cmd[0]} ran past {timeout_s} s (log {log})") from e
    if r.returncode != 0:
        tail = read(log)[-3000:]
        raise FlowError(f"{' '.join(cmd[:3])} ... exited with {r.returncode} (log {log}):\n{tail}")


def flow(out):
    flow_home = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    if not pdk or not os.path.isdir(os.path.join(pdk, LIB_DIR)):
        raise FlowError("PDK_ROOT has no sky130_fd_sc_hd Liberty")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    work = os.path.join(out, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(HERE, 'config.mk')}", f"FLOW_SRC={ROOT}",
         f"WORK_HOME={work}", "NUM_CORES=2", "finish"], os.path.join(out, "orfs.log"), FLOW_TIMEOUT_S)
    res = os.path.join(work, "results", "sky130hd", "slot_seq", "base")
    figures = {}
    ant = []
    for corner, lib in CORNER_LIBS.items():
        env = dict(os.environ, SEQ_ODB=os.path.join(res, "6_final.odb"), SEQ_SPEF=os.path.join(res, "6_final.spef"),
                   SEQ_SDC=os.path.join(HERE, "constraint.sdc"), SEQ_LIB=os.path.join(pdk, LIB_DIR, lib),
                   SEQ_CORNER=corner)
        log = os.path.join(out, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "sta.tcl")], log, STA_TIMEOUT_S,
            env=env, cwd=out)
        text = read(log)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        ant.append(antenna_pins(text))
    logs = os.path.join(work, "logs", "sky130hd", "slot_seq", "base")
    reports = os.path.join(work, "reports", "sky130hd", "slot_seq", "base")
    drc = drc_count(read(os.path.join(logs, "5_2_route.log")), read(os.path.join(reports, "5_route_drc.rpt")))
    figures["route_violations"] = route_violations(drc, ant)
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="output folder (default $SIGNOFF_DIR, else build/flow)")
    a = ap.parse_args(argv)
    out = os.path.abspath(a.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    try:
        figures = flow(out)
    except FlowError as e:
        print(f"seq_flow error: {e}")
        return 1
    print(f"flow run time: {time.time() - t0:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
