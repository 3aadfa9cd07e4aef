# ----------------------------------------------------------------------------
# test_macro_symbol.py    Macro symbol against the SPICE top cell
# ----------------------------------------------------------------------------
# The case schematic ties each pin of xschem/squeezebias.sym to a net of its
# own name, so a pin drawn out of order shows up on the instance line. xschem
# orders the pins by the .subckt line of the file that the symbol includes,
# and by the symbol's own pin order only when that file is missing, so both
# orders are checked.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
CASE      = ROOT / "tests" / "cases" / "squeezebias_instance.sch"
SYMBOL    = ROOT / "xschem" / "squeezebias.sym"
TOP_CELL  = ROOT / "spice" / "squeezebias.spice"
LEAVES    = ("enable_buffer", "ptat_high", "ptat_xhigh", "output_bank")
INSTANCE  = "xref"
NETS      = {"vdd": "supply", "vss": "ground", "en": "enable",
             "out_a": "sink_a", "out_b": "sink_b"}


# ==== Netlist reading ========================================================

def lines_of(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def instance_nets(text, name):
    found = [line.split() for line in lines_of(text) if line.split()[0].lower() == name]
    assert len(found) == 1, f"{len(found)} instance lines named {name}"
    tokens = found[0]
    assert tokens[-1] == "squeezebias", f"{name} calls {tokens[-1]}, not squeezebias"
    return tokens[1:-1]


def included_file(text):
    found = [line.split(None, 1)[1] for line in lines_of(text)
             if line.lower().startswith(".include")]
    assert len(found) == 1, f"{len(found)} .include lines in the netlist"
    return Path(found[0].strip().strip('"'))


def subckt_ports(text, cell):
    found = [line.split()[2:] for line in lines_of(text)
             if line.lower().startswith(".subckt") and line.split()[1] == cell]
    assert len(found) == 1, f"{len(found)} .subckt lines for {cell}"
    return found[0]


def symbol_pins(text):
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", text, re.MULTILINE)


def check_instance(netlist, top_cell):
    ports = subckt_ports(top_cell, "squeezebias")
    assert set(ports) == set(NETS), f"top cell ports {ports}"
    expected = [NETS[port] for port in ports]
    nets = instance_nets(netlist, INSTANCE)
    assert nets == expected, f"instance nets {nets}, top cell order wants {expected}"


# ==== Batch xschem ===========================================================

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

    # A fresh HOME needs its .xschem folder, or xschem may exit with no netlist.
    folder = tmp_path_factory.mktemp("symbol")
    (folder / "home" / ".xschem").mkdir(parents=True)
    completed = subprocess.run(
        ["xschem", "-q", "-x", "-r", "-n", "-s",
         "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(folder), "--netlist_filename", "case.spice", str(CASE)],
        capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
        env={**os.environ, "HOME": str(folder / "home")})
    assert completed.returncode == 0, completed.stdout + completed.stderr
    path = folder / "case.spice"
    assert path.is_file(), completed.stdout + completed.stderr
    return path.read_text()


# ==== Symbol =================================================================

def test_instance_follows_top_cell(netlist):
    check_instance(netlist, TOP_CELL.read_text())


def test_symbol_pin_order():
    pins = symbol_pins(SYMBOL.read_text())
    assert pins == subckt_ports(TOP_CELL.read_text(), "squeezebias")


def test_include_holds_macro_and_leaves(netlist):
    path = included_file(netlist)
    assert path.is_absolute(), f"{path} is relative"
    assert path.is_file(), f"{path} is missing, run make netlists"
    text = path.read_text()
    assert subckt_ports(text, "squeezebias") == subckt_ports(TOP_CELL.read_text(), "squeezebias")
    for leaf in LEAVES:
        subckt_ports(text, leaf)


# ==== Checker on written cases ===============================================

TOP = ".subckt squeezebias vdd vss en out_a out_b\n.ends\n"


def test_swapped_outputs_fail():
    with pytest.raises(AssertionError, match="instance nets"):
        check_instance("xref supply ground enable sink_b sink_a squeezebias\n", TOP)


def test_continued_line_passes():
    check_instance("xref supply ground enable\n+ sink_a sink_b squeezebias\n", TOP)


def test_missing_instance_fails():
    with pytest.raises(AssertionError, match="0 instance lines named xref"):
        check_instance("* nothing here\n", TOP)


def test_other_cell_fails():
    with pytest.raises(AssertionError, match="calls enable_buffer"):
        check_instance("xref supply ground enable sink_a sink_b enable_buffer\n", TOP)


def test_missing_include_fails():
    with pytest.raises(AssertionError, match="0 .include lines"):
        included_file("xref supply ground enable sink_a sink_b squeezebias\n")
