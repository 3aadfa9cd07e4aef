# ----------------------------------------------------------------------------
# settle.py    Settling and crossing times of bench waveforms
# ----------------------------------------------------------------------------

import numpy as np

FINAL_FRACTION = 0.05
BAND           = 0.02


def window_mean(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside "
                         f"the wave ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times  = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside],
                             [np.interp(stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (stop - start)


def final_value(t, y):
    span = t[-1] - t[0]
    return window_mean(t, y, t[-1] - FINAL_FRACTION * span, t[-1])


def last_exit(t, y, final, band=BAND):
    outside = np.flatnonzero(np.abs(np.asarray(y) - final) > band * abs(final))
    if outside.size == 0:
        return float(t[0])
    return float(t[outside[-1]])


def settle_time(t, y, t0):
    return last_exit(t, y, final_value(t, y)) - t0


def ramp_settle_time(t, y, t_ramp_end):
    return max(0.0, last_exit(t, y, final_value(t, y)) - t_ramp_end)


def crossing_times(t, y, level, rising=True):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if rising:
        hits = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        hits = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    return [float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
            for i in hits]


def crossing_time(t, y, level, rising=True, after=None):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if after is not None:
        keep  = t > after
        start = np.interp(after, t, y)
        t = np.concatenate(([after], t[keep]))
        y = np.concatenate(([start], y[keep]))

    hits = crossing_times(t, y, level, rising)
    if not hits:
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level:g}")
    return hits[0]


# A supply edge moves the outputs through their capacitance within the first
# nanosecond, before the supply has left its level by a millivolt, so the
# start of the edge is extrapolated back from two crossings near its level.
def edge_start(t, y, level, step, rising=True, after=None):
    sign = 1 if rising else -1
    first = crossing_time(t, y, level + sign * step, rising, after)
    second = crossing_time(t, y, level + 2 * sign * step, rising, first)
    return first - (second - first)
