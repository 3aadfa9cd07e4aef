#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tempco.py    Output current over temperature, card and stock
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.tempco import box_tc_ppm  # noqa: E402

# ==== Settings ===============================================================

TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
ENABLE_AT    = 1e-6
ENABLE_RISE  = 2e-9
STOP_TIME    = 1e-3
SETTLE_CHECK = 0.8e-3
SETTLE_TOL   = 0.01
IOUT_LOW     = 6e-9
IOUT_HIGH    = 15e-9
VR_LOW       = 28.5e-3
TEMP_TOL     = 1e-6
MAX_WORKERS  = 4

XHIGH_SUBCKT = "sky130_fd_pr__res_xhigh_po"
MODELS_FILE  = "models_resistors.spice"
FIXTURE      = Path(__file__).resolve().parent / "fixture.spice"
TOP_CELL     = Path(__file__).resolve().parent.parent / "spice" / "squeezebias.spice"
MEASUREMENTS = ["iout_a", "iout_b", "early_a", "early_b", "vr_a", "vr_b", "temp_sim"]

class BenchError(Exception):
    pass


# ==== Card coefficients of res_xhigh_po ======================================

def logical_lines(lines, start, end):
    joined = []
    for index in range(start, end):
        line = lines[index]
        if line.startswith("+") and joined:
            first, _, text = joined[-1]
            joined[-1] = (first, index, text + " " + line[1:].strip())
        else:
            joined.append((index, index, line.strip()))
    return joined


def card_coefficients(model_line):
    coefficients = {}
    for name in ("tc1", "tc2", "tnom"):
        match = re.search(r"\b%s\s*=\s*(\{[^}]*\}|\S+)" % name, model_line, re.I)
        if not match:
            raise BenchError(f"no {name} on the card: {model_line}")
        coefficients[name] = match.group(1).strip("{}").strip()
    return coefficients


def find_body(lines):
    starts = [i for i, line in enumerate(lines)
              if re.match(r"\.subckt\s+%s\s" % XHIGH_SUBCKT, line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"found {len(starts)} definitions of {XHIGH_SUBCKT}")
    start = starts[0]
    end = next((i for i in range(start, len(lines))
                if re.match(r"\.ends\s+%s\s*$" % XHIGH_SUBCKT, lines[i].strip(), re.I)), None)
    if end is None:
        raise BenchError(f"{XHIGH_SUBCKT} has no .ends")
    block = logical_lines(lines, start, end)

    models = {}
    for _, _, line in block:
        match = re.match(r"\.model\s+(\w+)\s+r\s", line, re.I)
        if match:
            models[match.group(1).lower()] = card_coefficients(line)

    # Only a resistor whose value depends on a voltage is taken. ngspice applies
    # no model tc1 or tc2 to such a resistor, so the stock body stays flat.
    bodies = []
    for first, last, line in block:
        match = re.match(r"(r\w*)\s+(\S+)\s+(\S+)\s+(\w+)\s+r\s*=\s*\{(.*)\}\s*$", line, re.I)
        if match and match.group(4).lower() in models and "v(" in match.group(5):
            name, node_1, node_2, model, value = match.groups()
            bodies.append({"first": first, "last": last, "name": name, "nodes": (node_1, node_2),
                           "model": model, "value": value, "card": models[model.lower()]})
    if len(bodies) != 1:
        raise BenchError(f"expected one behavioural body in {XHIGH_SUBCKT}, found {len(bodies)}")
    return bodies[0]


def restore_card(text):
    lines = text.splitlines()
    body = find_body(lines)
    card = body["card"]
    delta = f"(temper-({card['tnom']}))"
    factor = f"(1+({card['tc1']})*{delta}+({card['tc2']})*{delta}**2)"
    lines[body["first"]:body["last"] + 1] = [
        f"* {body['model']} card coefficients restored on the behavioural body below",
        f"{body['name']} {' '.join(body['nodes'])} r = {{({body['value']})*{factor}}}",
    ]
    return "\n".join(lines) + "\n"


def write_card_models(kit_file, out_dir):
    kit_file = Path(kit_file)
    if not kit_file.is_file():
        raise BenchError(f"kit model file not found: {kit_file}")
    copy = Path(out_dir) / "models_resistors_card.spice"
    copy.write_text(restore_card(kit_file.read_text()))
    return copy


# ==== Header copies ==========================================================

def include_line(line):
    match = re.match(r"\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", line, re.I)
    if not match or match.group(1).lower() == "lib" and not match.group(3).strip():
        return None
    return match.group(1), match.group(2).strip("\"'"), match.group(3)


def copy_header(header, out_file, models=None):
    header = Path(header).resolve()
    kit_file = None
    lines = []
    for line in header.read_text().splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            lines.append("* " + line.strip() + " is left to each deck")
            continue

        # Paths are made absolute, because the copy lives in another folder
        parsed = include_line(line)
        if parsed:
            keyword, path, rest = parsed
            path = Path(path) if Path(path).is_absolute() else header.parent / path
            if path.name == MODELS_FILE:
                kit_file = path
                if models is not None:
                    path = Path(models).resolve()
            line = f".{keyword} {path}{rest}"
        lines.append(line)

    if kit_file is None:
        raise BenchError(f"{header} has no line that includes {MODELS_FILE}")
    Path(out_file).write_text("\n".join(lines) + "\n")
    return kit_file


# ==== Points =================================================================

def write_point(folder, header, netlist, temperature):
    folder.mkdir(parents=True, exist_ok=True)

    # The run folder's own init lines reach each point, with one thread forced last
    init = []
    shared_init = folder.parent / ".spiceinit"
    if shared_init.is_file():
        init = shared_init.read_text().splitlines()
    init.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # No uic, so the operating point is solved with the enable low and every
    # point starts from power-down.
    stop = f"{STOP_TIME:g}"
    check = f"{SETTLE_CHECK:g}"
    deck = f"""* squeezebias tempco point at {temperature} C
.include {header}
.include {netlist}
.include {TOP_CELL}
.include {FIXTURE}
.temp {temperature}

* ==== Supply and enable ======================================================
vsup     vdd_src  0  {{vdd}}
ven      en_src   0  pulse(0 {{vdd}} {ENABLE_AT:g} {ENABLE_RISE:g} {ENABLE_RISE:g} 1 2)
btemp    temp_sim 0  v=temper

* ==== Transient from power-down ==============================================
.tran 1u {stop}
.meas tran iout_a   find i(vmeas_a)       at={stop}
.meas tran iout_b   find i(vmeas_b)       at={stop}
.meas tran early_a  find i(vmeas_a)       at={check}
.meas tran early_b  find i(vmeas_b)       at={check}
.meas tran vr_a     find v(xdut.xa.vr)    at={stop}
.meas tran vr_b     find v(xdut.xb.vr)    at={stop}
.meas tran temp_sim find v(temp_sim)      at={stop}
.end
"""
    (folder / "deck.sp").write_text(deck)


def run_point(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1).lower() in MEASUREMENTS:
            values[match.group(1).lower()] = float(match.group(2))
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I)]
    return result.returncode, values, errors


