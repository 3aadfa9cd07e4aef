# ----------------------------------------------------------------------------
# test_measure_started.py    Start-up rule at and around its limits
# ----------------------------------------------------------------------------

import pytest

from measure.started import IOUT_MAX, IOUT_MIN, VR_MIN, core_started, started


def test_limits():
    assert (IOUT_MIN, IOUT_MAX, VR_MIN) == (6e-9, 15e-9, 28.5e-3)


def test_nominal_starts():
    assert started(10e-9, 10e-9, 57e-3, 57e-3)


def test_band_edges_count():
    assert started(6e-9, 15e-9, 28.5e-3, 28.5e-3)


@pytest.mark.parametrize("iout_a, iout_b, vr_high, vr_xhigh", [
    (5.9e-9,  10e-9,  57e-3, 57e-3),
    (10e-9,   5.9e-9, 57e-3, 57e-3),
    (15.1e-9, 10e-9,  57e-3, 57e-3),
    (10e-9,   15.1e-9, 57e-3, 57e-3),
    (10e-9,   10e-9,  28e-3, 57e-3),
    (10e-9,   10e-9,  57e-3, 28e-3),
    (-10e-9,  -10e-9, 57e-3, 57e-3),
    (10e-9,   10e-9,  -57e-3, 57e-3),
    (10e-9,   10e-9,  57e-3, float("nan")),
])
def test_out_of_band_does_not_start(iout_a, iout_b, vr_high, vr_xhigh):
    assert not started(iout_a, iout_b, vr_high, vr_xhigh)


def test_dead_core_does_not_start():
    assert not started(14.8e-9, 9e-9, 60e-3, 0.2e-3)
    assert not core_started(0.2e-3)
    assert core_started(60e-3)

