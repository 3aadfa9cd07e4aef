# ----------------------------------------------------------------------------
# started.py    Start-up rule for the two PTAT cores
# ----------------------------------------------------------------------------

import math

# ==== Limits ================================================================
# VR_MIN sits below half the design resistor voltage (about 28 mV of 57 mV),
# so a core running at half current still counts as started.
IOUT_MIN    = 6e-9
IOUT_MAX    = 15e-9
VR_MIN      = 25e-3
RAIL_MARGIN = 0.1
VOUT_MIN    = 0.05


def core_started(vr):
    return math.isfinite(vr) and vr >= VR_MIN


def output_in_band(iout):
    return IOUT_MIN <= iout <= IOUT_MAX


def started(iout_a, iout_b, vr_high, vr_xhigh):
    return (output_in_band(iout_a) and output_in_band(iout_b)
            and core_started(vr_high) and core_started(vr_xhigh))


def output_in_compliance(vout, vdd):
    return VOUT_MIN <= vout <= vdd - RAIL_MARGIN
