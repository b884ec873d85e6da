# ==============================================================================
# centring.py   centring loop replica error, contraction and settling
# ==============================================================================

import math
import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .decay import Decay, fit_envelope
from .waveform import Level, MeasureError, read_table, threshold_of

WINDOW_FRACTION = 0.002
SKIP_SAMPLES = 0
FINAL_SAMPLES = 4


# ------------------------------------------------------------------------------
# Replica timing error
# ------------------------------------------------------------------------------

@dataclass
class Samples:
    """One signed replica error for each measuring lock period (late is positive)."""
    times: np.ndarray
    errors: np.ndarray
    period: float


def replica_errors(table, vdd):
    """UP less DN high time around each falling edge of PH.

    PH falls at the lock edge that ends a measuring period. DN runs from the
    replica trip to that edge (replica early) and UP from that edge to the trip
    (replica late), so DN lies within one lock period before it and UP within
    half a period after.
    """
    threshold = threshold_of(vdd)
    time = table.time
    lock_edges = Level(time, table.column("lock"), threshold).rising
    if lock_edges.size < 3:
        raise MeasureError(f"{table.path}: fewer than three lock edges")
    period = float(np.mean(np.diff(lock_edges)))

    up = Level(time, table.column("up"), threshold)
    down = Level(time, table.column("dn"), threshold)
    ends = Level(time, table.column("ph"), threshold).falling
    first, last = table.span
    ends = ends[(ends - period >= first) & (ends + period / 2 <= last)]
    if ends.size == 0:
        raise MeasureError(f"{table.path}: no whole measuring period (PH never falls "
                           "with a lock period either side)")
    if np.any(np.diff(ends) < 1.5 * period):
        raise MeasureError(f"{table.path}: PH falls more often than every other lock period")

    errors = (up.high_time(ends, ends + period / 2)
              - down.high_time(ends - period, ends + period / 2))
    return Samples(ends, errors, period)


# ------------------------------------------------------------------------------
# Contraction and settling
# ------------------------------------------------------------------------------

@dataclass
class Centring:
    """ratio is per sample (every other lock period), contraction per lock period."""
    fit: Decay
    ratio: float
    contraction: float
    fitted: int
    worst_step: float
    settle: object
    final: float


def centring_figures(samples, start, skip=SKIP_SAMPLES, window=WINDOW_FRACTION,
                     final_count=FINAL_SAMPLES):
    """Envelope fit of the error over the samples, and the settling time.

    The fit takes the samples before the first one inside the window, so the
    residue left once the loop has settled does not flatten it. settle is
    the time from start to the first sample after which every sample stays
    within window lock periods of zero error, or None when the last one does
    not.
    """
    if skip < 0 or final_count < 1:
        raise MeasureError("skip must be at least 0 and final count at least 1")
    times = samples.times[skip:]
    errors = samples.errors[skip:]
    if errors.size < final_count + 3:
        raise MeasureError(f"{errors.size} samples after skipping {skip}, "
                           f"at least {final_count + 3} needed")

    limit = window * samples.period
    inside = np.nonzero(np.abs(errors) <= limit)[0]
    stop = errors.size if inside.size == 0 else int(inside[0])
    if stop < 3:
        raise MeasureError(f"only {stop} samples before the error is inside "
                           f"{window * 100:g} % of a lock period, at least 3 needed "
                           "(start further from the settled value)")
    fit = fit_envelope(errors[:stop])
    steps = np.abs(errors[1:stop]) / np.abs(errors[:stop - 1])

    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        settle = float(times[0] - start)
    elif outside[-1] == errors.size - 1:
        settle = None
    else:
        settle = float(times[outside[-1] + 1] - start)
    final = float(np.mean(errors[-final_count:]))
    return Centring(fit, fit.ratio, float(np.sqrt(fit.ratio)), stop, float(np.max(steps)),
                    settle, final)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(arguments):
    if arguments.column:
        raise MeasureError("--column is not taken here: the deck names the columns")
    vdd = cli.supply(arguments.vdd)
    table = read_table(arguments.file, ("lock", "up", "dn", "ph"))
    samples = replica_errors(table, vdd)
    start = table.span[0] if arguments.start is None else arguments.start
    result = centring_figures(samples, start, arguments.skip)

    notes = [f"{samples.errors.size} samples, errors in ns: "
             + " ".join(f"{value * 1e9:.0f}" for value in samples.errors),
             f"envelope fit over the first {result.fitted} samples: ratio per sample "
             f"{result.ratio:.4f}, log rms {result.fit.rms:.3f}"]
    figures = [("contraction", result.contraction),
               ("sample_ratio", result.ratio),
               ("worst_step_ratio", result.worst_step),
               ("initial_error_ns", float(samples.errors[arguments.skip]) * 1e9),
               ("final_error_ns", result.final * 1e9)]
    if result.settle is None:
        notes.append(f"the last sample is outside {WINDOW_FRACTION * 100:g} % of a "
                     "lock period, so there is no settling time")
        figures.append(("settled", False))
    else:
        figures += [("settled", True), ("settle_us", result.settle * 1e6)]
    return figures, notes


def main(argv=None):
    parser = cli.parser("centring", "Centring loop contraction per lock period and "
                                    "settling time from the replica UP and DN pulses.")
    parser.add_argument("file")
    parser.add_argument("--start", type=float,
                        help="time origin of the settling time in seconds (default: file start)")
    parser.add_argument("--skip", type=int, default=SKIP_SAMPLES,
                        help="samples left out of the fit at the start (default 0)")
    arguments = parser.parse_args(argv)
    return cli.run("centring", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
