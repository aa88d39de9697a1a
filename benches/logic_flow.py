#!/usr/bin/env python3
# ==============================================================================
# logic_flow.py  Decoder and sequencer through the stock OpenROAD flow
# ==============================================================================
"""Routes the decoder and the sequencer with the OpenROAD flow scripts in
$FLOW_HOME, from the netlists of synth/*.tcl, and times both routed blocks at
the slow and fast Liberty corners with 5% early and late derates."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
BLOCKS = ("decoder", "sequencer")
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"
CORES = 2
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FIGURE = re.compile(r"^figure (\w+) (\w+) (\w+) = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def run(command, log, env=None):
    """Runs a command from the project's root with its output in log."""
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited {status}, see {log}\n" + "\n".join(tail))


def results(block):
    return WORK / block / "results" / PLATFORM / block / "base"


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def netlists():
    targets = [f"build/gen/{block}.v" for block in BLOCKS]
    run(["make", "--no-print-directory", *targets], WORK / "netlists.log")


def route(block, flow_home):
    """Runs the stock flow from a clean folder up to the filled, routed block."""
    work = WORK / block
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={ROOT / 'flow' / block / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "route"], WORK / f"{block}.log")


def route_violations(block):
    """DRC and antenna violations left by the detailed router."""
    path = WORK / block / "logs" / PLATFORM / block / "base" / "5_2_route.json"
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{block}: no route metrics ({error})")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int) or metrics[key] < 0:
            raise FlowError(f"{block}: {path.name} gives no {key}")
        counts[key] = metrics[key]
    return counts


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def timing(block, flow_home, pdk_root):
    """Slack of one routed block at each corner, from flow/timing.tcl."""
    env = dict(os.environ, BLOCK=block, ODB=str(results(block) / "5_route.odb"),
               SDC=str(ROOT / "flow" / block / "constraint.sdc"), SPEF=str(WORK / block / f"{block}.spef"),
               SLOW_LIB_FILES=str(pdk_root / KIT_LIB / LIBERTY["slow"]),
               FAST_LIB_FILES=str(pdk_root / KIT_LIB / LIBERTY["fast"]),
               RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"))
    log = WORK / f"{block}_timing.log"
    run(["openroad", "-exit", "-no_init", "-threads", str(CORES), "flow/timing.tcl"], log, env)
    text = log.read_text(errors="replace")

    # check_setup prints nothing when every endpoint is constrained
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError(f"{block}: check_setup did not run, see {log}")
    if found.group(1).strip():
        raise FlowError(f"{block}: check_setup reports\n{found.group(1).strip()}")

    slack = {}
    for name, corner, figure, value in FIGURE.findall(text):
        if name != block:
            raise FlowError(f"{log} gives figures of {name}")
        slack[(corner, figure)] = float(value)
    for corner in CORNERS:
        for figure in ("setup_slack_ns", "hold_slack_ns"):
            value = slack.get((corner, figure))
            # OpenSTA gives a huge slack where no path is timed
            if value is None or not math.isfinite(value) or abs(value) > 1e3:
                raise FlowError(f"{block}: {log} gives no {figure} at {corner}")
    return slack


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no flow with the {PLATFORM} platform")
    if not (pdk_root / KIT_LIB / LIBERTY["slow"]).is_file():
        raise FlowError(f"PDK_ROOT ({pdk_root}) holds no sg13g2_stdcell Liberty")

    WORK.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    netlists()
    figures = {}
    violations = 0
    setup, hold = [], []
    for block in BLOCKS:
        route(block, flow_home)
        counts = route_violations(block)
        violations += sum(counts.values())
        figures[f"{block}_drc_errors"] = counts["detailedroute__route__drc_errors"]
        figures[f"{block}_antenna_nets"] = counts["detailedroute__antenna__violating__nets"]
        slack = timing(block, flow_home, pdk_root)
        for corner in CORNERS:
            figures[f"{block}_setup_{corner}_ns"] = slack[(corner, "setup_slack_ns")]
            figures[f"{block}_hold_{corner}_ns"] = slack[(corner, "hold_slack_ns")]
            setup.append(slack[(corner, "setup_slack_ns")])
            hold.append(slack[(corner, "hold_slack_ns")])

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["wall_s"] = time.monotonic() - start

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
