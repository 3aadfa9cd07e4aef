# ----------------------------------------------------------------------------
# test_lef_pins.py    Pin direction, use and supply straps of the LEF
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "layout" / "squeezebias.lef"
MACRO = "squeezebias"

# pin: direction, use
PINS = {
    "vdd":   ("INOUT",  "POWER"),
    "vss":   ("INOUT",  "GROUND"),
    "en":    ("INPUT",  "SIGNAL"),
    "out_a": ("OUTPUT", "SIGNAL"),
    "out_b": ("OUTPUT", "SIGNAL"),
}
SUPPLIES    = ("vdd", "vss")
STRAP_LAYER = "met4"
# A met5 stripe of the power grid lands on a strap through via4 cuts of
# 0.8 um, 0.8 um apart, inside 0.19 um of met4, so 3 um holds two cuts
# across the strap where an edge stub holds none.
STRAP_WIDTH = 3.0
TOLERANCE   = 0.001


# ==== LEF reading ============================================================

class Reader:
    def __init__(self, text, source):
        self.words  = []
        self.at     = 0
        self.source = source
        for line in text.splitlines():
            self.words += line.split("#", 1)[0].replace(";", " ; ").split()

    def done(self):
        return self.at >= len(self.words)

    def peek(self, inside):
        if self.done():
            raise ValueError(f"{self.source} ends inside {inside}")
        return self.words[self.at]

    def next(self, inside):
        word = self.peek(inside)
        self.at += 1
        return word

    def statement(self, inside):
        words = []
        while (word := self.next(inside)) != ";":
            words.append(word)
        return words


def numbers(words, count, what):
    if len(words) != count:
        raise ValueError(f"{what} has {len(words)} numbers")
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise ValueError(f"{what} holds a word that is not a number: {' '.join(words)}") from None


def read_port(reader, pin):
    inside = f"PORT of pin {pin}"
    layer  = None
    rects  = []
    while (word := reader.next(inside)) != "END":
        words = reader.statement(inside)
        if word == "LAYER":
            layer = words[0] if words else None
        elif word == "RECT":
            if words[:1] == ["MASK"]:
                words = words[2:]
            if layer is None:
                raise ValueError(f"RECT of pin {pin} comes before any LAYER")
            rects.append((layer, *numbers(words, 4, f"RECT of pin {pin}")))
    return rects


def read_pin(reader, name):
    inside = f"PIN {name}"
    pin = {"direction": None, "use": None, "ports": []}
    while (word := reader.next(inside)) != "END":
        if word == "PORT":
            pin["ports"] += read_port(reader, name)
            continue
        words = reader.statement(inside)
        if word in ("DIRECTION", "USE"):
            pin[word.lower()] = " ".join(words)
    closing = reader.next(inside)
    if closing != name:
        raise ValueError(f"PIN {name} is closed by END {closing}")
    if not pin["ports"]:
        raise ValueError(f"PIN {name} holds no RECT")
    return pin


def read_macro(reader, name):
    inside = f"MACRO {name}"
    pins   = {}
    origin = (0.0, 0.0)
    size   = None
    while (word := reader.next(inside)) != "END":
        if word == "PIN":
            pin = reader.next(inside)
            if pin in pins:
                raise ValueError(f"MACRO {name} has pin {pin} twice")
            pins[pin] = read_pin(reader, pin)
        elif word == "OBS":
            while reader.peek(f"OBS of {name}") != "END":
                reader.statement(f"OBS of {name}")
            reader.next(f"OBS of {name}")
        elif word == "ORIGIN":
            origin = numbers(reader.statement(inside), 2, f"ORIGIN of {name}")
        elif word == "SIZE":
            words = reader.statement(inside)
            if len(words) != 3 or words[1] != "BY":
                raise ValueError(f"SIZE of {name} reads {' '.join(words)}")
            size = numbers(words[::2], 2, f"SIZE of {name}")
        else:
            reader.statement(inside)
    closing = reader.next(inside)
    if closing != name:
        raise ValueError(f"MACRO {name} is closed by END {closing}")
    if size is None:
        raise ValueError(f"MACRO {name} has no SIZE")
    left, bottom = -origin[0], -origin[1]
    return {"outline": (left, bottom, left + size[0], bottom + size[1]), "pins": pins}


