# ==============================================================================
# startup.py   oscillator lock time after RUN, one file per start state
# ==============================================================================

import sys

from . import cli
from .decay import settle_time
from .duty import per_period_duty
from .waveform import Level, MeasureError, read_table, threshold_of

TOLERANCE_PTS = 5.0
FINAL_PERIODS = 4


def run_start(table, vdd, column="run"):
    """First rising edge of RUN, or the start of the file if RUN starts high."""
    level = Level(table.time, table.column(column), threshold_of(vdd))
    if level.initial:
        return level.start
    if level.rising.size == 0:
        raise MeasureError(f"{table.path}: RUN never rises")
    return float(level.rising[0])


def measure_file(path, vdd, tolerance, final_count):
    """Lock time after RUN, and whether it is only a lower bound.

    When the last final_count Q1 windows fail the lock check, the oscillators have
    not settled within the run, and the time from RUN to the end of the last
    whole Q1 window is given as a lower bound.
    """
    table = read_table(path, ("lock", "q1", "q2", "out", "run"))
    start = run_start(table, vdd)
    periods = per_period_duty(table, vdd)
    settle = settle_time(periods, start, tolerance, final_count)
    if not settle.lock:
        bound = float(periods.stop[-1] - start)
        note = (f"{path}: not settled within the run ({settle.lock.reason}), "
                f"{bound * 1e6:.3f} us is a lower bound")
        return bound, False, note
    note = (f"{path}: RUN at {start * 1e6:.3f} us, final duty {settle.final_pct:.3f} %, "
            f"within {tolerance:g} points from {(start + settle.time) * 1e6:.3f} us")
    return settle.time, True, note


def measure(arguments):
    if arguments.column:
        raise MeasureError("--column is not taken here: the deck names the columns")
    vdd = cli.supply(arguments.vdd)
    figures, notes, unsettled = [], [], 0
    for number, path in enumerate(arguments.files, start=1):
        time, settled, note = measure_file(path, vdd, arguments.tolerance,
                                           arguments.final_periods)
        figures.append((f"state{number}_us", time * 1e6))
        notes.append(f"state {number}: {note}")
        unsettled += not settled
    figures.append(("lock_us", max(value for _, value in figures)))
    figures.append(("unsettled", unsettled))
    return figures, notes


def main(argv=None):
    parser = cli.parser("startup", "Time from RUN until the per-period duty stays "
                                   "within a tolerance of its final value.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PTS,
                        help="points from the final value (default 5)")
    parser.add_argument("--final-periods", type=int, default=FINAL_PERIODS,
                        help="last N whole Q1 windows that give the final value (default 4)")
    arguments = parser.parse_args(argv)
    return cli.run("startup", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
