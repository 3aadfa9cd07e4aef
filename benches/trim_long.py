#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_long.py    Trim procedure over corners and mismatch samples
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.rst import grid_table, source_state, title  # noqa: E402

CONFIG   = "signoff/squeezebias_trim.toml"
BENCH    = "trim"
OUT      = ROOT / "build" / "trim_long"
DOCUMENT = ROOT / "doc" / "trim_long.rst"

CORNERS      = ["typical", "slow_cold", "fast_hot", "fs_hot", "sf_cold"]
FULL_SAMPLES = 10
TC_LIMITS    = (400, 200)
IOUT_BAND    = (9.5, 10.5)

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ROW_LINE    = re.compile(r"^row (\w+), ([^:]+): (.*)$")
BEFORE      = re.compile(r"codes before the failure: tc (-?\d+), mag (-?\d+)")
TABLE_START = ".. trim parts start"
TABLE_END   = ".. trim parts end"


# ==== Runs ===================================================================

def simulate(corner, samples, workers, schematic):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(workers), "--out", str(folder.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}.log").write_text(completed.stdout + completed.stderr)

    problems = []
    if completed.returncode not in (0, 1):
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-1:]
        problems.append(f"signoff sim exited with {completed.returncode}: {' '.join(tail)}")
    rows = [(corner, *match.groups()) for match in map(ROW_LINE.match, completed.stdout.splitlines())
            if match]
    parts = [read_part(corner, "nominal", folder / "spec" / BENCH / corner)]
    parts += [read_part(corner, f"sample {number}", folder / "spec" / BENCH / f"{corner}_sample_{number}")
              for number in range(1, samples + 1)]
    return {"corner": corner, "command": " ".join(command), "wall": wall, "rows": rows,
            "parts": parts, "problems": problems}


def read_part(corner, name, folder):
    part = {"corner": corner, "part": name, "figures": {}, "problem": None}
    log = folder / "command.log"
    if not log.is_file():
        part["problem"] = f"{log.relative_to(ROOT)} is missing"
        return part
    messages = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            part["figures"][match.group(1)] = float(match.group(2))
        elif line.startswith("trim:"):
            messages.append(line[len("trim:"):].strip())
    failure = [message.split(" (see ")[0] for message in messages if not BEFORE.search(message)]
    before = next((BEFORE.search(message) for message in messages if BEFORE.search(message)), None)
    if before:
        part["figures"].setdefault("code_tc", float(before.group(1)))
        part["figures"].setdefault("code_mag", float(before.group(2)))
    if failure:
        part["problem"] = "; ".join(failure)
    elif "tc_ppm" not in part["figures"]:
        part["problem"] = "no trimmed figures printed"
    return part


# ==== Tables =================================================================

