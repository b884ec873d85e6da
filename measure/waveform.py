# ==============================================================================
# waveform.py   wrdata tables, logic levels and edges
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    """A waveform file or window that cannot give a figure."""


# ------------------------------------------------------------------------------
# wrdata table
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, path, header, data):
        self.path = path
        self.header = header
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    @property
    def span(self):
        return float(self.data[0, 0]), float(self.data[-1, 0])

    def column(self, name):
        """Column by header name; 'q1' also finds 'v(q1)'."""
        wanted = name.lower()
        matches = [index for index, label in enumerate(self.header)
                   if label.lower() in (wanted, f"v({wanted})")]
        if not matches:
            raise MeasureError(f"{self.path}: no column {name!r} "
                               f"(header: {' '.join(self.header)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.path}: column {name!r} is ambiguous "
                               f"(header: {' '.join(self.header)})")
        return self.data[:, matches[0]]


def read_table(path, columns=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the last row
    # was cut, even where the cut left a number that still parses.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut short")

    lines = text.split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}:1: header must start with 'time' "
                           "(write with wr_singlescale and wr_vecnames)")
    width = len(header)

    rows = []
    numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"the header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
        numbers.append(number)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows, dtype=float)

    # repeated time points are normal at breakpoints
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}:{numbers[backwards[0] + 1]}: time goes backwards")

    table = Table(str(path), header, data)
    for name in columns:
        table.column(name)
    return table


# ------------------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------------------

def threshold_of(vdd):
    try:
        volts = float(vdd)
    except (TypeError, ValueError):
        volts = math.nan
    if not (math.isfinite(volts) and volts > 0):
        raise MeasureError(f"supply must be a positive number of volts, not {vdd!r}")
    return volts / 2


class Level:
    """A column read as a logic signal, with its edges interpolated at threshold."""

    def __init__(self, time, values, threshold):
        above = values >= threshold
        change = np.nonzero(above[:-1] != above[1:])[0]
        t0, t1 = time[change], time[change + 1]
        v0, v1 = values[change], values[change + 1]
        edges = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)

        self.start = float(time[0])
        self.stop = float(time[-1])
        self.initial = bool(above[0])
        self.edges = edges
        self.rising_mask = above[change + 1]

        # piecewise-constant state from each knot to the next, and its integral
        self._knots = np.concatenate(([self.start], edges))
        self._state = np.concatenate(([self.initial], self.rising_mask)).astype(float)
        self._area = np.concatenate(([0.0], np.cumsum(self._state[:-1] * np.diff(self._knots))))

    @property
    def rising(self):
        return self.edges[self.rising_mask]

    @property
    def falling(self):
        return self.edges[~self.rising_mask]

    def high_time(self, start, stop):
        """Time spent high between start and stop (arrays allowed)."""
        return self._integral(np.asarray(stop, float)) - self._integral(np.asarray(start, float))

    def _integral(self, at):
        index = np.searchsorted(self._knots, at, side="right") - 1
        return self._area[index] + self._state[index] * (at - self._knots[index])

    def intervals(self, high=True):
        """(start, stop) pairs of the stretches at the given level."""
        ends = np.concatenate((self.edges, [self.stop]))
        keep = self._state.astype(bool) == high
        return list(zip(self._knots[keep].tolist(), ends[keep].tolist()))


def count_between(edges, start, stop):
    """Edges in [start, stop) for each pair of bounds."""
    return (np.searchsorted(edges, stop, side="left")
            - np.searchsorted(edges, start, side="left"))
