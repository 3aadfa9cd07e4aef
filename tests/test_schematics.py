# ----------------------------------------------------------------------
# test_schematics.py  Leaf cell schematics against their SPICE sources
# ----------------------------------------------------------------------

import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "xschem" / "src").glob("*.cir"))
CELLS = [path.stem for path in SOURCES]

MOS_FIELDS = ("w", "l", "nf", "ad", "as", "pd", "ps", "mult")
RESISTOR_FIELDS = ("l", "mult")
DEFAULTS = {"nf": "1", "mult": "1", "m": "1", "mf": "1"}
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


def read_subckt(text, strip_comments):
    """Ports and devices of the single .subckt in a SPICE text."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0] if strip_comments else raw
        line = line.strip()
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
        if keyword.startswith(".") or not inside:
            continue

        positional = [token for token in tokens if "=" not in token]
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        name = keyword
        if name.startswith("x"):
            device = {"nets": positional[1:-1], "model": positional[-1].lower()}
            if "m" in parameters:
                parameters.setdefault("mult", parameters["m"])
                assert parameters["m"] == parameters["mult"], f"{name}: m and mult differ"
        elif name.startswith("c"):
            assert len(positional) == 4, f"{name}: expected c<name> a b value"
            device = {"nets": positional[1:3], "model": None}
            parameters["value"] = positional[3]
        else:
            pytest.fail(f"unexpected device line: {line}")
        assert name not in devices, f"duplicate device {name}"
        device["parameters"] = parameters
        devices[name] = device

    assert ports is not None, "no .subckt line"
    assert not inside, "no .ends line"
    return ports, devices


def compared_fields(device):
    model = device["model"]
    if model is None:
        return ("value", "m")
    if "res_" in model:
        return RESISTOR_FIELDS
    if "cap_mim" in model:
        return ("w", "l", "mf")
    return MOS_FIELDS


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

def test_sources_present():
    assert SOURCES, "no xschem/src/*.cir files"


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_up_to_date(cell, tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "xschem" / "draw.py"),
                          str(ROOT / "xschem" / "src" / f"{cell}.cir"), "-o", str(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    for suffix in (".sch", ".sym"):
        fresh = (tmp_path / f"{cell}{suffix}").read_text()
        stored = ROOT / "xschem" / f"{cell}{suffix}"
        assert stored.exists(), f"{stored} missing, run xschem/draw.py"
        assert stored.read_text() == fresh, f"{stored} is stale, run xschem/draw.py"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_source(cell, netlists):
    source_ports, source = read_subckt((ROOT / "xschem" / "src" / f"{cell}.cir").read_text(),
                                       strip_comments=True)
    ports, netlisted = read_subckt(netlists[cell].read_text(), strip_comments=False)

    assert ports == source_ports
    assert sorted(netlisted) == sorted(source)

    # nets may be renamed, but consistently and one to one
    renamed = {port: port for port in ports}
    for name, device in source.items():
        other = netlisted[name]
        assert other["model"] == device["model"], name
        assert len(other["nets"]) == len(device["nets"]), name
        for net, other_net in zip(device["nets"], other["nets"]):
            assert renamed.setdefault(net, other_net) == other_net, f"{name}: net {net}"
    assert len(set(renamed.values())) == len(renamed), "two source nets merged"

    for name, device in source.items():
        other = netlisted[name]
        for field in compared_fields(device):
            expected = device["parameters"].get(field, DEFAULTS.get(field))
            assert expected is not None, f"{name}: {field} missing in the source"
            assert field in other["parameters"], f"{name}: {field} missing in the netlist"
            assert math.isclose(spice_number(other["parameters"][field]), spice_number(expected),
                                rel_tol=1e-9), f"{name}: {field}"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_loads_in_ngspice(cell, netlists, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.exists(), f"{library} missing"

    ports, devices = read_subckt(netlists[cell].read_text(), strip_comments=False)
    mos = {name: device for name, device in devices.items()
           if device["model"] and "fet" in device["model"]}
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
