# ----------------------------------------------------------------------------
# test_trim_procedure.py    Production trim arithmetic and its guards
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from trim.procedure import (MAG_CODES, N0, TABLES, TARGET_NA, TC_CODES, Entry, TrimError,
                            bits, entry_for, magnitude_code, slope, weight_code)

TYPICAL = TABLES["typical"]
SPAN    = 43


def i70_for_code(i27, code, entry=TYPICAL):
    return i27 * (1 + SPAN * (entry.s_best - code * entry.slope_per_code))


def i70t_for_code(code, entry=TYPICAL):
    return TARGET_NA * entry.bow70 * (N0 + code) / N0


# ==== Tables =================================================================

def test_tables_are_usable():
    assert set(TABLES) >= {"typical", "slow_cold"}
    for entry in TABLES.values():
        assert math.isfinite(entry.s_best)
        assert entry.slope_per_code != 0 and math.isfinite(entry.slope_per_code)
        assert 0.8 < entry.bow70 < 1.2
    assert (N0, TC_CODES, MAG_CODES) == (40, (-16, 15), (-32, 31))


def test_words_are_twos_complement():
    assert bits(0, 5) == [0, 0, 0, 0, 0]
    assert bits(3, 5) == [0, 0, 0, 1, 1]
    assert bits(-1, 5) == [1, 1, 1, 1, 1]
    assert bits(-16, 5) == [1, 0, 0, 0, 0]
    assert bits(15, 5) == [0, 1, 1, 1, 1]
    assert bits(-32, 6) == [1, 0, 0, 0, 0, 0]
    assert bits(31, 6) == [0, 1, 1, 1, 1, 1]
    for code, width in ((16, 5), (-17, 5), (32, 6), (-33, 6), (2.0, 5), (True, 5)):
        with pytest.raises(TrimError):
            bits(code, width)


# ==== Known answers ==========================================================

def test_slope_of_known_part():
    assert slope(10.0, 10.43) == pytest.approx(0.043 / 43)


def test_part_needing_weight_code_three():
    code = weight_code(9.4, i70_for_code(9.4, 3))
    assert (code.wanted, code.applied, code.clamped) == (3, 3, False)


def test_part_at_best_weight_keeps_code_zero():
    code = weight_code(10.0, 10.0 * (1 + SPAN * TYPICAL.s_best))
    assert (code.wanted, code.applied, code.clamped) == (0, 0, False)


def test_part_needing_magnitude_code():
    code = magnitude_code(i70t_for_code(-7))
    assert (code.wanted, code.applied, code.clamped) == (-7, -7, False)


def test_table_entry_is_an_argument():
    entry = TABLES["slow_cold"]
    code = weight_code(8.5, i70_for_code(8.5, -5, entry), entry)
    assert code.applied == -5
    code = magnitude_code(i70t_for_code(4, entry), entry)
    assert code.applied == 4


def test_magnitude_lands_on_bowed_target():
    entry = Entry(s_best=0.0, slope_per_code=1e-4, bow70=0.98)
    code = magnitude_code(12.25, entry)
    assert code.applied == 10
    assert 12.25 * N0 / (N0 + code.applied) == pytest.approx(9.8)


# ==== End codes ==============================================================

@pytest.mark.parametrize("wanted", TC_CODES)
def test_weight_end_codes_are_reached(wanted):
    code = weight_code(10.0, i70_for_code(10.0, wanted))
    assert (code.wanted, code.applied, code.clamped) == (wanted, wanted, False)


@pytest.mark.parametrize("wanted, applied", [(25, 15), (-22, -16)])
def test_weight_beyond_the_ends_is_clamped_and_flagged(wanted, applied):
    code = weight_code(10.0, i70_for_code(10.0, wanted))
    assert (code.wanted, code.applied, code.clamped) == (wanted, applied, True)


@pytest.mark.parametrize("wanted", MAG_CODES)
def test_magnitude_end_codes_are_reached(wanted):
    code = magnitude_code(i70t_for_code(wanted))
    assert (code.wanted, code.applied, code.clamped) == (wanted, wanted, False)


@pytest.mark.parametrize("wanted, applied", [(45, 31), (-34, -32)])
def test_magnitude_beyond_the_ends_is_clamped_and_flagged(wanted, applied):
    code = magnitude_code(i70t_for_code(wanted))
    assert (code.wanted, code.applied, code.clamped) == (wanted, applied, True)


# ==== Both orders ============================================================

