"""Measurements on sampled waveforms (time t in s, values on the same grid)."""
import numpy as np


class MeasureError(Exception):
    """A measurement could not be made on the data given."""


def _window(t, t0, t1):
    if not (t[0] <= t0 < t1 <= t[-1] + 1e-15):
        raise MeasureError(f"window {t0}..{t1} s outside data {t[0]}..{t[-1]} s")


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids on the simulator's own steps)."""
    _window(t, t0, t1)
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def rising_edges(t, y, level):
    """Times at which y crosses level going up (linear interpolation)."""
    below = y[:-1] < level
    above = y[1:] >= level
    k = np.nonzero(below & above)[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def whole_cycles(t, clock, level, t0, t1):
    """First and last rising clock edges in [t0, t1]: a window of whole cycles."""
    e = rising_edges(t, clock, level)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 2:
        raise MeasureError("fewer than two clock edges in the window")
    return float(e[0]), float(e[-1]), len(e) - 1


def efficiency_pct(t, v_out, i_out, supplies, t0, t1):
    """100 * P_out / P_in over [t0, t1]; supplies is a list of (v, i_drawn)
    waveforms, each i_drawn positive when the converter draws power."""
    p_out = average(t, v_out * i_out, t0, t1)
    p_in = sum(average(t, v * i, t0, t1) for v, i in supplies)
    if p_in <= 0:
        raise MeasureError(f"input power {p_in} W is not positive")
    if p_out < 0:
        raise MeasureError(f"output power {p_out} W is negative")
    return 100.0 * p_out / p_in


def settle_time(t, y, final, band, t_start):
    """Time from t_start until y stays within final +/- band to the end of the
    data. Fails if y is outside the band at the last sample."""
    inside = np.abs(y - final) <= band
    if not inside[-1]:
        raise MeasureError("the waveform does not end inside the band")
    outside = np.nonzero(~inside & (t >= t_start))[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    return float(t[k + 1] - t_start)


def pulses_per_us(t, y, level, t0, t1):
    """Rising crossings of level per microsecond in [t0, t1]."""
    _window(t, t0, t1)
    e = rising_edges(t, y, level)
    return float(np.count_nonzero((e >= t0) & (e < t1)) / ((t1 - t0) * 1e6))


def worst(values, sense):
    """The worst of several corner results: the least for a 'min' limit, the
    greatest for a 'max' limit. values: {corner: figure}. Returns (corner, figure)."""
    if not values:
        raise MeasureError("no values to pick from")
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be min or max, not {sense}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda c: values[c])
    return corner, values[corner]
