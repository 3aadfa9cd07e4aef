# ----------------------------------------------------------------------------
# procedure.py    Two-point production trim arithmetic
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

import numpy as np

# ==== Trim tables ============================================================
# One entry a corner, typed from the weight sweep record of the extracted
# leaves (squeezebias trimmed variant, section 2), all read at 1.0 V. i27 is
# out_a at 27 C and code 0, s_best the slope (I70 / I27 - 1) / 43 K at the
# corner's best weight, slope_per_code the change of that slope for one
# weight code, and bow70 out_a at 70 C over the middle of the band that the
# best weight spans over 0 to 70 C and 0.9 to 1.2 V.


@dataclass(frozen=True)
class Entry:
    s_best:         float
    slope_per_code: float
    bow70:          float
    i27:            float = 0.0


TABLES = {
    "sf_cold":   Entry(s_best=-3.0869e-4, slope_per_code=5.934e-5, bow70=0.99203, i27=8.2931),
    "slow_cold": Entry(s_best=-3.0386e-4, slope_per_code=5.345e-5, bow70=0.99194, i27=8.7550),
    "typical":   Entry(s_best=-2.8475e-4, slope_per_code=5.599e-5, bow70=0.99241, i27=9.4276),
    "fast_hot":  Entry(s_best=-2.5334e-4, slope_per_code=5.825e-5, bow70=0.99361, i27=10.489),
    "fs_hot":    Entry(s_best=-2.6156e-4, slope_per_code=5.272e-5, bow70=0.99325, i27=11.121),
}
DEFAULT_ENTRY = "typical"

N0          = 40
TC_CODES    = (-16, 15)
MAG_CODES   = (-32, 31)
TC_BITS     = 5
MAG_BITS    = 6
TARGET_NA   = 10.0
SUPPLY_V    = 1.0
FIRST_TEMP  = 27
SECOND_TEMP = 70
READING_NA  = (1.0, 50.0)


# ==== Readings ===============================================================

class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Code:
    wanted:  int
    applied: int
    clamped: bool


def reading(name, value):
    # A bool is an int in Python, and a tester string is never parsed here.
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite: {value!r}")
    low, high = READING_NA
    if not low <= value <= high:
        raise TrimError(f"{name} = {value:g} nA lies outside {low:g} to {high:g} nA")
    return value


def check_entry(entry):
    for name in ("s_best", "slope_per_code", "bow70"):
        value = getattr(entry, name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise TrimError(f"table entry {name} is not a finite number: {value!r}")
    if entry.slope_per_code == 0:
        raise TrimError("table entry slope_per_code is zero")
    if entry.bow70 <= 0:
        raise TrimError("table entry bow70 is not positive")
    return entry


# ==== Codes ==================================================================

def round_half_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def clamp(wanted, codes):
    low, high = codes
    applied = min(max(wanted, low), high)
    return Code(wanted=wanted, applied=applied, clamped=applied != wanted)


def slope(i27, i70):
    i27 = reading("I27", i27)
    i70 = reading("I70", i70)
    return (i70 / i27 - 1) / (SECOND_TEMP - FIRST_TEMP)


def weight_code(i27, i70, entry=TABLES[DEFAULT_ENTRY]):
    entry = check_entry(entry)
    wanted = round_half_away((entry.s_best - slope(i27, i70)) / entry.slope_per_code)
    return clamp(wanted, TC_CODES)


def magnitude_code(i70t, entry=TABLES[DEFAULT_ENTRY]):
    entry = check_entry(entry)
    i70t = reading("I70t", i70t)
    target70 = TARGET_NA * entry.bow70
    wanted = round_half_away(N0 * i70t / target70 - N0)
    return clamp(wanted, MAG_CODES)


def bits(code, width):
    # Two's complement, most significant bit first, as the ports are listed
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"code is not an integer: {code!r}")
    if not -(1 << (width - 1)) <= code < (1 << (width - 1)):
        raise TrimError(f"code {code} does not fit {width} bits")
    word = int(code) & ((1 << width) - 1)
    return [(word >> index) & 1 for index in reversed(range(width))]


def entry_for(i27, tables=TABLES):
    # The bow deepens towards the slow corners, which also read lowest at
    # 27 C, so the entry is interpolated in the first reading and held flat
    # beyond the table's ends. A tester never knows a part's corner.
    i27 = reading("I27", i27)
    ordered = sorted((check_entry(entry) for entry in tables.values()), key=lambda entry: entry.i27)
    if not ordered or any(entry.i27 <= 0 for entry in ordered):
        raise TrimError("every table entry needs its reading at 27 C")
    points = [entry.i27 for entry in ordered]

    def blend(name):
        return float(np.interp(i27, points, [getattr(entry, name) for entry in ordered]))

    return Entry(s_best=blend("s_best"), slope_per_code=blend("slope_per_code"),
                 bow70=blend("bow70"), i27=i27)