def read_lef(text, source="LEF"):
    """Outline and pins of the macro, refusing a file that is cut short."""
    reader = Reader(text, source)
    macro  = None
    while True:
        word = reader.next("the library")
        if word == "MACRO":
            name = reader.next("the library")
            found = read_macro(reader, name)
            if name == MACRO:
                macro = found
        elif word == "END":
            closing = reader.next("the library")
            if closing != "LIBRARY":
                raise ValueError(f"{source} has END {closing} outside any MACRO")
            break
        else:
            reader.statement("the library")
    if not reader.done():
        raise ValueError(f"{source} goes on after END LIBRARY")
    if macro is None:
        raise ValueError(f"{source} holds no MACRO {MACRO}")
    return macro


def load(path):
    assert path.is_file(), f"{os.path.relpath(path, ROOT)} is missing, run make layout"
    return read_lef(path.read_text(), path.name)


# ==== Checks =================================================================

def is_strap(rect, outline):
    layer, x0, y0, x1, y1 = rect
    left, bottom, right, top = outline
    across_x = x0 <= left + TOLERANCE and x1 >= right - TOLERANCE
    across_y = y0 <= bottom + TOLERANCE and y1 >= top - TOLERANCE
    wide     = min(x1 - x0, y1 - y0) >= STRAP_WIDTH - TOLERANCE
    return layer == STRAP_LAYER and wide and (across_x or across_y)


def check_pins(macro):
    pins = macro["pins"]
    assert sorted(pins) == sorted(PINS), f"pins {sorted(pins)}, wanted {sorted(PINS)}"
    for name, wanted in PINS.items():
        found = (pins[name]["direction"], pins[name]["use"])
        assert found == wanted, (f"{name}: DIRECTION {found[0]} and USE {found[1]}, "
                                 f"wanted {wanted[0]} and {wanted[1]}")
    for name in SUPPLIES:
        straps = [rect for rect in pins[name]["ports"] if is_strap(rect, macro["outline"])]
        assert straps, (f"{name}: no {STRAP_LAYER} strap at least {STRAP_WIDTH} um wide "
                        f"across the macro in {pins[name]['ports']}")


# ==== Built macro ============================================================

def test_built_lef():
    check_pins(load(BUILT))


# ==== Written cases ==========================================================

def test_good_case_reads():
    macro = load(CASES / "lef_pins_good.txt")
    assert macro["outline"] == (-1.0, -1.0, 456.0, 173.0)
    assert macro["pins"]["vdd"] == {"direction": "INOUT", "use": "POWER",
                                    "ports": [("met4", 1.0, -1.0, 5.0, 173.0)]}
    assert macro["pins"]["en"]["ports"] == [("met3", -1.0, 50.3, -0.6, 50.7)]
    check_pins(macro)


def test_missing_use_fails():
    macro = load(CASES / "lef_pins_no_use.txt")
    with pytest.raises(AssertionError,
                       match="out_b: DIRECTION OUTPUT and USE None, wanted OUTPUT and SIGNAL"):
        check_pins(macro)


def test_stub_supplies_fail():
    macro = load(CASES / "lef_pins_stub_supply.txt")
    with pytest.raises(AssertionError, match=r"vdd: no met4 strap at least 3.0 um wide"):
        check_pins(macro)


def test_truncated_case_fails():
    with pytest.raises(ValueError, match="lef_pins_truncated.txt ends inside PORT of pin out_a"):
        load(CASES / "lef_pins_truncated.txt")


def test_garbled_rect_fails():
    with pytest.raises(ValueError, match="RECT of pin en has 3 numbers"):
        load(CASES / "lef_pins_garbled_rect.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(AssertionError, match="absent.lef is missing, run make layout"):
        load(tmp_path / "absent.lef")
