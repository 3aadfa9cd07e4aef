#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tempco.py    Output current over temperature, card and stock
# ----------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.card import CardError, card_headers  # noqa: E402
from benches.points import SetupError, bench_paths, cpu_seconds, run_ngspice, write_point  # noqa: E402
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

FIXTURE      = Path(__file__).resolve().parent / "fixture.spice"
TOP_CELL     = Path(__file__).resolve().parent.parent / "spice" / "squeezebias.spice"
MEASUREMENTS = ["iout_a", "iout_b", "early_a", "early_b", "vr_a", "vr_b", "temp_sim"]


# ==== Points =================================================================

def transient_block(supply):
    # Supply, enable edge and the measures that judge_point reads
    stop = f"{STOP_TIME:g}"
    check = f"{SETTLE_CHECK:g}"
    return f"""* ==== Supply and enable ======================================================
vsup     vdd_src  0  {supply}
ven      en_src   0  pulse(0 {supply} {ENABLE_AT:g} {ENABLE_RISE:g} {ENABLE_RISE:g} 1 2)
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


def point_deck(header, netlist, temperature):
    # No uic, so the operating point is solved with the enable low and every
    # point starts from power-down.
    return f"""* squeezebias tempco point at {temperature} C
.include {header}
.include {netlist}
.include {TOP_CELL}
.include {FIXTURE}
.temp {temperature}

""" + transient_block("{vdd}")


def run_point(folder):
    returncode, text = run_ngspice(folder)
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1).lower() in MEASUREMENTS:
            values[match.group(1).lower()] = float(match.group(2))
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I)]
    return returncode, values, errors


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
        run_dir, header, netlist = bench_paths()
    except SetupError as problem:
        print(f"tempco: {problem}", file=sys.stderr)
        return 2

    try:
        card_headers(header, run_dir)
    except (CardError, OSError) as problem:
        print(f"tempco: {problem}", file=sys.stderr)
        return 1

    points = []
    for variant in ("card", "stock"):
        for temperature in TEMPERATURES:
            folder = run_dir / f"{variant}_{temperature:03d}C"
            write_point(folder, point_deck(run_dir / f"header_{variant}.spice", netlist, temperature))
            points.append((variant, temperature, folder))

    workers = min(MAX_WORKERS, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda point: run_point(point[2]), points))

    cpu_s = cpu_seconds()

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
