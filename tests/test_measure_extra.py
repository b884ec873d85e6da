# ==============================================================================
# test_measure_extra.py   decay fits, loop, start-up and centring on known waves
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError, read_table
from measure.centring import centring_figures, replica_errors
from measure.decay import (fit_envelope, fit_geometric, fit_two_modes, merged_edges,
                           settle_time)
from measure.duty import per_period_duty
from measure.loop import loop_contraction
from test_measure import (EDGE, FIRST, PERIOD, VDD, assert_fails, figures, inverted,
                          run, square, write_wrdata, xor)

STEPS = np.arange(24)


# ------------------------------------------------------------------------------
# Geometric fits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.3, 0.68, 0.93])
def test_single_decay(ratio):
    fit = fit_geometric(2e-6 * ratio ** STEPS)
    assert fit.ratio == pytest.approx(ratio, abs=1e-4)
    assert fit.amplitude == pytest.approx(2e-6, rel=1e-3)


def test_single_decay_sign_and_offset():
    fit = fit_geometric(-1e-6 * 0.5 ** STEPS + 80e-9, offset=True)
    assert fit.ratio == pytest.approx(0.5, abs=1e-4)
    assert fit.amplitude == pytest.approx(-1e-6, rel=1e-3)
    assert fit.other == pytest.approx(80e-9, rel=1e-3)


def test_overshooting_decay():
    values = 3e-6 * (-0.45) ** STEPS
    assert fit_geometric(values, signed=True).ratio == pytest.approx(-0.45, abs=1e-4)
    # without signed, no positive ratio fits an alternating sequence
    assert fit_geometric(values).rms > 1e-7


@pytest.mark.parametrize("fast, slow", [(0.64, 0.79), (0.71, 0.79), (0.79, 0.64)])
def test_two_modes(fast, slow):
    values = 1.5e-6 * (fast ** STEPS - slow ** STEPS)
    fit = fit_two_modes(values, fast)
    assert fit.ratio == pytest.approx(slow, abs=1e-4)
    assert fit.amplitude == pytest.approx(-1.5e-6, rel=1e-3)
    assert fit.other == pytest.approx(1.5e-6, rel=1e-3)


@pytest.mark.parametrize("values", [[1.0, 0.5, 0.25], [0.0] * 8, [1.0, np.nan, 0.5, 0.2]])
def test_fit_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        fit_geometric(values)


def test_two_modes_refuses_bad_known_ratio():
    with pytest.raises(MeasureError):
        fit_two_modes(0.5 ** STEPS, 1.2)


@pytest.mark.parametrize("ratio", [0.5, -0.5, 0.9])
def test_envelope(ratio):
    fit = fit_envelope(3e-6 * ratio ** np.arange(8))
    assert fit.ratio == pytest.approx(abs(ratio), abs=1e-6)
    assert fit.amplitude == pytest.approx(3e-6, rel=1e-6)


def test_envelope_refuses_zero():
    with pytest.raises(MeasureError):
        fit_envelope([1e-6, 0.5e-6, 0.0, 0.1e-6])


# ------------------------------------------------------------------------------
# Oscillator edges after a kick
# ------------------------------------------------------------------------------

def oscillator(delay, errors, count, drift=0.0):
    """Q and QB rising edges delay after each lock edge and half a period later.

    errors[n] is added to the n-th edge, counting Q and QB edges in turn, and
    drift moves every edge by that much more for each edge before it.
    """
    steps = np.arange(2 * count)
    nominal = FIRST + delay + steps * PERIOD / 2 + drift * steps
    shifted = nominal + np.asarray(errors)[:2 * count]
    return shifted[0::2], shifted[1::2]


def edge_signals(q, qb):
    events = sorted([(t, 1) for t in q] + [(t, 0) for t in qb])
    return events, inverted(events)


KICK_STEP = 8


