# ----------------------------------------------------------------------------
# post.py    Figures of one bench from its wave file
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

# Replace this folder on the path by the repository root, because
# measure/wave.py would otherwise shadow the standard wave module.
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:] = [entry for entry in sys.path
               if os.path.abspath(entry or ".") != HERE]
sys.path.insert(0, os.path.dirname(HERE))

from measure.settle import (BAND, FINAL_FRACTION,          # noqa: E402
                            crossing_time, final_value, last_exit,
                            ramp_settle_time, window_mean)
from measure.started import core_started, started        # noqa: E402
from measure.wave import read_wave                       # noqa: E402

NANO  = 1e9
MICRO = 1e6

CORE_COLUMNS = ("time", "iout_a", "iout_b", "vr_high", "vr_xhigh")
OUTPUTS      = ("iout_a", "iout_b")
CORES        = ("vr_high", "vr_xhigh")

# A supply current below this is taken as a sign error in the deck.
IDD_FLOOR = -1e-12

LINE_RISE  = 0.1
LINE_START = 0.001
RAMP_END   = 0.99
SUPPLY_OK     = 0.99
SUPPLY_STEADY = 0.999


# ==== Helpers ===============================================================

def finals(wave, names):
    return {name: final_value(wave["time"], wave[name]) for name in names}


def core_flags(values):
    return {"started_high":  int(core_started(values["vr_high"])),
            "started_xhigh": int(core_started(values["vr_xhigh"]))}


def all_started(values):
    return started(values["iout_a"], values["iout_b"],
                   values["vr_high"], values["vr_xhigh"])


def peak_after(t, y, start):
    return float(np.max(np.asarray(y)[np.asarray(t) >= start]))


def supply_current(wave):
    idd = final_value(wave["time"], wave["idd"])
    if idd < IDD_FLOOR:
        raise ValueError(f"idd settles at {idd:g} A, the deck must report "
                         "the current drawn from the supply as positive")
    return idd


# ==== Benches ===============================================================

# Every output is judged under the one name iout, so it is printed once per output.
def operating(wave):
    values = finals(wave, OUTPUTS + CORES + ("vout_a", "vout_b"))
    figures = []
    if all_started(values):
        figures += [("iout", values[name] * NANO) for name in OUTPUTS]
    figures.append(("idd", supply_current(wave) * NANO))
    figures.append(("vout_min", min(values["vout_a"], values["vout_b"])))
    figures += list(core_flags(values).items())
    return figures


def line(wave):
    t, vdd = wave["time"], wave["vdd"]
    crossing_time(t, vdd, vdd[0] + LINE_RISE)
    # The window before the step ends where the supply starts to rise, so the
    # kick of a slow edge stays out of it.
    t_step = crossing_time(t, vdd, vdd[0] + LINE_START)
    window = 0.05 * (t[-1] - t[0])
    before = {name: window_mean(t, wave[name], t_step - window, t_step)
              for name in OUTPUTS + CORES}
    after  = finals(wave, OUTPUTS + CORES)
    delta_v = final_value(t, vdd) - vdd[0]
    if delta_v < LINE_RISE:
        raise ValueError(f"supply step settles at only {delta_v:g} V")

    figures = {"started": int(all_started(before) and all_started(after))}
    if figures["started"]:
        figures["line_pct"] = max(
            abs(after[name] - before[name])
            / (0.5 * (after[name] + before[name]) * delta_v) * 100
            for name in OUTPUTS)

        # The resistors hold still, so the ratio of the resistor voltages
        # tracks the transistor-caused drift of the weight I_A / I_B.
        ratio_before = before["vr_high"] / before["vr_xhigh"]
        ratio_after  = after["vr_high"] / after["vr_xhigh"]
        figures["weight_drift_pct"] = (abs(ratio_after - ratio_before)
                                       / ratio_before * 100)
    return figures


def powerdown(wave):
    return {"idd": supply_current(wave) * NANO}


def wakeup(wave):
    t = wave["time"]
    t_enable = crossing_time(t, wave["en"], 0.5 * final_value(t, wave["vdd"]))
    values = finals(wave, OUTPUTS + CORES)

    figures = {}
    if all_started(values):
        settled = max(last_exit(t, wave[name], values[name]) for name in OUTPUTS)
        figures["t_settle"] = (settled - t_enable) * MICRO
        figures["peak_ratio"] = max(peak_after(t, wave[name], t_enable)
                                    / values[name] for name in OUTPUTS)
    figures.update(core_flags(values))
    figures["idd_peak"] = peak_after(t, wave["idd"], t_enable) * MICRO
    return figures


