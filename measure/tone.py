# ==============================================================================
# tone.py   duty-cycle modulation at a tone frequency
# ==============================================================================

import math
import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .duty import Lock, Periods, check_lock, per_period_duty
from .waveform import MeasureError, read_table

MIN_SAMPLES = 4


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

@dataclass
class ToneFit:
    """amplitude_pts is the peak modulation, None unless the window is locked."""
    amplitude_pts: object
    mean_pct: object
    phase_deg: object
    tone_periods: int
    lock: Lock
    window: Periods


def fit_tone(periods, frequency, settle=0.0):
    """Least-squares fit of a + b sin(2 pi f t) + c cos(2 pi f t) to the duty.

    The window is the last whole number of tone periods after settle, ending at
    the last whole lock period, and takes the lock periods wholly inside it.
    """
    if not frequency > 0:
        raise MeasureError(f"tone frequency must be positive, not {frequency}")
    first, last = periods.span
    if not first <= settle < last:
        raise MeasureError(f"settling time {settle * 1e6:.3f} us is outside the data "
                           f"({first * 1e6:.3f} to {last * 1e6:.3f} us)")
    if len(periods) == 0:
        raise MeasureError("no whole lock period in the data")

    end = float(periods.stop[-1])
    begin = max(settle, float(periods.start[0]))

    # the small allowance keeps an exact multiple from losing a period to rounding
    count = math.floor((end - begin) * frequency + 1e-9)
    if count < 1:
        raise MeasureError(f"fit window {max(end - begin, 0) * 1e6:.3f} us after settling "
                           f"is shorter than one tone period ({1e6 / frequency:.3f} us)")
    start = end - count / frequency
    window = periods.within(start - 1e-12, end)
    if len(window) < MIN_SAMPLES:
        raise MeasureError(f"{len(window)} lock periods in the fit window, "
                           f"{MIN_SAMPLES} needed")

    angle = 2 * math.pi * frequency * window.mid
    basis = np.column_stack((np.ones_like(angle), np.sin(angle), np.cos(angle)))
    (mean, sine, cosine), *_ = np.linalg.lstsq(basis, window.duty, rcond=None)
    residual = window.duty - basis @ np.array([mean, sine, cosine])

    lock = check_lock(window, spread=residual)
    if not lock:
        return ToneFit(None, None, None, count, lock, window)
    return ToneFit(float(math.hypot(sine, cosine)), float(mean),
                   float(math.degrees(math.atan2(cosine, sine))), count, lock, window)