def loop_file(path, first_ratio, second_ratio, kick=1e-6, count=22, swap=False):
    """ILO1 and ILO2 edges that drift slowly, with or without a kick at lock
    period 4 (kick=0 gives the reference run)."""
    steps = np.arange(2 * count) - KICK_STEP
    after = np.maximum(steps, 0)
    first_errors = np.where(steps >= 0, kick * first_ratio ** after, 0)
    second_errors = np.where(
        steps >= 0,
        kick * (1 - second_ratio) / (first_ratio - second_ratio)
        * (first_ratio ** after - second_ratio ** after), 0)
    q1, q1b = oscillator(0.25 * PERIOD, first_errors, count, drift=-20e-9)
    q2, q2b = oscillator(0.5 * PERIOD + 0.2e-6, second_errors, count, drift=30e-9)
    q1_events, q1b_events = edge_signals(q1, q1b)
    q2_events, q2b_events = edge_signals(q2, q2b)
    if swap:
        q2_events, q2b_events = q2b_events, q2_events
    lock_rises = FIRST + np.arange(-1, count + 1) * PERIOD
    signals = {"lock": square(lock_rises, PERIOD / 2), "q1": q1_events, "q1b": q1b_events,
               "q2": q2_events, "q2b": q2b_events}
    return write_wrdata(path, signals, FIRST + (count - 0.1) * PERIOD)


# The first ILO2 edge in the fit must come after ILO1's first kicked edge.
FIT_START = FIRST + 4.3 * PERIOD


def loop_pair(tmp_path, first_ratio, second_ratio, **options):
    reference = loop_file(tmp_path / "reference.txt", first_ratio, second_ratio, kick=0,
                          **options)
    kicked = loop_file(tmp_path / "kicked.txt", first_ratio, second_ratio, **options)
    return reference, kicked


@pytest.mark.parametrize("first_ratio, second_ratio", [(0.68, 0.79), (0.60, 0.86)])
def test_loop_contraction(tmp_path, first_ratio, second_ratio):
    reference, kicked = loop_pair(tmp_path, first_ratio, second_ratio)
    fit = loop_contraction(read_table(reference), read_table(kicked), VDD, FIT_START)
    assert fit.first.ratio == pytest.approx(first_ratio, abs=2e-3)
    assert fit.second.ratio == pytest.approx(second_ratio, abs=5e-3)


def test_loop_contraction_is_per_half_period(tmp_path):
    # taking Q edges alone, once a period, would give the squared ratio
    reference, kicked = loop_pair(tmp_path, 0.68, 0.79)
    fit = loop_contraction(read_table(reference), read_table(kicked), VDD, FIT_START)
    assert fit.second.ratio > 0.7


def test_loop_contraction_with_swapped_sides(tmp_path):
    reference, kicked = loop_pair(tmp_path, 0.68, 0.79, swap=True)
    fit = loop_contraction(read_table(reference), read_table(kicked), VDD, FIT_START)
    assert fit.second.ratio == pytest.approx(0.79, abs=5e-3)


def test_loop_command(tmp_path):
    reference, kicked = loop_pair(tmp_path, 0.68, 0.79)
    values = dict(figures(run("loop", reference, kicked, "--start", FIT_START)))
    assert values["contraction"] == pytest.approx(0.79, abs=5e-3)
    assert values["ilo1_contraction"] == pytest.approx(0.68, abs=2e-3)
    assert values["ilo1_kick_ns"] == pytest.approx(1000 * 0.68, rel=1e-2)


