# ----------------------------------------------------------------------------
# test_measure_post.py    Figures printed by post.py for each bench
# ----------------------------------------------------------------------------

import filecmp
import importlib.util
import os
import shutil

import pytest

from conftest import CASES, case


def approx(value):
    return pytest.approx(value, rel=1e-4)


# ==== Operating point =======================================================

@pytest.mark.parametrize("name, iout_a, iout_b", [
    ("operating_vout_a_low.txt", 10.5, 11.5),
    ("operating_vout_b_low.txt", 11.5, 10.5),
])
def test_operating(run_post, name, iout_a, iout_b):
    result = run_post("operating", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "iout": [approx(iout_a), approx(iout_b)],
        "idd": approx(320), "vout_min": approx(0.41),
        "started_high": 1, "started_xhigh": 1}


@pytest.mark.parametrize("name, high, xhigh", [
    ("operating_dead_xhigh.txt", 1, 0),
    ("operating_dead_high.txt",  0, 1),
])
def test_operating_dead_core_omits_currents(run_post, name, high, xhigh):
    result = run_post("operating", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "idd": approx(300), "vout_min": approx(0.45),
        "started_high": high, "started_xhigh": xhigh}


def test_operating_negative_supply_current_fails(run_post):
    result = run_post("operating", case("operating_negative_idd.txt"))
    assert result.code == 2
    assert "positive" in result.stderr


# ==== Line step =============================================================

@pytest.mark.parametrize("name, line_pct", [
    ("line_a_worse.txt", 100 * 0.2 / (10.1 * 0.3)),
    ("line_b_worse.txt", 100 * 0.2 / (9.9 * 0.3)),
])
def test_line_takes_worse_output(run_post, name, line_pct):
    result = run_post("line", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 1, "line_pct": approx(line_pct),
                              "weight_drift_pct": 0}


