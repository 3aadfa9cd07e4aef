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
                            crossing_time, crossing_times, edge_start,
                            final_value, last_exit, ramp_settle_time,
                            window_mean)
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
RAMP_START = 0.01
RAMP_END   = 0.99
SUPPLY_OK  = 0.99
SUPPLY_TOP = 0.999
EDGE_STEP  = 1e-3

# The settled values of an event come from the last sixth of the time between
# the event and the next one. The events of a bench are spaced alike, so a
# shorter span after the last one means a wave that was cut short.
SETTLED_SHARE  = 1 / 6
SPAN_AGREEMENT = 0.9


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
# event, because the end of the wave belongs to the last event only. The
# settling time runs from the event instant, and the peaks are searched from
# start, which may lie before it so that a surge on a supply edge counts.
def judge_event(t, wave, event, stop, window=None, start=None):
    window = SETTLED_SHARE * (stop - event) if window is None else window
    if stop - window <= event:
        raise ValueError(f"{(stop - event) * MICRO:g} us after the event at "
                         f"{event * MICRO:g} us leave no settled window")
    values = {name: window_mean(t, wave[name], stop - window, stop)
              for name in OUTPUTS + CORES}
    if not all_started(values):
        return None

    start = event if start is None else start
    inside = (t >= start) & (t <= stop)
    settled = max(last_exit(t[inside], wave[name][inside], values[name])
                  for name in OUTPUTS)

    # The magnitude also catches an output current that reverses on a falling
    # supply edge.
    return {
        "t_settle":    max(0.0, settled - event) * MICRO,
        "peak_ratio":  max(np.max(wave[name][inside]) / values[name]
                           for name in OUTPUTS),
        "surge_ratio": max(np.max(np.abs(wave[name][inside])) / values[name]
                           for name in OUTPUTS),
    }


def check_spans(events):
    spans = [stop - event for event, stop in events]
    if min(spans) < SPAN_AGREEMENT * max(spans):
        raise ValueError(f"the events are followed by {min(spans) * MICRO:g} "
                         f"to {max(spans) * MICRO:g} us, not alike")


def worst_of_events(results, names):
    figures = {"started": int(all(result is not None for result in results))}
    if figures["started"]:
        for figure, name in names.items():
            figures[figure] = max(result[name] for result in results)
    return figures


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

    # The pulse is judged up to where the supply starts to fall.
    t_dip_start = edge_start(t, vdd, vdd_final, EDGE_STEP, rising=False,
                             after=t_pulse)

    # The peak after the dip is searched from where the supply leaves its
    # floor, because the kick fires on the rising edge itself.
    floor = float(np.min(vdd[(t >= t_dip) & (t <= t_back)]))
    t_rise = crossing_time(t, vdd, floor + RAMP_START * (vdd_final - floor),
                           after=t_dip)

    figures = {}
    for name, event, stop, start in (("pulse", t_pulse, t_dip_start, t_pulse),
                                     ("dip",   t_back,  t[-1],       t_rise)):
        result = judge_event(t, wave, event, stop, window, start=start)
        figures[f"started_{name}"] = int(result is not None)
        if result is not None:
            figures[f"t_settle_{name}"] = result["t_settle"]
            figures[f"peak_ratio_{name}"] = result["peak_ratio"]
    return figures


def pulse(wave):
    t, en = wave["time"], wave["en"]
    high = final_value(t, wave["vdd"])
    rises = crossing_times(t, en, 0.5 * high)
    falls = crossing_times(t, en, 0.5 * high, rising=False)
    if len(rises) < 2:
        raise ValueError("no enable pulse after the first enable edge")
    if len(falls) != len(rises) - 1 or falls[0] < rises[0]:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling enable "
                         "edges do not make pulses")

    # Each pulse is judged up to where en leaves its high level for the next
    # one, before the outputs respond.
    events = []
    for event, following in zip(rises[1:], falls[1:] + [None]):
        stop = t[-1]
        if following is not None:
            stop = crossing_time(t, en, SUPPLY_OK * high, rising=False,
                                 after=event)
        events.append((event, stop))
    check_spans(events)
    results = [judge_event(t, wave, event, stop) for event, stop in events]

    figures = worst_of_events(results, {"t_settle": "t_settle",
                                        "peak_ratio": "peak_ratio"})
    figures["pulses"] = len(results)
    figures["pulses_started"] = sum(result is not None for result in results)

    # A start runs from a rising edge of en to the next falling one. The
    # clamps' charge on each falling edge is printed apart, because it
    # belongs to entering power-down and not to a start.
    idd = np.asarray(wave["idd"])
    starts = [(rise, fall) for rise, fall in zip(rises, falls + [t[-1]])]
    figures["idd_peak"] = max(
        float(np.max(idd[(t >= rise) & (t < fall)])) for rise, fall in starts
    ) * MICRO
    figures["idd_entry"] = max(
        float(np.max(idd[(t >= fall) & (t < rise)]))
        for fall, rise in zip(falls, rises[1:])) * MICRO
    return figures


