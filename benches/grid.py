#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# grid.py    Event benches over the supply and temperature ends
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import FIGURE, FIGURE_LINE, ROW_LINE, read_config  # noqa: E402
from rst import grid_table, source_state, title                    # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/squeezebias.toml"
OUT      = ROOT / "build" / "grid"
DOCUMENT = ROOT / "doc" / "grid.rst"

CORNERS = ["typical", "slow_cold", "fast_hot", "fs_hot", "sf_cold"]
BENCHES = ["wakeup", "pulse", "step", "poweron", "rearm"]
LONG    = "poweron_10ms"
TEMPS   = ["0", "70"]
SUPPLIES = ["0.9", "1.2"]

# The step bench sets its own supply, so it is swept over temperature only,
# and the long ramp runs at each corner's own supply and temperature.
SWEEPS = {bench: ["--at", "temp=" + ",".join(TEMPS),
                  "--at", "vdd=" + ",".join(SUPPLIES)] for bench in BENCHES}
SWEEPS["step"] = ["--at", "temp=" + ",".join(TEMPS)]
SWEEPS[LONG]   = ["--at", "tslow=10m"]
POINTS = {bench: len(TEMPS) * len(SUPPLIES) for bench in BENCHES}
POINTS["step"] = len(TEMPS)
POINTS[LONG]   = 1

SECTIONS = [
    ("wakeup",  "Wake-up",
     "The wakeup bench raises ``en`` with a real edge after power-down."),
    ("pulse",   "Enable pulses",
     "The pulse bench starts the reference, then pulses ``en`` low for 0.5, 1, 2, 5, 10, 20 and "
     "50 us, each followed by 300 us high. The figures are the worst over the pulses."),
    ("step",    "Supply steps",
     "The step bench holds ``en`` high and steps its own supply from 0.9 to 1.2 V and back in "
     "1 us each, 300 us apart, so it is run at both temperature ends only. surge_ratio is the "
     "largest magnitude of either output after either step over the value it settles to."),
    ("poweron", "Power-on ramps",
     "The poweron bench ramps the supply from 0 V over 10 us and, in a second transient, over "
     "1 ms, with ``en`` tied to the supply through 1 kohm. The figures are the worse of the two "
     "ramps, and those ending in ramp1 and ramp2 belong to the 10 us and the 1 ms ramp."),
    (LONG,      "Power-on ramp of 10 ms",
     "The poweron bench is run again at each corner's own supply and temperature with its slow "
     "ramp lengthened to 10 ms (``--at tslow=10m``), so the figures ending in ramp2 belong to "
     "the 10 ms ramp."),
    ("rearm",   "Re-arm",
     "The rearm bench pulses ``en`` low for 20 us and then dips the supply to 0.4 V for 50 us "
     "with ``en`` high."),
]

ANALYSIS = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.M)
WAKEUP_START = ".. wakeup table start"
WAKEUP_END   = ".. wakeup table end"


# ==== Runs ===================================================================

def plan(benches, corners):
    runs = []
    for corner in corners:
        for bench in BENCHES + [LONG]:
            if bench in benches:
                runs.append({"name": f"{bench}_{corner}", "bench": bench,
                             "corner": corner})
    return runs


def simulate(run):
    folder = OUT / run["name"]
    bench = "poweron" if run["bench"] == LONG else run["bench"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", run["corner"],
               *SWEEPS[run["bench"]], "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run["wall"] = time.monotonic() - start
    run["command"] = " ".join(command)
    (OUT / f"{run['name']}.log").write_text(completed.stdout + completed.stderr)

    # CPU time of every transient in the run's logs
    run["cpu"] = sum(float(value) for log in sorted(folder.glob("spec/*/*/run.log"))
                     for value in ANALYSIS.findall(log.read_text(errors="replace")))
    parse(run, bench, completed)
    return run


def parse(run, bench, completed):
    points, rows, problems = [], [], []
    for line in completed.stdout.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows.append((row.group(1), row.group(2), row.group(3).split("; see ")[0]))
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != run["corner"]:
            continue
        sweep = dict(item.split("=", 1) for item in match.group(3).split())
        pairs = [FIGURE.match(item) for item in match.group(4).split(", ")]
        if all(pairs):
            points.append((sweep, {pair.group(1): pair.group(2) for pair in pairs}, None))
        else:
            problem = match.group(4).split("; see ")[0]
            points.append((sweep, {}, problem))
            problems.append(problem)

    missing = POINTS[run["bench"]] - len(points)
    if missing > 0:
        problems.append(f"{missing} of {POINTS[run['bench']]} points printed no figure line")
    if completed.returncode not in (0, 1):
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-1:]
        problems.append(f"signoff sim exited with {completed.returncode}: {' '.join(tail)}")
    run.update(points=points, rows=rows, problems=problems)


