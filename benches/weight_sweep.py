#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# weight_sweep.py    Box temperature coefficient over the weight
# ----------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.card import CardError, card_headers  # noqa: E402
from benches.points import SetupError, bench_paths, cpu_seconds, write_point  # noqa: E402
from benches.tempco import judge_point, run_point, transient_block  # noqa: E402
from measure.tempco import box_tc_ppm  # noqa: E402

# ==== Settings ===============================================================

TEMPERATURES = [0, 10, 20, 27, 30, 40, 50, 60, 70]
SIMULATED    = [-8, 0, 8]
WEIGHTS_PCT  = [-8, -6, -4, -2, 0, 2, 4, 6, 8]
SUPPLIES     = [0.9, 1.0, 1.2]
ENDS         = [0.9, 1.2]
PRODUCTION   = 1.0
FINE_STEP    = 0.05
BEST_STEP    = 0.25
CODE_PCT     = 1.25
LINEAR_TOL   = 1e-4
MAX_WORKERS  = 4

FIXTURE = Path(__file__).resolve().parent / "fixture.spice"

# Leaf ports by name; every trim input is tied to vss, which is code 0
NETS = {"vdd": "vdd", "vss": "vss", "en": "en", "en_on": "en_on", "en_off": "en_off",
        "src": "src_a", "snk": "diff", "diff": "diff", "out_a": "out_a", "out_b": "out_b"}
TRIM_PORT = re.compile(r"^(tc|mag)\d$")


# ==== Top cell ===============================================================

def leaf_ports(netlist):
    ports = {}
    text = Path(netlist).read_text().replace("\n+", " ")
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", text, re.I | re.M):
        names = [word for word in match.group(2).split() if "=" not in word]
        ports[match.group(1).lower()] = [name.lower() for name in names]
    return ports


def instance(name, cell, ports):
    nets = []
    for port in ports:
        if port in NETS:
            nets.append(NETS[port])
        elif TRIM_PORT.match(port):
            nets.append("vss")
        else:
            raise ValueError(f"{cell} has a port {port} that the sweep cannot tie")
    return f"{name:<6}{' '.join(nets)} {cell}"


def top_cell(ports):
    # The copy of I_A reaches diff through an ammeter, and an ideal source adds
    # the weight's share of it, so only the weight moves and no device changes.
    lines = [
        ".subckt squeezebias vdd vss en out_a out_b",
        instance("xen", "enable_buffer", ports["enable_buffer"]),
        instance("xa", "ptat_high", ports["ptat_high"]),
        instance("xb", "ptat_xhigh", ports["ptat_xhigh"]),
        instance("xbank", "output_bank", ports["output_bank"]),
        "vcopy src_a diff 0",
        "fweight vss diff vcopy {weight}",
        ".ends",
    ]
    return "\n".join(lines)


def point_deck(header, netlist, top, weight, supply, temperature):
    return f"""* squeezebias weight sweep point, weight {weight:+.4f}, {supply:g} V, {temperature} C
.include {header}
.include {netlist}
{top}
.include {FIXTURE}
.param weight = {weight:.6f}
.temp {temperature}

""" + transient_block(f"{supply:g}")


# ==== Runs ===================================================================

def simulate(run_dir, header, netlist, top, weights_pct, workers):
    points = []
    for weight_pct in weights_pct:
        for supply in SUPPLIES:
            for temperature in TEMPERATURES:
                folder = run_dir / f"w{weight_pct:+06.2f}_{supply:.1f}V_{temperature:03d}C"
                write_point(folder, point_deck(header, netlist, top, weight_pct / 100, supply, temperature))
                points.append((weight_pct, supply, temperature, folder))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda point: run_point(point[3]), points))

    failures, curves = [], {}
    for (weight_pct, supply, temperature, folder), result in zip(points, results):
        problem = judge_point(temperature, *result)
        if problem:
            failures.append(f"weight_sweep: {weight_pct:+.2f} %, {supply:g} V, {temperature} C: "
                            f"{problem} (see {folder / 'run.log'})")
            continue
        curve = curves.setdefault(weight_pct, {}).setdefault(supply, {"a": [], "b": []})
        curve["a"].append(result[1]["iout_a"])
        curve["b"].append(result[1]["iout_b"])
    return failures, curves


# ==== Figures of a curve =====================================================

def box_tc(curve):
    return max(box_tc_ppm(TEMPERATURES, curve[side]) for side in ("a", "b"))


def worst_tc(curves_at):
    return max(box_tc(curves_at[supply]) for supply in ENDS)


def slope_ppm(curve):
    warm, hot = curve["a"][TEMPERATURES.index(27)], curve["a"][TEMPERATURES.index(70)]
    return (hot / warm - 1) / 43 * 1e6


def bow70(curves_at):
    # out_a at 70 C and 1.0 V over the middle of the band that both outputs
    # span over temperature and both supply ends
    band = np.array([curves_at[supply][side] for supply in ENDS for side in ("a", "b")])
    return curves_at[PRODUCTION]["a"][-1] / ((band.max() + band.min()) / 2)