def step(wave):
    t, vdd = wave["time"], wave["vdd"]
    low, high = float(vdd[0]), float(np.max(vdd))
    if high - low < LINE_RISE:
        raise ValueError(f"supply step of only {high - low:g} V")
    middle = 0.5 * (low + high)
    t_enable = crossing_time(t, wave["en"], 0.5 * low)

    # Each step is timed at its middle, and its surge is searched from where
    # the supply leaves its level.
    up_start = edge_start(t, vdd, low, EDGE_STEP, after=t_enable)
    up = crossing_time(t, vdd, middle, after=up_start)
    down_start = edge_start(t, vdd, high, EDGE_STEP, rising=False, after=up)
    down = crossing_time(t, vdd, middle, rising=False, after=down_start)

    check_spans([(up, down_start), (down, t[-1])])
    results = [judge_event(t, wave, up, down_start, start=up_start),
               judge_event(t, wave, down, t[-1], start=down_start)]
    figures = worst_of_events(results, {"surge_ratio": "surge_ratio",
                                        "t_recover": "t_settle"})
    figures["idd_peak"] = peak_after(t, wave["idd"], t_enable) * MICRO
    return figures


def poweron(wave):
    t, vdd = wave["time"], wave["vdd"]
    level = float(np.max(vdd))
    ends = crossing_times(t, vdd, RAMP_END * level)
    starts = crossing_times(t, vdd, RAMP_START * level)
    if not ends:
        raise ValueError("the supply never ramps up")

    # Each ramp runs from 1% to 99% of the supply and is judged up to where
    # the supply falls for the next one. Its hold is counted from where the
    # supply reaches its level, because a slower ramp passes 99% earlier.
    ramps, holds = [], []
    for index, end in enumerate(ends):
        earlier = [time for time in starts if time < end]
        if not earlier:
            raise ValueError(f"the ramp ending at {end * MICRO:g} us does not "
                             "start from 0 V")
        stop = t[-1]
        if index + 1 < len(ends):
            stop = crossing_time(t, vdd, SUPPLY_OK * level, rising=False,
                                 after=end)
        top = crossing_time(t, vdd, SUPPLY_TOP * level, after=end)
        ramps.append((earlier[-1], end, stop))
        holds.append((top, stop))
    check_spans(holds)
    results = [judge_event(t, wave, end, stop, start=start)
               for start, end, stop in ramps]

    figures = worst_of_events(results, {"t_settle": "t_settle",
                                        "peak_ratio": "peak_ratio"})
    figures["ramps"] = len(results)
    for number, result in enumerate(results, start=1):
        if result is not None:
            figures[f"t_settle_ramp{number}"] = result["t_settle"]
            figures[f"peak_ratio_ramp{number}"] = result["peak_ratio"]
    figures["idd_peak"] = float(np.max(wave["idd"])) * MICRO
    return figures


# The kick stops where st last falls through half the supply. The release
# fraction is the core's resistor voltage there over its settled value, and the
# margin is the winning leg's current over the off-state current on st.
def release_margin(wave):
    t = wave["time"]
    high = final_value(t, wave["vdd"])
    t_enable = crossing_time(t, wave["en"], 0.5 * high)

    figures = {}
    for core in ("high", "xhigh"):
        st, vr = wave[f"st_{core}"], wave[f"vr_{core}"]
        falls = crossing_times(t, st, 0.5 * high, rising=False)
        falls = [fall for fall in falls if fall > t_enable]
        if not falls:
            raise ValueError(f"st_{core} never falls through half the supply "
                             "after the enable edge")
        vr_final = final_value(t, vr)
        if not core_started(vr_final):
            raise ValueError(f"core {core} settles at {vr_final * 1e3:g} mV "
                             "and never starts")
        figures[f"release_{core}"] = float(np.interp(falls[-1], t, vr)) / vr_final

        winning = final_value(t, wave[f"win_{core}"])
        off = final_value(t, wave[f"off_{core}"])
        if winning <= 0 or off <= 0:
            raise ValueError(f"core {core}: winning leg {winning:g} A and "
                             f"off-state current {off:g} A must both be "
                             "positive")
        figures[f"margin_{core}"] = winning / off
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
    "pulse":     (pulse,     CORE_COLUMNS + ("vdd", "en", "idd")),
    "step":      (step,      CORE_COLUMNS + ("vdd", "en", "idd")),
    "poweron":   (poweron,   CORE_COLUMNS + ("vdd", "idd")),
    "compliance": (compliance, ("time", "vout_a", "iout_a", "vout_b")),
    "mismatch":  (mismatch,  CORE_COLUMNS),
    "release_margin": (release_margin,
                       ("time", "vdd", "en", "st_high", "st_xhigh", "vr_high",
                        "vr_xhigh", "win_high", "off_high", "win_xhigh",
                        "off_xhigh")),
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
