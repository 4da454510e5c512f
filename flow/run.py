"""The control logic through the kit's stock OpenROAD flow (sky130hd), repaired and timed at
the slow and fast corners with a 5 % derate."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = WORK / "design"
RESULTS = WORK / "results" / "sky130hd" / "sirta_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sirta_ctrl" / "base"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MINUTES = 20


def figure(log, name):
    found = re.search(rf"(?m)^{name} ({NUMBER})$", log)
    if not found:
        raise RuntimeError(f"the timing report gave no {name}")
    return float(found.group(1))


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # ORFS runs from a copy, so that nothing of it lands beside the sources
    shutil.rmtree(WORK, ignore_errors=True)
    DESIGN.mkdir(parents=True)
    for source in ["flow/config.mk", "flow/sirta_ctrl.sdc", "rtl/sirta_ctrl.sv"]:
        shutil.copy(ROOT / source, DESIGN)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}",
               "NUM_CORES=2", "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    if result.returncode != 0:
        print(f"error: the flow failed (exit {result.returncode}), see {WORK / 'flow.log'}", file=sys.stderr)
        return 1

    # timing and antennas on the routed design
    environment = dict(os.environ, RESULTS=str(RESULTS),
                       SLOW_LIB=str(LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
                       FAST_LIB=str(LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(ROOT / "flow/report.tcl")],
                            capture_output=True, text=True, env=environment, timeout=300)
    report = result.stdout + result.stderr
    (WORK / "report.log").write_text(report)
    if result.returncode != 0:
        print(f"error: the timing report failed (exit {result.returncode}), see {WORK / 'report.log'}", file=sys.stderr)
        return 1

    route = json.loads((LOGS / "5_2_route.json").read_text())
    drc = int(route["detailedroute__route__drc_errors"])
    antenna = int(figure(report, "antenna_violations"))
    slow = min(figure(report, "setup_slack_slow"), figure(report, "hold_slack_slow"))
    fast = min(figure(report, "setup_slack_fast"), figure(report, "hold_slack_fast"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner in ["slow", "fast"]:
        print(f"setup_slack_{corner}_ns = {figure(report, f'setup_slack_{corner}'):.3f}")
        print(f"hold_slack_{corner}_ns = {figure(report, f'hold_slack_{corner}'):.3f}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