def interpolated(curves, weight):
    # The added source is ideal and the bank is linear, so the output moves
    # linearly with the weight between two simulated weights.
    grid = sorted(curves)
    upper = next((w for w in grid if w >= weight), grid[-1])
    lower = max((w for w in grid if w <= weight), default=grid[0])
    if upper == lower:
        return curves[lower]
    share = (weight - lower) / (upper - lower)
    return {supply: {side: list((1 - share) * np.array(curves[lower][supply][side])
                                + share * np.array(curves[upper][supply][side]))
                     for side in ("a", "b")}
            for supply in SUPPLIES}


def linearity_error(curves):
    # Offset of the simulated middle weight from the blend of the outer two
    outer = {weight: curves[weight] for weight in (SIMULATED[0], SIMULATED[-1])}
    blend = interpolated(outer, SIMULATED[1])
    middle = curves[SIMULATED[1]]
    return max(abs(middle[supply][side][k] / blend[supply][side][k] - 1)
               for supply in SUPPLIES for side in ("a", "b") for k in range(len(TEMPERATURES)))


def fail(failures):
    print("\n".join(failures), file=sys.stderr)
    print(f"cpu_s = {cpu_seconds():.1f}", file=sys.stderr)
    return 1


def main():
    try:
        run_dir, header, netlist = bench_paths()
    except SetupError as problem:
        print(f"weight_sweep: {problem}", file=sys.stderr)
        return 2

    try:
        card_headers(header, run_dir)
        top = top_cell(leaf_ports(netlist))
    except (CardError, OSError, KeyError, ValueError) as problem:
        print(f"weight_sweep: {problem}", file=sys.stderr)
        return 1
    card = run_dir / "header_card.spice"
    workers = min(MAX_WORKERS, len(os.sched_getaffinity(0)))

    # ==== Three weights, blended =============================================
    failures, curves = simulate(run_dir, card, netlist, top, SIMULATED, workers)
    if failures:
        return fail(failures)
    linear = linearity_error(curves)
    if linear > LINEAR_TOL:
        return fail([f"weight_sweep: the output is not linear in the weight ({linear:.2e})"])

    fine = np.arange(SIMULATED[0], SIMULATED[-1] + FINE_STEP / 2, FINE_STEP)
    worst = [worst_tc(interpolated(curves, weight)) for weight in fine]
    vertex = fine[int(np.argmin(worst))]
    best = round(vertex / BEST_STEP) * BEST_STEP
    half_step = max(worst_tc(interpolated(curves, vertex + side * CODE_PCT / 2)) for side in (-1, 1))
    by_supply = {supply: fine[int(np.argmin([box_tc(interpolated(curves, weight)[supply])
                                             for weight in fine]))] for supply in SUPPLIES}
    codes = range(int(np.ceil(SIMULATED[0] / CODE_PCT)), int(np.floor(SIMULATED[-1] / CODE_PCT)) + 1)
    by_code = {code: worst_tc(interpolated(curves, code * CODE_PCT)) for code in codes}
    code_best = min(by_code, key=by_code.get)

    # ==== The best weight, simulated =========================================
    if best not in curves:
        failures, more = simulate(run_dir, card, netlist, top, [best], workers)
        if failures:
            return fail(failures)
        curves.update(more)
    best_curves = curves[best]

    # ==== Figures ============================================================
    for weight in WEIGHTS_PCT:
        name = f"tc_{'m' if weight < 0 else 'p'}{abs(weight):02d}"
        print(f"{name} = {worst_tc(interpolated(curves, weight)):.1f}")
    for supply in SUPPLIES:
        print(f"best_{supply * 10:02.0f}v_pct = {by_supply[supply]:.2f}")
    production = [slope_ppm(interpolated(curves, weight)[PRODUCTION]) for weight in SIMULATED]
    per_pct = np.polyfit(SIMULATED, production, 1)[0]
    band = np.array([best_curves[supply][side] for supply in ENDS for side in ("a", "b")])
    print(f"weight_best_pct = {best:.2f}")
    print(f"tc_floor = {worst_tc(best_curves):.1f}")
    print(f"tc_floor_fine = {min(worst):.1f}")
    print(f"tc_half_step = {half_step:.1f}")
    print(f"code_best = {code_best}")
    print(f"tc_code_best = {by_code[code_best]:.1f}")
    print(f"iout27_zero = {curves[0][PRODUCTION]['a'][TEMPERATURES.index(27)] * 1e9:.4f}")
    print(f"slope_zero_ppm = {slope_ppm(curves[0][PRODUCTION]):.2f}")
    print(f"slope_best_ppm = {slope_ppm(best_curves[PRODUCTION]):.2f}")
    print(f"slope_per_pct_ppm = {per_pct:.3f}")
    print(f"bow70 = {bow70(best_curves):.5f}")
    print(f"iout_best_min = {band.min() * 1e9:.4f}")
    print(f"iout_best_max = {band.max() * 1e9:.4f}")
    print(f"linearity = {linear:.2e}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
