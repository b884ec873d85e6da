# ==============================================================================
# tone.py   duty-cycle modulation at one or two tone frequencies
# ==============================================================================

import math
import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .duty import Lock, Periods, check_lock, per_period_duty
from .waveform import Level, MeasureError, read_table, threshold_of


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

@dataclass
class ToneFit:
    """amplitude_pts is the peak modulation, None unless the window is locked.

    start and stop bound the fit window, and window holds the Q1 windows in it.
    """
    amplitude_pts: object
    mean_pct: object
    phase_deg: object
    tone_periods: int
    lock: Lock
    window: Periods
    start: float
    stop: float


def fit_window(periods, frequencies, start, stop):
    """Joint least-squares fit of a mean and one sine/cosine pair per tone.

    The fit takes the Q1 windows wholly inside start to stop, and its lock check
    is the edge count under them and the residual below 1 point. Returns one
    ToneFit per frequency, all sharing the window and the lock check.
    """
    window = periods.within(start - 1e-12, stop + 1e-12)
    columns = 1 + 2 * len(frequencies)
    if len(window) < columns + 2:
        raise MeasureError(f"{len(window)} Q1 windows in the fit window from "
                           f"{start * 1e6:.3f} to {stop * 1e6:.3f} us, "
                           f"{columns + 2} needed")

    basis = [np.ones_like(window.mid)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * window.mid
        basis += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(basis, window.duty, rcond=None)
    residual = window.duty - basis @ coefficients
    lock = check_lock(window, spread=residual, what="duty spread about the fit")

    fits = []
    for index, frequency in enumerate(frequencies):
        count = math.floor((stop - start) * frequency + 1e-6)
        if not lock:
            fits.append(ToneFit(None, None, None, count, lock, window, start, stop))
            continue
        sine, cosine = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        fits.append(ToneFit(float(math.hypot(sine, cosine)), float(coefficients[0]),
                            float(math.degrees(math.atan2(cosine, sine))), count, lock,
                            window, start, stop))
    return fits


def check_frequencies(frequencies):
    if not all(frequency > 0 for frequency in frequencies):
        raise MeasureError(f"tone frequencies must be positive, not {frequencies}")
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("the tone frequencies must differ")


# ------------------------------------------------------------------------------
# Fit windows
# ------------------------------------------------------------------------------

def fit_last(periods, frequencies, settle=0.0):
    """Fit over the last whole periods of the lowest tone after settle.

    The window ends at the last whole Q1 window.
    """
    check_frequencies(frequencies)
    first, last = periods.span
    if not first <= settle < last:
        raise MeasureError(f"settling time {settle * 1e6:.3f} us is outside the data "
                           f"({first * 1e6:.3f} to {last * 1e6:.3f} us)")
    if len(periods) == 0:
        raise MeasureError("no whole Q1 window in the data")

    lowest = min(frequencies)
    end = float(periods.stop[-1])
    begin = max(settle, float(periods.start[0]))

    # the small allowance keeps an exact multiple from losing a period to rounding
    count = math.floor((end - begin) * lowest + 1e-9)
    if count < 1:
        raise MeasureError(f"fit window {max(end - begin, 0) * 1e6:.3f} us after settling "
                           f"is shorter than one tone period ({1e6 / lowest:.3f} us)")
    return fit_window(periods, frequencies, end - count / lowest, end)


def fit_tone(periods, frequency, settle=0.0):
    """Single tone over the last whole tone periods after settle."""
    return fit_last(periods, [frequency], settle)[0]


def fit_tones(periods, frequencies, settle=0.0):
    """Tones applied together, over the last whole periods of the lowest after settle."""
    if len(frequencies) < 2:
        raise MeasureError("a joint fit wants two or more different tone frequencies")
    return fit_last(periods, frequencies, settle)


def ready_edges(table, vdd, column="ready"):
    """Rising edges of READY; the first anchors the fit."""
    level = Level(table.time, table.column(column), threshold_of(vdd))
    if level.rising.size == 0:
        state = "high" if level.initial else "low"
        raise MeasureError(f"{table.path}: READY never rises (it is {state} "
                           "from the start of the file)")
    return level.rising


def fit_after_ready(periods, frequencies, ready, after):
    """Fit over one period of the lowest tone from the after-th LOCK edge after READY.

    The window is fixed by READY, so the file must run on to the LOCK edge that
    closes the lock period holding the end of the window.
    """
    check_frequencies(frequencies)
    if after < 1:
        raise MeasureError(f"the fit starts on a LOCK edge after READY, "
                           f"so --after-ready must be 1 or more, not {after}")
    clock = periods.clock
    edges = np.concatenate((clock.start, clock.stop[-1:]))
    following = edges[edges > ready]
    if following.size < after:
        raise MeasureError(f"{following.size} LOCK rising edges after READY at "
                           f"{ready * 1e6:.3f} us, the fit starts on edge {after}")
    start = float(following[after - 1])
    stop = start + 1 / min(frequencies)
    if stop > edges[-1]:
        raise MeasureError(f"the file does not cover the fit window from "
                           f"{start * 1e6:.3f} to {stop * 1e6:.3f} us: its last whole "
                           f"lock period ends at {edges[-1] * 1e6:.3f} us")
    return fit_window(periods, frequencies, start, stop)


def selectivity_db(first, second):
    if not second > 0:
        raise MeasureError("second tone shows no modulation, selectivity is undefined")
    return 20 * math.log10(first / second)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figure_name(frequency):
    return f"mod_{frequency:g}_pts"


def measure_file(path, frequencies, arguments, vdd, names):
    """Fits of one file, one per frequency, with notes on the window."""
    roles = ["lock", "q1", "q2", "out"]
    if arguments.after_ready is not None:
        roles.append("ready")
    table = read_table(path, [names[role] for role in roles])
    periods = per_period_duty(table, vdd, names["lock"], names["q1"], names["q2"], names["out"])

    notes = []
    if arguments.after_ready is not None:
        rises = ready_edges(table, vdd, names["ready"])
        ready = float(rises[0])
        if rises.size > 1:
            notes.append(f"{path}: READY rises {rises.size} times, the first anchors the fit")
        fits = fit_after_ready(periods, frequencies, ready, arguments.after_ready)
        anchor = f"READY at {ready * 1e6:.3f} us, "
    else:
        fits = fit_last(periods, frequencies, arguments.settle or 0.0)
        anchor = ""

    fit = fits[0]
    window = fit.window
    tones = " and ".join(f"{frequency:g}" for frequency in frequencies)
    notes.append(f"{path}: {anchor}fit of {tones} Hz from {fit.start * 1e6:.3f} to "
                 f"{fit.stop * 1e6:.3f} us ({(fit.stop - fit.start) * 1e6:.3f} us), "
                 f"{len(window)} Q1 windows from {window.start[0] * 1e6:.3f} to "
                 f"{window.stop[-1] * 1e6:.3f} us")
    if not fit.lock:
        notes.append(f"{path}: not locked: {fit.lock.reason}")
    return fits, notes


def frequency_pair(first, second, what):
    try:
        return [float(first), float(second)]
    except ValueError:
        raise MeasureError(f"{what} wants frequencies in Hz, not {first!r} and "
                           f"{second!r}") from None


def measure(arguments):
    vdd = cli.supply(arguments.vdd)
    names = cli.columns(arguments.column)
    if arguments.settle is not None and arguments.after_ready is not None:
        raise MeasureError("give --settle or --after-ready, not both")
    modes = sum(bool(mode) for mode in (arguments.joint, arguments.pair, arguments.file))
    if modes != 1:
        raise MeasureError("give --freq F FILE, --joint FILE F1 F2 or --pair FILE1 F1 FILE2 F2")
    if (arguments.joint or arguments.pair) and (arguments.freq is not None or arguments.name):
        raise MeasureError("--joint and --pair take no --freq or --name")

    if arguments.joint:
        path, first, second = arguments.joint
        frequencies = frequency_pair(first, second, "--joint")
        fits, notes = measure_file(path, frequencies, arguments, vdd, names)
        figures = [("locked", bool(fits[0].lock))]
        if fits[0].lock:
            figures += [(figure_name(frequency), fit.amplitude_pts)
                        for frequency, fit in zip(frequencies, fits)]
            figures.append(("selectivity_db",
                            selectivity_db(fits[0].amplitude_pts, fits[1].amplitude_pts)))
        return figures, notes

    if arguments.pair:
        first_path, first, second_path, second = arguments.pair
        frequencies = frequency_pair(first, second, "--pair")
        cases = [(first_path, frequencies[0]), (second_path, frequencies[1])]
        labels = [figure_name(frequency) for frequency in frequencies]
        if labels[0] == labels[1]:
            raise MeasureError("--pair wants two different frequencies")
    else:
        if arguments.freq is None:
            raise MeasureError("give --freq F with a lone FILE")
        cases = [(arguments.file, arguments.freq)]
        labels = [arguments.name or figure_name(arguments.freq)]

    fits, notes = [], []
    for path, frequency in cases:
        file_fits, file_notes = measure_file(path, [frequency], arguments, vdd, names)
        fits += file_fits
        notes += file_notes

    figures = [("locked", bool(fit.lock)) for fit in fits]
    figures += [(label, fit.amplitude_pts) for label, fit in zip(labels, fits) if fit.lock]
    if len(fits) == 2 and all(fit.lock for fit in fits):
        figures.append(("selectivity_db",
                        selectivity_db(fits[0].amplitude_pts, fits[1].amplitude_pts)))
    return figures, notes


def main(argv=None):
    parser = cli.parser("tone", "Duty-cycle modulation at one or two tone frequencies.")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--freq", type=float, help="tone frequency in Hz")
    parser.add_argument("--joint", nargs=3, metavar=("FILE", "F1", "F2"),
                        help="one file with two tones applied together; adds selectivity_db")
    parser.add_argument("--pair", nargs=4, metavar=("FILE1", "F1", "FILE2", "F2"),
                        help="two files and their tone frequencies; adds selectivity_db")
    parser.add_argument("--after-ready", type=int, metavar="N",
                        help="fit one period of the lowest tone from the Nth LOCK rising "
                             "edge after READY rises (the file needs a ready column)")
    parser.add_argument("--settle", type=float,
                        help="fit the last whole tone periods after this time in seconds "
                             "(default 0)")
    parser.add_argument("--name", help="figure name (default mod_F_pts)")
    arguments = parser.parse_args(argv)
    return cli.run("tone", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
