# ==============================================================================
# noise.py   duty-cycle noise estimate from one edge's jitter
# ==============================================================================
"""Carries the edge jitter of the noise bench through both oscillators.

Each half lock period an ILO edge error x decays as x(n+1) = (1 - beta) x(n),
with beta = r/(1 + r), and every edge adds an independent jitter e. ILO2 is
locked to ILO1's edges, so ILO1's error steps reach ILO2 as lock-edge steps:

    x1(n+1) = a1 x1(n) + e1(n)
    x2(n+1) = a2 x2(n) - (x1(n+1) - x1(n)) + e2(n)

The XOR duty of a lock period follows ILO2's lag, -x2, averaged over its two
half periods. The result is an estimate, since the simulator's transient is
noiseless and the jitter comes from a .noise run at one bias point.
"""

import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError

LOCK_HZ = 32768.0
STEPS = 4000


# ------------------------------------------------------------------------------
# Impulse responses of ILO2's lag
# ------------------------------------------------------------------------------

def lag_responses(r1, r2, steps=STEPS):
    """ILO2's error after a unit jitter on ILO1's edge and on its own edge."""
    for name, r in (("r1", r1), ("r2", r2)):
        if not np.isfinite(r) or r <= 0:
            raise MeasureError(f"{name} must be a positive ratio, not {r}")
    a1, a2 = 1 / (1 + r1), 1 / (1 + r2)

    from_ilo1 = np.zeros(steps)
    x1, x2 = 1.0, 0.0
    previous = 0.0
    for n in range(steps):
        x2 = a2 * x2 - (x1 - previous)
        from_ilo1[n] = x2
        previous, x1 = x1, a1 * x1

    from_ilo2 = a2 ** np.arange(steps)
    return from_ilo1, from_ilo2


def duty_noise_pts(jitter_s, r1, r2, lock_hz=LOCK_HZ, periods=1):
    """RMS duty noise in points, the duty averaged over the given lock periods."""
    if not np.isfinite(jitter_s) or jitter_s < 0:
        raise MeasureError(f"edge jitter must be a non-negative time, not {jitter_s}")
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, not {periods}")
    half_period = 0.5 / lock_hz
    halves = 2 * periods

    variance = 0.0
    for response in lag_responses(r1, r2):
        # the average of `halves` consecutive lags is a moving sum of the response
        window = np.convolve(response, np.ones(halves) / halves)
        variance += float(np.sum(window ** 2))
    return 100 * jitter_s * np.sqrt(variance) / half_period


# ------------------------------------------------------------------------------
# Command line: the noise bench's log
# ------------------------------------------------------------------------------

def read_jitter(path):
    text = Path(path).read_text(errors="replace")
    found = re.findall(r"^jitter_edge_ns\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line 'jitter_edge_ns = number', found {len(found)}")
    try:
        return float(found[0]) * 1e-9
    except ValueError:
        raise MeasureError(f"{path}: jitter_edge_ns is not a number: {found[0]!r}") from None


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m measure.noise", description=__doc__.splitlines()[0])
    parser.add_argument("log", help="run.log of the noise bench")
    parser.add_argument("--r1", type=float, required=True, help="ILO1 injection ratio")
    parser.add_argument("--r2", type=float, required=True, help="ILO2 injection ratio")
    args = parser.parse_args(argv)
    try:
        jitter = read_jitter(args.log)
        one = duty_noise_pts(jitter, args.r1, args.r2)
        sixteen = duty_noise_pts(jitter, args.r1, args.r2, periods=16)
    except (MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"duty_noise_pts = {one:.4g}")
    print(f"duty_noise_16_pts = {sixteen:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
