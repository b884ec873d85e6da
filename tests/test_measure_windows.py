# ==============================================================================
# test_measure_windows.py   Q1 windows, drift and READY-anchored tone fit
# ==============================================================================

import math

import numpy as np
import pytest

from measure import (Level, MeasureError, fit_after_ready, fit_tone, read_table, static_duty,
                     wake_figures)
from test_measure import (FIRST, GARBLES, PERIOD, VDD, assert_fails, channel, figures, garble,
                          lags_for, lock_edge, periods_of, q1_edge, run, square,
                          wake_file, window_mid, write_wrdata, xor)

TONE_HZ = 2500.0
LOW_HZ = 625.0
AFTER_READY = 8


# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------

def two_tone_duty(middle, high, low, centre=50.0):
    return (centre + high * np.sin(2 * math.pi * TONE_HZ * middle + 0.4)
            + low * np.sin(2 * math.pi * LOW_HZ * middle - 1.3))


def ready_events(ready):
    return [(-1.0, 0)] if ready is None else [(-1.0, 0), (ready, 1)]


def two_tone_file(path, high, low, count=100, ready_edge=30, centre=50.0):
    """Window duty centre + high sin(2 pi 2500 t) + low sin(2 pi 625 t), READY
    100 ns after LOCK edge ready_edge (None leaves it low)."""
    duty = two_tone_duty(window_mid(np.arange(count)), high, low, centre)
    signals, stop = channel(list(duty / 200))
    ready = None if ready_edge is None else lock_edge(ready_edge) + 100e-9
    signals["ready"] = ready_events(ready)
    return write_wrdata(path, signals, stop)


def slipping_channel(count, slip, duty=40.0, q1_hz=32.5e3):
    """Q1 slower than LOCK, with Q2 following it at a fixed duty.

    Q1 falls back against LOCK by one lock period every 1/(32768 - q1_hz), and
    lock period slip is the one that gets no Q1 rising edge.
    """
    q1_period = 1 / q1_hz
    step = q1_period - PERIOD
    phase = PERIOD - (slip - 0.5) * step
    assert 0 < phase < PERIOD, "slip out of reach of this Q1 frequency"
    index = np.arange(-2, int(count * PERIOD / q1_period) + 3)
    q1_rises = FIRST + phase + index * q1_period
    lag = duty / 200 * q1_period
    q1 = square(q1_rises, q1_period / 2)
    q2 = square(q1_rises + lag, q1_period / 2)
    signals = {"lock": square(FIRST + np.arange(-2, count + 2) * PERIOD, PERIOD / 2),
               "q1": q1, "q2": q2, "out": xor(q1, q2)}
    return signals, FIRST + (count + 1.1) * PERIOD


def lock_aligned(path):
    """Duty over LOCK periods, as the measurement read it before Q1 windows."""
    table = read_table(path)
    lock = Level(table.time, table.column("lock"), VDD / 2).rising
    out = Level(table.time, table.column("out"), VDD / 2)
    start, stop = lock[:-1], lock[1:]
    return start, stop, 100 * out.high_time(start, stop) / (stop - start)


def joint_amplitudes(middle, duty):
    columns = [np.ones_like(middle)]
    for frequency in (TONE_HZ, LOW_HZ):
        columns += [np.sin(2 * math.pi * frequency * middle),
                    np.cos(2 * math.pi * frequency * middle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), duty, rcond=None)
    return math.hypot(*coefficients[1:3]), math.hypot(*coefficients[3:5])


def ready_of(path):
    table = read_table(path)
    return float(Level(table.time, table.column("ready"), VDD / 2).rising[0])