def judge_point(temperature, returncode, values, errors):
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    if errors:
        return "ngspice reported: " + "; ".join(errors[:3])
    missing = [name for name in MEASUREMENTS if name not in values]
    if missing:
        return "no value for " + ", ".join(missing)
    if abs(values["temp_sim"] - temperature) > TEMP_TOL:
        return f"simulated at {values['temp_sim']:g} C"

    not_started = []
    not_settled = []
    for side in ("a", "b"):
        current = values[f"iout_{side}"]
        early = values[f"early_{side}"]
        voltage = values[f"vr_{side}"]
        if not IOUT_LOW <= current <= IOUT_HIGH:
            not_started.append(f"iout_{side} = {current * 1e9:.3f} nA")
        if voltage < VR_LOW:
            not_started.append(f"vr_{side} = {voltage * 1e3:.2f} mV")
        if abs(current - early) > SETTLE_TOL * abs(current):
            not_settled.append(f"iout_{side} from {early * 1e9:.3f} to {current * 1e9:.3f} nA")
    if not_started:
        return "not started: " + ", ".join(not_started)
    if not_settled:
        return f"not settled after {SETTLE_CHECK * 1e3:g} ms: " + ", ".join(not_settled)
    return None


# ==== Bench ==================================================================

def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        print(f"tempco: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("tempco: ngspice is not on the path", file=sys.stderr)
        return 1
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        kit_file = copy_header(header, run_dir / "header_stock.spice")
        card_models = write_card_models(kit_file, run_dir)
        copy_header(header, run_dir / "header_card.spice", card_models)
    except (BenchError, OSError) as problem:
        print(f"tempco: {problem}", file=sys.stderr)
        return 1

    points = []
    for variant in ("card", "stock"):
        for temperature in TEMPERATURES:
            folder = run_dir / f"{variant}_{temperature:03d}C"
            write_point(folder, run_dir / f"header_{variant}.spice", netlist, temperature)
            points.append((variant, temperature, folder))

    workers = min(MAX_WORKERS, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda point: run_point(point[2]), points))

    usage_self = resource.getrusage(resource.RUSAGE_SELF)
    usage_children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = sum(usage.ru_utime + usage.ru_stime for usage in (usage_self, usage_children))

    failures = []
    currents = {"card": {"a": [], "b": []}, "stock": {"a": [], "b": []}}
    for (variant, temperature, folder), result in zip(points, results):
        problem = judge_point(temperature, *result)
        if problem:
            failures.append(f"tempco: {variant} at {temperature} C: {problem} (see {folder / 'run.log'})")
            continue
        for side in ("a", "b"):
            currents[variant][side].append(result[1][f"iout_{side}"])

    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        print(f"cpu_s = {cpu_s:.1f}", file=sys.stderr)
        return 1

    card = np.array([currents["card"]["a"], currents["card"]["b"]])
    stock = np.array([currents["stock"]["a"], currents["stock"]["b"]])
    tc_ppm = max(box_tc_ppm(TEMPERATURES, row) for row in card)
    tc_stock_ppm = max(box_tc_ppm(TEMPERATURES, row) for row in stock)

    print(f"tc_ppm = {tc_ppm:.1f}")
    print(f"iout_min = {card.min() * 1e9:.4f}")
    print(f"iout_max = {card.max() * 1e9:.4f}")
    print(f"tc_stock_ppm = {tc_stock_ppm:.1f}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
