# ----------------------------------------------------------------------------
# model_fit.py    Parameter fits and agreement of the behavioural model
# ----------------------------------------------------------------------------

import numpy as np

from measure.settle import window_mean

TAIL_START   = 0.2
TAU_MIN      = 0.1e-6
TAU_STEPS    = 240
REFINE_STEPS = 60
GRID_STEP    = 0.2e-6


# ==== Helpers ================================================================

def finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of finite numbers")
    return array


def settled(t, y, stop, window, tolerance):
    t = finite_array(t, "time")
    y = finite_array(y, "values")
    final = window_mean(t, y, stop - window, stop)
    before = window_mean(t, y, stop - 2 * window, stop - window)
    if abs(final - before) > tolerance * abs(final):
        raise ValueError(f"not settled: {before:g} then {final:g} in the last "
                         f"two windows of {window:g} s")
    return final


# ==== Temperature and supply terms ===========================================
# I(T, V) = I0 (1 + a dT + b dT^2) (1 + g (V - V0)), dT = T - tref

def sweep_points(points, currents, name, distinct):
    points = finite_array(points, name)
    currents = finite_array(currents, "currents")
    if points.shape != currents.shape:
        raise ValueError(f"{name} and currents differ in length")
    if np.unique(points).size < distinct:
        raise ValueError(f"{distinct} distinct {name} are needed")
    return points, currents


def temperature_terms(temps, currents, tref):
    temps, currents = sweep_points(temps, currents, "temperatures", 3)
    if np.any(currents <= 0):
        raise ValueError("currents must be positive")

    b_term, a_term, i0 = np.polyfit(temps - tref, currents, 2)
    if i0 <= 0:
        raise ValueError(f"current at {tref:g} C fits to {i0:g}")
    return i0, a_term / i0, b_term / i0


def supply_term(supplies, currents, v0, i0):
    supplies, currents = sweep_points(supplies, currents, "supplies", 2)
    if not (np.isfinite(i0) and i0 > 0):
        raise ValueError("reference current must be positive")

    # The line is held through I0 at V0, so g is its only unknown.
    offset = supplies - v0
    return float(np.sum(offset * (currents / i0 - 1)) / np.sum(offset ** 2))


# ==== Wake-up poles ==========================================================

def two_pole_step(t, tau_1, tau_2):
    t = np.asarray(t, dtype=float)
    if np.isclose(tau_1, tau_2, rtol=1e-6):
        return 1 - (1 + t / tau_1) * np.exp(-t / tau_1)
    return 1 - (tau_1 * np.exp(-t / tau_1) - tau_2 * np.exp(-t / tau_2)) / (tau_1 - tau_2)


def best_pair(t, error, taus_1, taus_2):
    # Each pair's two weights solve their 2 by 2 normal equations at once
    slow = np.exp(-np.outer(1 / taus_1, t))
    fast = np.exp(-np.outer(1 / taus_2, t))
    g_11 = np.sum(slow ** 2, axis=1)[:, None]
    g_22 = np.sum(fast ** 2, axis=1)[None, :]
    g_12 = slow @ fast.T
    p_1 = (slow @ error)[:, None]
    p_2 = (fast @ error)[None, :]
    det = g_11 * g_22 - g_12 ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        w_1 = (g_22 * p_1 - g_12 * p_2) / det
        w_2 = (g_11 * p_2 - g_12 * p_1) / det
        residual = np.sum(error ** 2) - w_1 * p_1 - w_2 * p_2
    usable = (taus_2[None, :] < taus_1[:, None] / (1 + 1e-6)) & np.isfinite(residual) & (det > 0)
    if not usable.any():
        raise ValueError("no pair of poles fits the settling tail")
    residual = np.where(usable, residual, np.inf)
    i, j = np.unravel_index(np.argmin(residual), residual.shape)
    return float(taus_1[i]), float(taus_2[j])


# The start-up kicks make the first microseconds large-signal, so the poles
# are fitted to the settling tail only, from the last time the relative error
# exceeds TAIL_START, as the sum of two decaying exponentials.
def wake_poles(t, y, t_edge, final):
    t = finite_array(t, "time")
    y = finite_array(y, "values")
    if t.shape != y.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time must rise and match the values")
    if not (np.isfinite(final) and final != 0):
        raise ValueError("final value must be finite and non-zero")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"edge at {t_edge:g} s lies outside the wave")

    grid = np.arange(t_edge, t[-1], GRID_STEP)
    error = np.interp(grid, t, y) / final - 1
    outside = np.flatnonzero(np.abs(error) > TAIL_START)
    if outside.size == 0:
        raise ValueError("the wave never leaves the settling band")
    start = outside[-1] + 1
    tail_t = grid[start:] - grid[start]
    tail = error[start:]
    span = tail_t[-1] if tail_t.size else 0.0
    if tail_t.size < 20 or span < 10 * GRID_STEP:
        raise ValueError("the settling tail is too short to fit")

    # coarse grid, then a finer one around the best pair
    taus = np.geomspace(TAU_MIN, span, TAU_STEPS)
    tau_1, tau_2 = best_pair(tail_t, tail, taus, taus)
    ratio = taus[1] / taus[0]
    return best_pair(tail_t, tail,
                     np.geomspace(tau_1 / ratio, tau_1 * ratio, REFINE_STEPS),
                     np.geomspace(tau_2 / ratio, tau_2 * ratio, REFINE_STEPS))


# ==== Agreement ==============================================================

def iout_error_pct(model, transistor):
    if not model or set(model) != set(transistor):
        raise ValueError("model and transistor name different outputs")
    worst = None
    for name in sorted(model):
        reference = transistor[name]
        value = model[name]
        if not (np.isfinite(reference) and np.isfinite(value)):
            raise ValueError(f"{name} is not finite")
        if reference <= 0:
            raise ValueError(f"{name} of the transistors is {reference:g}")
        error = abs(value - reference) / reference * 100
        worst = error if worst is None else max(worst, error)
    return worst