def fit_tones(periods, frequencies, settle=0.0):
    """Joint least-squares fit of a mean and one sine per tone, for tones applied together.

    The window is the last whole number of periods of the lowest tone after
    settle. Returns one ToneFit per frequency, sharing the window and the lock
    check on the joint residual.
    """
    if len(frequencies) < 2 or len(set(frequencies)) != len(frequencies):
        raise MeasureError("a joint fit wants two or more different tone frequencies")
    lowest = min(frequencies)
    single = fit_tone(periods, lowest, settle)
    window = single.window
    columns = [np.ones_like(window.mid)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * window.mid
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    if len(window) < basis.shape[1] + 2:
        raise MeasureError(f"{len(window)} lock periods cannot carry {len(frequencies)} tones")
    coefficients, *_ = np.linalg.lstsq(basis, window.duty, rcond=None)
    residual = window.duty - basis @ coefficients
    lock = check_lock(window, spread=residual)
    fits = []
    for index, frequency in enumerate(frequencies):
        sine, cosine = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        count = math.floor((window.stop[-1] - window.start[0]) * frequency + 1e-6)
        if not lock:
            fits.append(ToneFit(None, None, None, count, lock, window))
        else:
            fits.append(ToneFit(float(math.hypot(sine, cosine)), float(coefficients[0]),
                                float(math.degrees(math.atan2(cosine, sine))), count, lock, window))
    return fits


def selectivity_db(first, second):
    if not second > 0:
        raise MeasureError("second tone shows no modulation, selectivity is undefined")
    return 20 * math.log10(first / second)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figure_name(frequency):
    return f"mod_{frequency:g}_pts"


def measure_file(path, frequency, settle, vdd, names):
    table = read_table(path, [names[role] for role in ("lock", "q1", "q2", "out")])
    periods = per_period_duty(table, vdd, names["lock"], names["q1"], names["q2"], names["out"])
    fit = fit_tone(periods, frequency, settle)

    window = fit.window
    notes = [f"{path}: {fit.tone_periods} tone periods at {frequency:g} Hz, "
             f"{len(window)} lock periods from {window.start[0] * 1e6:.3f} "
             f"to {window.stop[-1] * 1e6:.3f} us"]
    if not fit.lock:
        notes.append(f"{path}: not locked: {fit.lock.reason}")
    return fit, notes


def measure(arguments):
    vdd = cli.supply(arguments.vdd)
    names = cli.columns(arguments.column)

    if arguments.joint:
        path, first_text, second_text = arguments.joint
        try:
            frequencies = [float(first_text), float(second_text)]
        except ValueError:
            raise MeasureError("--joint wants FILE F1 F2 with frequencies in Hz") from None
        table = read_table(path, [names[role] for role in ("lock", "q1", "q2", "out")])
        periods = per_period_duty(table, vdd, names["lock"], names["q1"], names["q2"], names["out"])
        fits = fit_tones(periods, frequencies, arguments.settle)
        window = fits[0].window
        notes = [f"{path}: tones {frequencies[0]:g} and {frequencies[1]:g} Hz fitted together over "
                 f"{len(window)} lock periods from {window.start[0] * 1e6:.3f} to {window.stop[-1] * 1e6:.3f} us"]
        figures = [("locked", bool(fits[0].lock))]
        if fits[0].lock:
            figures += [(figure_name(frequency), fit.amplitude_pts) for frequency, fit in zip(frequencies, fits)]
            figures.append(("selectivity_db", selectivity_db(fits[0].amplitude_pts, fits[1].amplitude_pts)))
        else:
            notes.append(f"{path}: not locked: {fits[0].lock.reason}")
        return figures, notes

    if arguments.pair:
        if arguments.freq is not None or arguments.file or arguments.name:
            raise MeasureError("--pair takes no --freq, --name or lone FILE")
        first_path, first_text, second_path, second_text = arguments.pair
        try:
            cases = [(first_path, float(first_text)), (second_path, float(second_text))]
        except ValueError:
            raise MeasureError("--pair wants FILE1 F1 FILE2 F2 with frequencies in Hz") from None
        names_out = [figure_name(frequency) for _, frequency in cases]
        if names_out[0] == names_out[1]:
            raise MeasureError("--pair wants two different frequencies")
    else:
        if arguments.freq is None or not arguments.file:
            raise MeasureError("give --freq F FILE, or --pair FILE1 F1 FILE2 F2")
        cases = [(arguments.file, arguments.freq)]
        names_out = [arguments.name or figure_name(arguments.freq)]

    fits, notes = [], []
    for path, frequency in cases:
        fit, file_notes = measure_file(path, frequency, arguments.settle, vdd, names)
        fits.append(fit)
        notes += file_notes

    figures = [("locked", bool(fit.lock)) for fit in fits]
    figures += [(name, fit.amplitude_pts) for name, fit in zip(names_out, fits) if fit.lock]
    if len(fits) == 2 and all(fit.lock for fit in fits):
        figures.append(("selectivity_db",
                        selectivity_db(fits[0].amplitude_pts, fits[1].amplitude_pts)))
    return figures, notes


def main(argv=None):
    parser = cli.parser("tone", "Duty-cycle modulation at a tone frequency.")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--freq", type=float, help="tone frequency in Hz")
    parser.add_argument("--pair", nargs=4, metavar=("FILE1", "F1", "FILE2", "F2"),
                        help="two files and their tone frequencies; adds selectivity_db")
    parser.add_argument("--joint", nargs=3, metavar=("FILE", "F1", "F2"),
                        help="one file with two tones applied together; adds selectivity_db")
    parser.add_argument("--settle", type=float, default=0.0,
                        help="settling time in seconds left out of the fit")
    parser.add_argument("--name", help="figure name (default mod_F_pts)")
    arguments = parser.parse_args(argv)
    return cli.run("tone", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
