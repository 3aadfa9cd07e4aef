# ----------------------------------------------------------------------------
# test_measure_wave.py    Wave file reader on good and garbled files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import case
from measure.wave import COLUMNS, column_name, read_wave


def test_reads_every_column():
    wave = read_wave(case("operating_vout_a_low.txt"), require=COLUMNS)
    assert sorted(wave) == sorted(COLUMNS)
    assert len(wave["time"]) == 101
    assert wave["time"][-1] == pytest.approx(1e-3)
    assert wave["vout_a"][-1] == pytest.approx(0.41)
    assert wave["vout_b"][-1] == pytest.approx(0.47)


def test_strips_voltage_wrappers():
    wave = read_wave(case("wrapped_names.txt"), require=COLUMNS)
    np.testing.assert_allclose(wave["vdd"], [1.0, 1.0, 1.0])
    np.testing.assert_allclose(wave["vr_xhigh"], [58e-3] * 3)
    assert column_name(" V(vr_high) ") == "vr_high"
    assert column_name("iout_a") == "iout_a"


@pytest.mark.parametrize("name, message", [
    ("nothere.txt",        "cannot read"),
    ("empty.txt",          "empty"),
    ("header_only.txt",    "0 data rows"),
    ("one_row.txt",        "1 data rows"),
    ("no_header.txt",      "header line"),
    ("garbled_token.txt",  "data row 2"),
    ("ragged_row.txt",     "9 values under 10"),
    ("nan_value.txt",      "vr_high is not finite"),
    ("inf_value.txt",      "idd is not finite"),
    ("time_backwards.txt", "backwards"),
])
def test_rejects_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wave(case(name))


def test_rejects_missing_required_column():
    read_wave(case("missing_column.txt"), require=("time", "vr_high"))
    with pytest.raises(ValueError, match="missing columns vr_xhigh"):
        read_wave(case("missing_column.txt"), require=COLUMNS)


def test_rejects_repeated_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vdd) vdd\n0 1 1\n1 1 1\n")
    with pytest.raises(ValueError, match="repeated columns vdd"):
        read_wave(path)


def test_skips_comment_lines(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("# written by a script\n* ngspice note\ntime vdd\n"
                    "0 1\n  # between rows\n1e-3 1.1\n")
    wave = read_wave(path, require=("time", "vdd"))
    np.testing.assert_allclose(wave["vdd"], [1.0, 1.1])


def test_generated_case_starts_with_comment():
    with open(case("wakeup_a_slower.txt")) as handle:
        assert handle.readline().startswith("# ")
    assert len(read_wave(case("wakeup_a_slower.txt"))["time"]) == 401


def test_comments_alone_are_empty(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("# nothing\n* nothing\n")
    with pytest.raises(ValueError, match="empty"):
        read_wave(path)


def test_rejects_zero_time_span(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vdd\n1e-3 1\n1e-3 1\n")
    with pytest.raises(ValueError, match="span is zero"):
        read_wave(path)
