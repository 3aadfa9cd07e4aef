#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw.py  Leaf cell schematic and symbol from SPICE
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
PDK_PREFIX = "sky130_fd_pr__"
NAME_PATTERN = re.compile(r"^[A-Za-z0-9_]+$")
VALUE_PATTERN = re.compile(r"^[A-Za-z0-9_.+-]+$")

MOS_SYMBOLS = {
    "nfet_01v8":     "nmos",
    "nfet_01v8_lvt": "nmos",
    "pfet_01v8":     "pmos",
    "pfet_01v8_lvt": "pmos",
}
RESISTOR_SYMBOLS = {"res_high_po_0p35", "res_xhigh_po_0p35"}
MIM_SYMBOLS = {"cap_mim_m3_1"}

MOS_KEYS = {"w": "W", "l": "L", "nf": "nf", "ad": "ad", "as": "as",
            "pd": "pd", "ps": "ps", "mult": "mult", "m": "mult"}
MOS_REQUIRED = ("W", "L", "ad", "as", "pd", "ps")
RESISTOR_KEYS = {"l": "L", "mult": "mult", "m": "mult"}
CAPACITOR_KEYS = {"m": "m"}
MIM_KEYS = {"w": "W", "l": "L", "mf": "MF"}

PIN_SYMBOLS = {"I": "devices/ipin.sym", "O": "devices/opin.sym",
               "B": "devices/iopin.sym"}
PIN_DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}

# ----------------------------------------------------------------------
# Placement grid and stubs
# ----------------------------------------------------------------------
# Terminals are (x, y, stub) in .cir node order, with offsets taken from the
# kit and device library symbols. A stub is (x step, y step, lab_pin
# rotation, lab_pin flip).

COLUMNS       = 4
COLUMN_PITCH  = 400
ROW_PITCH     = 360
DEVICE_X0     = 400
DEVICE_Y0     = 0
PIN_X         = 0
PIN_PITCH     = 40
STUB          = 20
BODY_STUB     = 120

UP    = (0, -STUB, 1, 0)
DOWN  = (0, STUB, 3, 0)
LEFT  = (-STUB, 0, 0, 0)
# The MOS body stub runs past the symbol's model and size texts, so its
# label does not print over them.
BODY  = (BODY_STUB, 0, 0, 1)

TERMINALS = {
    "nmos":      [(20, -30, UP), (-20, 0, LEFT), (20, 30, DOWN), (20, 0, BODY)],
    "pmos":      [(20, 30, DOWN), (-20, 0, LEFT), (20, -30, UP), (20, 0, BODY)],
    # The kit resistor symbol lists pin M (bottom) ahead of P in its
    # netlist, so the first .cir node goes to the bottom terminal.
    "resistor":  [(0, 30, DOWN), (0, -30, UP), (-20, 0, LEFT)],
    "capacitor": [(0, -30, UP), (0, 30, DOWN)],
    "mim":       [(0, -30, UP), (0, 30, DOWN)],
}


class CircuitError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading the .cir
# ----------------------------------------------------------------------

