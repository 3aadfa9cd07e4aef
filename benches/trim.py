#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    Production trim run on the transistors
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.card import CARD_HEADER, CardError, card_headers  # noqa: E402
from benches.points import SetupError, bench_paths, cpu_seconds  # noqa: E402
from benches.session import SessionError, start  # noqa: E402
from benches.tempco import (ENABLE_AT, ENABLE_RISE, SETTLE_CHECK, STOP_TIME,  # noqa: E402
                            TEMPERATURES, judge_point)
from measure.tempco import box_tc_ppm  # noqa: E402
from trim import procedure  # noqa: E402

# ==== Settings ===============================================================

SUPPLIES  = (0.9, 1.2)
STEP      = 1e-6
NANO      = 1e9

FIXTURE   = ROOT / "benches" / "fixture.spice"
TOP_CELL  = ROOT / "spice" / "squeezebias_trim.spice"
TC_NETS   = [f"trim_tc{bit}" for bit in reversed(range(procedure.TC_BITS))]
MAG_NETS  = [f"trim_mag{bit}" for bit in reversed(range(procedure.MAG_BITS))]
PROBES    = {"iout_a": "i(vmeas_a)", "iout_b": "i(vmeas_b)", "vr_a": "v(xdut.xa.vr)",
             "vr_b": "v(xdut.xb.vr)", "temp_sim": "v(temp_sim)"}


class BenchError(Exception):
    pass


# ==== Deck ===================================================================

def fixture():
    # The shared fixture places squeezebias, so its instance line is swapped
    # for the trimmed cell and the loads stay as they are.
    text = FIXTURE.read_text()
    instance = re.compile(r"^xdut\s+.*\bsqueezebias\s*$", re.M)
    if len(instance.findall(text)) != 1:
        raise BenchError(f"{FIXTURE} has no single squeezebias instance")
    ports = " ".join(["vdd 0 en out_a out_b"] + TC_NETS + MAG_NETS)
    return instance.sub(f"xdut    {ports}  squeezebias_trim", text)


def deck(header, netlist):
    nets = TC_NETS + MAG_NETS
    bits = " ".join(f"bit_{net}=0" for net in nets)
    drivers = "\n".join(f"v{net:<12} {net:<12} 0  {{bit_{net}*vsupply}}" for net in nets)
    return f"""* squeezebias_trim production trim
.include {header}
.include {netlist}
.include {TOP_CELL}
{fixture()}
* ==== Supply, enable and trim words ==========================================
.param vsupply={procedure.SUPPLY_V:g}
.param {bits}
vsup     vdd_src  0  {{vsupply}}
ven      en_src   0  pulse(0 {{vsupply}} {ENABLE_AT:g} {ENABLE_RISE:g} {ENABLE_RISE:g} 1 2)
btemp    temp_sim 0  v=temper
{drivers}

.save {" ".join(PROBES.values())}
.end
"""


# ==== Part in its session ====================================================

class Part:
    def __init__(self, session):
        self.session = session
        self.label = "no words set"

    def set_words(self, vsupply, code_tc, code_mag):
        words = procedure.bits(code_tc, procedure.TC_BITS) + procedure.bits(code_mag, procedure.MAG_BITS)
        values = {f"bit_{net}": bit for net, bit in zip(TC_NETS + MAG_NETS, words)}
        values["vsupply"] = vsupply
        for name, value in values.items():
            self.session.command(f"alterparam {name}={value:g}")

        # Reset rebuilds the circuit from the parsed deck, so it also drops
        # the temperature, which every run sets again.
        self.session.command("reset")
        self.label = f"{vsupply:g} V, tc {code_tc}, mag {code_mag}"

    def read(self, temperature):
        self.session.command(f"option temp={temperature:g}")
        self.session.command(f"tran {STEP:g} {STOP_TIME:g}")
        time = self.session.vector("time")
        if abs(time[-1] - STOP_TIME) > STEP:
            raise BenchError(f"{self.label}, {temperature} C: transient ended at {time[-1]:g} s")
        values = {}
        for name, probe in PROBES.items():
            wave = self.session.vector(probe)
            values[name] = float(wave[-1])
            if name.startswith("iout"):
                values[name.replace("iout", "early")] = float(np.interp(SETTLE_CHECK, time, wave))
        self.session.command("destroy all")

        problem = judge_point(temperature, 0, values, [])
        if problem:
            raise BenchError(f"{self.label}, {temperature} C: {problem}")
        return values


# ==== Procedure and trimmed part =============================================

def trim_part(part):
    part.set_words(procedure.SUPPLY_V, 0, 0)
    i27 = part.read(procedure.FIRST_TEMP)["iout_a"] * NANO
    i70 = part.read(procedure.SECOND_TEMP)["iout_a"] * NANO
    entry = procedure.entry_for(i27)
    code_tc = procedure.weight_code(i27, i70, entry)

    part.set_words(procedure.SUPPLY_V, code_tc.applied, 0)
    i70t = part.read(procedure.SECOND_TEMP)["iout_a"] * NANO
    code_mag = procedure.magnitude_code(i70t, entry)
    return {"i27": i27, "i70": i70, "i70t": i70t, "tc": code_tc, "mag": code_mag}


def trimmed_curves(part, code_tc, code_mag):
    curves = {}
    for vsupply in SUPPLIES:
        part.set_words(vsupply, code_tc, code_mag)
        points = [part.read(temperature) for temperature in TEMPERATURES]
        for side in ("a", "b"):
            curves[(vsupply, side)] = np.array([point[f"iout_{side}"] for point in points]) * NANO
    return curves


# ==== Bench ==================================================================

def main():
    try:
        run_dir, header, netlist = bench_paths()
    except SetupError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 2

    # ngspice writes its model check reports to the working folder
    os.chdir(run_dir)

    session = None
    codes = {}
    try:
        card_headers(header, run_dir)
        session = start(run_dir, deck(run_dir / CARD_HEADER, netlist))
        part = Part(session)
        codes = trim_part(part)
        curves = trimmed_curves(part, codes["tc"].applied, codes["mag"].applied)
    except (BenchError, CardError, SessionError, procedure.TrimError, OSError) as problem:
        print(f"trim: {problem} (see {run_dir / 'session.log'})", file=sys.stderr)
        if codes:
            print(f"trim: codes before the failure: tc {codes['tc'].applied}, "
                  f"mag {codes['mag'].applied}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    every = np.concatenate(list(curves.values()))
    tc_ppm = max(box_tc_ppm(TEMPERATURES, curve) for curve in curves.values())
    deviation = np.max(np.abs(every - procedure.TARGET_NA)) / procedure.TARGET_NA * 100
    clamped = codes["tc"].clamped or codes["mag"].clamped

    print(f"code_tc = {codes['tc'].applied}")
    print(f"code_mag = {codes['mag'].applied}")
    print(f"code_tc_wanted = {codes['tc'].wanted}")
    print(f"code_mag_wanted = {codes['mag'].wanted}")
    print(f"clamped = {int(clamped)}")
    print(f"i27 = {codes['i27']:.6g}")
    print(f"i70 = {codes['i70']:.6g}")
    print(f"i70t = {codes['i70t']:.6g}")
    print(f"tc_ppm = {tc_ppm:.6g}")
    print(f"iout_min = {every.min():.6g}")
    print(f"iout_max = {every.max():.6g}")
    print(f"iout_dev_pct = {deviation:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
