# ==============================================================================
# loop.py   band-pass oscillator edge-error contraction after a kick
# ==============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .decay import Decay, EdgeShift, edge_shift, fit_geometric, fit_two_modes, merged_edges
from .waveform import Level, MeasureError, count_between, read_table, threshold_of

COLUMNS = ("lock", "q1", "q1b", "q2", "q2b")


@dataclass
class LoopFit:
    """ILO1's own decay, and ILO2's slower mode fitted with ILO1's held."""
    first: Decay
    second: Decay
    first_shift: EdgeShift
    second_shift: EdgeShift


def _edges(table, vdd):
    threshold = threshold_of(vdd)
    levels = {name: Level(table.time, table.column(name), threshold) for name in COLUMNS}
    lock = levels["lock"].rising
    first = merged_edges(levels["q1"].rising, levels["q1b"].rising)
    second = merged_edges(levels["q2"].rising, levels["q2b"].rising)
    return lock, first, second, levels


def _check_edges(table, lock, levels, start):
    """One rising edge of Q1 and of Q2 in every whole lock period from start."""
    begin = np.searchsorted(lock, start)
    bounds = lock[begin:]
    if bounds.size < 3:
        raise MeasureError(f"{table.path}: fewer than two whole lock periods after "
                           f"{start * 1e6:.3f} us")
    for name in ("q1", "q2"):
        counts = count_between(levels[name].rising, bounds[:-1], bounds[1:])
        wrong = np.nonzero(counts != 1)[0]
        if wrong.size:
            raise MeasureError(f"{table.path}: {name.upper()} has {counts[wrong[0]]} "
                               f"rising edges in the lock period at "
                               f"{bounds[wrong[0]] * 1e6:.3f} us")


def loop_contraction(reference, kicked, vdd, start):
    """Fit the edge shifts that the kick leaves in both oscillators from start on.

    ILO1's shifts are one geometric mode. ILO2, locked to Q1, follows ILO1's
    mode and relaxes with its own, so its shifts are fitted as two modes with
    ILO1's ratio held, and its own ratio is the contraction. The shifts count
    one edge per half lock period, Q and its complement in turn.
    """
    lock, reference_first, reference_second, reference_levels = _edges(reference, vdd)
    kicked_lock, kicked_first, kicked_second, kicked_levels = _edges(kicked, vdd)
    if lock.size != kicked_lock.size or not np.allclose(lock, kicked_lock, atol=1e-9):
        raise MeasureError("the two runs have different lock edges")
    _check_edges(reference, lock, reference_levels, start)
    _check_edges(kicked, lock, kicked_levels, start)

    limit = float(np.mean(np.diff(lock))) / 4
    first = edge_shift(reference_first, kicked_first, start, limit)
    second = edge_shift(reference_second, kicked_second, start, limit)

    first_fit = fit_geometric(first.shifts)
    second_fit = fit_two_modes(second.shifts, first_fit.ratio)
    return LoopFit(first_fit, second_fit, first, second)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(arguments):
    if arguments.column:
        raise MeasureError("--column is not taken here: the deck names the columns")
    vdd = cli.supply(arguments.vdd)
    reference = read_table(arguments.reference, COLUMNS)
    kicked = read_table(arguments.kicked, COLUMNS)
    fit = loop_contraction(reference, kicked, vdd, arguments.start)

    shifts = fit.second_shift.shifts
    notes = [f"{shifts.size} ILO2 edges from {fit.second_shift.times[0] * 1e6:.3f} to "
             f"{fit.second_shift.times[-1] * 1e6:.3f} us",
             "ILO1 shifts in ns: " + " ".join(f"{value * 1e9:.0f}"
                                              for value in fit.first_shift.shifts),
             "ILO2 shifts in ns: " + " ".join(f"{value * 1e9:.0f}" for value in shifts)]
    figures = [
        ("contraction", fit.second.ratio),
        ("ilo1_contraction", fit.first.ratio),
        ("ilo1_kick_ns", fit.first.amplitude * 1e9),
        ("ilo2_peak_ns", float(np.max(np.abs(shifts))) * 1e9),
        ("fit_rms_ns", max(fit.first.rms, fit.second.rms) * 1e9),
    ]
    return figures, notes


def main(argv=None):
    parser = cli.parser("loop", "ILO2 edge-error contraction per half lock period, from "
                                "a reference run and a run with a kick on ILO1.")
    parser.add_argument("reference")
    parser.add_argument("kicked")
    parser.add_argument("--start", type=float, required=True,
                        help="fit start in seconds, after the kick has ended")
    arguments = parser.parse_args(argv)
    return cli.run("loop", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