def ramp(wave):
    t, vdd = wave["time"], wave["vdd"]
    t_ramp_end = crossing_time(t, vdd, RAMP_END * final_value(t, vdd))
    values = finals(wave, OUTPUTS + CORES)

    figures = {}
    if all_started(values):
        figures["t_settle"] = max(ramp_settle_time(t, wave[name], t_ramp_end)
                                  for name in OUTPUTS) * MICRO
    figures.update(core_flags(values))
    return figures


# Each event takes its settled values from the window that ends at the next
# event, because the end of the wave belongs to the last event only.
def rearm_event(t, wave, event, stop, window):
    if stop - window <= event:
        raise ValueError(f"{(stop - event) * MICRO:g} us after the event at "
                         f"{event * MICRO:g} us leave no settled window")
    values = {name: window_mean(t, wave[name], stop - window, stop)
              for name in OUTPUTS + CORES}
    if not all_started(values):
        return 0, None

    inside = (t >= event) & (t <= stop)
    settled = max(last_exit(t[inside], wave[name][inside], values[name])
                  for name in OUTPUTS)
    return 1, (settled - event) * MICRO


def rearm(wave):
    t, vdd, en = wave["time"], wave["vdd"], wave["en"]
    vdd_final = final_value(t, vdd)
    window = FINAL_FRACTION * (t[-1] - t[0])

    # enable pulse
    t_enable_low = crossing_time(t, en, 0.5 * vdd_final, rising=False)
    t_pulse = crossing_time(t, en, 0.5 * vdd_final, after=t_enable_low)

    # supply dip
    t_dip = crossing_time(t, vdd, SUPPLY_OK * vdd_final, rising=False,
                          after=t_pulse)
    t_back = crossing_time(t, vdd, SUPPLY_OK * vdd_final, after=t_dip)

    # The outputs follow the supply edge within nanoseconds, so the pulse is
    # judged up to the last sample before the supply starts to fall.
    steady = np.flatnonzero((t > t_pulse) & (t < t_dip)
                            & (vdd >= SUPPLY_STEADY * vdd_final))
    if steady.size == 0:
        raise ValueError("the supply never settles between the enable pulse "
                         "and the dip")
    t_dip_start = float(t[steady[-1]])

    figures = {}
    for name, event, stop in (("pulse", t_pulse, t_dip_start),
                              ("dip",   t_back,  t[-1])):
        started_flag, t_settle = rearm_event(t, wave, event, stop, window)
        figures[f"started_{name}"] = started_flag
        if t_settle is not None:
            figures[f"t_settle_{name}"] = t_settle
    return figures


# The reference current is read where the forced voltage on out_a passes the
# voltage that the next stage's diode sets on out_b.
def compliance(wave):
    t, vout, iout = wave["time"], wave["vout_a"], wave["iout_a"]
    v_load = final_value(t, wave["vout_b"])
    t_load = crossing_time(t, vout, v_load, rising=False)
    i_load = float(np.interp(t_load, t, iout))
    if i_load <= 0:
        raise ValueError(f"out_a sinks {i_load:g} A at the load's voltage")

    error = np.abs(np.asarray(iout) / i_load - 1)
    t_knee = crossing_time(t, error, BAND, after=t_load)
    v_knee = float(np.interp(t_knee, t, vout))
    return {"iout_load": i_load * NANO, "vout_load": v_load,
            "vout_knee": v_knee, "headroom": v_load - v_knee}


def mismatch(wave):
    values = finals(wave, OUTPUTS + CORES)
    figures = {"started": int(all_started(values))}
    if figures["started"]:
        figures["iout_a"] = values["iout_a"] * NANO
        figures["iout_b"] = values["iout_b"] * NANO
    return figures


BENCHES = {
    "operating": (operating, CORE_COLUMNS + ("idd", "vout_a", "vout_b")),
    "line":      (line,      CORE_COLUMNS + ("vdd",)),
    "powerdown": (powerdown, ("time", "idd")),
    "wakeup":    (wakeup,    CORE_COLUMNS + ("vdd", "en", "idd")),
    "ramp":      (ramp,      CORE_COLUMNS + ("vdd",)),
    "rearm":     (rearm,     CORE_COLUMNS + ("vdd", "en")),
    "compliance": (compliance, ("time", "vout_a", "iout_a", "vout_b")),
    "mismatch":  (mismatch,  CORE_COLUMNS),
}


# ==== Command line ==========================================================

def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.py")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("post.py: no FILE given and SIGNOFF_DIR is not set",
                  file=sys.stderr)
            return 2
        path = os.path.join(folder, "wave.txt")

    measure, columns = BENCHES[args.bench]
    try:
        figures = measure(read_wave(path, require=columns))
    except ValueError as error:
        print(f"post.py: {args.bench}: {error}", file=sys.stderr)
        return 2

    if isinstance(figures, dict):
        figures = list(figures.items())
    for name, value in figures:
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