# ==== Tables =================================================================

def point_label(run, sweep, corners):
    corner = corners[run["corner"]]
    temp = float(sweep.get("temp", corner["temp"]))
    supply = f"{float(sweep.get('vdd', corner['vdd'])):g} V"
    if run["bench"] == "step":
        supply = "0.9 to 1.2 V"
    return f"{temp:g} C, {supply}"


def process_label(corner):
    return f"{corner['process']}, {corner.get('res', 'nominal')}"


def figure_table(runs, corners):
    names = []
    for run in runs:
        for _, figures, _ in run["points"]:
            names += [name for name in figures if name not in names]
    rows = []
    for run in runs:
        for sweep, figures, problem in run["points"]:
            cells = [figures.get(name, "none") for name in names]
            rows.append([run["corner"], point_label(run, sweep, corners), *cells,
                         problem or ""])
        for problem in run["problems"]:
            if not any(problem == point[2] for point in run["points"]):
                rows.append([run["corner"], "run", *[""] * len(names), problem])
    if not any(row[-1] for row in rows):
        rows = [row[:-1] for row in rows]
        return grid_table(["Corner", "Point", *names], rows)
    return grid_table(["Corner", "Point", *names, "Problem"], rows)


def wakeup_table(runs, corners):
    heads = [f"{temp} C, {supply} V" for temp in TEMPS for supply in SUPPLIES]
    rows = []
    for run in runs:
        cells = {}
        for sweep, figures, problem in run["points"]:
            key = f"{float(sweep['temp']):g} C, {float(sweep['vdd']):g} V"
            if problem:
                cells[key] = "not measured"
            elif "t_settle" in figures and "peak_ratio" in figures:
                cells[key] = (f"{float(figures['t_settle']):.0f} us, "
                              f"{float(figures['peak_ratio']):.2f}")
            else:
                cells[key] = "not started"
        rows.append([process_label(corners[run["corner"]]),
                     *[cells.get(head, "not run") for head in heads]])
    return grid_table(["Process, resistors and capacitors", *heads], rows)


# ==== Document ===============================================================

