# ----------------------------------------------------------------------------
# test_res_xhigh_card.py    res_xhigh_po temperature coefficient, stock against card
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import card as kit_card  # noqa: E402

BIAS_A       = 100e-9
LENGTH_UM    = 100
COLD_C       = 0
HOT_C        = 70
FLAT_LIMIT   = 0.005
CARD_MINIMUM = 0.10
AGREEMENT    = 0.01


# ==== Kit and simulator ======================================================

def kit_folder():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    assert (folder / "sky130.lib.spice").is_file(), f"no kit library in {folder}"
    assert (folder / "continuous" / kit_card.MODELS_FILE).is_file(), f"no {kit_card.MODELS_FILE} in {folder}"
    return folder


def write_header(path):
    # Typical section of the kit library with absolute includes, the form the bench reads
    folder = kit_folder()
    text = (folder / "sky130.lib.spice").read_text()
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt\s*$", text, re.M | re.S)
    assert section, "no tt section in the kit library"
    lines = ["* res_xhigh_po test header, typical"]
    for line in section.group(1).splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {folder / match.group(1)}" if match else line)
    lines += [".option seed=1", ".temp 27", ".param vdd=1.0"]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, header, temperature, card):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = f"""* lone res_xhigh_po_0p35 at {temperature} C
.include {header}
.temp {temperature}

ibias    0        r0  {BIAS_A}
xr       r0       0   0  sky130_fd_pr__res_xhigh_po_0p35 l={LENGTH_UM} mult=1
btemp    temp_sim 0   v=temper
btc1     tc1      0   v={{{card['tc1']}}}
btc2     tc2      0   v={{{card['tc2']}}}
btnom    tnom     0   v={{{card['tnom']}}}

.control
op
print v(r0) v(temp_sim) v(tc1) v(tc2) v(tnom)
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed in {folder}"

    values = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    assert set(values) == {"r0", "temp_sim", "tc1", "tc2", "tnom"}, f"unread output in {folder}"
    values = {name: float(value) for name, value in values.items()}
    assert values["temp_sim"] == pytest.approx(temperature, abs=1e-9)
    values["ohms"] = values["r0"] / BIAS_A
    return values


# ==== Runs ===================================================================

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder = tmp_path_factory.mktemp("res_xhigh_card")
    header = folder / "header.spice"
    write_header(header)

    kit_file = kit_card.card_headers(header, folder)
    card = kit_card.find_body(kit_file.read_text().splitlines())["card"]

    return {
        (variant, temperature): simulate(folder / f"{variant}_{temperature}", folder / f"header_{variant}.spice",
                                         temperature, card)
        for variant in ("stock", "card")
        for temperature in (COLD_C, HOT_C)
    }


def change(runs, variant):
    return runs[(variant, HOT_C)]["ohms"] / runs[(variant, COLD_C)]["ohms"] - 1


def predicted_change(card):
    def factor(temperature):
        delta = temperature - card["tnom"]
        return 1 + card["tc1"] * delta + card["tc2"] * delta ** 2
    return factor(HOT_C) / factor(COLD_C) - 1


# ==== Checks =================================================================

def test_stock_body_is_flat(runs):
    assert abs(change(runs, "stock")) < FLAT_LIMIT


def test_card_predicts_large_change(runs):
    tc1 = runs[("stock", COLD_C)]["tc1"]
    assert abs(tc1) * (HOT_C - COLD_C) > CARD_MINIMUM


def test_card_copy_gives_card_change(runs):
    predicted = predicted_change(runs[("stock", COLD_C)])
    assert change(runs, "card") == pytest.approx(predicted, rel=AGREEMENT)

