"""Measurements on sampled waveforms (time t in s, values on the same grid).

The simulator's time steps are uneven: values between samples are taken by
linear interpolation, never from the nearest or the next sample."""
import numpy as np


class MeasureError(Exception):
    """A measurement could not be made on the data given."""


def _window(t, t0, t1):
    if not (t[0] <= t0 < t1 <= t[-1] + 1e-15):
        raise MeasureError(f"window {t0}..{t1} s outside data {t[0]}..{t[-1]} s")


def clip(t, y, t0, t1):
    """The samples of y in [t0, t1], with the values at t0 and t1 interpolated."""
    _window(t, t0, t1)
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return tt, np.interp(tt, t, y)


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids on the simulator's own steps)."""
    tt, yy = clip(t, y, t0, t1)
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def peak_to_peak(t, y, t0, t1):
    """Highest minus lowest value of y in [t0, t1]."""
    _, yy = clip(t, y, t0, t1)
    return float(yy.max() - yy.min())


def rising_edges(t, y, level):
    """Times at which y crosses level going up (linear interpolation)."""
    below = y[:-1] < level
    above = y[1:] >= level
    k = np.nonzero(below & above)[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def whole_cycles(t, clock, level, t0, t1):
    """First and last rising clock edges in [t0, t1]: a window of whole cycles."""
    _window(t, t0, t1)
    e = rising_edges(t, clock, level)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 2:
        raise MeasureError("fewer than two clock edges in the window")
    return float(e[0]), float(e[-1]), len(e) - 1


def efficiency_pct(t, v_out, i_out, supplies, t0, t1):
    """100 * P_out / P_in over [t0, t1]; supplies is a list of (v, i_drawn)
    waveforms, each i_drawn positive when the converter draws power."""
    p_out = average(t, v_out * i_out, t0, t1)
    return efficiency_from_powers(p_out, [average(t, v * i, t0, t1) for v, i in supplies])


def efficiency_from_powers(p_out, p_supplies):
    """100 * p_out / sum(p_supplies), powers in W. A supply that takes power
    back would flatter the figure (or its current has the wrong sign): refused."""
    for k, p in enumerate(p_supplies):
        if p < 0:
            raise MeasureError(f"supply {k} takes power back ({p} W): sign of its current?")
    p_in = sum(p_supplies)
    if p_in <= 0:
        raise MeasureError(f"input power {p_in} W is not positive")
    if p_out < 0:
        raise MeasureError(f"output power {p_out} W is negative")
    return 100.0 * p_out / p_in


def settle_time(t, y, final, band, t_start):
    """Time from t_start until y stays within final +/- band to the end of the
    data. The last exit from the band is interpolated between the samples
    around it. Fails if y is outside the band at the last sample."""
    if band <= 0:
        raise MeasureError(f"band {band} is not positive")
    tt, yy = clip(t, y, t_start, t[-1])
    inside = np.abs(yy - final) <= band
    if not inside[-1]:
        raise MeasureError(f"the waveform ends at {yy[-1]:.6g}, outside {final:.6g} +/- {band}")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    edge = final + band if yy[k] > final else final - band
    t_exit = tt[k] + (edge - yy[k]) * (tt[k + 1] - tt[k]) / (yy[k + 1] - yy[k])
    return float(t_exit - t_start)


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
    bad = [c for c, x in values.items() if not np.isfinite(x)]
    if bad:
        raise MeasureError(f"no figure at {', '.join(bad)}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda c: values[c])
    return corner, values[corner]


def span_means(t, y, bounds):
    """Time average of y over each span between consecutive times of bounds."""
    b = np.asarray(bounds, dtype=float)
    if len(b) < 2 or np.any(np.diff(b) <= 0):
        raise MeasureError("spans need at least two increasing bounds")
    return np.array([average(t, y, b0, b1) for b0, b1 in zip(b[:-1], b[1:])])


def period_bounds(t_end, width, period):
    """Bounds of the whole periods that fit in the last `width` before t_end."""
    n = int(np.floor(width / period + 1e-9))
    if n < 2:
        raise MeasureError(f"a window of {width} s holds fewer than two periods of {period} s")
    return t_end - period * np.arange(n, -1, -1)


def line_slope(x, y):
    """Slope of the least-squares line through the points (x, y)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError(f"a line needs at least two points, not {len(x)}")
    dx = x - x.mean()
    spread = float(np.sum(dx * dx))
    if spread <= 0:
        raise MeasureError("the points of the line share one abscissa")
    return float(np.sum(dx * (y - y.mean())) / spread)


def span_slope(t, y, bounds):
    """Slope of the least-squares line through y's means over the spans
    between bounds, each placed at its middle. Over whole switching cycles the
    means carry no ripple; a line through the samples themselves is tilted by
    it (8 mV p-p over ten cycles: up to 1.5 mV/us, the size of what it judges)."""
    b = np.asarray(bounds, dtype=float)
    return line_slope((b[:-1] + b[1:]) / 2, span_means(t, y, b))


def settle_spans(bounds, means, final, band):
    """Start of the first span from which every span's mean stays within
    final +/- band. Fails if the last span's mean is outside the band."""
    inside = np.abs(np.asarray(means) - final) <= band
    if len(inside) == 0 or len(bounds) != len(inside) + 1:
        raise MeasureError("one mean is needed for each span")
    if not inside[-1]:
        raise MeasureError(f"the last span's mean {means[-1]:.6g} is outside "
                           f"{final:.6g} +/- {band}: not settled by the end of the data")
    outside = np.nonzero(~inside)[0]
    return float(bounds[outside[-1] + 1 if len(outside) else 0])


def largest_magnitude(y):
    """Largest |y| over all samples."""
    if len(y) == 0:
        raise MeasureError("no samples")
    return float(np.max(np.abs(y)))