@pytest.mark.parametrize("low, high", [(9.6, 10.4), (8.0, 8.3)])
def test_readings_swapped_give_opposite_codes(low, high):
    entry = Entry(s_best=0.0, slope_per_code=TYPICAL.slope_per_code, bow70=1.0)
    rising = weight_code(low, high, entry)
    falling = weight_code(high, low, entry)
    assert rising.wanted != 0 and falling.wanted != 0
    assert np.sign(rising.wanted) == -np.sign(falling.wanted)
    assert np.sign(rising.wanted) == -np.sign(entry.slope_per_code)


def test_sign_of_step_is_kept():
    ahead = Entry(s_best=0.0, slope_per_code=1e-4, bow70=1.0)
    behind = Entry(s_best=0.0, slope_per_code=-1e-4, bow70=1.0)
    assert weight_code(10.0, 10.43, ahead).wanted == -10
    assert weight_code(10.0, 10.43, behind).wanted == 10


# ==== Bad readings ===========================================================

BAD_READINGS = [None, "9.4", "9.4 nA", "", b"9.4", "nan", [9.4], {"nA": 9.4}, True,
                float("nan"), float("inf"), -float("inf"), np.nan, 0.0, -9.4, 0.5, 50.5, 1e-8]


@pytest.mark.parametrize("bad", BAD_READINGS)
def test_bad_first_reading_raises(bad):
    with pytest.raises(TrimError):
        weight_code(bad, 9.4)


@pytest.mark.parametrize("bad", BAD_READINGS)
def test_bad_second_reading_raises(bad):
    with pytest.raises(TrimError):
        weight_code(9.4, bad)


@pytest.mark.parametrize("bad", BAD_READINGS)
def test_bad_trimmed_reading_raises(bad):
    with pytest.raises(TrimError):
        magnitude_code(bad)


def test_missing_reading_raises():
    with pytest.raises(TypeError):
        weight_code(9.4)
    with pytest.raises(TypeError):
        magnitude_code()


def test_numpy_readings_are_taken():
    code = weight_code(np.float64(9.4), np.float32(9.4))
    assert isinstance(code.applied, int)


@pytest.mark.parametrize("entry", [
    Entry(s_best=0.0, slope_per_code=0.0, bow70=1.0),
    Entry(s_best=float("nan"), slope_per_code=1e-4, bow70=1.0),
    Entry(s_best=0.0, slope_per_code=1e-4, bow70=0.0),
    Entry(s_best=0.0, slope_per_code="1e-4", bow70=1.0),
])
def test_bad_table_entry_raises(entry):
    with pytest.raises(TrimError):
        weight_code(9.4, 9.5, entry)
    with pytest.raises(TrimError):
        magnitude_code(9.4, entry)


# ==== Entry from the first reading ===========================================

SLOW = Entry(s_best=-3e-4, slope_per_code=6e-5, bow70=0.99, i27=8.0)
FAST = Entry(s_best=-2e-4, slope_per_code=5e-5, bow70=0.97, i27=11.0)
PAIR = {"fast": FAST, "slow": SLOW}


def test_entry_at_a_table_point_is_that_entry():
    assert entry_for(8.0, PAIR).s_best == pytest.approx(SLOW.s_best)
    assert entry_for(11.0, PAIR).bow70 == pytest.approx(FAST.bow70)


def test_entry_between_points_is_interpolated():
    middle = entry_for(9.5, PAIR)
    assert middle.s_best == pytest.approx(-2.5e-4)
    assert middle.slope_per_code == pytest.approx(5.5e-5)
    assert middle.bow70 == pytest.approx(0.98)


def test_entry_beyond_the_ends_is_held():
    assert entry_for(6.0, PAIR).s_best == pytest.approx(SLOW.s_best)
    assert entry_for(14.0, PAIR).s_best == pytest.approx(FAST.s_best)


def test_every_recorded_corner_has_its_reading():
    assert all(entry.i27 > 0 for entry in TABLES.values())
    for entry in TABLES.values():
        assert entry_for(entry.i27).s_best == pytest.approx(entry.s_best)


@pytest.mark.parametrize("bad", [None, "9.4", float("nan"), -1.0, 0.0, 80.0])
def test_bad_first_reading_gives_no_entry(bad):
    with pytest.raises(TrimError):
        entry_for(bad, PAIR)


def test_table_without_readings_raises():
    with pytest.raises(TrimError):
        entry_for(9.4, {"typical": Entry(s_best=-2e-4, slope_per_code=5e-5, bow70=1.0)})
