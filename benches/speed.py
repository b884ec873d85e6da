#!/usr/bin/env python3
# ==============================================================================
# speed.py   CPU cost of a lock period and of the CI benches
# ==============================================================================

import argparse
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCK_HZ = 32768.0
CORNERS = ("tt", "slow", "fast")

# Command benches run the static deck several times at each corner.
COMMAND_RUNS = {"trim": {"bench": "static", "runs": {"tt": 6, "slow": 2, "fast": 2}}}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


# ------------------------------------------------------------------------------
# Stop time of a deck, from its parameters
# ------------------------------------------------------------------------------

def spice_number(token):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if not match:
        raise ValueError(f"not a number: {token}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def to_python(expression):
    text = expression.strip().strip("{}'\"")
    text = re.sub(r"(\w+)\s*\?\s*([^:]+):\s*(.+)", r"(\2 if \1 else \3)", text)
    text = re.sub(r"\b(\d[\d.]*(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                  lambda m: repr(spice_number(m[0])), text, flags=re.I)
    return text


def deck_stop_time(deck_text, vdd):
    values = {"vdd": vdd}
    for line in deck_text.splitlines():
        if not re.match(r"\s*\.param\b", line, re.I):
            continue
        body = re.sub(r"^\s*\.param\s+", "", line, flags=re.I)
        for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", body):
            try:
                values[name.lower()] = eval(to_python(expression), {"floor": math.floor}, values)
            except Exception:
                pass
    for line in deck_text.splitlines():
        match = re.match(r"\s*\.?tran\s+(\S+)\s+(\S+)", line, re.I)
        if match:
            stop = match[2]
            return eval(to_python(stop), {"floor": math.floor}, values) if "{" in stop else spice_number(stop)
    raise ValueError("no tran line")


# ------------------------------------------------------------------------------
# One measured run
# ------------------------------------------------------------------------------

def measure_run(config, bench, corner, out):
    """One signoff sim run; CPU is the run's own, children included, from wait4."""
    process = subprocess.Popen(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                                "--out", str(out)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    deck = out / "spec" / bench / corner / "run.sp"
    log = out / "spec" / bench / corner / "run.log"
    text = deck.read_text() if deck.exists() else ""
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M)[1]) if text else 1.2
    stop = deck_stop_time(text, vdd) if text else float("nan")
    log_text = log.read_text(errors="replace") if log.exists() else ""
    stopped = re.search(r"timestep too small;\s*time\s*=\s*([-+\d.eE]+)", log_text, re.I)

    # a stopped run is costed over the time it reached
    reached = float(stopped[1]) if stopped else stop
    return {"cpu": cpu, "periods": stop * LOCK_HZ, "reached": reached * LOCK_HZ,
            "status": process.returncode, "stopped": bool(stopped), "output": output}


# ------------------------------------------------------------------------------
# Projection over the CI configuration
# ------------------------------------------------------------------------------

def load_config(path):
    data = tomllib.loads((ROOT / path).read_text())
    merged = dict(data)
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text())
        for key in ("corner", "spec"):
            merged[key] = included.get(key, []) + data.get(key, [])
    return merged


def bench_kind(config_data, bench):
    entry = next(b for b in config_data.get("bench", []) if b["name"] == bench)
    if "deck" not in entry:
        return None
    text = (ROOT / entry["deck"]).read_text()
    if "tobilo.spice" in text:
        return "macro"
    return "core" if "core.spice" in text else "block"


