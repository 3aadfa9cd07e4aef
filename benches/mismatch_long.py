#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_long.py    Long mismatch and tempco spread runs
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rst import grid_table, source_state, title  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/squeezebias.toml"
OUT      = ROOT / "build" / "mismatch_long"
DOCUMENT = ROOT / "doc" / "mismatch.rst"
PICTURE  = ROOT / "doc" / "mismatch_iout.png"
TEMPCO_PICTURE = ROOT / "doc" / "mismatch_tempco.png"

MISMATCH_CORNER = "slow_cold"
TEMPCO_CORNERS  = ["typical", "slow_cold"]
FULL_SAMPLES    = 300
FULL_TEMPCO     = 30
TEMPCO_LIMITS   = [400, 200]
TEMPCO_POINTS   = 4

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ROW_LINE    = re.compile(r"^row (\w+), ([^:]+): (.*)$")
ANALYSIS    = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.M)


# ==== Runs ===================================================================

def limit_workers(workers):
    # Pin to as many CPUs as workers, so the tempco bench sizes its own pool
    # from the affinity and never runs more simulations than asked for.
    cpus = sorted(os.sched_getaffinity(0))[:workers]
    os.sched_setaffinity(0, cpus)
    return len(cpus)


def signoff_sim(bench, corners, samples, jobs, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs),
               "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{bench}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} exited with {completed.returncode}:\n"
                           + (completed.stdout + completed.stderr)[-2000:])
    rows = [match.groups() for match in map(ROW_LINE.match, completed.stdout.splitlines())
            if match]
    return " ".join(command), rows, wall


def read_figures(path):
    if not path.is_file():
        return {}, [f"{path.relative_to(ROOT)} is missing"]
    figures, other = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.strip():
            other.append(line.strip())
    return figures, other


def sample_folders(folder, bench, corner, samples):
    return [(number, folder / "spec" / bench / f"{corner}_sample_{number}")
            for number in range(1, samples + 1)]


# ==== Statistics =============================================================

def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        return None
    mean = values.mean()
    sigma = values.std(ddof=1)
    return {"mean": mean, "sigma": sigma, "ratio": sigma / mean,
            "low": values.min(), "high": values.max()}


def collect_mismatch(folder, samples):
    currents = {"iout_a": [], "iout_b": []}
    started, failures, analysis = 0, [], []
    for number, sample in sample_folders(folder, "mismatch", MISMATCH_CORNER, samples):
        figures, other = read_figures(sample / "post.log")
        log = sample / "run.log"
        match = ANALYSIS.search(log.read_text(errors="replace")) if log.is_file() else None
        if match:
            analysis.append(float(match.group(1)))
        if "started" not in figures:
            failures.append((f"mismatch sample {number}", "; ".join(other[:2]) or "no figures"))
            continue
        if figures["started"] != 1:
            failures.append((f"mismatch sample {number}", "did not start"))
            continue
        if not all(name in figures for name in currents):
            failures.append((f"mismatch sample {number}", "started without output currents"))
            continue
        started += 1
        for name in currents:
            currents[name].append(figures[name])
    return currents, started, failures, analysis


def collect_tempco(folder, samples):
    results, failures, cpu = {}, [], []
    for corner in TEMPCO_CORNERS:
        values = []
        for number, sample in sample_folders(folder, "tempco", corner, samples):
            figures, other = read_figures(sample / "command.log")
            if "cpu_s" in figures:
                cpu.append(figures["cpu_s"])
            if "tc_ppm" in figures:
                values.append(figures["tc_ppm"])
            else:
                problem = next((line for line in other if line.startswith("tempco:")),
                               "no tc_ppm printed")
                failures.append((f"tempco {corner} sample {number}",
                                 problem.split(" (see ")[0]))
        nominal, _ = read_figures(folder / "spec" / "tempco" / corner / "command.log")
        results[corner] = {"values": values, "nominal": nominal.get("tc_ppm")}
    return results, failures, cpu


# ==== Picture ================================================================

def draw_histogram(currents):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for axis, name in zip(axes, ("iout_a", "iout_b")):
        axis.hist(currents[name], bins=20, color="0.4")
        axis.set_xlabel(f"{name} (nA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=90, metadata={
        "Software": None, "Description": "Generated by benches/mismatch_long.py"})
    plt.close(figure)
    return True


