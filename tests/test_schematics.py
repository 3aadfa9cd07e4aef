# ----------------------------------------------------------------------
# test_schematics.py  Leaf cell schematics against the LVS netlists
# ----------------------------------------------------------------------

import math
import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATICS = sorted((ROOT / "xschem").glob("*.sch"))
CELLS = [path.stem for path in SCHEMATICS]
BUILD = ROOT / "build" / "xschem"

JUNCTION_FIELDS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


# ----------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    assert match, f"'{text}' is not a SPICE number"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subckt(text):
    """Ports and devices of the single .subckt in a SPICE text."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert joined, f"continuation without a first line: {raw}"
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    ports = None
    devices = {}
    inside = False
    for line in joined:
        tokens = shlex.split(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            assert ports is None, "more than one .subckt"
            ports = tokens[2:]
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        assert not keyword.startswith("."), f"unexpected control line: {line}"
        assert inside, f"device outside the .subckt: {line}"

        positional = [token for token in tokens if "=" not in token]
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        assert keyword not in devices, f"duplicate device {keyword}"
        if keyword.startswith("x"):
            device = {"nets": positional[1:-1], "model": positional[-1].lower()}
        elif keyword[0] in "crl":
            assert len(positional) == 4, f"expected {keyword} a b value: {line}"
            device = {"nets": positional[1:3], "model": f"ideal {keyword[0]}"}
            parameters["value"] = positional[3]
        else:
            pytest.fail(f"unexpected device line: {line}")
        device["parameters"] = parameters
        devices[keyword] = device

    assert ports is not None, "no .subckt line"
    assert not inside, "no .ends line"
    return ports, devices


def same_value(first, second):
    try:
        return math.isclose(spice_number(first), spice_number(second), rel_tol=1e-9)
    except AssertionError:
        return first == second


def differences(expected, actual):
    """Device by device differences between two netlists of one cell."""
    expected_ports, expected_devices = expected
    actual_ports, actual_devices = actual
    found = []
    if actual_ports != expected_ports:
        found.append(f"ports {actual_ports} instead of {expected_ports}")
    for name in sorted(set(expected_devices) - set(actual_devices)):
        found.append(f"{name} missing")
    for name in sorted(set(actual_devices) - set(expected_devices)):
        found.append(f"{name} added")
    for name in sorted(set(expected_devices) & set(actual_devices)):
        want, have = expected_devices[name], actual_devices[name]
        if have["model"] != want["model"]:
            found.append(f"{name}: model {have['model']} instead of {want['model']}")
        if have["nets"] != want["nets"]:
            found.append(f"{name}: nets {have['nets']} instead of {want['nets']}")
        for key in sorted(set(want["parameters"]) | set(have["parameters"])):
            first, second = want["parameters"].get(key), have["parameters"].get(key)
            if first is None or second is None or not same_value(first, second):
                found.append(f"{name}: {key}={second} instead of {first}")
    return found


def junction_problems(devices):
    """MOS devices without positive ad, as, pd and ps."""
    problems = []
    for name, device in sorted(devices.items()):
        if "fet" not in device["model"]:
            continue
        for field in JUNCTION_FIELDS:
            value = device["parameters"].get(field)
            if value is None:
                problems.append(f"{name}: no {field}")
                continue
            try:
                number = spice_number(value)
            except AssertionError:
                problems.append(f"{name}: {field}={value} is not a number")
                continue
            if number <= 0:
                problems.append(f"{name}: {field}={value}")
    return problems


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not installed"
    output = tmp_path_factory.mktemp("xschem")
    results = {}
    for cell in CELLS:
        run = subprocess.run(["bash", str(ROOT / "xschem" / "netlist.sh"), cell, str(output)],
                             capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, f"netlist.sh {cell} failed:\n{run.stdout}{run.stderr}"
        results[cell] = output / f"{cell}.spice"
    return results


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_schematics_present():
    assert CELLS, "no xschem/*.sch files"
    for cell in CELLS:
        assert (ROOT / "xschem" / f"{cell}.sym").is_file(), f"xschem/{cell}.sym missing"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_netlist_matches_schematic(cell, netlists):
    built = BUILD / f"{cell}.spice"
    assert built.is_file(), f"{built} missing, run make netlists"
    found = differences(read_subckt(built.read_text()), read_subckt(netlists[cell].read_text()))
    assert not found, f"{built} is stale, run make -B netlists:\n" + "\n".join(found)


def test_comparison_catches_a_moved_gate(netlists):
    ports, devices = read_subckt(netlists["enable_buffer"].read_text())
    moved = {name: {**device, "nets": list(device["nets"])} for name, device in devices.items()}
    moved["xn2"]["nets"][1] = "en"
    assert differences((ports, devices), (ports, moved)) == [
        "xn2: nets ['en_on', 'en', 'vss', 'vss'] instead of ['en_on', 'en_off', 'vss', 'vss']"]
    assert differences((ports, devices), (ports[::-1], devices))


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices(cell, netlists):
    _, devices = read_subckt(netlists[cell].read_text())
    ideal = sorted(name for name, device in devices.items()
                   if not device["model"].startswith("sky130_fd_pr__"))
    assert not ideal, f"LVS refuses ideal elements: {ideal}"


@pytest.mark.parametrize("cell", CELLS)
def test_every_mos_has_junctions(cell, netlists):
    _, devices = read_subckt(netlists[cell].read_text())
    assert any("fet" in device["model"] for device in devices.values()), f"{cell} has no MOS"
    assert junction_problems(devices) == []


def test_junction_check_catches_missing_areas():
    _, devices = read_subckt((CASES / "schematic_no_junctions.spice").read_text())
    assert junction_problems(devices) == ["xn1: no ad", "xn1: no pd", "xp1: as=0"]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_loads_in_ngspice(cell, netlists, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.exists(), f"{library} missing"

    ports, devices = read_subckt(netlists[cell].read_text())
    mos = {name: device for name, device in devices.items() if "fet" in device["model"]}
    sources = [f"v{index} {port} 0 0" for index, port in enumerate(ports)]
    probes = [f"print @m.x1.{name}.m{device['model']}[w] @m.x1.{name}.m{device['model']}[l]"
              for name, device in mos.items()]
    deck = "\n".join([f"* {cell} load check", f".lib {library} tt", f".include {netlists[cell]}",
                      *sources, f"x1 {' '.join(ports)} {cell}",
                      ".control", "op", *probes, ".endc", ".end"]) + "\n"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "check.spice").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "check.spice"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"error", log, re.IGNORECASE), log

    # the kit scales W and L by 1e-6
    for name, device in mos.items():
        for field in ("w", "l"):
            match = re.search(rf"@m\.x1\.{name}\.m{device['model']}\[{field}\] = (\S+)", log)
            assert match, f"{name}: no {field} printed\n{log}"
            expected = spice_number(device["parameters"][field]) * 1e-6
            assert math.isclose(float(match.group(1)), expected, rel_tol=1e-6), f"{name}: {field}"
