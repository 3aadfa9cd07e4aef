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

# The shapes of these waves rise to their settled values without overshoot.
REARM_SLOWER = {"started_pulse": 1, "t_settle_pulse": approx(419 - 330.5),
                "peak_ratio_pulse": approx(1),
                "started_dip": 1, "t_settle_dip": approx(809 - 681 - 0.59 / 0.6),
                "peak_ratio_dip": approx(1)}


@pytest.mark.parametrize("name", ["rearm_a_slower.txt", "rearm_b_slower.txt",
                                  "rearm_dip_edge.txt"])
def test_rearm_takes_slower_output(run_post, name):
    result = run_post("rearm", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == REARM_SLOWER


@pytest.mark.parametrize("name, figures", [
    ("rearm_dead_after_pulse.txt",
     {"started_pulse": 0, "started_dip": 1,
      "t_settle_dip": approx(809 - 681 - 0.59 / 0.6),
      "peak_ratio_dip": approx(1)}),
    ("rearm_dead_after_dip.txt",
     {"started_pulse": 1, "t_settle_pulse": approx(419 - 330.5),
      "peak_ratio_pulse": approx(1), "started_dip": 0}),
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


# The supply returns at 681 us and passes 99% at 681.983 us.
@pytest.mark.parametrize("name, pulse, dip", [
    ("rearm_pulse_overshoot.txt", (420 - 330.5, 2.6), (800 - 681.9833, 2.0)),
    ("rearm_dip_overshoot.txt",   (400 - 330.5, 1.4), (780 - 681.9833, 4.5)),
])
def test_rearm_overshoot_takes_worse_output(run_post, name, pulse, dip):
    result = run_post("rearm", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "started_pulse": 1, "t_settle_pulse": approx(pulse[0]),
        "peak_ratio_pulse": approx(pulse[1]),
        "started_dip": 1, "t_settle_dip": approx(dip[0]),
        "peak_ratio_dip": approx(dip[1])}


def test_rearm_wave_cut_short_after_the_dip_fails(run_post, tmp_path):
    lines = open(case("rearm_a_slower.txt")).read().splitlines()[1:]
    kept = [lines[0]] + [line for line in lines[1:]
                         if float(line.split()[0]) <= 700e-6]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(kept) + "\n")
    result = run_post("rearm", str(path))
    assert result.code == 2
    assert "no settled window" in result.stderr


# ==== Enable pulses =========================================================
# en rises again at 330.5 us after a 20 us pulse and at 632.5 us after a
# 2 us pulse. The supply spikes to 30 uA as en falls at 310.5 us, which is
# not a start, and to 12 uA at the start after the second pulse.

@pytest.mark.parametrize("name, t_settle, peak_ratio", [
    ("pulse_first_worse.txt", 460 - 330.5, 2.8),
    ("pulse_last_worse.txt",  800 - 632.5, 3.4),
])
def test_pulse_takes_worst_pulse_and_output(run_post, name, t_settle,
                                            peak_ratio):
    result = run_post("pulse", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "started": 1, "t_settle": approx(t_settle),
        "peak_ratio": approx(peak_ratio), "pulses": 2, "pulses_started": 2,
        "idd_peak": approx(12), "idd_entry": approx(30)}


def test_pulse_dead_core_after_one_pulse(run_post):
    result = run_post("pulse", case("pulse_dead_after_first.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 0, "pulses": 2, "pulses_started": 1,
                              "idd_peak": approx(12), "idd_entry": approx(30)}


# ==== Supply steps ==========================================================
# The supply crosses the middle of its steps at 310.5 and 611.5 us.

@pytest.mark.parametrize("name, surge_ratio, t_recover", [
    ("step_up_worse.txt",   2.9, 420 - 310.5),
    ("step_down_worse.txt", 3.5, 760 - 611.5),
])
def test_step_takes_worst_step_and_output(run_post, name, surge_ratio,
                                          t_recover):
    result = run_post("step", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "started": 1, "surge_ratio": approx(surge_ratio),
        "t_recover": approx(t_recover), "idd_peak": approx(9)}


def test_step_dead_core_after_the_rise(run_post):
    result = run_post("step", case("step_dead_after_up.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {"started": 0, "idd_peak": approx(9)}


# ==== Power-on ramps ========================================================
# The ramps end at 9.9 and 460 us.

@pytest.mark.parametrize("name, fast, slow, t_settle, peak_ratio", [
    ("poweron_fast_worse.txt", (90 - 9.9, 25), (0, 1.3),
     90 - 9.9, 25),
    ("poweron_slow_worse.txt", (0, 1.5), (600 - 460, 4.0),
     600 - 460, 4.0),
])
def test_poweron_takes_worst_ramp_and_output(run_post, name, fast, slow,
                                             t_settle, peak_ratio):
    result = run_post("poweron", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "started": 1, "t_settle": approx(t_settle),
        "peak_ratio": approx(peak_ratio), "ramps": 2,
        "t_settle_ramp1": approx(fast[0]), "peak_ratio_ramp1": approx(fast[1]),
        "t_settle_ramp2": approx(slow[0]), "peak_ratio_ramp2": approx(slow[1]),
        "idd_peak": approx(7)}


def test_poweron_dead_core_after_the_fast_ramp(run_post):
    result = run_post("poweron", case("poweron_dead_after_fast.txt"))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "started": 0, "ramps": 2, "t_settle_ramp2": approx(520 - 460),
        "peak_ratio_ramp2": approx(1.3), "idd_peak": approx(7)}


# ==== Event input errors ====================================================

@pytest.mark.parametrize("bench, name, message", [
    ("pulse",   "wakeup_a_slower.txt",    "no enable pulse"),
    ("step",    "wakeup_a_slower.txt",    "supply step of only"),
    ("poweron", "wakeup_a_slower.txt",    "never ramps up"),
    ("pulse",   "missing_column.txt",     "missing columns"),
    ("step",    "missing_column.txt",     "missing columns"),
    ("poweron", "missing_column.txt",     "missing columns"),
    ("pulse",   "garbled_token.txt",      "data row 2"),
    ("step",    "garbled_token.txt",      "data row 2"),
    ("poweron", "garbled_token.txt",      "data row 2"),
])
def test_event_bench_bad_input_fails(run_post, bench, name, message):
    result = run_post(bench, case(name))
    assert result.code == 2
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("bench, name", [
    ("pulse",   "pulse_first_worse.txt"),
    ("step",    "step_up_worse.txt"),
    ("poweron", "poweron_fast_worse.txt"),
])
def test_event_bench_without_supply_current_fails(run_post, tmp_path, bench,
                                                  name):
    lines = open(case(name)).read().splitlines()[1:]
    rows = [line.split() for line in lines]
    column = rows[0].index("idd")
    path = tmp_path / "wave.txt"
    path.write_text("".join(" ".join(row[:column] + row[column + 1:]) + "\n"
                            for row in rows))
    result = run_post(bench, str(path))
    assert result.code == 2
    assert "missing columns idd" in result.stderr


def test_pulse_without_the_first_enable_edge_fails(run_post, tmp_path):
    lines = open(case("pulse_first_worse.txt")).read().splitlines()[1:]
    rows = [line.split() for line in lines]
    column = rows[0].index("en")
    for row in rows[1:]:
        if float(row[0]) < 300e-6:
            row[column] = "1"
    path = tmp_path / "wave.txt"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    result = run_post("pulse", str(path))
    assert result.code == 2
    assert "do not make pulses" in result.stderr


@pytest.mark.parametrize("bench, name, cut", [
    ("pulse",   "pulse_first_worse.txt",  700e-6),
    ("step",    "step_up_worse.txt",      700e-6),
    ("poweron", "poweron_fast_worse.txt", 700e-6),
])
def test_event_wave_cut_short_fails(run_post, tmp_path, bench, name, cut):
    lines = open(case(name)).read().splitlines()[1:]
    kept = [lines[0]] + [line for line in lines[1:]
                         if float(line.split()[0]) <= cut]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(kept) + "\n")
    result = run_post(bench, str(path))
    assert result.code == 2
    assert "not alike" in result.stderr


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
    assert len(names) == 46
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, names,
                                               shallow=False)
    assert mismatch == [] and errors == []


# ==== Start-up release ======================================================

@pytest.mark.parametrize("name, high, xhigh", [
    ("release_a_later.txt", (40 / 60, 40.0), (30 / 50, 5.0)),
    ("release_b_later.txt", (30 / 50, 5.0), (40 / 60, 40.0)),
])
def test_release_margin_per_core(run_post, name, high, xhigh):
    result = run_post("release_margin", case(name))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "release_high": approx(high[0]), "margin_high": approx(high[1]),
        "release_xhigh": approx(xhigh[0]), "margin_xhigh": approx(xhigh[1])}


def test_release_margin_kick_never_released_fails(run_post):
    result = run_post("release_margin", case("release_stuck.txt"))
    assert result.code == 2
    assert "st_xhigh never falls" in result.stderr


def test_release_margin_missing_column_fails(run_post, tmp_path):
    lines = open(case("release_a_later.txt")).read().splitlines()[1:]
    header = lines[0].split()
    keep = [i for i, name in enumerate(header) if name != "off_xhigh"]
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep)
                              for line in lines) + "\n")
    result = run_post("release_margin", str(path))
    assert result.code == 2
