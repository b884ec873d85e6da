# ==============================================================================
# wake.py   enable-to-ready delay and duty at ready
# ==============================================================================

import sys
from dataclasses import dataclass, field

import numpy as np

from . import cli
from .duty import (DRIFT_LIMIT_PTS, STATIC_PERIODS, Static, check_lock, per_period_duty,
                   static_duty)
from .waveform import Level, MeasureError, read_table, threshold_of

READY_GRACE = 2e-6


@dataclass
class WakeCase:
    """One EN rising edge and the READY rising edge that answers it.

    locked and settle_pts are None where no whole Q1 window with EN high follows
    READY, or the final value is unlocked; locked covers every window from READY on.
    """
    enable: float
    ready: float
    ready_us: float
    ready_edges: int
    locked: object = None
    ready_pts: object = None
    settle_pts: object = None


@dataclass
class Wake:
    cases: list
    final: Static
    faults: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def wake_figures(table, vdd, lock="lock", q1="q1", q2="q2", out="out", en="en", ready="ready",
                 final_count=STATIC_PERIODS):
    threshold = threshold_of(vdd)
    time = table.time
    enable = Level(time, table.column(en), threshold)
    answer = Level(time, table.column(ready), threshold)
    lock_edges = Level(time, table.column(lock), threshold).rising
    periods = per_period_duty(table, vdd, lock, q1, q2, out)

    enable_rising = enable.rising
    enable_falling = enable.falling
    if enable_rising.size == 0:
        raise MeasureError(f"{table.path}: EN never rises")

    # the file cannot always show a settled drift, so it is reported, not judged
    final = static_duty(periods, final_count, drift_limit=None)
    wake = Wake([], final)
    if not final.lock:
        wake.notes.append(f"final value not locked: {final.lock.reason}")
    if final.drift_pts is not None and not abs(final.drift_pts) < DRIFT_LIMIT_PTS:
        wake.notes.append(f"final drift {final.drift_pts:.4g} points a lock period, at or "
                          f"above the static limit {DRIFT_LIMIT_PTS:g}")
    if len(final.window) and answer.rising.size and final.window.start[0] < answer.rising[-1]:
        wake.notes.append(f"the final value starts at {final.window.start[0] * 1e6:.3f} us, "
                          f"before the last READY rising edge at "
                          f"{answer.rising[-1] * 1e6:.3f} us")

    # READY high while EN is low, after the grace time that follows EN falling
    forbidden = []
    for low_start, low_stop in enable.intervals(high=False):
        if low_start > enable.start:
            low_start += READY_GRACE
        if low_start < low_stop:
            forbidden.append((low_start, low_stop))
    for high_start, high_stop in answer.intervals(high=True):
        for low_start, low_stop in forbidden:
            if min(high_stop, low_stop) > max(high_start, low_start):
                wake.faults.append(f"READY high from {high_start * 1e6:.3f} us while EN "
                                   f"is low from {low_start * 1e6:.3f} us")
                break

    # every EN rising edge needs a READY rising edge after it
    for edge in enable_rising:
        if not np.any(answer.rising > edge):
            wake.faults.append(f"EN rises at {edge * 1e6:.3f} us and READY never follows")

    # pair each READY rising edge with the last EN rising edge before it
    paired = set()
    for ready_edge in answer.rising:
        before = np.nonzero(enable_rising < ready_edge)[0]
        if before.size == 0:
            wake.notes.append(f"READY rises at {ready_edge * 1e6:.3f} us "
                              "with no EN rising edge before it")
            continue
        index = int(before[-1])
        enable_edge = float(enable_rising[index])
        if np.any((enable_falling > enable_edge) & (enable_falling < ready_edge)):
            continue
        if index in paired:
            wake.notes.append(f"READY rises again at {ready_edge * 1e6:.3f} us "
                              "with EN still high")
            continue
        paired.add(index)

        edges_between = (np.searchsorted(lock_edges, ready_edge, side="left")
                         - np.searchsorted(lock_edges, enable_edge, side="right"))
        case = WakeCase(enable_edge, float(ready_edge), (ready_edge - enable_edge) * 1e6,
                        int(edges_between))
        wake.cases.append(case)
        settle_case(case, periods, enable_falling, final, wake.notes)

    for index, edge in enumerate(enable_rising):
        if index not in paired and np.any(answer.rising > edge):
            wake.notes.append(f"EN rising edge at {edge * 1e6:.3f} us gets no READY "
                              "of its own (EN falls first)")

    return wake


def settle_case(case, periods, enable_falling, final, notes):
    """Every whole Q1 window from READY on, while EN stays high, against the final value.

    settle_pts is the largest distance; ready_pts is that of the first window.
    """
    falls = enable_falling[enable_falling > case.ready]
    end = falls[0] if falls.size else np.inf
    after = np.nonzero((periods.start >= case.ready) & (periods.stop <= end))[0]
    if after.size == 0:
        notes.append(f"no whole Q1 window with EN high after READY at "
                     f"{case.ready * 1e6:.3f} us, no settle_pts for this case")
        return
    if not final.lock:
        return

    windows = periods.select(after)
    lock = check_lock(windows)
    case.locked = bool(lock)
    distance = np.abs(windows.duty - final.duty_pct)
    case.ready_pts = float(distance[0])
    if not lock:
        notes.append(f"not locked from READY {case.ready * 1e6:.3f} us on: {lock.reason}")
        return
    case.settle_pts = float(np.max(distance))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(arguments):
    vdd = cli.supply(arguments.vdd)
    names = cli.columns(arguments.column)
    table = read_table(arguments.file, [names[role] for role in cli.ROLES])
    wake = wake_figures(table, vdd, **names, final_count=arguments.final_periods)

    figures = [("locked", bool(wake.final.lock))]
    if wake.final.drift_pts is not None:
        figures.append(("final_drift_pts", wake.final.drift_pts))
    for case in wake.cases:
        figures += [("ready_us", case.ready_us), ("ready_edges", case.ready_edges)]
        if case.ready_pts is not None:
            figures.append(("ready_pts", case.ready_pts))
        if case.locked is not None:
            figures.append(("locked", case.locked))
        if case.settle_pts is not None:
            figures.append(("settle_pts", case.settle_pts))
    figures.append(("ready_faults", len(wake.faults)))
    return figures, wake.notes + [f"fault: {fault}" for fault in wake.faults]


def main(argv=None):
    parser = cli.parser("wake", "Enable-to-ready delay and duty settling at ready.")
    parser.add_argument("file")
    parser.add_argument("--final-periods", type=int, default=STATIC_PERIODS,
                        help=f"last N whole Q1 windows that give the final value "
                             f"(default {STATIC_PERIODS})")
    arguments = parser.parse_args(argv)
    return cli.run("wake", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
