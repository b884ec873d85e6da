#!/usr/bin/env python3
# ==============================================================================
# run.py   Stock-flow run and routed figures of wake_sequencer
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
THREADS = 2
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment_folder(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value).resolve()


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + " ".join(missing))


def work_folder(argument, protected):
    if argument:
        work = Path(argument)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise FlowError("give a work folder, or run under signoff (SIGNOFF_DIR)")
    work = work.resolve()
    for folder in protected:
        if work == folder or folder in work.parents:
            raise FlowError(f"work folder {work} lies inside {folder}")
    work.mkdir(parents=True, exist_ok=True)
    return work


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run_logged(command, log, what, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, cwd=FLOW_DIR.parent)
    if result.returncode != 0:
        raise FlowError(f"{what} failed (exit {result.returncode}), see {log}"
                        + last_stage(log))
    return log.read_text(errors="replace")


def last_stage(log):
    stages = re.findall(r"^Running \S+, stage (\S+)", log.read_text(errors="replace"),
                        re.MULTILINE)
    return f", last stage {stages[-1]}" if stages else ""


def read_figures(text, names, source):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: expected one line '{name} = <number>', "
                            f"found {len(found)}")
        figures[name] = float(found[0])
    return figures


def read_metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    if not isinstance(metrics, dict) or not isinstance(metrics.get(key), (int, float)):
        raise FlowError(f"{path} has no number under {key}")
    return metrics[key]


def require(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def orfs_make(flow_home, work_home, targets, log):
    # KLayout and Qt (the final report's images) write settings under HOME and
    # a runtime folder under /tmp, so the flow gets its own of each.
    home = work_home / "home"
    runtime = work_home / "runtime"
    home.mkdir(parents=True, exist_ok=True)
    runtime.mkdir(mode=0o700, parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(runtime))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work_home}", f"NUM_CORES={THREADS}", *targets]
    return run_logged(command, log, "make " + " ".join(targets), env=env)


def orfs_folders(flow_home, work_home, log):
    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    text = orfs_make(flow_home, work_home, [f"print-{name}" for name in names], log)
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.+)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"make print-{name} gave no value, see {log}")
        values[name] = found[0].strip()
    return values


def openroad(script, env_extra, log, what):
    env = dict(os.environ, **env_extra)
    command = ["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(script)]
    return run_logged(command, log, what, env=env)


# ------------------------------------------------------------------------------
# Routed figures
# ------------------------------------------------------------------------------

def violations(folders, work):
    results = Path(folders["RESULTS_DIR"])
    reports = Path(folders["REPORTS_DIR"])
    logs = Path(folders["LOG_DIR"])

    # The router's report is empty when it ends clean, so it must agree with
    # the count that the router records in its metrics.
    drc = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    report = require(reports / "5_route_drc.rpt").read_text(errors="replace")
    if (drc == 0) != (report.strip() == ""):
        raise FlowError(f"router metrics give {drc} DRC errors against "
                        f"{reports / '5_route_drc.rpt'}")

    odb = require(results / "6_final.odb")
    text = openroad(FLOW_DIR / "routed.tcl", {"ODB": str(odb)}, work / "routed.log",
                    "antenna and open-net check")
    routed = read_figures(text, ("antenna_nets", "unrouted_nets"), work / "routed.log")
    return int(drc), int(routed["antenna_nets"]), int(routed["unrouted_nets"])


def slack(folders, corner, work):
    results = Path(folders["RESULTS_DIR"])
    log = work / f"slack_{corner}.log"
    env = {
        "LIBERTY": folders[f"{corner.upper()}_LIB_FILES"],
        "ODB": str(require(results / "6_final.odb")),
        "SPEF": str(require(results / "6_final.spef")),
        "SDC": str(SDC),
        "REPORT": str(work / f"slack_{corner}.rpt"),
    }
    text = openroad(FLOW_DIR / "slack.tcl", env, log, f"timing at the {corner} corner")
    return read_figures(text, ("setup_slack_ns", "hold_slack_ns", "electrical_violations"),
                        log)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Route wake_sequencer and print its figures.")
    parser.add_argument("work", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        flow_home = environment_folder("FLOW_HOME")
        pdk_root = environment_folder("PDK_ROOT")
        check_tools()
        work = work_folder(arguments.work, (flow_home, pdk_root))

        # A stale tree would let make skip steps after a change here.
        work_home = work / "orfs"
        shutil.rmtree(work_home, ignore_errors=True)

        start, cpu_start = time.time(), os.times()
        folders = orfs_folders(flow_home, work_home, work / "variables.log")
        orfs_make(flow_home, work_home, ["finish"], work / "flow.log")
        drc, antenna_nets, unrouted_nets = violations(folders, work)
        figures = {corner: slack(folders, corner, work) for corner in CORNERS}
        cpu_end = os.times()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    electrical = sum(int(figures[corner]["electrical_violations"]) for corner in CORNERS)
    cpu = (cpu_end.children_user + cpu_end.children_system
           - cpu_start.children_user - cpu_start.children_system)
    with open(work / "summary.log", "w") as summary:
        summary.write(f"drc_errors = {drc}\nantenna_nets = {antenna_nets}\n"
                      f"unrouted_nets = {unrouted_nets}\n"
                      f"electrical_violations = {electrical}\n"
                      f"wall_s = {time.time() - start:.1f}\ncpu_s = {cpu:.1f}\n")

    print(f"violations = {drc + antenna_nets + unrouted_nets + electrical}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
