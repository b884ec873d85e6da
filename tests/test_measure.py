# ==============================================================================
# test_measure.py   duty, lock, tone and wake measurement on known waves
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, check_lock, fit_tone, per_period_duty, read_table,
                     static_duty, wake_figures)

ROOT = Path(__file__).resolve().parents[1]

LOCK_HZ = 32768.0
PERIOD = 1 / LOCK_HZ
VDD = 1.2
EDGE = 20e-9
STEP = 0.5e-6
FIRST = 2e-6


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

# A signal is a sorted list of (time, level) events, with events before zero
# setting the level at the start of the file. Each event is a linear ramp of
# EDGE centred on its time, and the ramp ends are samples of the file, so the
# threshold crossings interpolated by the measurement are exact.

def square(rises, high):
    return sorted([(t, 1) for t in rises] + [(t + high, 0) for t in rises])


def inverted(events):
    return [(t, 1 - level) for t, level in events]


def pulses(events, times, width=200e-9):
    return sorted(events + [(t, 1) for t in times] + [(t + width, 0) for t in times])


def xor(first, second):
    state = [1 - first[0][1], 1 - second[0][1]]
    merged = sorted([(t, 0, level) for t, level in first]
                    + [(t, 1, level) for t, level in second])
    result = []
    for t, which, level in merged:
        state[which] = level
        result.append((t, state[0] ^ state[1]))
    return result


def piecewise(events, stop, edge):
    level = 1 - events[0][1]
    inside = []
    for t, new in events:
        if t + edge / 2 < 0:
            level = new
        elif t - edge / 2 <= stop:
            assert edge / 2 < t < stop - edge / 2, "event on a file boundary"
            inside.append((t, new))
    times, values = [0.0], [level]
    for t, new in inside:
        times += [t - edge / 2, t + edge / 2]
        values += [level, new]
        level = new
    times.append(stop)
    values.append(level)
    times = np.array(times)
    assert np.all(np.diff(times) > 0), "events closer than one edge"
    return times, VDD * np.array(values, float)


def write_wrdata(path, signals, stop, edges=None):
    edges = edges or {}
    curves = {name: piecewise(events, stop, edges.get(name, EDGE))
              for name, events in signals.items()}
    grid = np.unique(np.concatenate([np.arange(0, stop, STEP), [stop]]
                                    + [times for times, _ in curves.values()]))
    table = np.column_stack([grid] + [np.interp(grid, *curve) for curve in curves.values()])
    with open(path, "w") as handle:
        handle.write(" time            " + "".join(f"v({name})".ljust(16) for name in curves)
                     + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter="  ")
    return path


def channel(lags, q1_lag=0.25, q2_hz=None, q2_phase=0.0, tail=1.1):
    """LOCK, Q1, Q2 and OUT = Q1 xor Q2 over len(lags) whole Q1 windows.

    Q1 rises q1_lag lock periods after each LOCK edge, and Q2 lags Q1 by
    lags[k] lock periods in window k, so OUT has a duty of 200 lags[k] percent
    there for lags up to half a period. The file runs on to the next LOCK edge
    after the last window, so that every window lies in whole lock periods.
    """
    count = len(lags)
    index = np.arange(-2, count + 2)
    lock_rises = FIRST + index * PERIOD
    q1_rises = lock_rises + q1_lag * PERIOD
    if q2_hz is None:
        q2 = square(q1_rises + np.asarray(lags)[np.clip(index, 0, count - 1)] * PERIOD,
                    PERIOD / 2)
    else:
        cycles = np.arange(-3, int((count + 2) * PERIOD * q2_hz) + 3)
        q2 = square(q1_rises[2] + (q2_phase + cycles) / q2_hz, 0.5 / q2_hz)
    q1 = square(q1_rises, PERIOD / 2)
    signals = {"lock": square(lock_rises, PERIOD / 2), "q1": q1, "q2": q2,
               "out": xor(q1, q2)}
    return signals, FIRST + (count + tail) * PERIOD


def lock_edge(k):
    return FIRST + k * PERIOD


def q1_edge(k, q1_lag=0.25):
    return lock_edge(k) + q1_lag * PERIOD


