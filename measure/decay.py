# ==============================================================================
# decay.py   edge errors, geometric decay fits and settling times
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .duty import check_lock
from .waveform import MeasureError

MIN_POINTS = 4
RATIO_GRID = np.linspace(0.005, 0.995, 199)
SIGNED_GRID = np.linspace(-0.995, 0.995, 399)


# ------------------------------------------------------------------------------
# Geometric fits
# ------------------------------------------------------------------------------

@dataclass
class Decay:
    """values[n] ~ amplitude * ratio**n + other * (known**n, or 1 with an offset).

    rms is the fit's residual, in the values' unit (in log units for an envelope).
    """
    ratio: float
    amplitude: float
    other: float
    rms: float


def _points(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < MIN_POINTS:
        raise MeasureError(f"a decay fit needs at least {MIN_POINTS} points, "
                           f"not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a decay fit was given a non-finite value")
    if not np.any(values):
        raise MeasureError("a decay fit was given only zeros")
    return values


def _solve(values, columns):
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return coefficients, float(np.sum(residual ** 2))


def _search(values, make_columns, grid=RATIO_GRID):
    """Least squares over the ratio: a grid, then golden-section around the best."""
    def cost(ratio):
        return _solve(values, make_columns(ratio))[1]

    costs = np.array([cost(ratio) for ratio in grid])
    best = int(np.argmin(costs))
    step = grid[1] - grid[0]
    low = max(grid[best] - step, grid[0] - step / 2)
    high = min(grid[best] + step, grid[-1] + step / 2)

    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    ratio = (low + high) / 2
    coefficients, total = _solve(values, make_columns(ratio))
    return ratio, coefficients, np.sqrt(total / values.size)


def fit_geometric(values, offset=False, signed=False):
    """Best single geometric decay through values, one point per step.

    offset adds a constant to the fit (returned as other); signed lets the
    ratio go negative, for a loop that overshoots at every step.
    """
    values = _points(values)
    steps = np.arange(values.size)
    grid = SIGNED_GRID if signed else RATIO_GRID
    if offset:
        ratio, (amplitude, other), rms = _search(
            values, lambda r: [r ** steps, np.ones(values.size)], grid)
    else:
        ratio, (amplitude,), rms = _search(values, lambda r: [r ** steps], grid)
        other = 0.0
    return Decay(float(ratio), float(amplitude), float(other), float(rms))


def fit_two_modes(values, known):
    """values[n] ~ A r**n + B known**n, with known fixed; returns r, A and B."""
    values = _points(values)
    if not 0 < known < 1:
        raise MeasureError(f"the known ratio must lie between 0 and 1, not {known}")
    steps = np.arange(values.size)
    fixed = known ** steps
    ratio, (amplitude, other), rms = _search(values, lambda r: [r ** steps, fixed])
    return Decay(float(ratio), float(amplitude), float(other), float(rms))


def fit_envelope(values):
    """Decay ratio of |values| from a straight-line fit of log|values| per step.

    The sign of each value is dropped, so a loop that overshoots is fitted by
    the size of its error alone.
    """
    values = _points(values)
    size = np.abs(values)
    if not np.all(size > 0):
        raise MeasureError("an envelope fit needs every value nonzero")
    slope, intercept = np.polyfit(np.arange(size.size), np.log(size), 1)
    residual = np.log(size) - (slope * np.arange(size.size) + intercept)
    return Decay(float(np.exp(slope)), float(np.exp(intercept)), 0.0,
                 float(np.sqrt(np.mean(residual ** 2))))


# ------------------------------------------------------------------------------
# Oscillator edge shifts
# ------------------------------------------------------------------------------

@dataclass
class EdgeShift:
    """Edges of an oscillator in a kicked run, and how far each moved."""
    times: np.ndarray
    shifts: np.ndarray


def merged_edges(first, second):
    """Rising edges of Q (first) and of its complement (second), in turn."""
    times = np.concatenate((np.asarray(first, float), np.asarray(second, float)))
    sides = np.concatenate((np.zeros(len(first), int), np.ones(len(second), int)))
    order = np.argsort(times, kind="stable")
    times, sides = times[order], sides[order]
    twice = np.nonzero(sides[1:] == sides[:-1])[0]
    if twice.size:
        raise MeasureError(f"the two sides' edges do not alternate near "
                           f"{times[twice[0] + 1] * 1e6:.3f} us")
    return times, sides


def edge_shift(reference, kicked, start, limit):
    """Shift of each edge of the kicked run against the same edge of the reference.

    Both runs are the same until the kick, so their edges pair in order. The
    shifts are those of the edges from start on; a shift beyond limit, or a
    different edge count, is a slipped cycle.
    """
    reference_times, reference_sides = reference
    kicked_times, kicked_sides = kicked
    if reference_times.size != kicked_times.size:
        raise MeasureError(f"{reference_times.size} edges in the reference run and "
                           f"{kicked_times.size} in the kicked run: a cycle slipped")
    if np.any(reference_sides != kicked_sides):
        raise MeasureError("the two runs' edges start on different sides")
    keep = reference_times >= start
    shifts = kicked_times[keep] - reference_times[keep]
    if shifts.size and np.max(np.abs(shifts)) > limit:
        raise MeasureError(f"an edge moved {np.max(np.abs(shifts)) * 1e6:.3f} us, more "
                           f"than {limit * 1e6:.3f} us: a cycle slipped")
    return EdgeShift(kicked_times[keep], shifts)


# ------------------------------------------------------------------------------
# Settling of the per-period duty
# ------------------------------------------------------------------------------

@dataclass
class Settle:
    """time is from start to the first period of the good run (None if unlocked)."""
    time: object
    final_pct: object
    lock: object
    first_good: object


def settle_time(periods, start, tolerance, final_count):
    """Time from start after which every whole Q1 window stays good to the end.

    A window is good when Q1 and Q2 each rise once in every lock period under
    it and its duty is within tolerance of the final value, the mean of the
    last final_count windows, which must pass the static lock check.
    """
    if final_count < 1:
        raise MeasureError(f"final period count must be at least 1, not {final_count}")
    after = periods.select(periods.start >= start)
    if len(after) <= final_count:
        raise MeasureError(f"{len(after)} whole Q1 windows after "
                           f"{start * 1e6:.3f} us, more than {final_count} needed")

    final = after.select(slice(len(after) - final_count, None))
    lock = check_lock(final, spread=final.duty)
    if not lock:
        return Settle(None, None, lock, None)
    final_pct = float(np.mean(final.duty))

    good = (np.abs(after.duty - final_pct) <= tolerance) & after.locked
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    return Settle(float(after.start[first] - start), final_pct, lock, first)
