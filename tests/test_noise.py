# ==============================================================================
# test_noise.py   duty-noise estimate from edge jitter
# ==============================================================================

import math

import pytest

from measure.noise import duty_noise_pts, lag_responses, main, read_jitter
from measure.waveform import MeasureError

HALF = 0.5 / 32768


def own_variance(r2):
    """Two-half average of a2**k, in closed form."""
    a = 1 / (1 + r2)
    return 0.25 + (1 + a) / (4 * (1 - a))


def test_frozen_ilo1_doubles_the_variance():
    # r1 near zero: ILO1's error never decays, so its step reaches ILO2 once,
    # exactly as ILO2's own jitter does with the sign swapped
    jitter = 10e-9
    expected = 100 * jitter * math.sqrt(2 * own_variance(0.27)) / HALF
    assert duty_noise_pts(jitter, 1e-12, 0.27) == pytest.approx(expected, rel=1e-6)


def test_unequal_ratios_in_both_orders():
    wide_first = duty_noise_pts(10e-9, 0.5, 0.27)
    narrow_first = duty_noise_pts(10e-9, 0.27, 0.5)
    assert wide_first != pytest.approx(narrow_first, rel=1e-3)
    own_only = 100 * 10e-9 * math.sqrt(own_variance(0.27)) / HALF
    assert wide_first > own_only


def test_scales_with_jitter_and_falls_with_averaging():
    one = duty_noise_pts(5e-9, 0.5, 0.27)
    assert duty_noise_pts(10e-9, 0.5, 0.27) == pytest.approx(2 * one)
    assert duty_noise_pts(5e-9, 0.5, 0.27, periods=16) < one / 2


def test_ilo1_step_response_sign():
    from_ilo1, from_ilo2 = lag_responses(0.5, 0.27)
    assert from_ilo1[0] == pytest.approx(-1.0)
    assert from_ilo2[0] == pytest.approx(1.0)
    assert from_ilo2[1] == pytest.approx(1 / 1.27)


@pytest.mark.parametrize("r1, r2", [(0.0, 0.27), (0.5, -0.1), (float("nan"), 0.27)])
def test_bad_ratio_fails(r1, r2):
    with pytest.raises(MeasureError):
        duty_noise_pts(10e-9, r1, r2)


def test_log_without_jitter_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vn_in_uv = 147\njitter_comparator_ns = 5.3\n")
    with pytest.raises(MeasureError):
        read_jitter(log)
    assert main([str(log), "--r1", "0.5", "--r2", "0.27"]) == 1


def test_garbled_jitter_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("jitter_edge_ns = 1.5.3\n")
    with pytest.raises(MeasureError):
        read_jitter(log)


def test_truncated_or_missing_log_fails(tmp_path):
    assert main([str(tmp_path / "absent.log"), "--r1", "0.5", "--r2", "0.27"]) == 1


def test_reads_the_bench_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("jitter_shot_ns = 13.9\njitter_edge_ns = 15.3\n")
    assert read_jitter(log) == pytest.approx(15.3e-9)
    assert main([str(log), "--r1", "0.5", "--r2", "0.27"]) == 0
    assert "duty_noise_pts = " in capsys.readouterr().out
