# ----------------------------------------------------------------------------
# test_measure_settle.py    Final values, settling and crossing times
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.settle import (crossing_time, crossing_times, edge_start,
                            final_value, last_exit, ramp_settle_time,
                            settle_time, window_mean)


# ==== Final value ===========================================================

def test_final_value_of_ramp_is_mean_of_last_five_percent():
    t = np.linspace(0, 1, 101)
    assert final_value(t, 2 * t) == pytest.approx(1.95)


def test_final_value_weights_by_time_not_by_sample():
    t = np.array([0.0, 0.9, 0.96, 0.97, 0.98, 0.99, 1.0, 2.0])
    y = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0])
    assert final_value(t, y) == pytest.approx(0.95)


def test_window_mean_outside_wave_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="outside"):
        window_mean(t, t, -0.1, 0.5)


# ==== Last exit and settling ================================================

def test_last_exit_of_linear_rise():
    t = np.linspace(0, 100, 101)
    y = np.minimum(t / 55, 1.0)
    assert last_exit(t, y, 1.0) == pytest.approx(53)


def test_last_exit_catches_overshoot():
    t = np.linspace(0, 100, 101)
    y = np.ones_like(t)
    y[10] = 0.5
    y[60] = 1.03
    assert last_exit(t, y, 1.0) == pytest.approx(60)


def test_last_exit_band_is_relative_to_final():
    t = np.linspace(0, 100, 101)
    y = -np.ones_like(t)
    y[30] = -1.019
    y[40] = -1.021
    assert last_exit(t, y, -1.0) == pytest.approx(40)
    assert last_exit(t, y, -1.0, band=0.05) == pytest.approx(0)


def test_last_exit_never_outside_is_start():
    t = np.linspace(5, 10, 11)
    assert last_exit(t, np.ones_like(t), 1.0) == pytest.approx(5)


def test_settle_time_counts_from_edge():
    t = np.linspace(0, 100, 101)
    y = np.clip((t - 20) / 55, 0, 1)
    assert settle_time(t, y, 20) == pytest.approx(53)


def test_ramp_settle_time_is_never_negative():
    t = np.linspace(0, 100, 101)
    y = np.minimum(t / 55, 1.0)
    assert ramp_settle_time(t, y, 40) == pytest.approx(13)
    assert ramp_settle_time(t, y, 60) == 0.0


# ==== Crossings =============================================================

def test_rising_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing_time(t, y, 0.25) == pytest.approx(1.25)


def test_falling_crossing_picks_falling_edge():
    t = np.linspace(0, 4, 5)
    y = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossing_time(t, y, 0.25) == pytest.approx(0.25)
    assert crossing_time(t, y, 0.25, rising=False) == pytest.approx(2.75)


def test_crossing_after_skips_earlier_edge():
    t = np.linspace(0, 6, 7)
    y = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert crossing_time(t, y, 0.5) == pytest.approx(0.5)
    assert crossing_time(t, y, 0.5, after=1.0) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        crossing_time(t, y, 0.5, after=3.75)


def test_crossing_after_inside_segment():
    t = np.array([0.0, 4.0])
    y = np.array([0.0, 4.0])
    assert crossing_time(t, y, 3.0, after=1.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        crossing_time(t, y, 0.5, after=1.0)


def test_no_crossing_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_time(t, np.zeros_like(t), 0.5)
    with pytest.raises(ValueError, match="no falling crossing"):
        crossing_time(t, t, 0.5, rising=False)


def test_crossing_times_lists_every_edge():
    t = np.linspace(0, 6, 7)
    y = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossing_times(t, y, 0.25) == pytest.approx([0.25, 3.25])
    assert crossing_times(t, y, 0.25, rising=False) == pytest.approx([1.75, 5.75])
    assert crossing_times(t, np.zeros_like(t), 0.5) == []


# ==== Edge start ============================================================
# Supply edges of 0.3 V/us at 10 us, sampled half a nanosecond in

def test_edge_start_of_falling_supply():
    t = np.array([0.0, 10.0, 10.0005, 10.01, 11.0, 20.0])
    y = 1.2 - 0.3 * np.clip(t - 10, 0, 1)
    assert edge_start(t, y, 1.2, 1e-3, rising=False) == pytest.approx(10)


def test_edge_start_of_rising_supply_after_earlier_edge():
    t = np.array([0.0, 1.0, 2.0, 10.0, 10.0005, 10.01, 11.0, 20.0])
    y = 0.9 + 0.3 * np.clip(t - 10, 0, 1)
    y[1] = 0.95
    assert edge_start(t, y, 0.9, 1e-3) == pytest.approx(0, abs=1e-9)
    assert edge_start(t, y, 0.9, 1e-3, after=2.0) == pytest.approx(10)