# ------------------------------------------------------------------------------
# Known modulation law, two tones, READY-anchored fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [(4.5, 1.0), (1.0, 4.5)])
def test_two_tone_law(tmp_path, high, low):
    path = two_tone_file(tmp_path / "tone.txt", high, low)
    duty = two_tone_duty(window_mid(np.arange(100)), high, low)
    # Q2 lags Q1 by more than a quarter period for part of every tone cycle
    assert np.any(duty > 52) and np.any(duty < 48)

    fits = fit_after_ready(periods_of(path), [TONE_HZ, LOW_HZ], ready_of(path), AFTER_READY)
    assert all(fit.lock for fit in fits)
    assert fits[0].amplitude_pts == pytest.approx(high, rel=0.005)
    assert fits[1].amplitude_pts == pytest.approx(low, rel=0.005)
    assert fits[0].mean_pct == pytest.approx(50.0, abs=0.01)

    values = figures(run("tone", "--joint", path, 2500, 625, "--after-ready", AFTER_READY))
    assert [name for name, _ in values] == ["locked", "mod_2500_pts", "mod_625_pts",
                                            "selectivity_db"]
    named = dict(values)
    assert named["locked"] == 1
    assert named["mod_2500_pts"] == pytest.approx(high, rel=0.005)
    assert named["mod_625_pts"] == pytest.approx(low, rel=0.005)
    assert named["selectivity_db"] == pytest.approx(20 * math.log10(high / low), abs=0.05)

    # LOCK-aligned windows split the second XOR pulse whenever Q2 lags by more
    # than a quarter period, which loses part of the 2.5 kHz modulation
    start, stop, old_duty = lock_aligned(path)
    keep = (start >= fits[0].start) & (stop <= fits[0].stop)
    old_high, _ = joint_amplitudes((start[keep] + stop[keep]) / 2, old_duty[keep])
    assert old_high / high < 0.99


def test_unlocked_oscillators_fail_the_joint_fit(tmp_path):
    signals, stop = channel(lags_for(50.0, 100), q2_hz=45.9e3, q2_phase=0.1)
    signals["ready"] = ready_events(lock_edge(30) + 100e-9)
    path = write_wrdata(tmp_path / "unlocked.txt", signals, stop)
    command = run("tone", "--joint", path, 2500, 625, "--after-ready", AFTER_READY)
    assert figures(command) == [("locked", 0.0)]
    assert "Q2 has 2 rising edges" in command.stderr


# ------------------------------------------------------------------------------
# READY-anchored window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ready_edge", [12, 30])
def test_window_starts_after_ready(tmp_path, ready_edge):
    path = two_tone_file(tmp_path / "tone.txt", 4.5, 1.0, ready_edge=ready_edge)
    fits = fit_after_ready(periods_of(path), [TONE_HZ, LOW_HZ], ready_of(path), AFTER_READY)
    fit = fits[0]
    assert fit.start == pytest.approx(lock_edge(ready_edge + AFTER_READY), abs=1e-9)
    assert fit.stop - fit.start == pytest.approx(1 / LOW_HZ, abs=1e-12)
    assert fit.tone_periods == 4 and fits[1].tone_periods == 1

    # 1.6 ms holds 52.4 lock periods; Q1 lags LOCK by a quarter, so 52 whole windows
    window = fit.window
    assert len(window) == 52
    assert window.start[0] == pytest.approx(q1_edge(ready_edge + AFTER_READY), abs=1e-9)
    assert window.stop[-1] == pytest.approx(q1_edge(ready_edge + AFTER_READY + 52), abs=1e-9)

    command = run("tone", "--joint", path, 2500, 625, "--after-ready", AFTER_READY)
    figures(command)
    start_us = lock_edge(ready_edge + AFTER_READY) * 1e6
    assert f"from {start_us:.3f} to {start_us + 1600:.3f} us (1600.000 us)" in command.stderr


def test_window_moves_with_after_ready(tmp_path):
    path = two_tone_file(tmp_path / "tone.txt", 4.5, 1.0)
    periods = periods_of(path)
    early = fit_after_ready(periods, [TONE_HZ, LOW_HZ], ready_of(path), 3)[0]
    late = fit_after_ready(periods, [TONE_HZ, LOW_HZ], ready_of(path), 9)[0]
    assert late.start - early.start == pytest.approx(6 * PERIOD, abs=1e-9)


