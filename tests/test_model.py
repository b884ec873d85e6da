# ==============================================================================
# test_model.py   real-number model against closed forms
# ==============================================================================

import math

import pytest

from model.response import ModelError, build, figures, from_figures, simulate

F_LOCK = 32768.0
T_HALF = 0.5 / F_LOCK


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"))


def channel(r1=0.5, r2=0.27, t0_1=0.9, t0_2=0.9, kept1=1.0, kept2=1.0, g=0.0):
    """Equal sides; t0_1 and t0_2 are free half periods over T_half."""
    c_node, v_inv, q_rep, k1, k2, i_gm = 500e-15, 0.4, 220e-15, 1.5, 1.04, 7e-9
    i_rep = q_rep / T_HALF
    i_ch1, i_ch2 = k1 * i_rep - i_gm, k2 * i_rep
    parameters = {"f_lock": F_LOCK, "q_rep": q_rep, "k1": k1, "k2": k2, "i_gm": i_gm, "g": g}
    for side in "ab":
        parameters |= {
            f"r1_{side}": r1, f"c1_{side}": c_node, f"kept1_{side}": kept1,
            f"v1_{side}": t0_1 * T_HALF * i_ch1 / c_node,
            f"r2_{side}": r2, f"c2_{side}": c_node, f"kept2_{side}": kept2,
            f"v2_{side}": t0_2 * T_HALF * i_ch2 / c_node,
        }
    return parameters


def closed_form(r, t0):
    return 100 * (1 + (1 + 1 / r) * (t0 - 1))


# ------------------------------------------------------------------------------
# Static duty and contraction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r1, r2, t0_1, t0_2", [(0.5, 0.27, 0.85, 0.9), (0.4, 0.35, 0.9, 0.82)])
def test_static_duty_matches_closed_form(program, r1, r2, t0_1, t0_2):
    found = simulate(program, channel(r1=r1, r2=r2, t0_1=t0_1, t0_2=t0_2))
    assert found["duty_pct"] == pytest.approx(closed_form(r2, t0_2), abs=1e-3)
    assert found["spread_pts"] < 1e-6


def test_static_duty_follows_ilo2_not_ilo1(program):
    slow = simulate(program, channel(t0_1=0.8, t0_2=0.92))["duty_pct"]
    fast = simulate(program, channel(t0_1=0.95, t0_2=0.86))["duty_pct"]
    assert slow == pytest.approx(closed_form(0.27, 0.92), abs=1e-3)
    assert fast == pytest.approx(closed_form(0.27, 0.86), abs=1e-3)
    assert slow - fast > 20


@pytest.mark.parametrize("r2, kept2", [(0.27, 1.0), (0.45, 0.88)])
def test_edge_error_contracts_by_one_less_beta(program, r2, kept2):
    # ILO1 starts at its own fixed point (lead T_half / 2), so only ILO2 settles
    # and the duty error shrinks by (1 - beta)^2 each lock period.
    t0_1 = 1 - (0.5 / 1.5) / 2
    found = simulate(program, channel(r2=r2, kept2=kept2, t0_1=t0_1, t0_2=0.9) | {"trace": 6})
    errors = [found[f"trace_{k}_pct"] - found["duty_pct"] for k in range(1, 6)]
    ratios = [after / before for before, after in zip(errors, errors[1:])]
    assert ratios == pytest.approx([(kept2 / (1 + r2)) ** 2] * len(ratios), rel=1e-4)


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------

def test_response_has_no_dc_gain(program):
    parameters = channel(g=-1.27)
    low = simulate(program, parameters, freq=50.0)["mod_pts"]
    double = simulate(program, parameters, freq=100.0)["mod_pts"]
    band = simulate(program, parameters, freq=2500.0)["mod_pts"]
    assert double / low == pytest.approx(2.0, rel=0.02)
    assert low < 0.05 * band


def test_modulation_scales_with_gain_and_amplitude(program):
    base = simulate(program, channel(g=-1.0), freq=2500.0)["mod_pts"]
    double_gain = simulate(program, channel(g=-2.0), freq=2500.0)["mod_pts"]
    half_input = simulate(program, channel(g=-1.0), freq=2500.0, amplitude=0.01)["mod_pts"]
    assert double_gain / base == pytest.approx(2.0, rel=0.02)
    assert half_input / base == pytest.approx(0.5, rel=0.02)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["abc", "0.27x", "", "nan"])
def test_garbled_parameter_fails(program, value):
    with pytest.raises(ModelError, match="r2_a"):
        simulate(program, channel() | {"r2_a": value})


def test_missing_parameter_fails(program):
    parameters = channel()
    del parameters["k2"]
    with pytest.raises(ModelError, match="k2 is missing"):
        simulate(program, parameters)


def test_unlocked_channel_fails(program):
    with pytest.raises(ModelError, match="not locked"):
        simulate(program, channel(t0_2=0.6))


def test_missing_figure_in_a_log_fails():
    text = "\n".join(f"{figure} = 1.0" for figure in ("f_lock_hz", "ilo1_a_r"))
    with pytest.raises(ModelError, match="no value of"):
        from_figures(figures(text))


def test_conflicting_figures_in_a_log_fail():
    with pytest.raises(ModelError, match="twice"):
        figures("qrep_fc = 217.9\nqrep_fc = 218.4\n")


def test_log_figures_in_both_forms():
    found = figures("model tt: qrep_fc=217.9, irep_na=14.27\nduty_diff_pts = 1.5\n")
    assert found == {"qrep_fc": 217.9, "irep_na": 14.27, "duty_diff_pts": 1.5}
    assert math.isclose(found["qrep_fc"], 217.9)
