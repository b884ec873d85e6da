# ==============================================================================
# cli.py   shared command-line plumbing for the measurements
# ==============================================================================

import argparse
import os
import sys

from .waveform import MeasureError

ROLES = ("lock", "q1", "q2", "out", "en", "ready")


def parser(program, description):
    result = argparse.ArgumentParser(prog=f"python3 -m measure.{program}",
                                     description=description)
    result.add_argument("--vdd", type=float,
                        help="supply in volts (default: SIGNOFF_VDD); threshold is half")
    result.add_argument("--column", action="append", default=[], metavar="ROLE=HEADER",
                        help="read a role (lock, q1, q2, out, en, ready) from another "
                             "column, for example q1=v(xdut.q1)")
    return result


def supply(value):
    if value is not None:
        return value
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def columns(pairs):
    names = {role: role for role in ROLES}
    for pair in pairs:
        role, _, header = pair.partition("=")
        if role not in ROLES or not header:
            raise MeasureError(f"--column wants ROLE=HEADER with ROLE one of "
                               f"{', '.join(ROLES)}, not {pair!r}")
        names[role] = header
    return names


def run(program, measure):
    """Run measure(), which returns (figures, notes), and print both.

    Figures reach stdout only once everything is measured, so a file that fails
    half-way prints none.
    """
    try:
        figures, notes = measure()
    except MeasureError as error:
        print(f"measure.{program}: error: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"measure.{program}: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


def format_value(value):
    if isinstance(value, (bool, int)):
        return str(int(value))
    return f"{value:.9g}"
