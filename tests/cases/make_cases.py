# ----------------------------------------------------------------------------
# make_cases.py    Writes the generated test waves in this folder
# ----------------------------------------------------------------------------
# The hand-written garbled files beside these are not made here.

import os
import sys

import numpy as np

COLUMNS = ("time", "vdd", "en", "iout_a", "iout_b", "idd",
           "vr_high", "vr_xhigh", "vout_a", "vout_b")

HERE = os.path.dirname(os.path.abspath(__file__))


# ==== Shapes ================================================================

def ramp_to(t, final, start, stop, initial=0.0):
    return np.interp(t, [start, stop], [initial, final])


def write(folder, name, columns):
    rows = np.column_stack([columns[column] for column in COLUMNS])
    with open(os.path.join(folder, name), "w", encoding="ascii") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def steady(t, **values):
    columns = {"vdd": 1.0, "en": 1.0, "iout_a": 10e-9, "iout_b": 10e-9,
               "idd": 300e-9, "vr_high": 57e-3, "vr_xhigh": 57e-3,
               "vout_a": 0.45, "vout_b": 0.45}
    columns.update(values)
    columns = {name: np.broadcast_to(np.asarray(value, dtype=float), t.shape)
               for name, value in columns.items()}
    columns["time"] = t
    return columns


# ==== Operating point =======================================================

def operating_cases(folder):
    t = np.linspace(0, 1e-3, 101)

    def settled(final):
        return ramp_to(t, final, 0, 0.2e-3)

    write(folder, "operating_vout_a_low.txt", steady(
        t, iout_a=settled(10.5e-9), iout_b=settled(11.5e-9),
        idd=settled(320e-9), vr_high=settled(57e-3), vr_xhigh=settled(59e-3),
        vout_a=settled(0.41), vout_b=settled(0.47)))
    write(folder, "operating_vout_b_low.txt", steady(
        t, iout_a=settled(11.5e-9), iout_b=settled(10.5e-9),
        idd=settled(320e-9), vr_high=settled(59e-3), vr_xhigh=settled(57e-3),
        vout_a=settled(0.47), vout_b=settled(0.41)))
    write(folder, "operating_dead_xhigh.txt", steady(
        t, iout_a=settled(14.8e-9), iout_b=settled(9e-9),
        vr_high=settled(60e-3), vr_xhigh=settled(0.2e-3)))
    write(folder, "operating_dead_high.txt", steady(
        t, iout_a=settled(9e-9), iout_b=settled(14.8e-9),
        vr_high=settled(0.2e-3), vr_xhigh=settled(60e-3)))
    write(folder, "operating_negative_idd.txt", steady(t, idd=-320e-9))


# ==== Line step =============================================================
# The supply steps at 1.00 ms and the outputs move from 1.02 to 1.10 ms.

def line_cases(folder):
    t = np.linspace(0, 2e-3, 201)
    vdd = ramp_to(t, 1.2, 1.0e-3, 1.01e-3, initial=0.9)

    def moved(before, after):
        return ramp_to(t, after, 1.02e-3, 1.10e-3, initial=before)

    write(folder, "line_a_worse.txt", steady(
        t, vdd=vdd, en=vdd, iout_a=moved(10e-9, 10.2e-9),
        iout_b=moved(10e-9, 9.95e-9)))
    write(folder, "line_b_worse.txt", steady(
        t, vdd=vdd, en=vdd, iout_a=moved(10e-9, 10.05e-9),
        iout_b=moved(10e-9, 9.8e-9)))
    # A 100 us supply edge kicks the outputs by 30 % while it rises.
    slow = ramp_to(t, 1.2, 1.0e-3, 1.1e-3, initial=0.9)
    kick = 3e-9 * np.clip((t - 1.0e-3) / 0.1e-3, 0, 1) * (t < 1.1e-3)
    write(folder, "line_slow_edge.txt", steady(
        t, vdd=slow, en=slow, iout_a=moved(10e-9, 10.2e-9) + kick,
        iout_b=moved(10e-9, 10.1e-9) + kick))
    # The weight moves up in one case and down in the other.
    write(folder, "line_weight_up.txt", steady(
        t, vdd=vdd, en=vdd, vr_high=moved(57e-3, 57.57e-3)))
    write(folder, "line_weight_down.txt", steady(
        t, vdd=vdd, en=vdd, vr_xhigh=moved(57e-3, 58.14e-3)))
    write(folder, "line_dead_after.txt", steady(
        t, vdd=vdd, en=vdd, iout_a=moved(10e-9, 14.8e-9),
        vr_xhigh=moved(57e-3, 1e-3)))