def window_mid(k, q1_lag=0.25):
    return lock_edge(k) + (q1_lag + 0.5) * PERIOD


def lags_for(duty, count):
    return [duty / 200] * count


def steady_file(path, duty, count=24, **options):
    signals, stop = channel(lags_for(duty, count), **options)
    return write_wrdata(path, signals, stop)


def periods_of(path, vdd=VDD):
    return per_period_duty(read_table(path), vdd)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def run(module, *arguments, vdd=VDD):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        pairs.append((match.group(1), float(match.group(2))))
    return pairs


def assert_fails(result):
    assert result.returncode == 2, (result.returncode, result.stdout, result.stderr)
    assert result.stdout == ""
    assert "error" in result.stderr


# ------------------------------------------------------------------------------
# Static duty of known waves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [30.0, 50.0, 71.3])
def test_known_duty(tmp_path, duty):
    periods = periods_of(steady_file(tmp_path / "wave.txt", duty))
    assert len(periods) == 24
    assert np.all(np.abs(periods.duty - duty) < 0.01)

    result = static_duty(periods)
    assert result.lock
    assert len(result.window) == 16
    assert result.duty_pct == pytest.approx(duty, abs=0.01)
    assert result.error_pts == pytest.approx(abs(duty - 50), abs=0.01)


def test_static_command(tmp_path):
    path = steady_file(tmp_path / "wave.txt", 71.3)
    values = figures(run("static", path))
    assert [name for name, _ in values] == ["locked", "drift_pts", "duty_pct", "error_pts"]
    assert values[0][1] == 1
    assert abs(values[1][1]) < 1e-4
    assert values[2][1] == pytest.approx(71.3, abs=0.01)
    assert values[3][1] == pytest.approx(21.3, abs=0.01)

    explicit = dict(figures(run("static", path, "--vdd", VDD, "--periods", 8, vdd=None)))
    assert explicit["duty_pct"] == pytest.approx(71.3, abs=0.01)


def test_threshold_is_half_the_supply(tmp_path):
    # OUT with 2 us ramps: a quarter-supply threshold stretches each of the two
    # pulses of a window by 1 us
    signals, stop = channel(lags_for(30.0, 20))
    path = write_wrdata(tmp_path / "slow.txt", signals, stop, edges={"out": 2e-6})
    half = static_duty(periods_of(path, VDD)).duty_pct
    quarter = static_duty(periods_of(path, VDD / 2)).duty_pct
    assert half == pytest.approx(30.0, abs=0.01)
    assert quarter - half == pytest.approx(100 * 2e-6 / PERIOD, abs=0.01)


def test_repeated_time_point(tmp_path):
    path = steady_file(tmp_path / "wave.txt", 30.0)
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(400, lines[400])
    path.write_text("".join(lines))
    assert static_duty(periods_of(path)).duty_pct == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("order", [(30.0, 42.0), (42.0, 30.0)])
def test_window(tmp_path, order):
    early, late = order
    signals, stop = channel(lags_for(early, 20) + lags_for(late, 20))
    path = write_wrdata(tmp_path / "step.txt", signals, stop)
    periods = periods_of(path)

    assert static_duty(periods).duty_pct == pytest.approx(late, abs=0.01)
    first = static_duty(periods, start=0.0, stop=q1_edge(20) + 1e-9)
    assert len(first.window) == 20
    assert first.duty_pct == pytest.approx(early, abs=0.01)
    second = static_duty(periods, start=q1_edge(20) - 1e-9, stop=q1_edge(40) + 1e-9)
    assert len(second.window) == 20
    assert second.duty_pct == pytest.approx(late, abs=0.01)

    # a window across the step is a spread fault, not a figure
    across = static_duty(periods, start=lock_edge(12), stop=lock_edge(28))
    assert not across.lock and across.duty_pct is None

    values = dict(figures(run("static", path, "--start", 0, "--stop", q1_edge(20) + 1e-9)))
    assert values["duty_pct"] == pytest.approx(early, abs=0.01)