def logical_lines(text):
    """Join continuation lines, keeping line numbers and the ; comments."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body, _, comment = raw.partition(";")
        comment = comment.strip()
        stripped = body.strip()
        if raw.lstrip().startswith("*"):
            lines.append([number, raw.strip(), "", True])
            continue
        if stripped.startswith("+"):
            if not lines or lines[-1][3]:
                raise CircuitError(f"line {number}: continuation without a device line")
            lines[-1][1] += " " + stripped[1:].strip()
            if comment:
                lines[-1][2] = (lines[-1][2] + " " + comment).strip()
            continue
        if not stripped:
            if comment:
                raise CircuitError(f"line {number}: comment without a device")
            continue
        lines.append([number, stripped, comment, False])
    return lines


def parse_parameters(number, name, tokens, allowed):
    parameters = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not VALUE_PATTERN.match(value):
            raise CircuitError(f"line {number}: {name}: expected key=value, got '{token}'")
        key = key.lower()
        if key not in allowed:
            raise CircuitError(f"line {number}: {name}: parameter '{key}' is not supported")
        attribute = allowed[key]
        if attribute in parameters and parameters[attribute] != value:
            raise CircuitError(f"line {number}: {name}: '{key}' conflicts with an earlier value")
        parameters[attribute] = value
    return parameters


def check_name(number, kind, text):
    if not NAME_PATTERN.match(text):
        raise CircuitError(f"line {number}: {kind} '{text}' must use letters, digits and _ only")


def parse_device(number, line, comment):
    tokens = line.split()
    name = tokens[0]
    check_name(number, "device", name)
    head = name[0].lower()

    if head == "c":
        if len(tokens) < 4:
            raise CircuitError(f"line {number}: {name}: expected 'c<name> a b value'")
        nets = tokens[1:3]
        for net in nets:
            check_name(number, "net", net)
        parameters = parse_parameters(number, name, tokens[4:], CAPACITOR_KEYS)
        if not VALUE_PATTERN.match(tokens[3]):
            raise CircuitError(f"line {number}: {name}: value '{tokens[3]}' must be a plain number")
        parameters["value"] = tokens[3]
        return {"name": name, "instance": name, "kind": "capacitor",
                "symbol": "devices/capa.sym", "model": None, "nets": nets,
                "parameters": parameters, "comment": comment, "line": number}

    if head != "x":
        raise CircuitError(f"line {number}: {name}: only x (kit devices) and c lines are supported")
    model_index = next((index for index, token in enumerate(tokens)
                        if token.lower().startswith(PDK_PREFIX)), None)
    if model_index is None:
        raise CircuitError(f"line {number}: {name}: no {PDK_PREFIX} model")
    model = tokens[model_index][len(PDK_PREFIX):].lower()
    nets = tokens[1:model_index]
    for net in nets:
        check_name(number, "net", net)
    instance = name[1:]
    if not instance:
        raise CircuitError(f"line {number}: device name '{name}' is too short")

    if model in MOS_SYMBOLS:
        if len(nets) != 4:
            raise CircuitError(f"line {number}: {name}: MOS needs d g s b, got {len(nets)} nets")
        parameters = parse_parameters(number, name, tokens[model_index + 1:], MOS_KEYS)
        missing = [key for key in MOS_REQUIRED if key not in parameters]
        if missing:
            raise CircuitError(f"line {number}: {name}: missing {', '.join(missing)}")
        parameters.setdefault("nf", "1")
        parameters.setdefault("mult", "1")
        kind = MOS_SYMBOLS[model]
    elif model in RESISTOR_SYMBOLS:
        if len(nets) != 3:
            raise CircuitError(f"line {number}: {name}: resistor needs p m b, got {len(nets)} nets")
        parameters = parse_parameters(number, name, tokens[model_index + 1:], RESISTOR_KEYS)
        if "L" not in parameters:
            raise CircuitError(f"line {number}: {name}: missing l")
        parameters.setdefault("mult", "1")
        kind = "resistor"
    elif model in MIM_SYMBOLS:
        if len(nets) != 2:
            raise CircuitError(f"line {number}: {name}: MIM capacitor needs c0 c1, got {len(nets)} nets")
        parameters = parse_parameters(number, name, tokens[model_index + 1:], MIM_KEYS)
        missing = [key for key in ("W", "L") if key not in parameters]
        if missing:
            raise CircuitError(f"line {number}: {name}: missing {', '.join(missing)}")
        parameters.setdefault("MF", "1")
        kind = "mim"
    else:
        raise CircuitError(f"line {number}: {name}: model {PDK_PREFIX}{model} has no symbol here")

    return {"name": name, "instance": instance, "kind": kind,
            "symbol": f"sky130_fd_pr/{model}.sym", "model": model, "nets": nets,
            "parameters": parameters, "comment": comment, "line": number}


def read_circuit(path):
    path = Path(path)
    cell = path.stem
    pins = None
    ports = None
    devices = []
    state = "before"

    for number, line, comment, is_comment in logical_lines(path.read_text()):
        if is_comment:
            if line.lower().startswith("*.pininfo"):
                if pins is not None:
                    raise CircuitError(f"line {number}: second *.pininfo")
                pins = []
                for token in line.split()[1:]:
                    net, colon, direction = token.partition(":")
                    if not colon or direction.upper() not in PIN_SYMBOLS:
                        raise CircuitError(
                            f"line {number}: pin '{token}' must be name:I, name:O or name:B")
                    check_name(number, "pin", net)
                    pins.append((net, direction.upper()))
            continue

        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if state != "before":
                raise CircuitError(f"line {number}: only one .subckt per file")
            tokens = line.split()
            if len(tokens) < 2 or tokens[1] != cell:
                raise CircuitError(f"line {number}: .subckt must be named {cell}, after the file")
            ports = tokens[2:]
            state = "inside"
            continue
        if lowered.startswith(".ends"):
            if state != "inside":
                raise CircuitError(f"line {number}: .ends without .subckt")
            state = "after"
            continue
        if state != "inside":
            raise CircuitError(f"line {number}: '{line}' is outside the .subckt")
        if line.startswith("."):
            raise CircuitError(f"line {number}: control line '{line.split()[0]}' is not supported")
        devices.append(parse_device(number, line, comment))

    if state != "after":
        raise CircuitError(f"{path}: no complete .subckt {cell} ... .ends")
    if pins is None:
        raise CircuitError(f"{path}: no *.pininfo line")
    if [net for net, _ in pins] != ports:
        raise CircuitError(f"{path}: *.pininfo order differs from the .subckt ports")
    if not devices:
        raise CircuitError(f"{path}: .subckt {cell} has no devices")
    names = [device["name"].lower() for device in devices]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise CircuitError(f"{path}: duplicate device names {', '.join(duplicates)}")

    return {"cell": cell, "pins": pins, "devices": devices}


# ----------------------------------------------------------------------
# Writing xschem files
# ----------------------------------------------------------------------

def escape_text(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attributes(pairs):
    return " ".join(f"{key}={value}" for key, value in pairs)


def device_attributes(device):
    parameters = device["parameters"]
    pairs = [("name", device["instance"])]
    if device["kind"] in ("nmos", "pmos"):
        sizes = ("W", "L", "nf", "ad", "as", "pd", "ps", "mult")
        pairs += [(key, parameters[key]) for key in sizes]
        pairs += [("model", device["model"]), ("spiceprefix", "X")]
    elif device["kind"] == "resistor":
        pairs += [("L", parameters["L"]), ("mult", parameters["mult"]),
                  ("model", device["model"]), ("spiceprefix", "X")]
    elif device["kind"] == "mim":
        pairs += [("W", parameters["W"]), ("L", parameters["L"]),
                  ("MF", parameters["MF"]), ("model", device["model"]),
                  ("spiceprefix", "X")]
    else:
        pairs += [("value", parameters["value"]), ("m", parameters.get("m", "1"))]
    return attributes(pairs)


def schematic_text(circuit, source_name):
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0

    # helper instance names
    terminal_count = sum(len(device["nets"]) for device in circuit["devices"])
    helpers = {f"pin{index + 1}" for index in range(len(circuit["pins"]))}
    helpers |= {f"lab{index + 1}" for index in range(terminal_count)}
    clashes = sorted(helpers & {device["instance"].lower() for device in circuit["devices"]})
    if clashes:
        raise CircuitError(f"device names {', '.join(clashes)} clash with pin or label names")

    # generation note
    note = (f"Generated by xschem/draw.py from xschem/src/{source_name}. "
            "Edit the .cir and run draw.py again, because edits made here are lost.")
    lines.append(f"T {{{escape_text(note)}}} {PIN_X - 60} {DEVICE_Y0 - 200} 0 0 0.4 0.4 {{}}")

    # ports in *.pininfo order
    for index, (net, direction) in enumerate(circuit["pins"]):
        y = DEVICE_Y0 + index * PIN_PITCH
        symbol = PIN_SYMBOLS[direction]
        lines.append(f"C {{{symbol}}} {PIN_X} {y} 0 0 "
                     f"{{{attributes([('name', f'pin{index + 1}'), ('lab', net)])}}}")

    # devices with labelled stubs
    for index, device in enumerate(circuit["devices"]):
        x = DEVICE_X0 + (index % COLUMNS) * COLUMN_PITCH
        y = DEVICE_Y0 + (index // COLUMNS) * ROW_PITCH
        lines.append(f"C {{{device['symbol']}}} {x} {y} 0 0 {{{device_attributes(device)}}}")
        for (dx, dy, stub), net in zip(TERMINALS[device["kind"]], device["nets"]):
            step_x, step_y, rotation, flip = stub
            x1, y1 = x + dx, y + dy
            x2, y2 = x1 + step_x, y1 + step_y
            labels += 1
            lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
            label = attributes([("name", f"lab{labels}"), ("sig_type", "std_logic"), ("lab", net)])
            lines.append(f"C {{devices/lab_pin.sym}} {x2} {y2} {rotation} {flip} {{{label}}}")
        if device["comment"]:
            comment = escape_text(device["comment"])
            lines.append(f"T {{{comment}}} {x - 80} {y + 130} 0 0 0.25 0.25 {{}}")

    return "\n".join(lines) + "\n"


def symbol_text(circuit):
    pins = circuit["pins"]
    left = [pin for pin in pins if pin[1] == "I"]
    right = [pin for pin in pins if pin[1] != "I"]
    rows = max(len(left), len(right), 1)
    half_width = 130
    top = -10 * (rows + 2)
    bottom = top + 20 * (rows + 1)

    lines = [XSCHEM_VERSION, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]

    # outline
    lines.append(f"L 4 {-half_width} {top} {half_width} {top} {{}}")
    lines.append(f"L 4 {-half_width} {bottom} {half_width} {bottom} {{}}")
    lines.append(f"L 4 {-half_width} {top} {-half_width} {bottom} {{}}")
    lines.append(f"L 4 {half_width} {top} {half_width} {bottom} {{}}")

    # pins, written in *.pininfo order because xschem takes @pinlist from it
    position = {}
    for side, group in ((-1, left), (1, right)):
        for row, (net, _) in enumerate(group):
            position[net] = (side, top + 20 + row * 20)
    for net, direction in pins:
        side, y = position[net]
        x = side * (half_width + 20)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{{attributes([('name', net), ('dir', PIN_DIRECTIONS[direction])])}}}")
        lines.append(f"L 4 {side * half_width} {y} {x} {y} {{}}")
        text_x = side * (half_width - 5)
        lines.append(f"T {{{net}}} {text_x} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")

    # names
    lines.append(f"T {{@symname}} {-half_width} {top - 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half_width} {top - 25} 0 1 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write CELL.sch and CELL.sym from a leaf cell .cir")
    parser.add_argument("circuit", type=Path, help="xschem/src/CELL.cir")
    parser.add_argument("-o", "--output", type=Path,
                        help="output folder (default: the folder above src/)")
    arguments = parser.parse_args()

    try:
        circuit = read_circuit(arguments.circuit)
        schematic = schematic_text(circuit, arguments.circuit.name)
        symbol = symbol_text(circuit)
    except (CircuitError, OSError) as error:
        print(f"draw.py: {arguments.circuit}: {error}", file=sys.stderr)
        return 1

    output = arguments.output or arguments.circuit.resolve().parent.parent
    output.mkdir(parents=True, exist_ok=True)
    cell = circuit["cell"]
    (output / f"{cell}.sch").write_text(schematic)
    (output / f"{cell}.sym").write_text(symbol)
    print(f"draw.py: wrote {output / cell}.sch and .sym")
    return 0


if __name__ == "__main__":
    sys.exit(main())