def test_window_at_the_end_of_the_file(tmp_path):
    # the last whole lock period of 100 windows ends on LOCK edge 101, and the
    # fit window is 52.4 lock periods long, so READY at edge 40 (window from
    # edge 48 to 100.4) is the last that fits
    fits = two_tone_file(tmp_path / "fits.txt", 4.5, 1.0, ready_edge=40)
    assert dict(figures(run("tone", "--joint", fits, 2500, 625,
                            "--after-ready", AFTER_READY)))["locked"] == 1

    late = two_tone_file(tmp_path / "late.txt", 4.5, 1.0, ready_edge=41)
    with pytest.raises(MeasureError, match="does not cover the fit window"):
        fit_after_ready(periods_of(late), [TONE_HZ, LOW_HZ], ready_of(late), AFTER_READY)
    command = run("tone", "--joint", late, 2500, 625, "--after-ready", AFTER_READY)
    assert_fails(command)
    assert "does not cover the fit window" in command.stderr


def test_ready_missing_fails(tmp_path):
    low = two_tone_file(tmp_path / "low.txt", 4.5, 1.0, ready_edge=None)
    command = run("tone", "--joint", low, 2500, 625, "--after-ready", AFTER_READY)
    assert_fails(command)
    assert "READY never rises" in command.stderr

    duty = two_tone_duty(window_mid(np.arange(100)), 4.5, 1.0)
    signals, stop = channel(list(duty / 200))
    signals["ready"] = [(-1.0, 1)]
    high = write_wrdata(tmp_path / "high.txt", signals, stop)
    assert_fails(run("tone", "--joint", high, 2500, 625, "--after-ready", AFTER_READY))

    # a file without a ready column
    signals.pop("ready")
    none = write_wrdata(tmp_path / "none.txt", signals, stop)
    assert_fails(run("tone", "--joint", none, 2500, 625, "--after-ready", AFTER_READY))


def test_tone_options_that_conflict(tmp_path):
    path = two_tone_file(tmp_path / "tone.txt", 4.5, 1.0)
    assert_fails(run("tone", "--joint", path, 2500, 625, "--after-ready", 0))
    assert_fails(run("tone", "--joint", path, 2500, 625, "--after-ready", AFTER_READY,
                     "--settle", 1e-3))
    assert_fails(run("tone", "--joint", path, 2500, 2500, "--after-ready", AFTER_READY))
    assert_fails(run("tone", "--joint", path, 2500, "x", "--after-ready", AFTER_READY))
    assert_fails(run("tone", path, "--after-ready", AFTER_READY))


@pytest.mark.parametrize("how", GARBLES)
def test_tone_garbled_file(tmp_path, how):
    path = garble(two_tone_file(tmp_path / "tone.txt", 4.5, 1.0), how)
    assert_fails(run("tone", "--joint", path, 2500, 625, "--after-ready", AFTER_READY))


# ------------------------------------------------------------------------------
# Spread rule only in the static path
# ------------------------------------------------------------------------------

def test_modulated_duty_passes_the_tone_fit(tmp_path):
    path = two_tone_file(tmp_path / "tone.txt", 3.0, 0.0, centre=45.0)
    fits = fit_after_ready(periods_of(path), [TONE_HZ, LOW_HZ], ready_of(path), AFTER_READY)
    # 3 points of modulation spread the window duty near 6 points
    assert np.ptp(fits[0].window.duty) > 5.5
    assert fits[0].lock
    assert fits[0].amplitude_pts == pytest.approx(3.0, rel=0.005)
    assert fits[1].amplitude_pts < 0.01

    single = fit_tone(periods_of(path), TONE_HZ, settle=lock_edge(38))
    assert single.lock and single.amplitude_pts == pytest.approx(3.0, rel=0.005)

    # the same windows as a static value fail on their spread
    static = static_duty(periods_of(path))
    assert not static.lock and "duty spread" in static.lock.reason


# ------------------------------------------------------------------------------
# Slipping Q1
# ------------------------------------------------------------------------------

