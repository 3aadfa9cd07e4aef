#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Fit of the behavioural model and its agreement
# ----------------------------------------------------------------------------

import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.card import CARD_HEADER, CardError, card_headers  # noqa: E402
from benches.points import cpu_seconds, run_ngspice, write_point  # noqa: E402
from measure.model_fit import (iout_error_pct, settled,  # noqa: E402
                               supply_term, temperature_terms, wake_poles)
from measure.settle import window_mean  # noqa: E402
from measure.started import core_started  # noqa: E402
from measure.wave import read_wave  # noqa: E402

# ==== Settings ===============================================================

FIT_TEMPERATURES = (0, 27, 70)
FIT_SUPPLIES     = (0.9, 1.2)
TREF             = 27
ENABLE_AT        = 20e-6
ENABLE_RISE      = 2e-9
STOP_TIME        = 600e-6
FINAL_WINDOW     = 100e-6
SETTLE_TOL       = 0.002
OFF_WINDOW       = (10e-6, 19e-6)
TEMP_TOL         = 1e-6
MAX_WORKERS      = 2

OSDI         = ROOT / "build" / "model" / "squeezebias.osdi"
FIXTURE      = ROOT / "benches" / "fixture.spice"
TOP_CELL     = ROOT / "spice" / "squeezebias.spice"
PARAMETERS   = "model_parameters.spice"
MODEL_NAME   = "squeezebias_fit"
NANO         = 1e9
MICRO        = 1e6


class BenchError(Exception):
    pass


# ==== Decks ==================================================================

SUPPLY = """\
* ==== Supply ================================================================
vsup     vdd_src  0        {vdd:g}
rsup     vdd_src  vdd      10
"""

CORE_ENABLES = """\
* ==== Enables, power-down then a real edge ==================================
von      on_src   0        pwl(0 0 {edge:g} 0 {top:g} {vdd:g})
voff     off_src  0        pwl(0 {vdd:g} {edge:g} {vdd:g} {top:g} 0)
ron      on_src   en_on    1k
roff     off_src  en_off   1k
btemp    temp_sim 0        v=temper
"""

# The loads repeat those of benches/ptat_high.sp and benches/ptat_xhigh.sp.
CORE_LOADS = {
    "high": """\
* ==== Core A into the output bank diode =====================================
xdut     vdd 0 en_on en_off src 0 0 0 0 0 ptat_high
vmeas    src      diff     0
xdc      diff     diff     dx   0   sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; as the bank diode cascode
xd       dx       diff     0    0   sky130_fd_pr__nfet_01v8 w=16.8 l=4 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 ; the bank diode's 40 units at code 0
""",
    "xhigh": """\
* ==== Core B under a pfet diode =============================================
xdut     vdd 0 en_on en_off snk  ptat_xhigh
vmeas    load     snk      0
xload    load     load     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the load of every output bench
""",
}

MACRO_ENABLE = """\
* ==== Enable, power-down then a real edge ===================================
ven      en_src   0        pwl(0 0 {edge:g} 0 {top:g} {vdd:g})
btemp    temp_sim 0        v=temper
"""

# The model stands in for the macro under the same name, so the fixture's
# instance and loads are used unchanged.
MODEL_WRAPPER = f"""\
* ==== Model in place of the macro ===========================================
.subckt squeezebias vdd vss en out_a out_b
nmodel   vdd vss en out_a out_b  {MODEL_NAME}
.ends
"""

CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save {saves}
tran 0.5u {stop:g}
{lets}
wrdata wave.txt {names}
.endc
.end
"""

# Every idd is the current into the block's own vdd pin, so the load
# currents drawn from the same node are taken off.
OUTPUT_PROBES = {"iout_a": "i(vmeas_a)", "iout_b": "i(vmeas_b)",
                 "idd": "-i(vsup)-i(vmeas_a)-i(vmeas_b)", "temp_sim": "v(temp_sim)"}
PROBES = {
    "high":  {"icore": "i(vmeas)", "idd": "-i(vsup)", "vr": "v(xdut.vr)",
              "temp_sim": "v(temp_sim)"},
    "xhigh": {"icore": "i(vmeas)", "idd": "-i(vsup)-i(vmeas)", "vr": "v(xdut.vr)",
              "temp_sim": "v(temp_sim)"},
    "macro": {**OUTPUT_PROBES, "vr_high": "v(xdut.xa.vr)", "vr_xhigh": "v(xdut.xb.vr)"},
    "model": OUTPUT_PROBES,
}


def control(probes):
    saves = []
    for expression in probes.values():
        for kind, name in re.findall(r"([iv])\(([\w.]+)\)", expression):
            vector = f"{name}#branch" if kind == "i" else f"v({name})"
            if vector not in saves:
                saves.append(vector)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in probes.items())
    return CONTROL.format(saves=" ".join(saves), stop=STOP_TIME, lets=lets,
                          names=" ".join(probes))


def core_deck(core, header, netlist, temperature, vdd):
    timing = {"edge": ENABLE_AT, "top": ENABLE_AT + ENABLE_RISE, "vdd": vdd}
    return "\n".join([
        f"* squeezebias model fit, ptat_{core} alone at {temperature} C, {vdd:g} V",
        f".include {header}",
        f".include {netlist}",
        f".temp {temperature}",
        "",
        SUPPLY.format(vdd=vdd),
        CORE_ENABLES.format(**timing),
        CORE_LOADS[core],
        control(PROBES[core]),
    ])


def macro_deck(kind, header, netlist, parameters, temperature, vdd):
    timing = {"edge": ENABLE_AT, "top": ENABLE_AT + ENABLE_RISE, "vdd": vdd}
    if kind == "macro":
        cells = [f".include {netlist}", f".include {TOP_CELL}"]
    else:
        cells = [f".include {parameters}", MODEL_WRAPPER]
    return "\n".join([
        f"* squeezebias model agreement, {kind} at {temperature} C, {vdd:g} V",
        f".include {header}",
        *cells,
        f".include {FIXTURE}",
        f".temp {temperature}",
        "",
        f"vsup     vdd_src  0        {vdd:g}",
        MACRO_ENABLE.format(**timing),
        control(PROBES[kind]),
    ])


# ==== Runs ===================================================================

def run_point(folder):
    returncode, text = run_ngspice(folder)
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I)
              or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}")
    if errors:
        raise BenchError("ngspice reported: " + "; ".join(errors[:3]))
    try:
        wave = read_wave(folder / "wave.txt", require=("time",))
    except ValueError as problem:
        raise BenchError(str(problem)) from problem
    if wave["time"][-1] < STOP_TIME * (1 - 1e-6):
        raise BenchError(f"the transient stops at {wave['time'][-1]:g} s")
    return wave


def final(wave, name):
    try:
        return settled(wave["time"], wave[name], STOP_TIME, FINAL_WINDOW, SETTLE_TOL)
    except (KeyError, ValueError) as problem:
        raise BenchError(f"{name}: {problem}") from problem


def check_temperature(wave, temperature):
    simulated = final(wave, "temp_sim")
    if abs(simulated - temperature) > TEMP_TOL:
        raise BenchError(f"simulated at {simulated:g} C")


def core_values(wave, temperature):
    check_temperature(wave, temperature)
    vr = final(wave, "vr")
    if not core_started(vr):
        raise BenchError(f"core not started, vr = {vr * 1e3:.2f} mV")
    return {"icore": final(wave, "icore"), "idd": final(wave, "idd"),
            "idd_off": window_mean(wave["time"], wave["idd"], *OFF_WINDOW)}


def output_values(wave, kind, temperature):
    check_temperature(wave, temperature)
    if kind == "macro":
        for name in ("vr_high", "vr_xhigh"):
            vr = final(wave, name)
            if not core_started(vr):
                raise BenchError(f"{name} = {vr * 1e3:.2f} mV, core not started")
    return {name: final(wave, name) for name in ("iout_a", "iout_b", "idd")}


def run_all(points, workers):
    def attempt(point):
        try:
            return run_point(point["folder"]), None
        except (BenchError, OSError) as problem:
            return None, problem
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(attempt, points))


# ==== Fit ====================================================================

def fit(cores, v0):
    parameters = {}
    for core, suffix in (("high", "a"), ("xhigh", "b")):
        runs = cores[core]
        temps = list(FIT_TEMPERATURES)
        currents = [runs[(temperature, v0)]["icore"] for temperature in temps]
        i0, a_term, b_term = temperature_terms(temps, currents, TREF)
        supplies = sorted({v0, *FIT_SUPPLIES})
        g_term = supply_term(supplies, [runs[(TREF, vdd)]["icore"] for vdd in supplies], v0, i0)
        parameters.update({f"i{suffix}0": i0, f"a_{suffix}": a_term,
                           f"b_{suffix}": b_term, f"g_{suffix}": g_term})
    return parameters


def wake_fit(high, xhigh):
    t = np.union1d(high["time"], xhigh["time"])
    difference = (np.interp(t, high["time"], high["icore"])
                  - np.interp(t, xhigh["time"], xhigh["icore"]))
    end = window_mean(t, difference, STOP_TIME - FINAL_WINDOW, STOP_TIME)
    return wake_poles(t, difference, ENABLE_AT, end)


def write_parameters(path, corner, parameters, cores, v0):
    rule = "* " + "-" * 76
    lines = [
        rule,
        f"* {PARAMETERS}    Model fitted at {corner}, written by benches/model.py",
        rule,
        "* Settled currents of the cores alone, card coefficients restored",
        "*   core    temp_C   vdd_V   current_nA",
    ]
    for core in ("high", "xhigh"):
        for (temperature, vdd), values in sorted(cores[core].items()):
            lines.append(f"*   {core:<7} {temperature:>6} {vdd:>7.2f} {values['icore'] * NANO:>12.5f}")
    lines.append(f".model {MODEL_NAME} squeezebias")
    for name, value in parameters.items():
        lines.append(f"+ {name:<9} = {value:.6e}")
    lines.append(f"+ {'v0':<9} = {v0:g}")
    lines.append(f"+ {'tref':<9} = {TREF:g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ==== Bench ==================================================================

def environment():
    try:
        return {
            "dir":     Path(os.environ["SIGNOFF_DIR"]).resolve(),
            "header":  Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            "corner":  os.environ["SIGNOFF_CORNER"],
            "vdd":     float(os.environ["SIGNOFF_VDD"]),
            "temp":    float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    except ValueError as problem:
        raise BenchError(f"unreadable corner setting: {problem}") from None


def bench():
    env = environment()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make")
    run_dir, v0 = env["dir"], env["vdd"]
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        card_headers(env["header"], run_dir)
    except CardError as problem:
        raise BenchError(str(problem)) from problem
    header = run_dir / CARD_HEADER

    # ==== Cores alone and the macro ======================================
    conditions = sorted({(temperature, v0) for temperature in FIT_TEMPERATURES}
                        | {(TREF, vdd) for vdd in FIT_SUPPLIES})
    points = [{"kind": "macro", "folder": run_dir / "macro"}]
    write_point(points[0]["folder"],
                macro_deck("macro", header, env["netlist"], None, env["temp"], v0))
    for core in ("xhigh", "high"):
        for temperature, vdd in conditions:
            folder = run_dir / f"{core}_{temperature:03d}C_{vdd:.2f}V"
            write_point(folder, core_deck(core, header, env["netlist"], temperature, vdd))
            points.append({"kind": core, "key": (temperature, vdd), "folder": folder})

    failures = []
    cores = {"high": {}, "xhigh": {}}
    waves = {}
    macro = None
    for point, (wave, problem) in zip(points, run_all(points, MAX_WORKERS)):
        try:
            if problem:
                raise problem
            if point["kind"] == "macro":
                macro = output_values(wave, "macro", env["temp"])
            else:
                cores[point["kind"]][point["key"]] = core_values(wave, point["key"][0])
                if point["key"] == (TREF, v0):
                    waves[point["kind"]] = wave
        except BenchError as error:
            failures.append(f"{point['folder'].name}: {error} (see {point['folder'] / 'run.log'})")
    if failures:
        raise BenchError("\n".join(failures))

    # ==== Fit ============================================================
    try:
        parameters = fit(cores, v0)
        tau_1, tau_2 = wake_fit(waves["high"], waves["xhigh"])
    except ValueError as problem:
        raise BenchError(f"fit: {problem}") from problem
    reference = (TREF, v0)
    parameters.update({
        "tau_1":   tau_1,
        "tau_2":   tau_2,
        "idd_on":  cores["high"][reference]["idd"] + cores["xhigh"][reference]["idd"],
        "idd_off": max(0.0, cores["high"][reference]["idd_off"] + cores["xhigh"][reference]["idd_off"]),
    })
    parameter_file = run_dir / PARAMETERS
    write_parameters(parameter_file, env["corner"], parameters, cores, v0)

    # ==== Model ==========================================================
    folder = run_dir / "model"
    write_point(folder, macro_deck("model", header, None, parameter_file, env["temp"], v0),
                extra_init=[f"osdi {OSDI}"])
    try:
        model = output_values(run_point(folder), "model", env["temp"])
    except BenchError as error:
        raise BenchError(f"model: {error} (see {folder / 'run.log'})") from None

    try:
        error_pct = iout_error_pct({name: model[name] for name in ("iout_a", "iout_b")},
                                   {name: macro[name] for name in ("iout_a", "iout_b")})
    except ValueError as problem:
        raise BenchError(str(problem)) from problem
    return {
        "iout_error_pct": f"{error_pct:.3f}",
        "iout_model":     f"{model['iout_a'] * NANO:.4f}",
        "iout_macro_a":   f"{macro['iout_a'] * NANO:.4f}",
        "iout_macro_b":   f"{macro['iout_b'] * NANO:.4f}",
        "idd_model":      f"{model['idd'] * NANO:.3f}",
        "idd_macro":      f"{macro['idd'] * NANO:.3f}",
        "ia0":            f"{parameters['ia0'] * NANO:.4f}",
        "ib0":            f"{parameters['ib0'] * NANO:.4f}",
        "tau_1":          f"{tau_1 * MICRO:.2f}",
        "tau_2":          f"{tau_2 * MICRO:.2f}",
    }


def main():
    try:
        figures = bench()
    except (BenchError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
