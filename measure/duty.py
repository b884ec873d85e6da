# ==============================================================================
# duty.py   duty windows, lock check and static value
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .waveform import Level, MeasureError, count_between, threshold_of

SPREAD_LIMIT_PTS = 1.0
DRIFT_LIMIT_PTS = 0.02
STATIC_PERIODS = 16
DRIFT_MIN_WINDOWS = 3


# ------------------------------------------------------------------------------
# Lock periods and duty windows
# ------------------------------------------------------------------------------

@dataclass
class LockPeriods:
    """Whole lock periods, from one rising edge of LOCK to the next."""
    start: np.ndarray
    stop: np.ndarray
    q1_edges: np.ndarray
    q2_edges: np.ndarray

    def __len__(self):
        return len(self.start)

    @property
    def good(self):
        return (self.q1_edges == 1) & (self.q2_edges == 1)

    @property
    def period(self):
        return float(np.mean(self.stop - self.start))


@dataclass
class Periods:
    """Duty windows, from one rising edge of Q1 to the next.

    Only windows inside the file's whole lock periods are kept. first and last
    index the lock periods that each window overlaps, which carry its lock check.
    """
    start: np.ndarray
    stop: np.ndarray
    duty: np.ndarray
    first: np.ndarray
    last: np.ndarray
    clock: LockPeriods
    span: tuple

    def __len__(self):
        return len(self.start)

    @property
    def mid(self):
        return (self.start + self.stop) / 2

    @property
    def covering(self):
        """Mask of the lock periods that the windows overlap."""
        marks = np.zeros(len(self.clock) + 1, int)
        np.add.at(marks, self.first, 1)
        np.add.at(marks, self.last + 1, -1)
        return np.cumsum(marks)[:-1] > 0

    @property
    def locked(self):
        """For each window, whether every lock period it overlaps is good."""
        bad = np.concatenate(([0], np.cumsum(~self.clock.good)))
        return bad[self.last + 1] == bad[self.first]

    def select(self, keep):
        return Periods(self.start[keep], self.stop[keep], self.duty[keep],
                       self.first[keep], self.last[keep], self.clock, self.span)

    def within(self, start, stop):
        return self.select((self.start >= start) & (self.stop <= stop))


def per_period_duty(table, vdd, lock="lock", q1="q1", q2="q2", out="out"):
    """Duty of OUT in percent over every Q1 window inside whole lock periods."""
    threshold = threshold_of(vdd)
    time = table.time
    lock_edges = Level(time, table.column(lock), threshold).rising
    q1_rising = Level(time, table.column(q1), threshold).rising
    q2_rising = Level(time, table.column(q2), threshold).rising
    out_level = Level(time, table.column(out), threshold)

    if lock_edges.size < 2:
        raise MeasureError(f"{table.path}: no whole lock period "
                           f"(LOCK rises {lock_edges.size} times)")
    clock = LockPeriods(lock_edges[:-1], lock_edges[1:],
                        count_between(q1_rising, lock_edges[:-1], lock_edges[1:]),
                        count_between(q2_rising, lock_edges[:-1], lock_edges[1:]))

    start, stop = q1_rising[:-1], q1_rising[1:]
    keep = (start >= lock_edges[0]) & (stop <= lock_edges[-1]) & (stop > start)
    start, stop = start[keep], stop[keep]
    duty = 100 * out_level.high_time(start, stop) / (stop - start)

    # overlap means a lock period starts before the window stops and stops after it starts
    first = np.searchsorted(clock.stop, start, side="right")
    last = np.searchsorted(clock.start, stop, side="left") - 1

    return Periods(start, stop, duty, first, last, clock, table.span)


# ------------------------------------------------------------------------------
# Lock check
# ------------------------------------------------------------------------------

@dataclass
class Lock:
    locked: bool
    reason: str = ""

    def __bool__(self):
        return self.locked


def edge_faults(clock, indices):
    """Lock periods among indices without exactly one rising edge of Q1 and of Q2."""
    faults = []
    for name, counts in (("Q1", clock.q1_edges), ("Q2", clock.q2_edges)):
        wrong = indices[counts[indices] != 1]
        if wrong.size:
            first = wrong[0]
            faults.append(f"{name} has {counts[first]} rising edges in the lock period "
                          f"at {clock.start[first] * 1e6:.3f} us "
                          f"({wrong.size} of {indices.size} lock periods wrong)")
    return faults


def check_lock(periods, spread=None, limit=SPREAD_LIMIT_PTS, what="duty spread"):
    """Edge counts on the lock periods under the windows, and a spread if given.

    spread is the per-window duty for a static value or the fit residual for a
    tone; a range of limit or more fails.
    """
    if len(periods) == 0:
        raise MeasureError("no whole Q1 window to check")

    faults = edge_faults(periods.clock, np.nonzero(periods.covering)[0])

    if spread is not None:
        values = np.asarray(spread, float)
        width = float(np.ptp(values))
        if not width < limit:
            faults.append(f"{what} {width:.4g} points over {values.size} windows, "
                          f"limit {limit:g}")

    return Lock(not faults, "; ".join(faults))


# ------------------------------------------------------------------------------
# Static value
# ------------------------------------------------------------------------------

@dataclass
class Static:
    """duty_pct and error_pts are None unless locked and settled.

    drift_pts is the slope of the duty in points a lock period, None unless
    Q1 and Q2 hold one edge in every lock period under the window.
    """
    duty_pct: object
    error_pts: object
    drift_pts: object
    settled: bool
    lock: Lock
    window: Periods


def drift_of(window):
    """Least-squares slope of the window duty, in points a lock period."""
    if len(window) < DRIFT_MIN_WINDOWS:
        raise MeasureError(f"a drift needs at least {DRIFT_MIN_WINDOWS} windows, "
                           f"not {len(window)}")
    periods = (window.mid - np.mean(window.mid)) / window.clock.period
    return float(np.polyfit(periods, window.duty, 1)[0])


def static_duty(periods, count=None, start=None, stop=None, drift_limit=DRIFT_LIMIT_PTS):
    """Mean duty over the last count whole Q1 windows, within start and stop if given.

    With drift_limit None the value is given whatever the drift.
    """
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
    if count is not None and count < DRIFT_MIN_WINDOWS:
        raise MeasureError(f"a static value needs at least {DRIFT_MIN_WINDOWS} windows, "
                           f"not {count}")

    window = periods.within(start, stop)
    if count is not None and len(window) > count:
        window = window.select(slice(len(window) - count, None))
    needed = max(count or 1, DRIFT_MIN_WINDOWS)
    if len(window) < needed:
        # a dead or stuck oscillator leaves no Q1 windows, which is a lock fault
        clock = periods.clock
        inside = np.nonzero((clock.start >= start) & (clock.stop <= stop))[0]
        faults = edge_faults(clock, inside[-needed:])
        if faults:
            return Static(None, None, None, False, Lock(False, "; ".join(faults)), window)
        raise MeasureError(f"{len(window)} whole Q1 windows in the data, {needed} needed")

    edges = check_lock(window)
    lock = check_lock(window, spread=window.duty)
    drift = drift_of(window) if edges else None
    settled = drift_limit is None or (drift is not None and abs(drift) < drift_limit)
    if not (lock and settled):
        return Static(None, None, drift, settled, lock, window)
    duty = float(np.mean(window.duty))
    return Static(duty, abs(duty - 50), drift, settled, lock, window)