def test_loop_command_fails_on_bad_input(tmp_path):
    reference, kicked = loop_pair(tmp_path, 0.68, 0.79)
    text = kicked.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text[: len(text) // 2]) + "\n 1.0")
    assert_fails(run("loop", reference, cut, "--start", FIT_START))
    assert_fails(run("loop", reference, tmp_path / "missing.txt", "--start", FIT_START))
    # the same file twice has no kick to fit
    assert_fails(run("loop", reference, reference, "--start", FIT_START))
    # too late a start leaves too few edges
    assert_fails(run("loop", reference, kicked, "--start", FIRST + 20.5 * PERIOD))
    assert_fails(run("loop", reference, kicked, "--start", FIT_START, "--column", "q1=x"))


def test_loop_refuses_a_slipped_cycle(tmp_path):
    reference = loop_file(tmp_path / "reference.txt", 0.68, 0.79, kick=0)
    slipped = loop_file(tmp_path / "slipped.txt", 0.68, 0.79, kick=12e-6)
    with pytest.raises(MeasureError, match="slipped"):
        loop_contraction(read_table(reference), read_table(slipped), VDD, FIT_START)


def test_edges_that_do_not_alternate():
    q = FIRST + 0.2 * PERIOD + np.arange(10) * PERIOD
    qb = np.delete(q + PERIOD / 2, 4)
    with pytest.raises(MeasureError, match="alternate"):
        merged_edges(q, qb)


# ------------------------------------------------------------------------------
# Start-up settling
# ------------------------------------------------------------------------------

def q1_rise(k):
    return FIRST + (k + 0.1) * PERIOD


def startup_file(path, duties, run_at=1e-6, run_high=False, q2_glitch=()):
    """Q1 windows from q1_rise(k) with the given duties (below 80 %), the last
    cut by the end of the file; Q2 has an extra short pulse in the listed lock
    periods."""
    count = len(duties)
    lock_rises = FIRST + np.arange(-1, count + 1) * PERIOD
    q1_rises = lock_rises + 0.1 * PERIOD
    lags = np.concatenate(([duties[0]], duties, [duties[-1]])) / 200 * PERIOD
    q2 = square(q1_rises + lags, PERIOD / 2)
    for index in q2_glitch:
        start = q1_rises[index + 1] + lags[index + 1] + 0.6 * PERIOD
        q2 = sorted(q2 + [(start, 1), (start + 0.05 * PERIOD, 0)])
    q1 = square(q1_rises, PERIOD / 2)
    run_events = [(-1.0, 1)] if run_high else [(-1.0, 0), (run_at, 1)]
    signals = {"lock": square(lock_rises, PERIOD / 2), "q1": q1, "q2": q2,
               "out": xor(q1, q2), "run": run_events}
    return write_wrdata(path, signals, FIRST + (count + 0.05) * PERIOD)


def settle_of(path, tolerance=5.0, final_count=4):
    table = read_table(path)
    periods = per_period_duty(table, VDD)
    return settle_time(periods, 1e-6, tolerance, final_count)


def test_settle_time_known(tmp_path):
    duties = [75, 20, 70, 43, 56, 46, 52, 50, 50, 50, 50, 50]
    path = startup_file(tmp_path / "a.txt", duties)
    settle = settle_of(path)
    # window 4 (56 %) is the last outside 5 points; window 5 starts the good run
    assert settle.time == pytest.approx(q1_rise(5) - 1e-6, abs=1e-9)
    assert settle.final_pct == pytest.approx(50, abs=0.01)


def test_settle_time_counts_edges(tmp_path):
    duties = [50] * 12
    # the extra Q2 edge is in lock period 6, which windows 5 and 6 overlap
    path = startup_file(tmp_path / "b.txt", duties, q2_glitch=(6,))
    assert settle_of(path).time == pytest.approx(q1_rise(7) - 1e-6, abs=1e-9)


def test_settle_time_unlocked_end(tmp_path):
    duties = [50] * 8 + [44, 50, 56, 50]
    settle = settle_of(startup_file(tmp_path / "c.txt", duties))
    assert settle.time is None and not settle.lock


def test_startup_command_takes_the_worst(tmp_path):
    fast = startup_file(tmp_path / "fast.txt", [30, 48] + [50] * 10)
    slow = startup_file(tmp_path / "slow.txt", [75, 70, 60, 56, 54] + [50] * 7)
    high = startup_file(tmp_path / "high.txt", [10, 50] + [50] * 10, run_high=True)
    for order in ((fast, slow, high), (slow, high, fast)):
        values = figures(run("startup", *order))
        worst = dict(values)["lock_us"]
        assert worst == pytest.approx((q1_rise(4) - 1e-6) * 1e6, abs=1e-3)
        assert [name for name, _ in values][-2:] == ["lock_us", "unsettled"]
    # RUN high from the start: the time runs from the start of the file
    values = dict(figures(run("startup", high)))
    assert values["state1_us"] == pytest.approx(q1_rise(1) * 1e6, abs=1e-3)


def test_startup_unsettled_gives_a_lower_bound(tmp_path):
    unlocked = startup_file(tmp_path / "u.txt", [50] * 8 + [44, 50, 56, 50])
    good = startup_file(tmp_path / "g.txt", [30] + [50] * 11)
    for order in ((good, unlocked), (unlocked, good)):
        values = figures(run("startup", *order))
        named = dict(values)
        # the bound runs to the end of the last whole window, not to a settled time
        assert named["lock_us"] == pytest.approx((q1_rise(11) - 1e-6) * 1e6, abs=1e-3)
        assert named["unsettled"] == 1
    assert dict(figures(run("startup", good)))["unsettled"] == 0


def test_startup_command_fails(tmp_path):
    good = startup_file(tmp_path / "g.txt", [50] * 12)
    assert_fails(run("startup", good, tmp_path / "missing.txt"))
    never = tmp_path / "never.txt"
    write_wrdata(never, {"lock": square(FIRST + np.arange(-1, 13) * PERIOD, PERIOD / 2),
                         "q1": [(-1.0, 0)], "q2": [(-1.0, 0)], "out": [(-1.0, 0)],
                         "run": [(-1.0, 0)]}, FIRST + 12.05 * PERIOD)
    assert_fails(run("startup", good, never))
    assert_fails(run("startup", good, "--column", "q1=x"))


# ------------------------------------------------------------------------------
# Centring loop
# ------------------------------------------------------------------------------

def centring_file(path, errors):
    """PH toggling at lock falls, DN before the end of each measuring period
    for an early replica and UP after it for a late one. Errors below 0.1 us
    are written as none."""
    errors = [error if abs(error) >= 0.1e-6 else 0.0 for error in errors]
    count = 2 * len(errors) + 2
    lock_rises = FIRST + np.arange(-1, count) * PERIOD
    falls = lock_rises + PERIOD / 2
    ph = sorted([(t, 1) for t in falls[1::2]] + [(t, 0) for t in falls[2::2]])
    ends = falls[2::2][: len(errors)]
    up, down = [(-1.0, 0)], [(-1.0, 0)]
    for end, error in zip(ends, errors):
        if error > 0:
            up += [(end + 5e-9, 1), (end + 5e-9 + error, 0)]
        elif error < 0:
            down += [(end + error, 1), (end, 0)]
    signals = {"lock": square(lock_rises, PERIOD / 2), "ph": ph, "up": up, "dn": down}
    return write_wrdata(path, signals, ends[-1] + 0.75 * PERIOD), ends, errors


def test_replica_errors_signed(tmp_path):
    errors = [-8e-6, 3e-6, -1e-6, 0.5e-6, 0, -0.2e-6, 0.15e-6]
    path, ends, errors = centring_file(tmp_path / "c.txt", errors)
    samples = replica_errors(read_table(path), VDD)
    assert samples.errors == pytest.approx(errors, abs=1e-9)
    assert samples.times == pytest.approx(ends, abs=EDGE)


@pytest.mark.parametrize("ratio", [0.25, -0.4, 0.7])
def test_centring_contraction_and_settle(tmp_path, ratio):
    errors = list(10e-6 * ratio ** np.arange(16))
    path, ends, errors = centring_file(tmp_path / "c.txt", errors)
    samples = replica_errors(read_table(path), VDD)
    result = centring_figures(samples, 0.0, skip=0)
    assert result.ratio == pytest.approx(abs(ratio), abs=5e-3)
    assert result.contraction == pytest.approx(abs(ratio) ** 0.5, abs=5e-3)
    assert result.worst_step == pytest.approx(abs(ratio), abs=5e-3)
    limit = 0.002 * PERIOD
    first_good = int(np.nonzero(np.abs(errors) <= limit)[0][0])
    assert all(abs(value) <= limit for value in errors[first_good:])
    assert result.settle == pytest.approx(ends[first_good], abs=EDGE)


def test_centring_unsettled(tmp_path):
    errors = list(10e-6 * 0.5 ** np.arange(10)) + [0, 0.3e-6]
    path, _, _ = centring_file(tmp_path / "c.txt", errors)
    result = centring_figures(replica_errors(read_table(path), VDD), 0.0, skip=0)
    assert result.settle is None
    values = dict(figures(run("centring", path, "--skip", 0)))
    assert values["settled"] == 0 and "settle_us" not in values


def test_centring_command_fails(tmp_path):
    path, _, _ = centring_file(tmp_path / "c.txt", [1e-6, 0.5e-6])
    assert_fails(run("centring", path))
    table = tmp_path / "noph.txt"
    lock_rises = FIRST + np.arange(-1, 8) * PERIOD
    write_wrdata(table, {"lock": square(lock_rises, PERIOD / 2),
                         "up": [(-1.0, 0)], "dn": [(-1.0, 0)]}, FIRST + 6.8 * PERIOD)
    assert_fails(run("centring", table))
