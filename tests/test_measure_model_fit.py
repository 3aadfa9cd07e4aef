# ----------------------------------------------------------------------------
# test_measure_model_fit.py    Model parameter fits and agreement figure
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.model_fit import (iout_error_pct, settled, supply_term,
                               temperature_terms, two_pole_step, wake_poles)


# ==== Temperature and supply terms ===========================================

def test_temperature_terms_known_answer():
    temps = [0, 27, 70]
    currents = [10e-9 * (1 + 2e-3 * (t - 27) - 5e-6 * (t - 27) ** 2) for t in temps]
    i0, a_term, b_term = temperature_terms(temps, currents, 27)
    assert i0 == pytest.approx(10e-9, rel=1e-9)
    assert a_term == pytest.approx(2e-3, rel=1e-6)
    assert b_term == pytest.approx(-5e-6, rel=1e-6)


def test_temperature_terms_ignore_point_order():
    forward = temperature_terms([0, 27, 70], [9e-9, 10e-9, 12e-9], 27)
    backward = temperature_terms([70, 0, 27], [12e-9, 9e-9, 10e-9], 27)
    np.testing.assert_allclose(forward, backward, rtol=1e-9)
    assert forward[1] > 0


def test_supply_term_known_answer_and_sign():
    assert supply_term([0.9, 1.0, 1.2], [9.5e-9, 10e-9, 11e-9], 1.0, 10e-9) == pytest.approx(0.5)
    assert supply_term([1.2, 0.9], [9e-9, 10.5e-9], 0.9, 10.5e-9) == pytest.approx(-0.47619, rel=1e-4)


@pytest.mark.parametrize("temps, currents", [
    ([0, 27],         [9e-9, 10e-9]),
    ([0, 27, 27],     [9e-9, 10e-9, 10e-9]),
    ([0, 27, 70],     [9e-9, float("nan"), 11e-9]),
    ([0, 27, 70],     [9e-9, -10e-9, 11e-9]),
    ([0, 27, 70],     [9e-9, 10e-9]),
])
def test_temperature_terms_reject_bad_input(temps, currents):
    with pytest.raises(ValueError):
        temperature_terms(temps, currents, 27)


@pytest.mark.parametrize("supplies, currents, i0", [
    ([1.0, 1.0],      [10e-9, 10e-9], 10e-9),
    ([0.9, 1.2],      [10e-9, float("inf")], 10e-9),
    ([0.9, 1.2],      [10e-9, 11e-9], 0.0),
])
def test_supply_term_rejects_bad_input(supplies, currents, i0):
    with pytest.raises(ValueError):
        supply_term(supplies, currents, 1.0, i0)


# ==== Settled value ==========================================================

def test_settled_reads_final_window():
    t = np.linspace(0, 600e-6, 601)
    y = 10e-9 * (1 - np.exp(-t / 20e-6))
    assert settled(t, y, 600e-6, 100e-6, 0.002) == pytest.approx(10e-9, rel=1e-6)


def test_settled_refuses_a_drifting_wave():
    t = np.linspace(0, 600e-6, 601)
    y = 10e-9 * (1 + t / 600e-6 * 0.05)
    with pytest.raises(ValueError, match="not settled"):
        settled(t, y, 600e-6, 100e-6, 0.002)


# ==== Wake-up poles ==========================================================

def tail_wave(tau_1, tau_2):
    # a kick of three times the final value for 5 us, then two poles settle
    t = np.linspace(0, 400e-6, 8001)
    late = np.clip(t - 5e-6, 0, None)
    y = 1 - 0.12 * np.exp(-late / tau_1) - 0.07 * np.exp(-late / tau_2)
    y[t < 5e-6] = 3.0
    return t, 10e-9 * y


def test_wake_poles_known_answer():
    t, y = tail_wave(30e-6, 6e-6)
    tau_1, tau_2 = wake_poles(t, y, 0.0, 10e-9)
    assert tau_1 == pytest.approx(30e-6, rel=0.02)
    assert tau_2 == pytest.approx(6e-6, rel=0.02)


def test_wake_poles_return_slow_pole_first():
    t, y = tail_wave(6e-6, 30e-6)
    tau_1, tau_2 = wake_poles(t, y, 0.0, 10e-9)
    assert tau_1 == pytest.approx(30e-6, rel=0.02)
    assert tau_2 == pytest.approx(6e-6, rel=0.02)


def test_two_pole_step_settles_with_its_poles():
    t = np.array([0.0, 20e-6, 1e-3])
    y = two_pole_step(t, 20e-6, 5e-6)
    assert y[0] == pytest.approx(0.0, abs=1e-12)
    assert y[1] == pytest.approx(1 - (20 * np.exp(-1) - 5 * np.exp(-4)) / 15, rel=1e-9)
    assert y[2] == pytest.approx(1.0, abs=1e-12)
    assert two_pole_step([20e-6], 10e-6, 10e-6)[0] == pytest.approx(1 - 3 * np.exp(-2))


@pytest.mark.parametrize("change", ["nan", "flat", "short", "edge", "final"])
def test_wake_poles_reject_bad_input(change):
    t, y = tail_wave(30e-6, 6e-6)
    edge, final = 0.0, 10e-9
    if change == "nan":
        y[100] = np.nan
    elif change == "flat":
        y = np.full_like(y, 10e-9)
    elif change == "short":
        t, y = t[:110], y[:110]
    elif change == "edge":
        edge = 1.0
    else:
        final = 0.0
    with pytest.raises(ValueError):
        wake_poles(t, y, edge, final)


# ==== Agreement ==============================================================

def test_error_known_answer():
    model = {"iout_a": 10.2e-9, "iout_b": 10.2e-9}
    transistor = {"iout_a": 10.0e-9, "iout_b": 10.0e-9}
    assert iout_error_pct(model, transistor) == pytest.approx(2.0)


def test_error_picks_worse_output_in_both_orders():
    model = {"iout_a": 10.0e-9, "iout_b": 10.0e-9}
    assert iout_error_pct(model, {"iout_a": 8.0e-9, "iout_b": 9.8e-9}) == pytest.approx(25.0)
    assert iout_error_pct(model, {"iout_a": 9.8e-9, "iout_b": 8.0e-9}) == pytest.approx(25.0)


def test_error_counts_a_low_model():
    assert iout_error_pct({"iout_a": 5e-9}, {"iout_a": 10e-9}) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [
    ({},                                 {}),
    ({"iout_a": 10e-9},                  {"iout_b": 10e-9}),
    ({"iout_a": 10e-9},                  {"iout_a": 0.0}),
    ({"iout_a": 10e-9},                  {"iout_a": -10e-9}),
    ({"iout_a": float("nan")},           {"iout_a": 10e-9}),
])
def test_error_rejects_bad_input(model, transistor):
    with pytest.raises(ValueError):
        iout_error_pct(model, transistor)
