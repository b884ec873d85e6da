#!/usr/bin/env python3
# ==============================================================================
# trim.py   trim search and trim spans on the core deck
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.duty import per_period_duty, static_duty  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

DECK = ROOT / "benches" / "static.sp"
MID, LOWEST, HIGHEST = 8, 0, 15
PERIODS = 8


class SearchError(Exception):
    pass


# ------------------------------------------------------------------------------
# One run of the static deck at a trim code
# ------------------------------------------------------------------------------

def deck_text(code, header, netlist):
    lines = DECK.read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(DECK.parent / match[1]).resolve()}"
        body.append(line)
    text = "\n".join(body).replace(".end\n", "")
    return "\n".join([f"Tobilo trim search, code {code}", f".include {header}", f".include {netlist}",
                      text, f".param trim_code={code}", ".end", ""])


def run_code(code, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(code, header, netlist))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    bad = re.search(r"(?im)^.*(timestep too small|error|simulation\(s\) aborted).*$", text)
    if done.returncode or bad:
        raise SearchError(f"code {code}: ngspice failed ({bad[0].strip() if bad else done.returncode}); see {folder}/run.log")
    table = read_table(folder / "static.txt", ["lock", "q1", "q2", "v(out)"])
    periods = per_period_duty(table, float(os.environ["SIGNOFF_VDD"]), "lock", "q1", "q2", "v(out)")
    result = static_duty(periods, PERIODS)
    if not result.lock:
        raise SearchError(f"code {code}: not locked: {result.lock.reason}")
    if not result.settled:
        raise SearchError(f"code {code}: not settled, drift {result.drift_pts:.4g} points a lock period")
    return result.duty_pct


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    duty = {}

    def measure(code):
        duty[code] = run_code(code, work / f"code{code}", header, netlist)

    # the three codes are independent runs, one ngspice thread each
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(measure, (MID, LOWEST, HIGHEST)))

    # duty moves monotonically with the code, about 2 points a step
    down, up = duty[MID] - duty[LOWEST], duty[HIGHEST] - duty[MID]
    if down <= 0 or up <= 0:
        raise SearchError(f"duty does not rise with the code: {duty}")
    if duty[MID] > 50:
        step = down / (MID - LOWEST)
        guess = MID - round((duty[MID] - 50) / step)
    else:
        step = up / (HIGHEST - MID)
        guess = MID + round((50 - duty[MID]) / step)
    guess = min(max(guess, LOWEST), HIGHEST)
    if guess not in duty:
        measure(guess)

    # one neighbour on the far side of 50 % settles a guess that lands a step off
    side = 1 if duty[guess] < 50 else -1
    neighbour = guess + side
    if LOWEST <= neighbour <= HIGHEST and neighbour not in duty and abs(duty[guess] - 50) > step / 2:
        measure(neighbour)

    best = min(duty, key=lambda code: abs(duty[code] - 50))
    for code in sorted(duty):
        print(f"duty_code{code}_pct = {duty[code]:.5f}")
    print(f"code = {best}")
    print(f"error_pts = {abs(duty[best] - 50):.5f}")
    print(f"span_down_pts = {down:.5f}")
    print(f"span_up_pts = {up:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(2)
