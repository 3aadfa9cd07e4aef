#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py    Curves of the datasheet from one named run
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure.wave import read_wave                         # noqa: E402
from grid import DOCUMENT, WAKEUP_END, WAKEUP_START        # noqa: E402

import matplotlib                   # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402

CONFIG   = "signoff/squeezebias.toml"
CORNERS  = ["typical", "slow_cold", "fast_hot", "fs_hot", "sf_cold"]
SUPPLIES = [0.9, 1.0, 1.1, 1.2]
DIPS     = [0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
BENCHES  = ["tempco", "compliance", "wakeup", "ramp", "rearm"]
COLORS   = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red",
            "fs_hot": "tab:orange", "sf_cold": "tab:cyan"}
NANO     = 1e9
MICRO    = 1e6

RUN_FOLDER    = ROOT / "build" / "datasheet"
FIGURE_FOLDER = ROOT / "doc" / "figures"


class DatasheetError(Exception):
    pass


# ==== Runs ==================================================================

def simulate(out, benches, jobs, extra=()):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS),
               "--out", str(out), "-j", str(jobs), *extra]
    print(" ".join(command), flush=True)
    # Exit status 1 means only that a row was missed, and the misses are the
    # pending list's. Every curve still needs its wave file below.
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode not in (0, 1):
        raise DatasheetError(f"signoff sim exited with {result.returncode}")


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def printed_value(log, name):
    matches = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)\s*$" % name,
                         log.read_text(errors="replace"), re.M)
    if not matches:
        raise DatasheetError(f"{log}: no value of {name}")
    return float(matches[-1])


# ==== Curves ================================================================

def temperature_curves(run):
    curves = {}
    for corner in CORNERS:
        folder = bench_folder(run, "tempco", corner)
        for variant in ("card", "stock"):
            points = sorted(folder.glob(f"{variant}_*C"))
            if not points:
                raise DatasheetError(f"{folder}: no {variant} points")
            temperatures = [printed_value(point / "run.log", "temp_sim") for point in points]
            currents = [printed_value(point / "run.log", "iout_a") * NANO for point in points]
            curves[corner, variant] = (np.array(temperatures), np.array(currents))
    return curves


def supply_curves(run):
    curves = {}
    for corner in CORNERS:
        supplies, currents = [], []
        for vdd in SUPPLIES:
            folder = bench_folder(run, "operating", f"{corner}_vdd_{vdd:.1f}")
            wave = read_wave(folder / "wave.txt", require=("time", "iout_a"))
            tail = wave["time"] >= 0.95 * wave["time"][-1]
            supplies.append(vdd)
            currents.append(float(np.mean(wave["iout_a"][tail])) * NANO)
        curves[corner] = (np.array(supplies), np.array(currents))
    return curves


