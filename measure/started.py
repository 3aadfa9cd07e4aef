# ----------------------------------------------------------------------------
# started.py    Start-up rule for the two PTAT cores
# ----------------------------------------------------------------------------

import math

# ==== Limits ================================================================
# A running core holds its resistor near 57 mV at any current, so half the
# design current shows as half that voltage across the same resistor.
IOUT_MIN = 6e-9
IOUT_MAX = 15e-9
VR_MIN   = 28.5e-3


def core_started(vr):
    return math.isfinite(vr) and vr >= VR_MIN


def output_in_band(iout):
    return IOUT_MIN <= iout <= IOUT_MAX


def started(iout_a, iout_b, vr_high, vr_xhigh):
    return (output_in_band(iout_a) and output_in_band(iout_b)
            and core_started(vr_high) and core_started(vr_xhigh))
