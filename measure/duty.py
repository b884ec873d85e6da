# ==============================================================================
# duty.py   per-period duty cycle, lock check and static value
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .waveform import Level, MeasureError, count_between, threshold_of

SPREAD_LIMIT_PTS = 1.0
STATIC_PERIODS = 16


# ------------------------------------------------------------------------------
# Lock periods
# ------------------------------------------------------------------------------

@dataclass
class Periods:
    """Whole lock periods, from one rising edge of LOCK to the next."""
    start: np.ndarray
    stop: np.ndarray
    duty: np.ndarray
    q1_edges: np.ndarray
    q2_edges: np.ndarray
    span: tuple

    def __len__(self):
        return len(self.start)

    @property
    def mid(self):
        return (self.start + self.stop) / 2

    def select(self, keep):
        return Periods(self.start[keep], self.stop[keep], self.duty[keep],
                       self.q1_edges[keep], self.q2_edges[keep], self.span)

    def within(self, start, stop):
        return self.select((self.start >= start) & (self.stop <= stop))


def per_period_duty(table, vdd, lock="lock", q1="q1", q2="q2", out="out"):
    """Duty of OUT in percent for every whole lock period of the table."""
    threshold = threshold_of(vdd)
    time = table.time
    lock_level = Level(time, table.column(lock), threshold)
    q1_level = Level(time, table.column(q1), threshold)
    q2_level = Level(time, table.column(q2), threshold)
    out_level = Level(time, table.column(out), threshold)

    edges = lock_level.rising
    start, stop = edges[:-1], edges[1:]

    # OUT pulses that straddle a LOCK edge are split there by the integral
    duty = 100 * out_level.high_time(start, stop) / (stop - start)

    return Periods(start, stop, duty,
                   count_between(q1_level.rising, start, stop),
                   count_between(q2_level.rising, start, stop),
                   table.span)


# ------------------------------------------------------------------------------
# Lock check
# ------------------------------------------------------------------------------

@dataclass
class Lock:
    locked: bool
    reason: str = ""

    def __bool__(self):
        return self.locked


def check_lock(periods, spread=None, limit=SPREAD_LIMIT_PTS):
    """One rising edge of Q1 and of Q2 in every period, and a spread below limit.

    spread is the per-period duty by default; the tone fit passes its residual.
    """
    if len(periods) == 0:
        raise MeasureError("no whole lock period to check")

    faults = []
    for name, counts in (("Q1", periods.q1_edges), ("Q2", periods.q2_edges)):
        wrong = np.nonzero(counts != 1)[0]
        if wrong.size:
            first = wrong[0]
            faults.append(f"{name} has {counts[first]} rising edges in the lock period "
                          f"at {periods.start[first] * 1e6:.3f} us "
                          f"({wrong.size} of {len(periods)} periods wrong)")

    values = periods.duty if spread is None else np.asarray(spread)
    width = float(np.ptp(values))
    if not width < limit:
        what = "duty spread" if spread is None else "duty spread about the fit"
        faults.append(f"{what} {width:.4g} points over {len(periods)} periods, "
                      f"limit {limit:g}")

    return Lock(not faults, "; ".join(faults))


# ------------------------------------------------------------------------------
# Static value
# ------------------------------------------------------------------------------

@dataclass
class Static:
    """duty_pct and error_pts are None unless the window is locked."""
    duty_pct: object
    error_pts: object
    lock: Lock
    window: Periods


def static_duty(periods, count=None, start=None, stop=None):
    """Mean duty over the last count whole periods, within start and stop if given."""
    first, last = periods.span
    windowed = start is not None or stop is not None
    start = first if start is None else start
    stop = last if stop is None else stop
    if start < first or stop > last:
        raise MeasureError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us is not "
                           f"covered by the data ({first * 1e6:.3f} to {last * 1e6:.3f} us)")
    if not start < stop:
        raise MeasureError("window start must come before its stop")

    if count is None and not windowed:
        count = STATIC_PERIODS
    if count is not None and count < 1:
        raise MeasureError(f"period count must be at least 1, not {count}")

    window = periods.within(start, stop)
    if count is not None:
        if len(window) < count:
            raise MeasureError(f"{len(window)} whole lock periods in the data, "
                               f"{count} needed")
        window = window.select(slice(len(window) - count, None))
    if len(window) == 0:
        raise MeasureError("no whole lock period in the window")

    lock = check_lock(window)
    if not lock:
        return Static(None, None, lock, window)
    duty = float(np.mean(window.duty))
    return Static(duty, abs(duty - 50), lock, window)