def finish(axis, xlabel, columns):
    axis.set_xlabel(xlabel)
    axis.set_ylabel("out_a (nA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=columns)


def plot_temperature(curves, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        for variant, style in (("card", "-"), ("stock", ":")):
            temperature, current = curves[corner, variant]
            label = corner if variant == "card" else None
            axis.plot(temperature, current, style, color=COLORS[corner], marker=".",
                      label=label)
    axis.plot([], [], "k-", label="card coefficient")
    axis.plot([], [], "k:", label="stock ngspice")
    finish(axis, "Temperature (C)", 2)
    save(figure, path)


def plot_supply(curves, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        vdd, current = curves[corner]
        axis.plot(vdd, current, "-", marker=".", color=COLORS[corner], label=corner)
    finish(axis, "vdd (V)", 3)
    save(figure, path)


def plot_compliance(run, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        folder = bench_folder(run, "compliance", corner)
        wave = read_wave(folder / "wave.txt", require=("time", "vout_a", "iout_a"))
        sweep = wave["time"] > 0.6e-3
        axis.plot(wave["vout_a"][sweep], wave["iout_a"][sweep] * NANO,
                  color=COLORS[corner], label=corner)
        knee = printed_value(folder / "post.log", "vout_knee")
        axis.axvline(knee, color=COLORS[corner], linestyle=":", linewidth=0.8)
    axis.set_xlim(0, 1.2)
    finish(axis, "Voltage on out_a (V)", 3)
    save(figure, path)


def plot_events(run, bench, path, columns):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    for corner in CORNERS:
        wave = read_wave(bench_folder(run, bench, corner) / "wave.txt",
                         require=("time", "iout_a", "iout_b", *columns))
        time = wave["time"] * MICRO
        for column, style in zip(columns, ("-", "--")):
            top.plot(time, wave[column], style, color=COLORS[corner], linewidth=0.8)
        bottom.plot(time, wave["iout_a"] * NANO, color=COLORS[corner], label=corner)
        bottom.plot(time, wave["iout_b"] * NANO, color=COLORS[corner], linestyle=":")
    top.set_ylabel(" and ".join(columns) + " (V)")
    bottom.set_ylabel("out_a, out_b (nA)")
    bottom.set_xlabel("Time (us)")
    bottom.set_ylim(0, 40)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    bottom.legend(fontsize=7, ncol=3)
    save(figure, path)


def dip_curves(run):
    """Settling time after the supply dip against the dip's floor, one list
    a corner; a dip after which the outputs never settled gives None."""
    curves = {}
    for corner in CORNERS:
        times = []
        for vdip in DIPS:
            log = bench_folder(run, "rearm", f"{corner}_vdip_{vdip}") / "post.log"
            if printed_value(log, "started_dip") == 1:
                times.append(printed_value(log, "t_settle_dip"))
            else:
                times.append(None)
        curves[corner] = times
    return curves


def plot_dips(curves, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        settled = [(v, t) for v, t in zip(DIPS, curves[corner]) if t is not None]
        missed = [v for v, t in zip(DIPS, curves[corner]) if t is None]
        if settled:
            axis.plot(*zip(*settled), "-", marker=".", color=COLORS[corner], label=corner)
        if missed:
            axis.plot(missed, [300] * len(missed), "x", color=COLORS[corner])
    axis.axhline(200, color="grey", linestyle="--", linewidth=0.8, label="rearm row limit")
    axis.set_xlabel("Supply floor of the 50 us dip (V)")
    axis.set_ylabel("Settling after the dip (us)")
    axis.set_ylim(0, 320)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, path)


# The wake-up grid of section 6 is included from the grid record, so that
# record must hold its table.
def check_grid_record():
    if not DOCUMENT.is_file():
        raise DatasheetError(f"{DOCUMENT.relative_to(ROOT)} is missing, run make grid")
    text = DOCUMENT.read_text()
    if WAKEUP_START not in text or WAKEUP_END not in text:
        raise DatasheetError(f"{DOCUMENT.relative_to(ROOT)} holds no wake-up table")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet.py: wrote {path.relative_to(ROOT)}")


# ==== Main ==================================================================

def main():
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs already finished in build/datasheet")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    benches_run = RUN_FOLDER / "benches"
    supply_run = RUN_FOLDER / "supply"
    dip_run = RUN_FOLDER / "dips"
    try:
        check_grid_record()
        runs = [(benches_run, BENCHES, ()),
                (supply_run, ["operating"],
                 ("--at", "vdd=" + ",".join(f"{vdd:.1f}" for vdd in SUPPLIES))),
                (dip_run, ["rearm"],
                 ("--at", "vdip=" + ",".join(str(vdip) for vdip in DIPS)))]
        for folder, benches, extra in runs:
            if not (args.reuse and (folder / "spec" / "values.csv").is_file()):
                simulate(folder, benches, args.jobs, extra)

        FIGURE_FOLDER.mkdir(parents=True, exist_ok=True)
        plot_temperature(temperature_curves(benches_run), FIGURE_FOLDER / "iout_temperature.png")
        plot_supply(supply_curves(supply_run), FIGURE_FOLDER / "iout_supply.png")
        plot_compliance(benches_run, FIGURE_FOLDER / "iout_vout.png")
        plot_events(benches_run, "wakeup", FIGURE_FOLDER / "wakeup.png", ("en",))
        plot_events(benches_run, "ramp", FIGURE_FOLDER / "ramp.png", ("vdd",))
        plot_events(benches_run, "rearm", FIGURE_FOLDER / "rearm.png", ("vdd", "en"))
        plot_dips(dip_curves(dip_run), FIGURE_FOLDER / "rearm_dip_floor.png")
    except (DatasheetError, ValueError, OSError) as problem:
        print(f"datasheet.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
