# ==============================================================================
# static.py   static duty cycle of a bench waveform
# ==============================================================================

import sys

from . import cli
from .duty import DRIFT_LIMIT_PTS, STATIC_PERIODS, per_period_duty, static_duty
from .waveform import read_table


def measure(arguments):
    vdd = cli.supply(arguments.vdd)
    names = cli.columns(arguments.column)
    table = read_table(arguments.file, [names[role] for role in ("lock", "q1", "q2", "out")])
    periods = per_period_duty(table, vdd, names["lock"], names["q1"], names["q2"], names["out"])
    result = static_duty(periods, arguments.periods, arguments.start, arguments.stop)

    window = result.window
    notes = []
    if len(window):
        notes.append(f"{len(window)} Q1 windows from {window.start[0] * 1e6:.3f} "
                     f"to {window.stop[-1] * 1e6:.3f} us")
    figures = [("locked", bool(result.lock))]
    if result.drift_pts is not None:
        figures.append(("drift_pts", result.drift_pts))
    if not result.lock:
        notes.append(f"not locked: {result.lock.reason}")
    if result.drift_pts is not None and not result.settled:
        notes.append(f"not settled: drift {result.drift_pts:.4g} points a lock period, "
                     f"limit {DRIFT_LIMIT_PTS:g}, so no duty_pct")
    if result.duty_pct is not None:
        figures += [("duty_pct", result.duty_pct), ("error_pts", result.error_pts)]
    return figures, notes


def main(argv=None):
    parser = cli.parser("static", "Static duty cycle of OUT over whole Q1 windows.")
    parser.add_argument("file")
    parser.add_argument("--periods", type=int,
                        help=f"last N whole Q1 windows (default {STATIC_PERIODS}, "
                             "or all in --start/--stop)")
    parser.add_argument("--start", type=float, help="window start in seconds")
    parser.add_argument("--stop", type=float, help="window stop in seconds")
    arguments = parser.parse_args(argv)
    return cli.run("static", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
