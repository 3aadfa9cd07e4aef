# ----------------------------------------------------------------------------
# card.py    Kit header copies with the res_xhigh_po card restored
# ----------------------------------------------------------------------------

import re
from pathlib import Path

XHIGH_SUBCKT = "sky130_fd_pr__res_xhigh_po"
MODELS_FILE  = "models_resistors.spice"
STOCK_HEADER = "header_stock.spice"
CARD_HEADER  = "header_card.spice"


class CardError(Exception):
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
            raise CardError(f"no {name} on the card: {model_line}")
        coefficients[name] = match.group(1).strip("{}").strip()
    return coefficients


def find_body(lines):
    starts = [i for i, line in enumerate(lines)
              if re.match(r"\.subckt\s+%s\s" % XHIGH_SUBCKT, line, re.I)]
    if len(starts) != 1:
        raise CardError(f"found {len(starts)} definitions of {XHIGH_SUBCKT}")
    start = starts[0]
    end = next((i for i in range(start, len(lines))
                if re.match(r"\.ends\s+%s\s*$" % XHIGH_SUBCKT, lines[i].strip(), re.I)), None)
    if end is None:
        raise CardError(f"{XHIGH_SUBCKT} has no .ends")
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
        raise CardError(f"expected one behavioural body in {XHIGH_SUBCKT}, found {len(bodies)}")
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
        raise CardError(f"kit model file not found: {kit_file}")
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
        raise CardError(f"{header} has no line that includes {MODELS_FILE}")
    Path(out_file).write_text("\n".join(lines) + "\n")
    return kit_file


# ==== Both headers ===========================================================

def card_headers(header, out_dir):
    out_dir = Path(out_dir)
    kit_file = copy_header(header, out_dir / STOCK_HEADER)
    copy_header(header, out_dir / CARD_HEADER, write_card_models(kit_file, out_dir))
    return kit_file