# ==== Power-down ============================================================

def powerdown_cases(folder):
    t = np.linspace(0, 1e-3, 101)
    write(folder, "powerdown.txt", steady(
        t, vdd=1.2, en=0.0, iout_a=0.0, iout_b=0.0,
        idd=ramp_to(t, 2e-9, 0, 0.5e-3, initial=50e-9),
        vr_high=0.0, vr_xhigh=0.0, vout_a=0.0, vout_b=0.0))


# ==== Wake-up ===============================================================
# Enable rises from 100 to 101 us, so it crosses vdd/2 at 100.5 us.

def wakeup_cases(folder):
    t = np.linspace(0, 400e-6, 401)
    en = ramp_to(t, 1.0, 100e-6, 101e-6)

    def rising(final, stop):
        return ramp_to(t, final, 101e-6, stop)

    cores = {"vr_high": rising(57e-3, 121e-6), "vr_xhigh": rising(57e-3, 121e-6)}
    write(folder, "wakeup_b_slower.txt", steady(
        t, en=en, iout_a=rising(10e-9, 131e-6), iout_b=rising(11e-9, 181e-6),
        **cores))
    write(folder, "wakeup_a_slower.txt", steady(
        t, en=en, iout_a=rising(11e-9, 181e-6), iout_b=rising(10e-9, 131e-6),
        **cores))
    write(folder, "wakeup_dead_xhigh.txt", steady(
        t, en=en, iout_a=rising(14.8e-9, 131e-6), iout_b=rising(9e-9, 131e-6),
        vr_high=rising(60e-3, 121e-6), vr_xhigh=rising(0.1e-3, 121e-6)))


# ==== Supply ramp ===========================================================
# The supply ramps over 1 ms, so the ramp ends (99 %) at 0.99 ms.

def ramp_cases(folder):
    t = np.linspace(0, 3e-3, 301)
    vdd = ramp_to(t, 1.0, 0, 1e-3)

    def rising(final, stop):
        return ramp_to(t, final, 0, stop)

    cores = {"vdd": vdd, "en": vdd, "vr_high": rising(57e-3, 1e-3),
             "vr_xhigh": rising(57e-3, 1e-3)}
    write(folder, "ramp_b_slower.txt", steady(
        t, iout_a=rising(10e-9, 1.10e-3), iout_b=rising(10e-9, 1.20e-3),
        **cores))
    write(folder, "ramp_a_slower.txt", steady(
        t, iout_a=rising(10e-9, 1.20e-3), iout_b=rising(10e-9, 1.10e-3),
        **cores))
    write(folder, "ramp_settled_early.txt", steady(
        t, iout_a=rising(10e-9, 0.5e-3), iout_b=rising(10e-9, 0.5e-3),
        **cores))
    cores["vr_high"] = rising(0.1e-3, 1e-3)
    write(folder, "ramp_dead_high.txt", steady(
        t, iout_a=rising(14.8e-9, 1.10e-3), iout_b=rising(9e-9, 1.20e-3),
        **cores))


# ==== Mismatch ==============================================================

def mismatch_cases(folder):
    t = np.linspace(0, 1e-3, 101)
    vdd = 0.9
    write(folder, "mismatch_started.txt", steady(
        t, vdd=vdd, en=vdd, iout_a=9.2e-9, iout_b=12.4e-9))
    write(folder, "mismatch_dead.txt", steady(
        t, vdd=vdd, en=vdd, iout_a=14.8e-9, iout_b=9e-9, vr_xhigh=0.1e-3))


def main(folder=HERE):
    operating_cases(folder)
    line_cases(folder)
    powerdown_cases(folder)
    wakeup_cases(folder)
    ramp_cases(folder)
    mismatch_cases(folder)


if __name__ == "__main__":
    main(*sys.argv[1:])
