#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "wur_seq" / "config.mk"
WORK = ROOT / "build" / "seqflow"
STAGE = "sky130hd/wur_seq/base"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"seqflow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow")
    if shutil.which("make") is None:
        fail("make not found")

    # start from an empty tree, so make rebuilds every stage
    shutil.rmtree(WORK, ignore_errors=True)
    if WORK.exists():
        fail(f"could not remove {WORK}")
    WORK.mkdir(parents=True)

    env = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    target = WORK / "logs" / STAGE / "6_report.log"
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={cores}",
        str(target),
    ]

    # the flow leaves stray files in its working folder, so run it in ours
    log_path = WORK / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow exited with {result.returncode}, see {log_path}")
    if not target.is_file():
        fail(f"the flow made no {target.name}")


def read_figures():
    reports = WORK / "reports" / STAGE
    figures_path = reports / "6_seqflow.rpt"
    drc_path = reports / "5_route_drc.rpt"
    for path in (figures_path, drc_path):
        if not path.is_file():
            fail(f"missing report {path}")

    figures = {}
    for line in figures_path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) ({NUMBER})", line.strip())
        if not match:
            fail(f"cannot parse '{line}' in {figures_path.name}")
        figures[match.group(1)] = match.group(2)
    names = ["setup_slack_slow", "hold_slack_fast", "unrouted_nets", "antenna_violations"]
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{figures_path.name} lacks {', '.join(missing)}")

    # every marker of the detailed router opens with its type
    drc = 0
    for line in drc_path.read_text().splitlines():
        if line.startswith("violation type:"):
            drc += 1
        elif line and not line[0].isspace():
            fail(f"cannot parse '{line}' in {drc_path.name}")

    # the router's own count guards the parse above
    metrics_path = WORK / "logs" / STAGE / "5_2_route.json"
    if not metrics_path.is_file():
        fail(f"missing metrics {metrics_path}")
    metric = json.loads(metrics_path.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(metric, int):
        fail(f"{metrics_path.name} lacks the router's violation count")
    if metric != drc:
        fail(f"{drc_path.name} lists {drc} violations, the router counted {metric}")

    violations = drc + int(figures["unrouted_nets"]) + int(figures["antenna_violations"])
    return float(figures["setup_slack_slow"]), float(figures["hold_slack_fast"]), violations


def main():
    parser = argparse.ArgumentParser(description="place and route wur_seq with the OpenROAD flow")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    run_flow(args.cores)
    setup, hold, violations = read_figures()
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
