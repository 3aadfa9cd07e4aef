# ----------------------------------------------------------------------------
# test_measure_tempco.py    Box-method temperature coefficient
# ----------------------------------------------------------------------------

import pytest

from measure.tempco import box_tc_ppm


def test_box_uses_extremes_not_end_points():
    temps  = [0, 27, 70]
    values = [10.0e-9, 10.4e-9, 9.8e-9]
    expected = 0.6e-9 / (10.066667e-9 * 70) * 1e6
    assert box_tc_ppm(temps, values) == pytest.approx(expected, rel=1e-6)


def test_box_ignores_point_order():
    assert box_tc_ppm([70, 0], [9.8, 10.2]) == pytest.approx(571.428571)
    assert box_tc_ppm([0, 70], [9.8, 10.2]) == pytest.approx(571.428571)


@pytest.mark.parametrize("temps, values", [
    ([27],         [10.0]),
    ([0, 70],      [10.0]),
    ([27, 27],     [10.0, 10.1]),
    ([0, 70],      [-1.0, 1.0]),
    ([0, 70],      [10.0, float("inf")]),
])
def test_box_rejects_bad_input(temps, values):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, values)
