# ============================================================================
# flow.py -- the logic through the stock OpenROAD flow
# ============================================================================
"""Runs rtl/laiflash_logic.sv through the flow at $FLOW_HOME on sky130hd.

The flow works in the folder that signoff gives (SIGNOFF_DIR, or the first
argument). After the flow: the KLayout DRC of the platform, the worst slack
of each corner in CORNERS on the extracted parasitics, and the power at
typical. Prints violations, setup_slack_ns, hold_slack_ns and power_mw, and
exits non-zero when a step fails or a figure cannot be read.
"""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

FLOW = pathlib.Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
REPORT = FLOW / "report.tcl"
DESIGN = "laiflash_logic"
PLATFORM = "sky130hd"
CORES = os.environ.get("FLOW_CORES", "1")


def make(work, log, *targets):
    """One make call into the stock flow; a failure ends the bench."""
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text[-4000:])
        raise SystemExit(f"flow step {' '.join(targets)} failed, see {log}")
    return text


def metric(path, name):
    values = json.loads(pathlib.Path(path).read_text())
    if name not in values:
        raise SystemExit(f"{name} missing from {path}")
    return values[name]


def main():
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("FLOW_HOME is not set")
    if len(sys.argv) > 1:
        directory = pathlib.Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("no build folder: give one or run through signoff")
    work = (directory / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Flow, then the platform's DRC deck on the final GDS
    make(work, work / "finish.log", "finish")
    make(work, work / "drc.log", "drc")

    # Slack by corner, then power with the typical library alone
    corners = make(work, work / "corners.log", "run", f"RUN_SCRIPT={REPORT}")
    typical = make(work, work / "typical.log", "run", f"RUN_SCRIPT={REPORT}", "CORNERS=")

    slacks = re.findall(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$", corners, re.MULTILINE)
    if sorted(corner for corner, _, _ in slacks) != ["fast", "slow"]:
        raise SystemExit(f"slack of the slow and fast corners not found in {work / 'corners.log'}")
    power = re.findall(r"^typical power_mw (\S+)$", typical, re.MULTILINE)
    if len(power) != 1:
        raise SystemExit(f"typical power not found in {work / 'typical.log'}")

    # Violations: detailed routing, antennas, KLayout DRC
    route = logs / "5_2_route.json"
    routing = int(metric(route, "detailedroute__route__drc_errors"))
    antennas = int(metric(route, "detailedroute__antenna__violating__nets"))
    drc_count = reports / "6_drc_count.rpt"
    if not drc_count.exists():
        raise SystemExit(f"{drc_count} missing")
    drc = int(drc_count.read_text().split()[0])

    for corner, setup, hold in slacks:
        print(f"{corner}: setup slack {float(setup):.3f} ns, hold slack {float(hold):.3f} ns")
    print(f"routing errors {routing}, antenna nets {antennas}, KLayout DRC errors {drc}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s")

    print(f"violations = {routing + antennas + drc}")
    print(f"setup_slack_ns = {min(float(setup) for _, setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(float(hold) for _, _, hold in slacks):.4f}")
    print(f"power_mw = {float(power[0]):.4f}")


if __name__ == "__main__":
    main()