def test_slipping_channel_has_one_empty_lock_period(tmp_path):
    signals, stop = slipping_channel(40, slip=30)
    periods = periods_of(write_wrdata(tmp_path / "slip.txt", signals, stop))
    empty = np.nonzero(periods.clock.q1_edges != 1)[0]
    assert empty.tolist() == [30]
    assert periods.clock.q1_edges[30] == 0
    # a window always holds one Q1 edge, so only the lock periods show the slip
    assert np.all(np.abs(periods.duty - 40.0) < 0.01)


def test_slipping_q1_fails_static(tmp_path):
    signals, stop = slipping_channel(40, slip=30)
    path = write_wrdata(tmp_path / "slip.txt", signals, stop)
    result = static_duty(periods_of(path))
    assert not result.lock and result.duty_pct is None
    assert "Q1 has 0 rising edges" in result.lock.reason
    command = run("static", path)
    assert figures(command) == [("locked", 0.0)]
    assert f"{lock_edge(30) * 1e6:.3f} us" in command.stderr

    # the same channel with the slip before the last 16 windows is locked
    signals, stop = slipping_channel(40, slip=10)
    early = write_wrdata(tmp_path / "early.txt", signals, stop)
    assert static_duty(periods_of(early)).lock


def test_slipping_q1_fails_tone(tmp_path):
    signals, stop = slipping_channel(100, slip=60)
    signals["ready"] = ready_events(lock_edge(30) + 100e-9)
    path = write_wrdata(tmp_path / "slip.txt", signals, stop)
    command = run("tone", "--joint", path, 2500, 625, "--after-ready", AFTER_READY)
    assert figures(command) == [("locked", 0.0)]
    assert "Q1 has 0 rising edges" in command.stderr


@pytest.mark.parametrize("slip, where", [(70, "final"), (59, "ready")])
def test_slipping_q1_fails_wake(tmp_path, slip, where):
    signals, stop = slipping_channel(80, slip=slip)
    signals["en"] = [(-1.0, 0), (lock_edge(30) + 0.3 * PERIOD, 1)]
    signals["ready"] = ready_events(lock_edge(58) + 100e-9)
    path = write_wrdata(tmp_path / "slip.txt", signals, stop)
    wake = wake_figures(read_table(path), VDD)
    values = figures(run("wake", path))
    if where == "final":
        assert not wake.final.lock
        assert values[0] == ("locked", 0.0)
        assert "settle_pts" not in dict(values)
    else:
        assert wake.final.lock
        assert wake.cases[0].locked is False
        assert "settle_pts" not in dict(values)
    assert "Q1 has 0 rising edges" in run("wake", path).stderr


# ------------------------------------------------------------------------------
# Static drift
# ------------------------------------------------------------------------------

def drifting_file(path, slope, count=24, centre=40.0):
    lags = [(centre + slope * k) / 200 for k in range(count)]
    signals, stop = channel(lags)
    return write_wrdata(path, signals, stop)


@pytest.mark.parametrize("slope", [0.08, -0.08])
def test_fast_drift_gives_no_value(tmp_path, slope):
    path = drifting_file(tmp_path / "drift.txt", slope)
    result = static_duty(periods_of(path))
    assert result.drift_pts == pytest.approx(slope, abs=1e-4)
    assert result.duty_pct is None and not result.settled

    command = run("static", path)
    values = dict(figures(command))
    assert values["drift_pts"] == pytest.approx(slope, abs=1e-4)
    assert "duty_pct" not in values and "error_pts" not in values
    assert "limit 0.02" in command.stderr


@pytest.mark.parametrize("slope", [0.03, -0.03])
def test_drift_above_limit_within_spread(tmp_path, slope):
    # 0.03 point a period spans 0.45 point over 16 windows: locked, not settled
    path = drifting_file(tmp_path / "drift.txt", slope)
    command = run("static", path)
    values = figures(command)
    assert [name for name, _ in values] == ["locked", "drift_pts"]
    assert values[0][1] == 1
    assert values[1][1] == pytest.approx(slope, abs=1e-4)
    assert f"drift {slope:.4g} points a lock period, limit 0.02" in command.stderr