def value(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def code(figures, name):
    if name not in figures:
        return "none"
    applied = int(figures[name])
    wanted = figures.get(f"{name}_wanted")
    if wanted is not None and int(wanted) != applied:
        return f"{applied} ({int(wanted)})"
    return str(applied)


def part_table(parts):
    rows = []
    for part in parts:
        figures = part["figures"]
        rows.append([part["corner"], part["part"], code(figures, "code_tc"),
                     code(figures, "code_mag"), value(figures, "i27", 3),
                     value(figures, "i70", 3), value(figures, "i70t", 3),
                     value(figures, "tc_ppm", 1), value(figures, "iout_min", 3),
                     value(figures, "iout_max", 3), value(figures, "iout_dev_pct", 3),
                     value(figures, "cpu_s", 0)])
    return grid_table(["Corner", "Part", "trim_tc", "trim_mag", "I27", "I70", "I70t", "tc_ppm",
                       "iout_min", "iout_max", "Deviation (%)", "CPU (s)"], rows, wrap=14)


def corner_table(runs):
    rows = []
    for run in runs:
        good = [part["figures"] for part in run["parts"] if part["problem"] is None]
        count = len(run["parts"])
        if not good:
            rows.append([run["corner"], f"0 of {count}", *["none"] * 6])
            continue
        tc = [figures["tc_ppm"] for figures in good]
        low = min(figures["iout_min"] for figures in good)
        high = max(figures["iout_max"] for figures in good)
        outside = sum(1 for figures in good
                      if figures["iout_min"] < IOUT_BAND[0] or figures["iout_max"] > IOUT_BAND[1])
        clamped = sum(1 for figures in good if figures.get("clamped") == 1)
        rows.append([run["corner"], f"{len(good)} of {count}", f"{max(tc):.1f}",
                     *[str(sum(1 for item in tc if item > limit)) for limit in TC_LIMITS],
                     f"{low:.3f} to {high:.3f}", str(outside), str(clamped)])
    return grid_table(["Corner", "Parts trimmed", "Worst tc_ppm",
                       *[f"Over {limit} ppm/C" for limit in TC_LIMITS], "Output range (nA)",
                       "Outside 9.5 to 10.5 nA", "Clamped"], rows)


# ==== Document ===============================================================

def netlists(schematic):
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    leaves = config["library"]["cells"]
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    if schematic or not drawn:
        return "the schematic netlists of " + ", ".join(leaves)
    text = f"{', '.join(drawn)} extracted from their layouts (capacitance only)"
    if set(drawn) < set(leaves):
        text += " and the other leaves from their schematics"
    return text


def write_document(runs, samples, workers, schematic):
    parts = [part for run in runs for part in run["parts"]]
    failures = [[part["corner"], part["part"], part["problem"]] for part in parts if part["problem"]]
    failures += [[run["corner"], "run", problem] for run in runs for problem in run["problems"]]
    rows = [[corner, name, verdict, detail.split("; see ")[0]]
            for run in runs for corner, name, verdict, detail in run["rows"]]
    short = []
    if samples < FULL_SAMPLES or len(runs) < len(CORNERS):
        short = [f"This record holds {samples} mismatch samples at {', '.join(run['corner'] for run in runs)}, "
                 f"fewer than the {FULL_SAMPLES} samples at each of the five corners of the full run "
                 "(``make trim-long``), so it shows only that the target works.", ""]

    document = [
        ".. Generated by benches/trim_long.py (make trim-long) from the runs under build/trim_long. "
        "Do not edit.",
        "",
        title("squeezebias_trim over corners and mismatch", over=True),
        "",
        title("1 Parts"),
        "",
        "Each part is trimmed by the production procedure of the trim bench, in one ngspice session "
        "with its mismatch kept throughout. The tester's two insertions are simulated at 1.0 V: "
        "out_a is read at 27 C and at 70 C with both words at code 0, the weight code is applied, "
        "out_a is read again at 70 C, and the magnitude code is set. The trimmed part is then run from "
        "power-down at 0 to 70 C in steps of 10 C at 0.9 and 1.2 V, and each reading counts only if "
        "both cores started, the outputs settled and the simulated temperature is the one asked for. "
        "The res_xhigh_po card coefficients are restored, as in every temperature figure of "
        "squeezebias.",
        "",
        *short,
        f"Every figure below comes from {netlists(schematic)}, at {source_state(ROOT)}, simulated by "
        f"``signoff sim`` on ``{CONFIG}`` with {workers} runs at a time. The procedure "
        "interpolated its table entry in each part's reading at 27 C, because a tester does not know "
        "a part's corner. The nominal part has no mismatch, and sample N uses seed N. "
        "Each part's deck, session log and figures are kept under "
        "``build/trim_long/CORNER/spec/trim/CORNER_sample_N``.",
        "",
        "The trimmed parts are listed in the following table. A code in parentheses is the one that "
        "the procedure asked for before it was clamped. Currents are in nA, and tc_ppm is the "
        "box-method coefficient over 0 to 70 C of the worse output and supply.",
        "",
        TABLE_START,
        "",
        part_table(parts),
        "",
        TABLE_END,
        "",
        title("2 Corners"),
        "",
        "The trimmed parts of each corner are summarized in the following table.",
        "",
        corner_table(runs),
        "",
        title("3 Rows"),
        "",
        "The verdicts of ``signoff sim`` on the trim rows are listed in the following table. The "
        "rows carry no samples, so they judge the nominal part alone, and the samples are judged "
        "in sections 1 and 2.",
        "",
        grid_table(["Corner", "Row", "Verdict", "Worst and where"], rows) if rows
        else "No row verdict was printed.",
        "",
        title("4 Failures"),
        "",
    ]
    if failures:
        document += ["The parts that failed a simulation or a reading, or printed no trimmed "
                     "figures, are listed in the following table. Codes applied before a failure "
                     "are kept in section 1.", "",
                     grid_table(["Corner", "Part", "Problem"], failures, wrap=72), ""]
    else:
        document += ["Every part was trimmed and gave its figures.", ""]

    document += [
        title("5 Run time"),
        "",
        "The wall time of each corner's run is given in the following table.",
        "",
        grid_table(["Corner", "Parts", "Wall time"],
                   [[run["corner"], str(len(run["parts"])), f"{run['wall']:.0f} s"] for run in runs]),
        "",
        "The runs were made by the following commands.",
        "",
        ".. code-block:: text",
        "",
        *[f"   {run['command']}" for run in runs],
    ]
    DOCUMENT.write_text("\n".join(document) + "\n")


# ==== Main ===================================================================

def main():
    parser = argparse.ArgumentParser(prog="trim_long.py")
    parser.add_argument("--samples", type=int, default=FULL_SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics while the layouts lag behind them")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners: {', '.join(unknown)}")
    if min(args.samples, args.workers) < 1 or not corners:
        parser.error("samples, workers and corners must be at least 1")

    runs = []
    for corner in corners:
        run = simulate(corner, args.samples, args.workers, args.schematic)
        trimmed = sum(1 for part in run["parts"] if part["problem"] is None)
        print(f"trim_long: {corner}: {trimmed} of {len(run['parts'])} parts trimmed, "
              f"{run['wall']:.0f} s")
        runs.append(run)

    write_document(runs, args.samples, args.workers, args.schematic)
    print(f"trim_long: wrote {DOCUMENT.relative_to(ROOT)}")
    failed = any(run["problems"] for run in runs) or \
        any(part["problem"] for run in runs for part in run["parts"])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