def projection(config_path, cost):
    data = load_config(config_path)
    all_corners = [c["name"] for c in data["corner"]]
    runs = {}
    for spec in data["spec"]:
        bench = spec["figure"].split(".")[0]
        corners = spec.get("corners", all_corners)
        for corner in corners:
            runs.setdefault((bench, corner), 1)
        if spec.get("samples"):
            runs[(bench, "tt")] = max(runs.get((bench, "tt"), 1), 1 + spec["samples"])
    for fault in data.get("fault", []):
        row = fault.get("fails", "").split(":")[-1]
        spec = next((s for s in data["spec"] if s["name"] == row), None)
        if spec:
            bench = spec["figure"].split(".")[0]
            for corner in spec.get("corners", all_corners):
                runs[(bench, corner)] = runs.get((bench, corner), 0) + 1
    lines, total, longest = [], 0.0, (0.0, "")
    names = {b["name"] for b in data.get("bench", [])}
    for (bench, corner), count in sorted(runs.items()):
        if bench not in names:
            lines.append(f"{bench:<14} {corner:<5} no bench in the configuration")
            continue
        inner = COMMAND_RUNS.get(bench)
        deck_bench = inner["bench"] if inner else bench
        kind = bench_kind(data, deck_bench) if deck_bench in names else "core"
        if kind == "block":
            lines.append(f"{bench:<14} {corner:<5} block deck, not costed here")
            continue
        periods = cost.get(("periods", deck_bench))
        rate = cost.get((kind, corner))
        if periods is None or rate is None:
            lines.append(f"{bench:<14} {corner:<5} no measured cost ({kind} deck {deck_bench})")
            continue
        count = count * (inner["runs"][corner] if inner else 1)
        deck_cpu = periods * rate
        total += count * deck_cpu
        if deck_cpu > longest[0]:
            longest = (deck_cpu, f"{bench} at {corner}")
        lines.append(f"{bench:<14} {corner:<5} {count:>3} runs x {periods:6.1f} {kind} periods"
                     f" x {rate:6.1f} s = {count * deck_cpu:9.0f} CPU-s")
    return lines, total, longest


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds per lock period, and the CI projection.")
    parser.add_argument("--config", default="signoff/tobilo.toml", help="CI configuration to project")
    parser.add_argument("--sim-config", default="benches/sweeps.toml",
                        help="configuration that holds the core and macro benches")
    parser.add_argument("--core", default="static", help="full-length core bench")
    parser.add_argument("--macro", default="power", help="full-length whole-macro bench")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/speed")
    parser.add_argument("--cores", type=int, default=8)
    arguments = parser.parse_args(argv)

    out = ROOT / arguments.out
    jobs = [(kind, bench, corner) for kind, bench in (("core", arguments.core), ("macro", arguments.macro))
            for corner in arguments.corners.split(",")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: measure_run(arguments.sim_config, job[1], job[2],
                                                        out / f"{job[1]}_{job[2]}"), jobs))

    cost, failed = {}, False
    print(f"{'deck':<8} {'bench':<10} {'corner':<6} {'periods':>8} {'CPU s':>9} {'s/period':>9}")
    for (kind, bench, corner), result in zip(jobs, results):
        rate = result["cpu"] / max(result["reached"], 1e-9)
        note = ""
        if result["stopped"]:
            note, failed = f"  stopped (timestep too small) after {result['reached']:.1f} periods", True
        elif result["status"]:
            note = f"  signoff sim exit {result['status']}"
        print(f"{kind:<8} {bench:<10} {corner:<6} {result['periods']:8.1f} {result['cpu']:9.0f}"
              f" {rate:9.1f}{note}")
        cost[(kind, corner)] = rate
        cost[("periods", bench)] = result["periods"]

    data = load_config(arguments.config)
    for entry in data.get("bench", []):
        if "deck" in entry and ("periods", entry["name"]) not in cost:
            text = (ROOT / entry["deck"]).read_text()
            try:
                cost[("periods", entry["name"])] = deck_stop_time(text, 1.2) * LOCK_HZ
            except ValueError:
                pass

    lines, total, longest = projection(arguments.config, cost)
    print()
    print(f"projected CI benches of {arguments.config}:")
    for line in lines:
        print(f"  {line}")
    print(f"projected CPU total: {total:.0f} s, {total / arguments.cores / 60:.1f} min on "
          f"{arguments.cores} cores")
    print(f"longest single deck: {longest[0]:.0f} CPU-s ({longest[1]})")
    print("block decks are not in the total")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
