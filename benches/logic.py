#!/usr/bin/env python3
# ==============================================================================
# logic.py   Icarus runs of the wake-up bench and reset test
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_sequencer.sv"
MODEL = ROOT / "model" / "tobilo_wake.sv"

# name, top module, testbench, figure it prints
RUNS = [
    ("sequencer_bench", "tobilo_wake_tb", ROOT / "model" / "tobilo_wake_tb.sv", "failures"),
    ("sequencer_reset", "tobilo_wake_reset_tb", ROOT / "model" / "tobilo_wake_reset_tb.sv", "unknown_outputs"),
]

# Bench lines passed on to the log; none of them has the form of a figure.
REPORTED = re.compile(r"^(FAIL|UNKNOWN|\d+ checks|\d+ samples|\s+\d)")


class RunError(Exception):
    pass


def run_tool(command, log, work):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not installed")
    return done.returncode, log.read_text(errors="replace")


# ------------------------------------------------------------------------------
# One testbench: compile, simulate, read its figure
# ------------------------------------------------------------------------------

def run_bench(name, top, bench, figure, work):
    for source in (bench, MODEL, RTL):
        if not source.is_file():
            raise RunError(f"{name}: {source.relative_to(ROOT)} is missing")

    # The testbench and model come first, so the sequencer takes their timescale.
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    status, text = run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                             str(bench), str(MODEL), str(RTL)], work / f"{name}_compile.log", work)
    if status or not image.is_file():
        raise RunError(f"{name}: iverilog failed with status {status}\n{text.strip()}")

    status, text = run_tool(["vvp", "-n", str(image)], work / f"{name}.log", work)
    for line in text.splitlines():
        if REPORTED.match(line):
            print(f"{name}: {line.strip()}")
    if status:
        raise RunError(f"{name}: vvp exited with status {status}\n{text.strip()[-2000:]}")

    values = re.findall(rf"(?m)^{figure} = (\S*)\s*$", text)
    if len(values) != 1:
        raise RunError(f"{name}: expected one line '{figure} = N', found {len(values)} (see {work / (name + '.log')})")
    if not re.fullmatch(r"\d+", values[0]):
        raise RunError(f"{name}: '{figure} = {values[0]}' is not a count")
    return figure, int(values[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for name, top, bench, figure in RUNS:
            figures.append(run_bench(name, top, bench, figure, work))
    except RunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