@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_slow_drift_gives_the_mean(tmp_path, slope):
    path = drifting_file(tmp_path / "drift.txt", slope)
    expected = 40.0 + slope * np.mean(np.arange(8, 24))
    values = dict(figures(run("static", path)))
    assert values["locked"] == 1
    assert values["drift_pts"] == pytest.approx(slope, abs=1e-4)
    assert values["duty_pct"] == pytest.approx(expected, abs=0.01)
    assert values["error_pts"] == pytest.approx(50.0 - expected, abs=0.01)


def test_drift_needs_three_windows(tmp_path):
    path = drifting_file(tmp_path / "drift.txt", 0.0)
    with pytest.raises(MeasureError, match="at least 3"):
        static_duty(periods_of(path), count=2)
    assert_fails(run("static", path, "--periods", 2))


# ------------------------------------------------------------------------------
# Wake final value
# ------------------------------------------------------------------------------

def wake_drift_file(path, slope):
    count = 60
    lags = [(40.0 + slope * max(k - 43, 0)) / 200 for k in range(count)]
    signals, stop = channel(lags)
    signals["en"] = [(-1.0, 0), (lock_edge(2) + 0.3 * PERIOD, 1)]
    signals["ready"] = ready_events(lock_edge(30) + 100e-9)
    return write_wrdata(path, signals, stop)


@pytest.mark.parametrize("slope", [0.03, -0.03])
def test_wake_final_drift_is_reported(tmp_path, slope):
    # the final 16 windows drift 0.03 point a period, above the static limit,
    # which the wake measure reports without failing
    path = wake_drift_file(tmp_path / "wake.txt", slope)
    command = run("wake", path)
    values = figures(command)
    named = dict(values)
    assert named["locked"] == 1
    assert named["final_drift_pts"] == pytest.approx(slope, abs=1e-4)
    assert "settle_pts" in named
    assert "final drift" in command.stderr and "0.02" in command.stderr


@pytest.mark.parametrize("how", GARBLES)
def test_wake_garbled_file(tmp_path, how):
    path = garble(wake_drift_file(tmp_path / "wake.txt", 0.0), how)
    assert_fails(run("wake", path))


def test_wake_final_value_before_ready_is_noted(tmp_path):
    signals, stop = channel(lags_for(40.0, 60))
    signals["en"] = [(-1.0, 0), (lock_edge(22) + 0.3 * PERIOD, 1)]
    signals["ready"] = ready_events(lock_edge(50) + 100e-9)
    path = write_wrdata(tmp_path / "wake.txt", signals, stop)
    command = run("wake", path)
    assert dict(figures(command))["locked"] == 1
    assert "before the last READY rising edge" in command.stderr


def test_wake_bench_cases(tmp_path):
    # cold start, EN low 50 us after READY, EN low mid-count, then a full count
    path = wake_file(tmp_path / "wake.txt", [(2, 28, 2.0, 50e-6), (33, None, 0.0, 250e-6),
                                             (43, 28, -1.0, None)])
    wake = wake_figures(read_table(path), VDD)
    assert wake.faults == []
    assert [case.enable for case in wake.cases] == pytest.approx(
        [lock_edge(2) + 0.3 * PERIOD, lock_edge(43) + 0.3 * PERIOD], abs=1e-9)
    assert [case.settle_pts for case in wake.cases] == pytest.approx([2.0, 1.0], abs=0.01)
    values = figures(run("wake", path))
    assert [name for name, _ in values] == [
        "locked", "final_drift_pts", "ready_us", "ready_edges", "ready_pts", "locked",
        "settle_pts", "ready_us", "ready_edges", "ready_pts", "locked", "settle_pts",
        "ready_faults"]
    delay = ((28 - 0.3) * PERIOD + 100e-9) * 1e6
    assert [value for name, value in values if name == "ready_us"] == pytest.approx(
        [delay, delay], abs=1e-3)
    assert values[-1] == ("ready_faults", 0)
