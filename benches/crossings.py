#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Short benches at the crossing corners
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rst import grid_table, source_state, title  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "benches/crossings.toml"
OUT      = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
BENCHES  = ["operating", "powerdown", "wakeup", "rearm"]
CORNERS  = ["slow_cold", "fast_hot_low", "fast_cold_res_high", "slow_hot_res_low"]
JOBS     = 2

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
ROW_LINE    = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE      = re.compile(r"^(\w+)=([-+0-9.eE]+|nan|inf)$")


# ==== Configuration ==========================================================

def read_config(path, seen=None):
    seen = set() if seen is None else seen
    path = (ROOT / path).resolve()
    if path in seen:
        return {"corner": [], "spec": [], "cell": [], "leaves": []}
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": list(data.get("corner", [])),
              "spec": list(data.get("spec", [])),
              "cell": list(data.get("cell", [])),
              "leaves": list(data.get("library", {}).get("cells", []))}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(name, seen)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
        merged["cell"] += inner["cell"]
        merged["leaves"] += inner["leaves"]
    return merged


def describe(corner):
    passives = corner.get("res", "nominal")
    return [corner["name"], corner["process"], passives,
            f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]


# ==== Runs ===================================================================

def run_corner(corner):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner,
               "-j", str(JOBS), "--out", str(folder.relative_to(ROOT))]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True,
                               text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}.log").write_text(completed.stdout + completed.stderr)
    return " ".join(command), completed


def parse(corner, completed):
    figures, rows, problems = [], [], []
    for line in completed.stdout.splitlines():
        row = ROW_LINE.match(line)
        if row:
            detail = row.group(3).split("; see ")[0]
            rows.append((row.group(1), row.group(2), detail))
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in BENCHES or match.group(2) != corner:
            continue
        bench, sweep, text = match.group(1), match.group(3).strip(), match.group(4)
        run = f"{bench}/{corner}" + (f" {sweep}" if sweep else "")
        pairs = [FIGURE.match(item) for item in text.split(", ")]
        if all(pairs):
            figures.append((run, ", ".join(f"{pair.group(1)} = {pair.group(2)}"
                                           for pair in pairs)))
        else:
            figures.append((run, "no figures"))
            problems.append((run, text.split("; see ")[0]))

    # A run that printed nothing for a bench could not be read
    printed = {run.split("/")[0] for run, _ in figures}
    for bench in BENCHES:
        if bench not in printed:
            problems.append((f"{bench}/{corner}", "no figure line in the output of signoff sim"))
    if completed.returncode not in (0, 1):
        problems.append((corner, f"signoff sim exited with {completed.returncode}"))
    return figures, rows, problems


# ==== Document ===============================================================

def write_document(config, results, commands):
    specs = {spec["name"]: spec for spec in config["spec"]}
    corners = {corner["name"]: corner for corner in config["corner"]}
    restricted = {name for name, spec in specs.items() if spec.get("corners")}
    dropped = sorted({name for corner in CORNERS for name, _, _ in results[corner][1]
                      if name in restricted})
    figure_rows, verdict_rows, failure_rows = [], [], []
    for corner in CORNERS:
        figures, rows, problems = results[corner]
        figure_rows += [[run, text] for run, text in figures]

        # Rows held at named corners only are judged here too, and are dropped
        for name, status, detail in rows:
            if name in restricted:
                continue
            verdict_rows.append([corner, name, status, detail])
            if not status.startswith("met") and not specs.get(name, {}).get("stretch"):
                failure_rows.append([corner, name, status, detail])
        failure_rows += [[corner, run, "not run", text] for run, text in problems]

    state = source_state(ROOT)
    drawn = sorted(cell["name"] for cell in config["cell"] if cell.get("layout"))
    netlists = f"{', '.join(drawn)} extracted from their layouts (capacitance only)"
    if not drawn:
        netlists = "the schematic netlists"
    elif set(drawn) < set(config["leaves"]):
        netlists += " and the other leaves from their schematics"
    parts = [
        f".. Generated by benches/crossings.py (make crossings) from the runs under build/crossings. Do not edit.",
        "",
        title("squeezebias crossing corners", over=True),
        "",
        title("1 Corners"),
        "",
        "The sign-off corners of squeezebias move process, resistors, supply and temperature together. "
        "The crossing corners combine them the other way within the ranges of the specification, and the "
        f"shortest benches of the whole macro ({', '.join(BENCHES)}) are run once at each of them. "
        "The first crossing is the locked slow_cold corner itself. "
        "These runs are kept out of CI and are made by ``make crossings``.",
        "",
        "The crossing corners are listed in the following table.",
        "",
        grid_table(["Corner", "Process", "Resistors and capacitors", "Supply", "Temperature"],
                   [describe(corners[name]) for name in CORNERS]),
        "",
        title("2 Figures"),
        "",
        f"Every figure below comes from {netlists}, at {state}, simulated by "
        "``signoff sim`` on ``benches/crossings.toml``. The verdicts say schematic while any leaf "
        "is not drawn. The run names the bench and corner, and its "
        "deck and log are kept under ``build/crossings/CORNER/spec/BENCH``. The operating bench is also "
        "run at both supply ends and both temperature ends of each corner, as its output_current row asks. "
        "Currents are in nA except idd_peak in uA, times are in us and vout_min is in V.",
        "",
        "The figures printed by each run are listed in the following table.",
        "",
        grid_table(["Run", "Figures"], figure_rows),
        "",
        title("3 Rows"),
        "",
        "Each row that holds at every corner is judged by ``signoff sim`` at each crossing corner. "
        f"Rows that the sign-off holds at named corners only ({', '.join(dropped)}) are left out here, "
        "and their figures are given in section 2.",
        "",
        "The verdicts of ``signoff sim`` are listed in the following table.",
        "",
        grid_table(["Corner", "Row", "Verdict", "Worst and where"], verdict_rows),
        "",
        title("4 Failures"),
        "",
    ]
    if failure_rows:
        parts += [
            "Rows that are missed or not measured, and runs that could not be read, are listed in the "
            "following table. Stretch rows are left out.",
            "",
            grid_table(["Corner", "Row or run", "Verdict", "Detail"], failure_rows),
        ]
    else:
        parts += ["Every row was met and every run was read at the crossing corners."]
    parts += ["", "The runs were made by the following commands.", "", ".. code-block:: text", ""]
    parts += [f"   {command}" for command in commands]
    DOCUMENT.write_text("\n".join(parts) + "\n")


def main():
    config = read_config(CONFIG)
    known = {corner["name"] for corner in config["corner"]}
    missing = [corner for corner in CORNERS if corner not in known]
    if missing:
        print(f"crossings: {CONFIG} has no corner {', '.join(missing)}", file=sys.stderr)
        return 2

    results, commands = {}, []
    for corner in CORNERS:
        command, completed = run_corner(corner)
        commands.append(command)
        results[corner] = parse(corner, completed)
        print(f"crossings: {corner}: {len(results[corner][0])} runs, "
              f"{len(results[corner][2])} unread")

    write_document(config, results, commands)
    print(f"crossings: wrote {DOCUMENT.relative_to(ROOT)}")
    return 1 if any(result[2] for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
