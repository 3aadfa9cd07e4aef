# ----------------------------------------------------------------------------
# tempco.py    Box-method temperature coefficient
# ----------------------------------------------------------------------------

import numpy as np


def box_tc_ppm(temps, values):
    temps  = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1 or temps.size < 2:
        raise ValueError("temperatures and values must be two equal "
                         "lists of at least two points")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ValueError("temperatures and values must be finite")

    temp_span = temps.max() - temps.min()
    mean      = values.mean()
    if temp_span <= 0:
        raise ValueError("temperature span is zero")
    if mean == 0:
        raise ValueError("mean value is zero")

    return (values.max() - values.min()) / (abs(mean) * temp_span) * 1e6
