#!/usr/bin/env python3
# ==============================================================================
# response.py   model runs and the frequency response record
# ==============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "tobilo_model.sv", ROOT / "model" / "tb_model.sv"]
F_LOCK = 32768.0


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# Each plusarg of the testbench, the figure under which the model bench prints
# it, and the scale from that figure's unit to SI.

PARAMETERS = [
    ("f_lock",  "f_lock_hz",            1.0),
    ("r1_a",    "ilo1_a_r",             1.0),
    ("r1_b",    "ilo1_b_r",             1.0),
    ("c1_a",    "ilo1_a_cnode_ff",      1e-15),
    ("c1_b",    "ilo1_b_cnode_ff",      1e-15),
    ("v1_a",    "ilo1_a_vinv_v",        1.0),
    ("v1_b",    "ilo1_b_vinv_v",        1.0),
    ("kept1_a", "ilo1_a_kept",          1.0),
    ("kept1_b", "ilo1_b_kept",          1.0),
    ("r2_a",    "ilo2_a_r",             1.0),
    ("r2_b",    "ilo2_b_r",             1.0),
    ("c2_a",    "ilo2_a_cnode_ff",      1e-15),
    ("c2_b",    "ilo2_b_cnode_ff",      1e-15),
    ("v2_a",    "ilo2_a_vinv_v",        1.0),
    ("v2_b",    "ilo2_b_vinv_v",        1.0),
    ("kept2_a", "ilo2_a_kept",          1.0),
    ("kept2_b", "ilo2_b_kept",          1.0),
    ("q_rep",   "qrep_fc",              1e-15),
    ("k1",      "ilo1_over_replica",    1.0),
    ("k2",      "ilo2_over_replica",    1.0),
    ("i_gm",    "gm_idc_na",            1e-9),
    ("g",       "gm_share_per_v",       1.0),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """Every 'name = number' or 'name=number' in a log, one value a name."""
    found = {}
    for name, value in re.findall(rf"\b([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?![\w.])", text):
        number = float(value)
        if name in found and found[name] != number:
            raise ModelError(f"{name} is printed twice with different values "
                             f"({found[name]:g} and {number:g})")
        found[name] = number
    return found


def from_figures(found):
    """Testbench parameters in SI from the model bench's printed figures."""
    missing = [figure for _, figure, _ in PARAMETERS if figure not in found]
    if missing:
        raise ModelError(f"no value of {', '.join(missing)}")
    return {name: found[figure] * scale for name, figure, scale in PARAMETERS}


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return program


def simulate(program, parameters, sweep=False, freq=None, amplitude=None):
    """Run the testbench; returns its printed figures. Any failure raises."""
    arguments = [f"+{name}={value if isinstance(value, str) else repr(value)}"
                 for name, value in parameters.items()]
    if sweep:
        arguments.append("+sweep")
    if freq is not None:
        arguments.append(f"+freq={freq!r}")
    if amplitude is not None:
        arguments.append(f"+amplitude={amplitude!r}")
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode or "FATAL" in text:
        lines = [line.strip() for line in text.splitlines() if "model:" in line or "FATAL" in line]
        raise ModelError("; ".join(lines) or f"vvp exited {done.returncode}")
    found = figures(text)
    if "duty_pct" not in found:
        raise ModelError("the model printed no duty_pct")
    return found


def response(found):
    """(frequency, seen frequency, modulation) rows of a sweep, by frequency."""
    rows = []
    for name, value in found.items():
        match = re.fullmatch(r"mod_(\d+)hz_pts", name)
        if match:
            frequency = int(match[1])
            seen = found.get(f"seen_{frequency}hz_hz")
            if seen is None:
                raise ModelError(f"no seen frequency for {frequency} Hz")
            rows.append((frequency, seen, value))
    if not rows:
        raise ModelError("the sweep printed no modulation")
    return sorted(rows)


# ------------------------------------------------------------------------------
# Record of one corner
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency response of the model from "
                                     "the parameters printed by one model bench run.")
    parser.add_argument("log", help="output of signoff sim for the model bench, or its run log")
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--work", default="build/model_response", help="folder for the compiled model")
    arguments = parser.parse_args(argv)

    try:
        text = Path(arguments.log).read_text(errors="replace")
    except OSError as error:
        print(f"response: cannot read {arguments.log}: {error.strerror}", file=sys.stderr)
        return 2
    try:
        parameters = from_figures(figures(text))
        found = simulate(build(arguments.work), parameters, sweep=True)
        rows = response(found)
    except ModelError as error:
        print(f"response: {error}", file=sys.stderr)
        return 2

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by model/response.py from {arguments.log}",
             "# real-number model, 20 mV input, parameters from the block runs of that model bench run",
             f"# static duty {found['duty_pct']:.3f} %, selectivity {found['selectivity_db']:.3f} dB",
             "frequency_hz,seen_hz,mod_pts"]
    lines += [f"{frequency},{seen:g},{value:.6g}" for frequency, seen, value in rows]
    out.write_text("\n".join(lines) + "\n")
    for frequency, seen, value in rows:
        print(f"{frequency:>6} Hz  seen {seen:>8g} Hz  {value:8.4f} points")
    print(f"selectivity_db = {found['selectivity_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
