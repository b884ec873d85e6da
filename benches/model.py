#!/usr/bin/env python3
# ==============================================================================
# model.py   model parameters from block runs, model against the core
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.duty import per_period_duty, static_duty  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from model.response import F_LOCK, ModelError, build, simulate  # noqa: E402

BENCHES = ROOT / "benches"
T_HALF = 0.5 / F_LOCK
STATIC_PERIODS = 8

# The replica master is 3.2 units of the loop (6.4u/20u against 2u/20u), and
# the transconductor's bias stand-in is one unit.
REPLICA_UNITS = 3.2
# first replica current, near its fixed point at every corner
REPLICA_GUESS = 15e-9
# The charge kept as C_INJ lets go depends on the C_L voltage at the fall, so
# the locked lead must have settled to read it at the operating point.
LEAD_STEP_LIMIT = 100e-9


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

CPU = {}
CPU_LOCK = threading.Lock()


def deck_text(deck, title, header, netlist, parameters):
    """A bench deck with the sign-off header and netlist, its parameters set."""
    body = []
    for line in deck.read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(deck.parent / match[1]).resolve()}"
        if re.fullmatch(r"\s*\.end\s*", line, re.I):
            continue
        body.append(line)
    text = "\n".join(body)
    for name, value in parameters.items():
        if not re.search(rf"(?m)^\.param\s+{name}\s*=", text):
            raise BenchError(f"{deck.name} has no parameter {name}")
    settings = [f".param {name} = {value:.6g}" for name, value in parameters.items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", text, *settings, ".end", ""])


def spice(name, deck, parameters, work, header, netlist):
    """One ngspice run in its own folder; returns its log. Any error raises."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(deck, f"Tobilo model bench, {name}", header, netlist, parameters))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU[name] = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    bad = re.search(r"(?im)^.*(timestep too small|error|simulation\(s\) aborted|meas.*failed).*$", text)
    if process.returncode or bad:
        reason = bad[0].strip() if bad else f"exit code {process.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {folder}/run.log")
    return text


def values(name, text, wanted):
    """The last value of each wanted 'name = number' line; a missing or garbled one raises."""
    found = {}
    for key in wanted:
        matches = re.findall(rf"(?m)^\s*{key}\s*=\s*(\S+)", text)
        if not matches:
            raise BenchError(f"{name}: no value of {key}")
        try:
            number = float(matches[-1])
        except ValueError:
            raise BenchError(f"{name}: {key} is not a number: {matches[-1]!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name}: {key} is {number}")
        found[key] = number
    return found


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

OSCILLATOR = ["a_inj_us", "a_free_us", "b_inj_us", "b_free_us", "a_vinv_v", "b_vinv_v",
              "a_ich_na", "b_ich_na", "a_lead_us", "a_after_us", "b_lead_us", "b_after_us",
              "a_lead_step_ns", "b_lead_step_ns", "lock_ich_na", "margin_us"]


def oscillator(name, found):
    """Per side: r, V_INV, C_node and the charge kept as C_INJ lets go."""
    if found["margin_us"] <= 0:
        raise BenchError(f"{name}: the free-running periods run past their LK state "
                         f"by {-found['margin_us']:g} us")
    sides = {}
    for side in "ab":
        free = found[f"{side}_free_us"] * 1e-6
        inj = found[f"{side}_inj_us"] * 1e-6
        vinv = found[f"{side}_vinv_v"]
        current = found[f"{side}_ich_na"] * 1e-9
        lead = found[f"{side}_lead_us"] * 1e-6
        after = found[f"{side}_after_us"] * 1e-6
        if not (free > 0 and inj > free and vinv > 0 and current > 0):
            raise BenchError(f"{name} side {side}: half periods {inj * 1e6:g} and {free * 1e6:g} us, "
                             f"V_INV {vinv:g} V, {current * 1e9:g} nA give no injection ratio")

        # locked to LK, the side trips t0 - kept lead / (1 + r) after its lock phase falls
        step = found[f"{side}_lead_step_ns"] * 1e-9
        if not (0 < lead < T_HALF and after > 0):
            raise BenchError(f"{name} side {side}: not locked to LK (lead {lead * 1e6:g} us, "
                             f"trip {after * 1e6:g} us after the fall)")
        if abs(step) > LEAD_STEP_LIMIT:
            raise BenchError(f"{name} side {side}: lead still moves {step * 1e9:g} ns a lock period")
        r = inj / free - 1
        t0_lock = free * current / (found["lock_ich_na"] * 1e-9)
        sides[side] = {
            "r": r,
            "vinv_v": vinv,
            "cnode_ff": current * free / vinv * 1e15,   # current over the mean ramp slope
            "kept": (t0_lock - after) * (1 + r) / lead,
            "t0_us": free * 1e6,
        }
    return sides


# ------------------------------------------------------------------------------
# Core static duty, the static deck at the typical trim code
# ------------------------------------------------------------------------------

def core_static(work, header, netlist, vdd):
    spice("core_static", BENCHES / "static.sp", {}, work, header, netlist)
    table = read_table(work / "core_static" / "static.txt", ["lock", "q1", "q2", "v(out)"])
    periods = per_period_duty(table, vdd, "lock", "q1", "q2", "v(out)")
    result = static_duty(periods, STATIC_PERIODS)
    if not result.lock:
        raise BenchError(f"core static run not locked: {result.lock.reason}")
    if result.duty_pct is None:
        raise BenchError(f"core static run not settled: drift {result.drift_pts:.4g} points "
                         "a lock period")
    return result.duty_pct


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model bench: block runs, model and core static duty.")
    parser.add_argument("--blocks", type=int, default=2, choices=(1, 2),
                        help="block runs at once beside the core run (default 2)")
    arguments = parser.parse_args()

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if name not in os.environ]
    if missing:
        print(f"model: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 2
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    printed, failures = [], []

    def show(name, value):
        printed.append(f"{name} = {value:.6g}")

    def run(name, deck, parameters):
        return spice(name, deck, parameters, work, header, netlist)

    # the core run is the longest, so it starts first
    with ThreadPoolExecutor(max_workers=1) as pool:
        core = pool.submit(core_static, work, header, netlist, vdd)
        blocks = ThreadPoolExecutor(max_workers=arguments.blocks)

        try:
            # replica and mirror ratios
            replica_run = blocks.submit(run, "replica", BENCHES / "model_replica.sp",
                                        {"irep": REPLICA_GUESS, "ich": REPLICA_GUESS})
            bias_run = blocks.submit(run, "bias", BENCHES / "bias_ratio.sp", {})
            replica = values("replica", replica_run.result(),
                             ["a_qrep_fc", "b_qrep_fc", "a_irep_na", "b_irep_na"])
            bias = values("bias", bias_run.result(), ["ilo1_over_replica", "ilo2_over_replica"])

            # Replica A and B each trip in one half period at the fixed point. The
            # stand-in masters give less than their diode current, by the ratio
            # that the replica run shows, so each request is scaled up by it.
            q_rep = (replica["a_qrep_fc"] + replica["b_qrep_fc"]) / 2 * 1e-15
            i_rep = q_rep / T_HALF
            delivered = (replica["a_irep_na"] + replica["b_irep_na"]) / 2 * 1e-9 / REPLICA_GUESS
            k1, k2 = bias["ilo1_over_replica"], bias["ilo2_over_replica"]
            i_ch2 = k2 * i_rep

            # transconductor at the loop's unit current, and ILO2 beside it
            gm_run = blocks.submit(run, "gm", BENCHES / "model_gm.sp", {"iunit": i_rep / REPLICA_UNITS})
            ilo2_run = blocks.submit(run, "ilo2", BENCHES / "model_ilo2.sp",
                                     {"ich": i_ch2 / delivered, "irep": i_rep / delivered})
            gm = values("gm", gm_run.result(), ["gain_pa_per_mv", "idc_na"])
            i_gm = gm["idc_na"] * 1e-9
            i_ch1 = k1 * i_rep - i_gm
            if i_ch1 <= 0:
                raise BenchError(f"ILO1 gets no current: k1 I_REP {k1 * i_rep * 1e9:g} nA, "
                                 f"transconductor {i_gm * 1e9:g} nA")
            ilo1_run = blocks.submit(run, "ilo1", BENCHES / "model_ilo1.sp", {"ich": i_ch1 / delivered})
            ilo2 = oscillator("ILO2", values("ilo2", ilo2_run.result(), OSCILLATOR))
            ilo1 = oscillator("ILO1", values("ilo1", ilo1_run.result(), OSCILLATOR))
            share = -gm["gain_pa_per_mv"] * 1e-9 / i_ch1   # pA/mV is nA/V

            show("f_lock_hz", F_LOCK)
            for label, sides in (("ilo1", ilo1), ("ilo2", ilo2)):
                for side in "ab":
                    for key, value in sides[side].items():
                        show(f"{label}_{side}_{key}", value)
            show("qrep_fc", q_rep * 1e15)
            show("irep_na", i_rep * 1e9)
            show("ilo1_over_replica", k1)
            show("ilo2_over_replica", k2)
            show("ilo1_ich_na", i_ch1 * 1e9)
            show("ilo2_ich_na", i_ch2 * 1e9)
            show("gm_gain_pa_per_mv", gm["gain_pa_per_mv"])
            show("gm_idc_na", gm["idc_na"])
            show("gm_share_per_v", share)

            # real-number model
            parameters = {"f_lock": F_LOCK, "q_rep": q_rep, "k1": k1, "k2": k2, "i_gm": i_gm, "g": share}
            for number, sides in ((1, ilo1), (2, ilo2)):
                for side in "ab":
                    parameters[f"r{number}_{side}"] = sides[side]["r"]
                    parameters[f"c{number}_{side}"] = sides[side]["cnode_ff"] * 1e-15
                    parameters[f"v{number}_{side}"] = sides[side]["vinv_v"]
                    parameters[f"kept{number}_{side}"] = sides[side]["kept"]
            model = simulate(build(work / "model"), parameters, sweep=True)
            for name in ("selectivity_db", "mod_625hz_pts", "mod_2500hz_pts", "tau1_us", "tau2_us"):
                if name not in model:
                    raise ModelError(f"the model printed no {name}")
            model_duty = model["duty_pct"]
            show("model_duty_pct", model_duty)
            show("selectivity_db", model["selectivity_db"])
            show("mod_625hz_pts", model["mod_625hz_pts"])
            show("mod_2500hz_pts", model["mod_2500hz_pts"])
            show("tau1_us", model["tau1_us"])
            show("tau2_us", model["tau2_us"])
        except (BenchError, ModelError) as error:
            failures.append(str(error))
            model_duty = None
        finally:
            blocks.shutdown(wait=True)
            show("cpu_blocks_s", sum(seconds for name, seconds in CPU.items() if name != "core_static"))

        try:
            core_duty = core.result()
            show("core_duty_pct", core_duty)
            if model_duty is not None:
                show("duty_diff_pts", abs(model_duty - core_duty))
        except (BenchError, MeasureError) as error:
            failures.append(str(error))
        show("cpu_core_s", CPU.get("core_static", math.nan))

    print("\n".join(printed))
    if failures:
        for failure in failures:
            print(f"model: {failure}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