def write_document(runs, config, benches, corners_run, workers):
    corners = {corner["name"]: corner for corner in config["corner"]}
    state = source_state(ROOT)
    drawn = sorted(cell["name"] for cell in config["cell"] if cell.get("layout"))
    netlists = f"{', '.join(drawn)} extracted from their layouts (capacitance only)"
    if set(drawn) < set(config["leaves"]):
        netlists += " and the other leaves from their schematics"

    parts = [
        ".. Generated by benches/grid.py (make grid) from the runs under build/grid. Do not edit.",
        "",
        title("squeezebias event grid", over=True),
        "",
        title("1 Points"),
        "",
        "The start-up of squeezebias must hold at every corner's process at both supply ends and "
        "both temperature ends, not at the sign-off corners alone. CI runs the wakeup bench over "
        "that grid and the event benches at the five corners only, because the event benches are "
        "long. This record runs each event bench at 0 and 70 C and at 0.9 and 1.2 V with the "
        "process, resistors and capacitors of each corner, and a 10 ms power-on ramp at each "
        "corner. It is kept out of CI and is made by ``make grid``.",
        "",
    ]
    if set(benches) < set(BENCHES + [LONG]) or set(corners_run) < set(CORNERS):
        chosen = ", ".join(bench for bench in BENCHES + [LONG] if bench in benches)
        where = "" if set(corners_run) == set(CORNERS) else f" at {', '.join(corners_run)}"
        parts += [
            f"This record holds only the {chosen} runs{where}, a part of the full grid, and "
            "the sections of the other benches say that they were not run.",
            "",
        ]
    parts += [
        f"Every figure below comes from {netlists}, at {state}, simulated by ``signoff sim`` on "
        f"``{CONFIG}``, one run a bench and corner with {workers} runs at a time. Each run's decks, "
        "logs and figures are kept under ``build/grid/BENCH_CORNER``. Times are in us, currents "
        "in uA and ratios are to the settled output. A figure given as none was not printed, "
        "because a core did not start after the event.",
        "",
        "The process, resistors and capacitors of each corner are listed in the following table.",
        "",
        grid_table(["Corner", "Process", "Resistors and capacitors"],
                   [[name, corners[name]["process"], corners[name].get("res", "nominal")]
                    for name in CORNERS]),
        "",
    ]

    number = 2
    for bench, heading, text in SECTIONS:
        selected = [run for run in runs if run["bench"] == bench]
        parts += [title(f"{number} {heading}"), "", text, ""]
        number += 1
        if bench == "wakeup":
            parts += ["The settling time and the peak over the settled output at each point are "
                      "given in the following table, which the datasheet includes.", "",
                      WAKEUP_START, ""]
            if selected:
                parts += [wakeup_table(selected, corners), ""]
            else:
                parts += ["The wakeup bench was not run in this record.", ""]
            parts += [WAKEUP_END, ""]
        if selected:
            parts += ["Every figure printed at each point is listed in the following table.", "",
                      figure_table(selected, corners), ""]
        elif bench != "wakeup":
            parts += ["This bench was not run in this record.", ""]

    verdicts, failures = [], []
    for run in runs:
        for row, status, detail in run["rows"]:
            verdicts.append([run["name"], row, status, detail])
            if not status.startswith("met"):
                failures.append([run["name"], row, status, detail])
        failures += [[run["name"], "", "not run", problem] for problem in run["problems"]]

    parts += [
        title(f"{number} Rows"),
        "",
        "Each row of ``signoff/squeezebias.toml`` on these benches is judged by ``signoff sim`` "
        "over the points of each run, including rows that CI holds at the corners alone.",
        "",
        "The verdicts are listed in the following table.",
        "",
        grid_table(["Run", "Row", "Verdict", "Worst and where"], verdicts) if verdicts
        else "No run printed a verdict.",
        "",
        title(f"{number + 1} Failures"),
        "",
    ]
    if failures:
        parts += ["Rows that are missed or not measured, and runs or points that could not be "
                  "read, are listed in the following table.", "",
                  grid_table(["Run", "Row", "Verdict", "Detail"], failures), ""]
    else:
        parts += ["Every row was met and every point was read.", ""]

    parts += [
        title(f"{number + 2} Run time"),
        "",
        "The wall time of each run and the CPU time that its ngspice runs logged are given in "
        "the following table.",
        "",
        grid_table(["Run", "Points", "CPU time", "Wall time"],
                   [[run["name"], str(POINTS[run["bench"]]), f"{run['cpu']:.0f} s",
                     f"{run['wall']:.0f} s"] for run in runs]),
        "",
        "The runs were made by the following commands.",
        "",
        ".. code-block:: text",
        "",
        *[f"   {run['command']}" for run in runs],
    ]
    DOCUMENT.write_text("\n".join(parts) + "\n")


# ==== Main ===================================================================

def main():
    parser = argparse.ArgumentParser(prog="grid.py")
    parser.add_argument("--benches", default=",".join(BENCHES + [LONG]),
                        help="benches to run, with commas between them")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners to run, with commas between them")
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args()
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    unknown = sorted(set(benches) - set(BENCHES + [LONG])) + sorted(set(corners) - set(CORNERS))
    if unknown:
        parser.error(f"unknown bench or corner {', '.join(unknown)}")
    if args.workers < 1:
        parser.error("workers must be at least 1")

    config = read_config(CONFIG)
    runs = plan(benches, corners)
    OUT.mkdir(parents=True, exist_ok=True)

    # The pool keeps the order of the plan in its results.
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for run in pool.map(simulate, runs):
            print(f"grid: {run['name']}: {len(run['points'])} points, "
                  f"{len(run['problems'])} problems, {run['wall']:.0f} s", flush=True)

    write_document(runs, config, benches, [c for c in CORNERS if c in corners], args.workers)
    print(f"grid: wrote {DOCUMENT.relative_to(ROOT)}")
    return 1 if any(run["problems"] for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