def test_line_window_ends_before_the_supply_edge(run_post):
    result = run_post("line", case("line_slow_edge.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 1,
                              "line_pct": approx(100 * 0.2 / (10.1 * 0.3)),
                              "weight_drift_pct": 0}


@pytest.mark.parametrize("name, drift", [
    ("line_weight_up.txt",   1.0),
    ("line_weight_down.txt", 100 * (1 - 1 / 1.02)),
])
def test_line_weight_drift(run_post, name, drift):
    result = run_post("line", case(name))
    assert result.code == 0, result.stderr
    assert result.figures["weight_drift_pct"] == approx(drift)
    assert result.figures["line_pct"] == approx(0)


def test_line_dead_after_step_omits_figure(run_post):
    result = run_post("line", case("line_dead_after.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 0}


def test_line_without_step_fails(run_post):
    result = run_post("line", case("operating_vout_a_low.txt"))
    assert result.code == 2
    assert "no rising crossing" in result.stderr


# ==== Power-down ============================================================

def test_powerdown(run_post):
    result = run_post("powerdown", case("powerdown.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"idd": approx(2.0)}


# ==== Wake-up and supply ramp ===============================================

# A wake-up wave that rises with no overshoot peaks at its settled value.
NO_OVERSHOOT = {"peak_ratio": 1, "idd_peak": approx(0.3)}


@pytest.mark.parametrize("bench, name, t_settle, extra", [
    ("wakeup", "wakeup_a_slower.txt", 179 - 100.5, NO_OVERSHOOT),
    ("wakeup", "wakeup_b_slower.txt", 179 - 100.5, NO_OVERSHOOT),
    ("ramp",   "ramp_a_slower.txt",   1170 - 990,  {}),
    ("ramp",   "ramp_b_slower.txt",   1170 - 990,  {}),
])
def test_settling_takes_slower_output(run_post, bench, name, t_settle, extra):
    result = run_post(bench, case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {"t_settle": approx(t_settle),
                              "started_high": 1, "started_xhigh": 1, **extra}


@pytest.mark.parametrize("bench, name, high, xhigh, extra", [
    ("wakeup", "wakeup_dead_xhigh.txt", 1, 0, {"idd_peak": approx(0.3)}),
    ("ramp",   "ramp_dead_high.txt",    0, 1, {}),
])
def test_dead_core_omits_settling(run_post, bench, name, high, xhigh, extra):
    result = run_post(bench, case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {"started_high": high, "started_xhigh": xhigh,
                              **extra}


@pytest.mark.parametrize("name, peak_ratio, idd_peak", [
    ("wakeup_a_overshoot.txt", 3.0, 50),
    ("wakeup_b_overshoot.txt", 3.0, 40),
])
def test_wakeup_overshoot_takes_worse_output(run_post, name, peak_ratio,
                                             idd_peak):
    result = run_post("wakeup", case(name))
    assert result.code == 0, result.stderr
    assert result.figures["peak_ratio"] == approx(peak_ratio)
    assert result.figures["idd_peak"] == approx(idd_peak)


def test_wakeup_without_supply_current_fails(run_post, tmp_path):
    lines = open(case("wakeup_a_overshoot.txt")).read().splitlines()[1:]
    rows = [line.split() for line in lines]
    column = rows[0].index("idd")
    path = tmp_path / "wave.txt"
    path.write_text("".join(" ".join(row[:column] + row[column + 1:]) + "\n"
                            for row in rows))
    result = run_post("wakeup", str(path))
    assert result.code == 2
    assert "missing columns idd" in result.stderr


def test_wakeup_without_enable_edge_fails(run_post):
    result = run_post("wakeup", case("powerdown.txt"))
    assert result.code == 2


def test_ramp_settled_before_ramp_end_is_zero(run_post):
    result = run_post("ramp", case("ramp_settled_early.txt"))
    assert result.code == 0, result.stderr
    assert result.figures["t_settle"] == 0


# ==== Re-arm ================================================================

REARM_SLOWER = {"started_pulse": 1, "t_settle_pulse": approx(419 - 330.5),
                "started_dip": 1, "t_settle_dip": approx(809 - 681 - 0.59 / 0.6)}


@pytest.mark.parametrize("name", ["rearm_a_slower.txt", "rearm_b_slower.txt",
                                  "rearm_dip_edge.txt"])
def test_rearm_takes_slower_output(run_post, name):
    result = run_post("rearm", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == REARM_SLOWER


@pytest.mark.parametrize("name, figures", [
    ("rearm_dead_after_pulse.txt",
     {"started_pulse": 0, "started_dip": 1,
      "t_settle_dip": approx(809 - 681 - 0.59 / 0.6)}),
    ("rearm_dead_after_dip.txt",
     {"started_pulse": 1, "t_settle_pulse": approx(419 - 330.5),
      "started_dip": 0}),
])
def test_rearm_dead_core_omits_its_settling(run_post, name, figures):
    result = run_post("rearm", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == figures


@pytest.mark.parametrize("name, message", [
    ("rearm_no_dip.txt",      "no falling crossing"),
    ("wakeup_a_slower.txt",   "no falling crossing"),
    ("missing_column.txt",    "missing columns"),
    ("garbled_token.txt",     "data row 2"),
])
def test_rearm_without_both_events_fails(run_post, name, message):
    result = run_post("rearm", case(name))
    assert result.code == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_rearm_wave_cut_short_after_the_dip_fails(run_post, tmp_path):
    lines = open(case("rearm_a_slower.txt")).read().splitlines()[1:]
    kept = [lines[0]] + [line for line in lines[1:]
                         if float(line.split()[0]) <= 700e-6]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(kept) + "\n")
    result = run_post("rearm", str(path))
    assert result.code == 2
    assert "no settled window" in result.stderr


# ==== Mismatch ==============================================================

def test_mismatch_started(run_post):
    result = run_post("mismatch", case("mismatch_started.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 1, "iout_a": approx(9.2),
                              "iout_b": approx(12.4)}


def test_mismatch_dead_core(run_post):
    result = run_post("mismatch", case("mismatch_dead.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 0}


# ==== Input errors ==========================================================

@pytest.mark.parametrize("name", [
    "nothere.txt", "empty.txt", "header_only.txt", "garbled_token.txt",
    "ragged_row.txt", "nan_value.txt", "missing_column.txt"])
def test_bad_input_exits_2(run_post, name):
    result = run_post("operating", case(name))
    assert result.code == 2
    assert result.stdout == ""
    assert "post.py: operating:" in result.stderr


def test_unknown_bench_exits_2(run_post):
    result = run_post("tempco", case("operating_vout_a_low.txt"))
    assert result.code == 2


def test_default_file_comes_from_signoff_dir(run_post, tmp_path):
    shutil.copy(case("mismatch_started.txt"), tmp_path / "wave.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post("mismatch", env=env)
    assert result.code == 0, result.stderr
    assert result.figures["iout_b"] == approx(12.4)


def test_missing_signoff_dir_exits_2(run_post):
    env = {name: value for name, value in os.environ.items()
           if name != "SIGNOFF_DIR"}
    result = run_post("mismatch", env=env)
    assert result.code == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_signoff_dir_without_wave_exits_2(run_post, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post("mismatch", env=env)
    assert result.code == 2


# ==== Output compliance =====================================================

@pytest.mark.parametrize("name, knee", [
    ("compliance_flat.txt",   0.196),
    ("compliance_sloped.txt", 0.25),
])
def test_compliance_knee(run_post, name, knee):
    result = run_post("compliance", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "iout_load": approx(10), "vout_load": approx(0.45),
        "vout_knee": approx(knee), "headroom": approx(0.45 - knee)}


def test_compliance_load_outside_the_sweep_fails(run_post):
    result = run_post("compliance", case("compliance_load_above_sweep.txt"))
    assert result.code == 2
    assert "crossing" in result.stderr


def test_compliance_needs_the_load_voltage(run_post, tmp_path):
    lines = open(case("compliance_flat.txt"), encoding="ascii").read().splitlines()
    names = lines[1].split()
    drop = names.index("vout_b")
    kept = [lines[0]] + [" ".join(token for index, token in enumerate(line.split())
                                  if index != drop) for line in lines[1:]]
    (tmp_path / "wave.txt").write_text("\n".join(kept) + "\n")
    result = run_post("compliance", str(tmp_path / "wave.txt"))
    assert result.code == 2
    assert "vout_b" in result.stderr


# ==== Generated cases =======================================================

def test_generated_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location(
        "make_cases", os.path.join(CASES, "make_cases.py"))
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.main(str(tmp_path))
    names = sorted(os.listdir(tmp_path))
    assert len(names) == 32
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, names,
                                               shallow=False)
    assert mismatch == [] and errors == []
