#!/usr/bin/env python3
"""readout_seq through the stock OpenROAD flow, then OpenSTA on the routed design."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
SLOW_LIB = PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"


def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {done.returncode}, see {log}")


def read_report(path):
    if not path.is_file():
        fail(f"no report at {path}")
    return path.read_text(errors="replace")


def route_violations(logs, reports):
    metrics = json.loads(read_report(logs / "5_2_route.json"))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"{key} missing from 5_2_route.json")
    count = int(metrics[key])

    # the marker report must agree with the metrics
    markers = read_report(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type", markers, re.M))
    if listed != count:
        fail(f"5_route_drc.rpt lists {listed} violations, the metrics {count}")
    return count


def slacks(text):
    found = {}
    for kind, corner, value in re.findall(r"^(setup|hold) (slow|fast) (\S+)$", text, re.M):
        found[kind, corner] = float(value)
    missing = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in ("slow", "fast")
               if (kind, corner) not in found]
    if missing:
        fail("slack report lacks " + ", ".join(missing))
    if "derate early 0.95 late 1.05" not in text:
        fail("slack report does not state the derate")
    unconstrained = re.search(r"^unconstrained (\d+)$", text, re.M)
    if unconstrained is None:
        fail("slack report lacks the unconstrained endpoints")
    return found, int(unconstrained.group(1))


def main():
    # give way to the column's long run, which shares the machine in CI
    os.nice(10)
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    for lib in (SLOW_LIB, FAST_LIB):
        if not lib.is_file():
            fail(f"no Liberty at {lib}")

    # Stock flow
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"SEQ_ROOT={ROOT}", f"WORK_HOME={work}", f"FLOW_HOME={FLOW_HOME}", "finish"],
        work / "make.log", cwd=work)

    results = work / "results" / "ihp-sg13g2" / "readout_seq" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "readout_seq" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "readout_seq" / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")
    violations = route_violations(logs, reports)

    # Routed timing
    env = dict(os.environ, SEQ_RESULTS=str(results), SEQ_REPORT=str(work / "slack.rpt"),
               SEQ_SLOW_LIB=str(SLOW_LIB), SEQ_FAST_LIB=str(FAST_LIB),
               SEQ_SDC=str(ROOT / "flow" / "readout_seq.sdc"))
    (work / "slack.rpt").unlink(missing_ok=True)
    run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "seq_sta.tcl")],
        work / "sta.log", env=env)
    found, unconstrained = slacks(read_report(work / "slack.rpt"))

    cells = re.search(r"Chip area for module.*?\n", read_report(reports / "synth_stat.txt"))
    for kind in ("setup", "hold"):
        print(f"{kind} slack: {found[kind, 'slow']:.3f} ns slow, {found[kind, 'fast']:.3f} ns fast")
    if cells:
        print(cells.group(0).strip())
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(found['setup', 'slow'], found['setup', 'fast']):.3f}")
    print(f"hold_slack_ns = {min(found['hold', 'slow'], found['hold', 'fast']):.3f}")


if __name__ == "__main__":
    main()