NGSPICE_DECK = """wrdata format of a 71.3 % channel
.param period={1/32768}
vlock lock 0 pulse(0 1.2 2u 20n 20n {period/2-20n} {period})
vq1 q1 0 pulse(0 1.2 {2u+period/4} 20n 20n {period/2-20n} {period})
vq2 q2 0 pulse(0 1.2 {2u+period/4+0.3565*period} 20n 20n {period/2-20n} {period})
bout out 0 v = 1.2*abs(u(v(q1)-0.6) - u(v(q2)-0.6))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 800u 0 100n
wrdata channel.txt v(lock) v(q1) v(q2) v(out)
.endc
.end
"""


def test_ngspice_wrdata(tmp_path):
    # The behavioural XOR switches between time points, so its edges are about
    # 1 ns off, which is well inside 0.01 point.
    (tmp_path / "channel.sp").write_text(NGSPICE_DECK)
    subprocess.run(["ngspice", "-b", "channel.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    values = dict(figures(run("static", tmp_path / "channel.txt")))
    assert values["locked"] == 1
    assert values["duty_pct"] == pytest.approx(71.3, abs=0.01)


# ------------------------------------------------------------------------------
# Swapped edges
# ------------------------------------------------------------------------------

def test_inverted_out_gives_complement(tmp_path):
    signals, stop = channel(lags_for(30.0, 20))
    signals["out"] = inverted(signals["out"])
    periods = periods_of(write_wrdata(tmp_path / "wave.txt", signals, stop))
    assert static_duty(periods).duty_pct == pytest.approx(70.0, abs=0.01)


def test_inverted_q2_gives_complement(tmp_path):
    signals, stop = channel(lags_for(30.0, 20))
    signals["q2"] = inverted(signals["q2"])
    signals["out"] = xor(signals["q1"], signals["q2"])
    result = static_duty(periods_of(write_wrdata(tmp_path / "wave.txt", signals, stop)))
    assert result.lock
    assert result.duty_pct == pytest.approx(70.0, abs=0.01)


def test_exchanged_q1_q2_keeps_duty(tmp_path):
    # OUT is Q1 xor Q2, which is symmetric, so exchanging the two oscillators
    # must leave the duty as it is and still pass the lock check
    signals, stop = channel(lags_for(30.0, 20))
    signals["q1"], signals["q2"] = signals["q2"], signals["q1"]
    result = static_duty(periods_of(write_wrdata(tmp_path / "wave.txt", signals, stop)))
    assert result.lock
    assert result.duty_pct == pytest.approx(30.0, abs=0.01)


# ------------------------------------------------------------------------------
# Lock check
# ------------------------------------------------------------------------------

def test_unlocked_oscillators_fail(tmp_path):
    signals, stop = channel(lags_for(50.0, 24), q2_hz=45.9e3, q2_phase=0.1)
    path = write_wrdata(tmp_path / "unlocked.txt", signals, stop)

    result = static_duty(periods_of(path))
    assert not result.lock
    assert result.duty_pct is None and result.error_pts is None
    assert "Q2 has 2 rising edges" in result.lock.reason

    command = run("static", path)
    assert figures(command) == [("locked", 0.0)]
    assert "not locked" in command.stderr


@pytest.mark.parametrize("where", ["first", "last"])
def test_extra_edge_in_window(tmp_path, where):
    count = 24
    period = count - 16 if where == "first" else count - 1
    signals, stop = channel(lags_for(40.0, count))
    signals["q2"] = pulses(signals["q2"], [lock_edge(period) + 0.05 * PERIOD])
    signals["out"] = xor(signals["q1"], signals["q2"])
    result = static_duty(periods_of(write_wrdata(tmp_path / "glitch.txt", signals, stop)))
    assert not result.lock
    assert "Q2 has 2 rising edges" in result.lock.reason
    assert f"{lock_edge(period) * 1e6:.3f} us" in result.lock.reason


def test_extra_edge_before_window(tmp_path):
    signals, stop = channel(lags_for(40.0, 24))
    signals["q1"] = pulses(signals["q1"], [lock_edge(7) + 0.9 * PERIOD])
    signals["out"] = xor(signals["q1"], signals["q2"])
    result = static_duty(periods_of(write_wrdata(tmp_path / "glitch.txt", signals, stop)))
    assert result.lock
    assert result.duty_pct == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("step, locked", [(1.2, False), (-1.2, False), (0.9, True)])
def test_duty_spread(tmp_path, where, step, locked):
    count = 20
    lags = lags_for(40.0, count)
    lags[count - 16 if where == "first" else count - 1] += step / 200
    signals, stop = channel(lags)
    result = static_duty(periods_of(write_wrdata(tmp_path / "spread.txt", signals, stop)))
    assert bool(result.lock) == locked
    if locked:
        assert result.duty_pct == pytest.approx(40.0 + step / 16, abs=0.01)
    else:
        assert "duty spread 1.2 points" in result.lock.reason


@pytest.mark.parametrize("first", [0.75, -0.75])
def test_alternating_duty_is_not_locked(tmp_path, first):
    # a two-period alternation of +-0.75 points spans 1.5 points from period to period
    count = 20
    lags = [(40.0 + (first if k % 2 == 0 else -first)) / 200 for k in range(count)]
    signals, stop = channel(lags)
    result = static_duty(periods_of(write_wrdata(tmp_path / "alt.txt", signals, stop)))
    assert not result.lock
    assert "duty spread 1.5 points" in result.lock.reason


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_drifting_duty_is_not_locked(tmp_path, slope):
    # 0.1 point a period over 16 periods spans 1.5 points
    count = 20
    lags = [(40.0 + slope * k) / 200 for k in range(count)]
    signals, stop = channel(lags)
    result = static_duty(periods_of(write_wrdata(tmp_path / "drift.txt", signals, stop)))
    assert not result.lock
    assert "duty spread 1.5 points" in result.lock.reason


def test_check_lock_spread_is_exclusive(tmp_path):
    periods = periods_of(steady_file(tmp_path / "wave.txt", 40.0, count=4))
    assert check_lock(periods, spread=[0.0, 0.999])
    assert not check_lock(periods, spread=[0.0, 1.0])


# ------------------------------------------------------------------------------
# Missing, garbled and short files
# ------------------------------------------------------------------------------

def garble(path, how):
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if how == "cut mid-line":
        path.write_text(text[:-7])
    elif how == "empty":
        path.write_text("")
    elif how == "header only":
        path.write_text(lines[0])
    elif how == "non-numeric field":
        fields = lines[300].split()
        fields[2] = "1.2x"
        lines[300] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif how == "nan field":
        fields = lines[300].split()
        fields[4] = "nan"
        lines[300] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif how == "short row":
        lines[300] = " ".join(lines[300].split()[:-1]) + "\n"
        path.write_text("".join(lines))
    elif how == "missing column":
        path.write_text("".join(" ".join(line.split()[:3] + line.split()[4:]) + "\n"
                                for line in lines))
    elif how == "time backwards":
        lines[300], lines[301] = lines[301], lines[300]
        path.write_text("".join(lines))
    elif how == "no header":
        path.write_text("".join(lines[1:]))
    elif how == "missing file":
        path.unlink()
    return path


GARBLES = ["cut mid-line", "empty", "header only", "non-numeric field", "nan field",
           "short row", "missing column", "time backwards", "no header", "missing file"]


@pytest.mark.parametrize("how", GARBLES)
def test_garbled_file_raises(tmp_path, how):
    path = garble(steady_file(tmp_path / "wave.txt", 30.0), how)
    with pytest.raises(MeasureError):
        static_duty(periods_of(path))


@pytest.mark.parametrize("how", GARBLES)
def test_garbled_file_exits_2(tmp_path, how):
    path = garble(steady_file(tmp_path / "wave.txt", 30.0), how)
    assert_fails(run("static", path))


def test_cut_at_line_end_short_of_window(tmp_path):
    path = steady_file(tmp_path / "wave.txt", 30.0, count=24)
    lines = path.read_text().splitlines(keepends=True)
    cut = next(index for index, line in enumerate(lines[1:], 1)
               if float(line.split()[0]) > lock_edge(12))
    path.write_text("".join(lines[:cut]))
    with pytest.raises(MeasureError, match="16 needed"):
        static_duty(periods_of(path))
    assert_fails(run("static", path))


@pytest.mark.parametrize("window", [(-1e-6, 300e-6), (100e-6, 2e-3), (300e-6, 100e-6),
                                    (100e-6, 110e-6)])
def test_window_not_covered(tmp_path, window):
    path = steady_file(tmp_path / "wave.txt", 30.0)
    with pytest.raises(MeasureError):
        static_duty(periods_of(path), start=window[0], stop=window[1])
    assert_fails(run("static", path, "--start", window[0], "--stop", window[1]))


def test_supply_is_required(tmp_path):
    path = steady_file(tmp_path / "wave.txt", 30.0)
    assert_fails(run("static", path, vdd=None))
    assert_fails(run("static", path, "--vdd", "-1.2", vdd=None))


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

def tone_lags(frequency, amplitude, centre, count, phase=0.3, settle_duty=None, settle=0.0):
    """Lags giving a window duty of centre + amplitude sin(2 pi f t + phase),
    with t the middle of each Q1 window."""
    middle = window_mid(np.arange(count))
    duty = centre + amplitude * np.sin(2 * math.pi * frequency * middle + phase)
    if settle_duty is not None:
        duty = np.where(middle < settle, settle_duty, duty)
    return list(duty / 200)


def tone_file(path, frequency, amplitude, count=80, centre=40.0, **options):
    signals, stop = channel(tone_lags(frequency, amplitude, centre, count, **options))
    return write_wrdata(path, signals, stop)


@pytest.mark.parametrize("frequency, amplitude", [(2500.0, 3.7), (625.0, 1.5)])
def test_tone_amplitude(tmp_path, frequency, amplitude):
    path = tone_file(tmp_path / "tone.txt", frequency, amplitude, count=240)
    fit = fit_tone(periods_of(path), frequency, settle=100e-6)
    assert fit.lock
    assert fit.amplitude_pts == pytest.approx(amplitude, rel=0.005)
    assert fit.mean_pct == pytest.approx(40.0, abs=0.01)
    assert fit.phase_deg == pytest.approx(math.degrees(0.3), abs=0.5)

    window = fit.window
    assert fit.tone_periods == math.floor((window.stop[-1] - 100e-6) * frequency)
    assert window.start[0] >= window.stop[-1] - fit.tone_periods / frequency - 1e-12
    assert window.start[0] - PERIOD < window.stop[-1] - fit.tone_periods / frequency


def test_tone_skips_settling(tmp_path):
    # duty parked 8 points low for the first 300 us would pull the fit if used
    settle = 300e-6
    path = tone_file(tmp_path / "tone.txt", 2500.0, 3.7, count=60,
                     settle_duty=32.0, settle=settle)
    fit = fit_tone(periods_of(path), 2500.0, settle=settle + PERIOD)
    assert fit.lock
    assert fit.window.start[0] >= settle
    assert fit.amplitude_pts == pytest.approx(3.7, rel=0.005)

    early = fit_tone(periods_of(path), 2500.0, settle=0.0)
    assert not early.lock and early.amplitude_pts is None


def test_tone_above_a_quarter_period_lag(tmp_path):
    # above 50 % the second OUT pulse of a window runs past the next LOCK edge
    # but ends before the next Q1 edge, so the window keeps the whole pulse
    frequency, amplitude = 2500.0, 3.7
    path = tone_file(tmp_path / "tone.txt", frequency, amplitude, count=120, centre=55.0)
    fit = fit_tone(periods_of(path), frequency)
    assert fit.lock
    assert fit.amplitude_pts == pytest.approx(amplitude, rel=0.002)
    assert fit.mean_pct == pytest.approx(55.0, abs=0.01)


def test_tone_window_shorter_than_period(tmp_path):
    path = tone_file(tmp_path / "tone.txt", 2500.0, 3.7, count=12)
    with pytest.raises(MeasureError, match="shorter than one tone period"):
        fit_tone(periods_of(path), 2500.0)
    assert_fails(run("tone", "--freq", 2500, path))

    longer = tone_file(tmp_path / "longer.txt", 2500.0, 3.7, count=40)
    with pytest.raises(MeasureError, match="shorter than one tone period"):
        fit_tone(periods_of(longer), 2500.0, settle=lock_edge(28))
    assert_fails(run("tone", "--freq", 2500, longer, "--settle", lock_edge(28)))
    assert_fails(run("tone", "--freq", 2500, longer, "--settle", 1.0))


def test_tone_unlocked(tmp_path):
    signals, stop = channel(lags_for(50.0, 40), q2_hz=45.9e3, q2_phase=0.1)
    path = write_wrdata(tmp_path / "unlocked.txt", signals, stop)
    command = run("tone", "--freq", 2500, path)
    assert figures(command) == [("locked", 0.0)]
    assert "not locked" in command.stderr


def test_tone_command(tmp_path):
    path = tone_file(tmp_path / "tone.txt", 2500.0, 3.7)
    values = figures(run("tone", "--freq", 2500, path, "--settle", 50e-6))
    assert [name for name, _ in values] == ["locked", "mod_2500_pts"]
    assert values[1][1] == pytest.approx(3.7, rel=0.005)

    named = figures(run("tone", "--freq", 2500, path, "--name", "mod_pts"))
    assert [name for name, _ in named] == ["locked", "mod_pts"]


@pytest.mark.parametrize("reverse", [False, True])
def test_tone_pair(tmp_path, reverse):
    high = tone_file(tmp_path / "high.txt", 2500.0, 3.7, count=120)
    low = tone_file(tmp_path / "low.txt", 625.0, 1.5, count=120)
    cases = [(low, 625), (high, 2500)] if reverse else [(high, 2500), (low, 625)]
    values = dict(figures(run("tone", "--pair", *cases[0], *cases[1], "--settle", 100e-6)))
    assert values["mod_2500_pts"] == pytest.approx(3.7, rel=0.005)
    assert values["mod_625_pts"] == pytest.approx(1.5, rel=0.005)
    expected = 20 * math.log10(3.7 / 1.5)
    assert values["selectivity_db"] == pytest.approx(-expected if reverse else expected,
                                                     abs=0.05)


def test_tone_pair_with_short_file_fails(tmp_path):
    high = tone_file(tmp_path / "high.txt", 2500.0, 3.7, count=120)
    low = tone_file(tmp_path / "low.txt", 625.0, 1.5, count=40)
    assert_fails(run("tone", "--pair", high, 2500, low, 625))


# ------------------------------------------------------------------------------
# Wake figures
# ------------------------------------------------------------------------------

FINAL_DUTY = 40.0


def wake_file(path, cases, tail=20, glitch_at_ready=False):
    """Cases of (EN rise period, LOCK edges to READY, duty step at READY, EN high after READY).

    EN rises 0.3 period after the given LOCK edge, READY 100 ns after the counted
    edge, and the duty step is in the first Q1 window after READY. READY falls
    0.5 us after EN falls, inside the grace time. None as the edge count leaves
    READY low, and None as the high time leaves EN high.
    """
    periods = max(start + (edges or 0) + 4 for start, edges, _, _ in cases) + tail
    lags = lags_for(FINAL_DUTY, periods)
    enable, answer, glitches = [], [], []
    for start, edges, step, high in cases:
        rise = lock_edge(start) + 0.3 * PERIOD
        enable.append((rise, 1))
        if edges is None:
            if high is not None:
                enable.append((rise + high, 0))
            continue
        ready = lock_edge(start + edges) + 100e-9
        answer.append((ready, 1))
        lags[start + edges] += step / 200
        if glitch_at_ready:
            glitches.append(lock_edge(start + edges + 1) + 0.05 * PERIOD)
        if high is not None:
            enable.append((ready + high, 0))
            answer.append((ready + high + 0.5e-6, 0))

    signals, stop = channel(lags)
    if glitches:
        signals["q2"] = pulses(signals["q2"], glitches)
        signals["out"] = xor(signals["q1"], signals["q2"])
    signals["en"] = sorted(enable)
    signals["ready"] = sorted(answer) if answer else [(stop + 1.0, 1)]
    return write_wrdata(path, signals, stop)


def wake_of(path):
    return wake_figures(read_table(path), VDD)


@pytest.mark.parametrize("reverse", [False, True])
def test_wake_cases_in_order(tmp_path, reverse):
    first = (28, 3.0)
    second = (30, -1.2)
    if reverse:
        first, second = second, first
    path = wake_file(tmp_path / "wake.txt", [(2, first[0], first[1], 120e-6),
                                             (40, second[0], second[1], None)])
    expected = [(edges, abs(step), (edges - 0.3) * PERIOD + 100e-9)
                for edges, step in (first, second)]

    wake = wake_of(path)
    assert wake.final.lock and wake.final.duty_pct == pytest.approx(FINAL_DUTY, abs=0.01)
    assert wake.faults == []
    assert len(wake.cases) == 2
    for case, (edges, settle, delay) in zip(wake.cases, expected):
        assert case.ready_edges == edges
        assert case.ready_us == pytest.approx(delay * 1e6, abs=1e-3)
        assert case.locked
        assert case.settle_pts == pytest.approx(settle, abs=0.01)

    values = figures(run("wake", path))
    assert [name for name, _ in values] == [
        "locked", "final_drift_pts", "ready_us", "ready_edges", "ready_pts", "locked",
        "settle_pts", "ready_us", "ready_edges", "ready_pts", "locked", "settle_pts",
        "ready_faults"]
    assert abs(values[1][1]) < 1e-4
    assert values[2][1] == pytest.approx(expected[0][2] * 1e6, abs=1e-3)
    assert values[4][1] == pytest.approx(expected[0][1], abs=0.01)
    assert values[6][1] == pytest.approx(expected[0][1], abs=0.01)
    assert values[7][1] == pytest.approx(expected[1][2] * 1e6, abs=1e-3)
    assert values[11][1] == pytest.approx(expected[1][1], abs=0.01)
    assert values[12][1] == 0


def test_wake_settle_reads_every_window_from_ready(tmp_path):
    """A window later than the first one after READY, farther from the final value, sets settle_pts."""
    path = wake_file(tmp_path / "wake.txt", [(2, 28, 1.0, None)])
    table = read_table(path)
    lock = table.column("lock")
    edges = table.time[np.nonzero((lock[:-1] < VDD / 2) & (lock[1:] >= VDD / 2))[0]]
    ready = table.time[np.argmax(table.column("ready") >= VDD / 2)]
    # a second duty step, 3 points, two windows after READY
    lags = lags_for(FINAL_DUTY, len(edges) + 24)
    lags[2 + 28] += 1.0 / 200
    lags[2 + 28 + 2] += 3.0 / 200
    signals, stop = channel(lags)
    path2 = tmp_path / "wake2.txt"
    signals["en"] = [(lock_edge(2) + 0.3 * PERIOD, 1)]
    signals["ready"] = [(ready, 1)]
    write_wrdata(path2, signals, stop)
    wake = wake_of(path2)
    assert len(wake.cases) == 1
    assert wake.cases[0].ready_pts == pytest.approx(1.0, abs=0.01)
    assert wake.cases[0].settle_pts == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("late, faults", [(1e-6, 0), (10e-6, 1)])
def test_ready_high_while_enable_low(tmp_path, late, faults):
    path = wake_file(tmp_path / "wake.txt", [(2, 28, 1.0, 120e-6), (40, 28, 1.0, None)])
    table = read_table(path)
    ready = table.column("ready")
    enable = table.column("en")
    # hold READY high for a while after EN falls
    falls = np.nonzero((enable[:-1] >= VDD / 2) & (enable[1:] < VDD / 2))[0]
    fall_time = table.time[falls[0]]
    ready[(table.time > fall_time) & (table.time < fall_time + late)] = VDD
    lines = path.read_text().splitlines()
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        np.savetxt(handle, table.data, fmt="% .8e", delimiter="  ")

    wake = wake_of(path)
    assert len(wake.faults) == faults
    assert len(wake.cases) == 2
    assert dict(figures(run("wake", path)))["ready_faults"] == faults


def test_enable_without_ready(tmp_path):
    path = wake_file(tmp_path / "wake.txt", [(2, 28, 1.0, 120e-6), (40, None, 0.0, None)])
    wake = wake_of(path)
    assert len(wake.cases) == 1
    assert len(wake.faults) == 1 and "never follows" in wake.faults[0]
    values = figures(run("wake", path))
    assert values[-1] == ("ready_faults", 1)


def test_enable_low_mid_count(tmp_path):
    # the first EN pulse ends after 10 lock periods; the delay counts from the second
    path = wake_file(tmp_path / "wake.txt", [(2, None, 0.0, 10 * PERIOD), (20, 28, 2.0, None)])
    wake = wake_of(path)
    assert wake.faults == []
    assert len(wake.cases) == 1
    case = wake.cases[0]
    assert case.enable == pytest.approx(lock_edge(20) + 0.3 * PERIOD, abs=1e-9)
    assert case.ready_edges == 28
    assert case.settle_pts == pytest.approx(2.0, abs=0.01)


def test_unlocked_at_ready(tmp_path):
    path = wake_file(tmp_path / "wake.txt", [(2, 28, 1.0, None)], glitch_at_ready=True)
    wake = wake_of(path)
    assert wake.final.lock
    assert wake.cases[0].locked is False and wake.cases[0].settle_pts is None
    names = [name for name, _ in figures(run("wake", path))]
    assert names == ["locked", "final_drift_pts", "ready_us", "ready_edges", "ready_pts",
                     "locked", "ready_faults"]


def test_enable_falls_before_settle_window_ends(tmp_path):
    # the first Q1 window after READY ends 1.25 lock periods (38 us) after it
    path = wake_file(tmp_path / "wake.txt", [(2, 28, 1.0, 30e-6), (40, 28, 1.0, None)])
    wake = wake_of(path)
    assert [case.settle_pts is None for case in wake.cases] == [True, False]
    assert any("no settle_pts" in note for note in wake.notes)


def test_wake_missing_column(tmp_path):
    path = steady_file(tmp_path / "wave.txt", 40.0)
    assert_fails(run("wake", path))


# ------------------------------------------------------------------------------
# Two tones applied together
# ------------------------------------------------------------------------------

def two_tone_file(path, first, second, count):
    middle = window_mid(np.arange(count))
    duty = (45.0 + first[1] * np.sin(2 * math.pi * first[0] * middle + 0.3)
            + second[1] * np.sin(2 * math.pi * second[0] * middle - 1.1))
    signals, stop = channel(list(duty / 200))
    return write_wrdata(path, signals, stop)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_joint_fit_separates_tones(tmp_path, order):
    from measure.tone import fit_tones
    path = two_tone_file(tmp_path / "two.txt", (2500.0, 3.7), (625.0, 1.5), count=120)
    frequencies = [2500.0, 625.0] if order == "high first" else [625.0, 2500.0]
    fits = fit_tones(periods_of(path), frequencies, settle=100e-6)
    found = {frequency: fit.amplitude_pts for frequency, fit in zip(frequencies, fits)}
    assert all(fit.lock for fit in fits)
    assert found[2500.0] == pytest.approx(3.7, rel=0.005)
    assert found[625.0] == pytest.approx(1.5, rel=0.005)

    command = run("tone", "--joint", path, frequencies[0], frequencies[1], "--settle", 100e-6)
    values = dict(figures(command))
    expected = 20 * math.log10(found[frequencies[0]] / found[frequencies[1]])
    assert values["selectivity_db"] == pytest.approx(expected, abs=0.01)
    assert (values["selectivity_db"] > 0) == (order == "high first")


def test_single_tone_fit_of_two_tones_fails_lock(tmp_path):
    # the other tone left in the residual must trip the spread check
    path = two_tone_file(tmp_path / "two.txt", (2500.0, 3.7), (625.0, 1.5), count=120)
    assert not fit_tone(periods_of(path), 2500.0, settle=100e-6).lock


def test_joint_fit_needs_the_low_tone_period(tmp_path):
    from measure.tone import fit_tones
    path = two_tone_file(tmp_path / "two.txt", (2500.0, 3.7), (625.0, 1.5), count=40)
    with pytest.raises(MeasureError, match="shorter than one tone period"):
        fit_tones(periods_of(path), [2500.0, 625.0])