def draw_tempco(results):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False
    figure, axis = plt.subplots(figsize=(7, 2.6))
    for row, corner in enumerate(TEMPCO_CORNERS):
        values = np.asarray(results[corner]["values"])
        axis.plot(values, np.full(values.size, row), "o", color="0.3", markersize=4)
        if results[corner]["nominal"] is not None:
            axis.plot(results[corner]["nominal"], row, "D", color="tab:red", markersize=6)
    for limit in TEMPCO_LIMITS:
        axis.axvline(limit, color="0.5", linestyle=":")
    axis.set_yticks(range(len(TEMPCO_CORNERS)), TEMPCO_CORNERS)
    axis.set_ylim(-0.6, len(TEMPCO_CORNERS) - 0.4)
    axis.set_xlabel("tc_ppm (ppm/C), samples and nominal")
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(TEMPCO_PICTURE, dpi=90, metadata={
        "Software": None, "Description": "Generated by benches/mismatch_long.py"})
    plt.close(figure)
    return True


# ==== Document ===============================================================

def netlists():
    with open(ROOT / CONFIG, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = sorted(cell["name"] for cell in cells if cell.get("layout"))
    with open(ROOT / CONFIG, "rb") as handle:
        leaves = tomllib.load(handle)["library"]["cells"]
    if not drawn:
        return "the schematic netlists"
    if set(drawn) >= set(leaves):
        return f"{', '.join(drawn)} extracted from their layouts (capacitance only)"
    return (f"{', '.join(drawn)} extracted from their layouts (capacitance only) and the "
            "other leaves from their schematics")


def number(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def write_document(mismatch, tempco, commands, pictured, timing, tempco_pictured):
    samples, currents, started, failures, rows = mismatch
    tempco_samples, tempco_results, tempco_failures, tempco_rows = tempco
    state = source_state(ROOT)

    output_rows = []
    for name in ("iout_a", "iout_b"):
        stats = spread(currents[name])
        if stats is None:
            output_rows.append([name, "too few samples", "", "", "", ""])
            continue
        output_rows.append([name, number(stats["mean"]), number(stats["sigma"], 3),
                            number(stats["ratio"], 3), number(3 * stats["ratio"], 3),
                            f"{number(stats['low'])} to {number(stats['high'])}"])

    tempco_table = []
    for corner in TEMPCO_CORNERS:
        values = np.asarray(tempco_results[corner]["values"])
        stats = spread(values)
        tempco_table.append([
            corner, number(tempco_results[corner]["nominal"]),
            f"{values.size} of {tempco_samples}",
            number(stats["mean"]) if stats else "none",
            number(stats["sigma"], 3) if stats else "none",
            number(values.max()) if values.size else "none",
            *[str(int(np.sum(values > limit))) for limit in TEMPCO_LIMITS]])

    row_table = [[name, status, detail.split("; see ")[0]] for name, status, detail in rows]
    row_table += [[name, status, detail.split("; see ")[0]]
                  for name, status, detail in tempco_rows]

    short = []
    if samples < FULL_SAMPLES or tempco_samples < FULL_TEMPCO:
        short = [f"This record holds {samples} mismatch samples and {tempco_samples} tempco samples "
                 f"at each corner, fewer than the {FULL_SAMPLES} and {FULL_TEMPCO} of the full run "
                 "(``make mismatch-long``), so it shows only that the target works.", ""]

    parts = [
        ".. Generated by benches/mismatch_long.py (make mismatch-long) from the runs under "
        "build/mismatch_long. Do not edit.",
        "",
        title("squeezebias mismatch runs", over=True),
        "",
        title("1 Output spread at slow_cold"),
        "",
        "The output of squeezebias is the difference of two core currents, so a mismatch error in "
        "either branch is magnified at the output. The mismatch bench starts the reference from "
        "power-down with the kit's mismatch sections on and reads both outputs once they settle. "
        f"It is run at {MISMATCH_CORNER} (ss, res and cap high, 0.9 V, 0 C) with fixed seeds, one a sample "
        "(seed 1 to N). A sample counts as started only if both cores carry at least half their design "
        "current and both outputs lie within 6 to 15 nA.",
        "",
        *short,
        f"Every figure in this document comes from {netlists()}, at {state}, simulated by "
        "``signoff sim``. Each sample's deck, log and figures are kept under "
        "``build/mismatch_long/mismatch/spec/mismatch/slow_cold_sample_N``.",
        "",
        f"Of {samples} samples, {started} started. The spread of the outputs over the started samples "
        "is given in the following table (sigma with N - 1, currents in nA).",
        "",
        grid_table(["Output", "Mean", "Sigma", "Sigma / mean", "3 sigma / mean", "Range"], output_rows),
        "",
    ]
    if pictured:
        parts += ["The histogram of both outputs over the started samples is shown below.", "",
                  f".. image:: {PICTURE.name}", "   :alt: Histogram of iout_a and iout_b", ""]
    else:
        parts += ["No histogram was drawn, because matplotlib could not be imported.", ""]

    parts += [
        title("2 Temperature coefficient under mismatch"),
        "",
        "The tempco bench restores the card temperature coefficient of res_xhigh_po and steps each "
        "sample from 0 to 70 C in eight points. The box-method coefficient of the worse output is "
        "taken for each sample. A sample whose outputs do not start or settle at any point gives no "
        "figure and is listed in section 4. The nominal column is the same bench without mismatch. "
        "The runs are kept under ``build/mismatch_long/tempco/spec/tempco/CORNER_sample_N``.",
        "",
        "The spread of tc_ppm (ppm/C) over the samples is given in the following table.",
        "",
        grid_table(["Corner", "Nominal", "Samples read", "Mean", "Sigma", "Worst",
                    *[f"Over {limit}" for limit in TEMPCO_LIMITS]], tempco_table),
        "",
    ]
    if tempco_pictured:
        parts += ["Each sample's tc_ppm is shown below, with the nominal run as a diamond and the "
                  "limits of 200 and 400 ppm/C dotted.", "",
                  f".. image:: {TEMPCO_PICTURE.name}", "   :alt: tc_ppm of each sample", ""]
    parts += [
        title("3 Rows"),
        "",
        "The verdicts of ``signoff sim`` on the rows of these benches are listed in the following "
        "table. The tempco rows judge the nominal run only.",
        "",
        grid_table(["Row", "Verdict", "Worst and where"], row_table),
        "",
        title("4 Failures"),
        "",
    ]
    every_failure = failures + tempco_failures
    if every_failure:
        parts += ["The samples that did not start, gave no figure or could not be read are listed in "
                  "the following table.", "",
                  grid_table(["Sample", "Problem"], [list(item) for item in every_failure]), ""]
    else:
        parts += ["Every sample started and gave its figures.", ""]

    parts += [
        title("5 Run time"),
        "",
        "The run time of these records is given in the following table. The mismatch figure is "
        "the CPU time that ngspice logged for one sample, and the tempco figure is the CPU time of one sample "
        "with its 16 temperature points.",
        "",
        grid_table(["Run", "Per sample", "Wall time of the run"], timing),
        "",
        "The runs were made by the following commands.",
        "",
        ".. code-block:: text",
        "",
        *[f"   {command}" for command in commands],
    ]
    DOCUMENT.write_text("\n".join(parts) + "\n")


# ==== Main ===================================================================

def main():
    parser = argparse.ArgumentParser(prog="mismatch_long.py")
    parser.add_argument("--samples", type=int, default=FULL_SAMPLES)
    parser.add_argument("--tempco-samples", type=int, default=FULL_TEMPCO)
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args()
    if min(args.samples, args.tempco_samples, args.workers) < 1:
        parser.error("samples and workers must be at least 1")

    workers = limit_workers(args.workers)
    tempco_jobs = max(1, workers // min(TEMPCO_POINTS, workers))

    try:
        mismatch_folder = OUT / "mismatch"
        command, rows, wall = signoff_sim("mismatch", [MISMATCH_CORNER], args.samples,
                                          workers, mismatch_folder)
        currents, started, failures, analysis = collect_mismatch(mismatch_folder, args.samples)
        commands = [command]
        print(f"mismatch_long: mismatch: {started} of {args.samples} started, {wall:.0f} s")

        tempco_folder = OUT / "tempco"
        command, tempco_rows, tempco_wall = signoff_sim(
            "tempco", TEMPCO_CORNERS, args.tempco_samples, tempco_jobs, tempco_folder)
        tempco_results, tempco_failures, cpu = collect_tempco(tempco_folder, args.tempco_samples)
        commands.append(command)
        print(f"mismatch_long: tempco: {len(tempco_failures)} samples without a figure, "
              f"{tempco_wall:.0f} s")
    except (RuntimeError, OSError) as problem:
        print(f"mismatch_long: {problem}", file=sys.stderr)
        return 2

    timing = [
        [f"mismatch, {args.samples} samples, -j {workers}",
         f"{np.mean(analysis):.2f} s" if analysis else "not read", f"{wall:.0f} s"],
        [f"tempco, {args.tempco_samples} samples at {len(TEMPCO_CORNERS)} corners and nominal, "
         f"-j {tempco_jobs}", f"{np.mean(cpu):.1f} s" if cpu else "not read",
         f"{tempco_wall:.0f} s"]]

    pictured = draw_histogram(currents) if started else False
    tempco_pictured = draw_tempco(tempco_results)
    write_document((args.samples, currents, started, failures, rows),
                   (args.tempco_samples, tempco_results, tempco_failures, tempco_rows),
                   commands, pictured, timing, tempco_pictured)
    print(f"mismatch_long: wrote {DOCUMENT.relative_to(ROOT)}")
    unread = [item for item in failures + tempco_failures
              if any(word in item[1] for word in ("missing", "ngspice", "no figures", "no tc_ppm"))]
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
