"""Post scripts of the converter benches: read BENCH.raw, which the deck wrote
in $SIGNOFF_DIR, and print figures as 'name = number'. Exit non-zero when the
raw file is missing, truncated or garbled, or a figure cannot be made. Times
are in seconds; VCTL is $SIGNOFF_VDD (1.2 V if unset).

  python3 -m yuccameas.post function   --t0 T0 --t1 T1
  python3 -m yuccameas.post efficiency --t0 T0 --t1 T1 [--rload R] [--cout C --lcoil L]
  python3 -m yuccameas.post loadstep   --t-step TS [--band 0.02] [--t-final-window 0.5e-6]
                                       [--period 50e-9] [--tau 0.7e-6] [--drift 1e-3]
  python3 -m yuccameas.post startup    --t-en TEN --target V [--band 0.02] [--t-final-window 0.5e-6]
                                       [--period 50e-9] [--tau 0.7e-6] [--drift 1e-3]
"""
import argparse
import math
import os
import sys

import numpy as np

from . import raw, wave

# mean output before a load step is taken over this span
T_BEFORE = 0.5e-6
# the function deck's settling: cycle means within this band of the final mean
SETTLE_BAND = 0.5e-3
T_FINAL = 0.5e-6

# terminal pairs of the lv bridge devices (F4), each read as a magnitude
BRIDGE_PAIRS = {
    "mp1_ds": ("v(vin)", "v(xdut.xbridge.pi)"),
    "mp1_gs": ("v(vin)", "v(xdut.gp)"),
    "mp1_gd": ("v(xdut.gp)", "v(xdut.xbridge.pi)"),
    "mp2_ds": ("v(xdut.xbridge.pi)", "v(lx)"),
    "mp2_gs": ("v(xdut.xbridge.pi)", "v(xdut.vmid)"),
    "mp2_gd": ("v(xdut.vmid)", "v(lx)"),
    "mn2_ds": ("v(lx)", "v(xdut.xbridge.ni)"),
    "mn2_gs": ("v(xdut.vmid)", "v(xdut.xbridge.ni)"),
    "mn2_gd": ("v(lx)", "v(xdut.vmid)"),
    "mn1_ds": ("v(xdut.xbridge.ni)", None),
    "mn1_gs": ("v(xdut.gn)", None),
    "mn1_gd": ("v(xdut.xbridge.ni)", "v(xdut.gn)"),
}


def _vec(v, name):
    if name not in v:
        raise wave.MeasureError(f"the raw file has no vector {name}")
    return v[name]


def _time(v):
    t = _vec(v, "time")
    if len(t) < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise wave.MeasureError("the time vector does not increase: garbled data")
    return t


def _vdd():
    text = os.environ.get("SIGNOFF_VDD", "1.2")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        raise wave.MeasureError(f"SIGNOFF_VDD={text!r} is not a positive voltage")
    return vdd


def _final(t, y, width, t_event):
    """Mean of y over the last `width` seconds, which must lie after t_event."""
    if t[-1] - width <= t_event:
        raise wave.MeasureError(
            f"the final window ({width} s before {t[-1]} s) reaches back to {t_event} s")
    return wave.average(t, y, t[-1] - width, t[-1])


def stress(v):
    """Over the whole run: the coil's peak current, VIN's extremes at the die and
    the largest voltage across each terminal pair of the lv bridge devices."""
    figures = {
        "coil_peak_ma": 1e3 * wave.largest_magnitude(_vec(v, "i(lcoil)")),
        "vin_max_v": float(_vec(v, "v(vin)").max()),
        "vin_min_v": float(_vec(v, "v(vin)").min()),
    }
    for name, (plus, minus) in BRIDGE_PAIRS.items():
        pair = _vec(v, plus) - (0.0 if minus is None else _vec(v, minus))
        figures[f"{name}_max_v"] = wave.largest_magnitude(pair)
    figures["stress_max_v"] = max(figures[f"{name}_max_v"] for name in BRIDGE_PAIRS)
    return figures


def _rise(t, v, name, level):
    e = wave.rising_edges(t, _vec(v, name), level)
    if len(e) == 0:
        raise wave.MeasureError(f"{name} never rises through {level:.6g} V")
    return float(e[0])


def _end_slope(t, out, a):
    """Slope of the final window, V/s; fails when slope * tau exceeds the drift
    allowed, since the final value would then still be on its way."""
    bounds = wave.period_bounds(t[-1], a.t_final_window, a.period)
    slope = wave.span_slope(t, out, bounds)
    if abs(slope) * a.tau > a.drift:
        raise wave.MeasureError(
            f"v(out) still moves at the end of the run: final slope {1e-3 * slope:.4g} mV/us, "
            f"{1e3 * abs(slope) * a.tau:.3g} mV over tau {1e6 * a.tau:.3g} us against "
            f"{1e3 * a.drift:.3g} mV: the run is too short to judge its settling")
    return slope


def function(v, a):
    t = _time(v)
    out = _vec(v, "v(out)")
    level = _vdd() / 2
    figures = {
        "pwm_per_us": wave.pulses_per_us(t, _vec(v, "v(xdut.pwm)"), level, a.t0, a.t1),
        "vout_ripple_mv": 1e3 * wave.peak_to_peak(t, out, a.t0, a.t1),
    }
    # settling after RUN: OUT's mean over each whole clock cycle against the
    # mean of the final window
    t_run = _rise(t, v, "v(xdut.run)", level)
    final = _final(t, out, T_FINAL, t_run)
    edges = wave.rising_edges(t, _vec(v, "v(clk)"), level)
    edges = edges[edges >= t_run]
    last = edges[edges >= t[-1] - T_FINAL]
    if len(last) < 3:
        raise wave.MeasureError("fewer than two whole clock cycles in the final window")
    slope = wave.span_slope(t, out, last)
    # no row judges the settling time: a run that has not settled says so and
    # prints no time, and the slope shows how far it had to go
    try:
        t_settle = wave.settle_spans(edges, wave.span_means(t, out, edges), final, SETTLE_BAND)
        figures["settle_0p5mv_us"] = 1e6 * (t_settle - t_run)
    except wave.MeasureError as e:
        print(f"function: v(out) against its final mean: {e}", file=sys.stderr)
    figures["final_slope_mv_per_us"] = 1e-3 * slope
    figures.update(stress(v))
    return figures


def efficiency(v, a):
    t = _time(v)
    t0, t1, n = wave.whole_cycles(t, _vec(v, "v(clk)"), _vdd() / 2, a.t0, a.t1)
    out = _vec(v, "v(out)")
    if a.rload is None and "i(vload)" not in v:
        raise wave.MeasureError("no load: give --rload or save i(vload)")
    if a.rload is not None and "i(vload)" in v:
        raise wave.MeasureError("the load is given twice: --rload and the vector i(vload)")
    i_out = out / a.rload if a.rload is not None else v["i(vload)"]
    # ngspice: a source's current is negative when it delivers power
    p_out = wave.average(t, out * i_out, t0, t1)
    p_vin = wave.average(t, _vec(v, "v(vin_src)") * -_vec(v, "i(vvin)"), t0, t1)
    p_vctl = wave.average(t, _vec(v, "v(vctl_src)") * -_vec(v, "i(vvctl)"), t0, t1)
    # energy stored in the output filter: what the converter delivers is the
    # load's power plus the rate at which the capacitor (v(out) - v(outc)
    # across it, outc the ESR node) and the coil gain energy over the window
    p_store = 0.0
    if (a.cout is None) != (a.lcoil is None):
        raise wave.MeasureError("give both --cout and --lcoil, or neither")
    if a.cout is not None:
        vc = out - _vec(v, "v(outc)")
        il = _vec(v, "i(lcoil)")
        e = 0.5 * a.cout * vc * vc + 0.5 * a.lcoil * il * il
        e0, e1 = np.interp([t0, t1], t, e)
        p_store = (e1 - e0) / (t1 - t0)
    return {
        "eff_pct": wave.efficiency_from_powers(p_out + p_store, [p_vin, p_vctl]),
        "pout_mw": 1e3 * p_out,
        "pin_vin_mw": 1e3 * p_vin,
        "pin_vctl_mw": 1e3 * p_vctl,
        "pstore_mw": 1e3 * p_store,
        "eff_cycles": n,
    }


def loadstep(v, a):
    t = _time(v)
    out = _vec(v, "v(out)")
    before = wave.average(t, out, a.t_step - T_BEFORE, a.t_step)
    final = _final(t, out, a.t_final_window, a.t_step)
    _, after = wave.clip(t, out, a.t_step, t[-1])
    recovery = wave.settle_time(t, out, final, a.band, a.t_step)
    return {
        "undershoot_mv": 1e3 * (before - after.min()),
        "recovery_us": 1e6 * recovery,
        "vfinal_v": final,
        "vbefore_v": before,
        "final_slope_mv_per_us": 1e-3 * _end_slope(t, out, a),
    }


def startup(v, a):
    t = _time(v)
    out = _vec(v, "v(out)")
    _, after = wave.clip(t, out, a.t_en, t[-1])
    final = _final(t, out, a.t_final_window, a.t_en)
    # a converter that never starts would otherwise settle in no time
    if abs(after[0] - final) <= a.band:
        raise wave.MeasureError(
            f"no start-up seen: v(out) is {after[0]:.6g} V at enable and {final:.6g} V at the end")
    # a converter that stops part way (a latch-off, say) settles too, but not
    # at the output it regulates: its settling time would mean nothing
    if abs(final - a.target) > a.target_tol:
        raise wave.MeasureError(
            f"the output did not reach regulation: {final:.6g} V at the end against "
            f"{a.target:.6g} +/- {a.target_tol:.6g} V")
    settle = wave.settle_time(t, out, final, a.band, a.t_en)
    figures = {
        "settle_us": 1e6 * settle,
        "peak_v": float(after.max()),
        "vfinal_v": final,
        "final_slope_mv_per_us": 1e-3 * _end_slope(t, out, a),
    }
    figures.update(stress(v))
    return figures


def _number(text):
    x = float(text)
    if not math.isfinite(x):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return x


def _positive(text):
    x = _number(text)
    if x <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return x


def _parser():
    p = argparse.ArgumentParser(prog="python3 -m yuccameas.post", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="bench", required=True, metavar="BENCH")
    b = sub.add_parser("function", help="PWM pulses per us and output ripple in [T0, T1]")
    b.add_argument("--t0", type=_number, required=True, help="window start, s")
    b.add_argument("--t1", type=_number, required=True, help="window end, s")
    b = sub.add_parser("efficiency", help="efficiency over the whole clock cycles in [T0, T1]")
    b.add_argument("--t0", type=_number, required=True, help="window start, s")
    b.add_argument("--t1", type=_number, required=True, help="window end, s")
    b.add_argument("--rload", type=_positive,
                   help="load resistance, ohm (else the raw file holds i(vload))")
    b.add_argument("--cout", type=_positive,
                   help="output capacitor, F: count its energy change (needs v(outc))")
    b.add_argument("--lcoil", type=_positive,
                   help="coil, H: count its energy change (needs i(lcoil))")
    for name, event, what in (("loadstep", "--t-step", "the load step"),
                              ("startup", "--t-en", "enable")):
        b = sub.add_parser(name, help=f"v(out) after {what}: excursion and settling")
        b.add_argument(event, type=_number, required=True, help=f"time of {what}, s")
        b.add_argument("--band", type=_positive, default=0.02,
                       help="settled within final +/- band, V (default 0.02)")
        b.add_argument("--t-final-window", type=_positive, default=0.5e-6,
                       help="final value: mean over the last span of the data, s (default 0.5e-6)")
        b.add_argument("--period", type=_positive, default=50e-9,
                       help="clock period: the final slope is taken through means over "
                            "whole periods, s (default 50e-9)")
        b.add_argument("--tau", type=_positive, default=0.7e-6,
                       help="the loop's slowest time constant, s (default 0.7e-6)")
        b.add_argument("--drift", type=_positive, default=1e-3,
                       help="largest final slope times tau, V (default 1e-3)")
    b.add_argument("--target", type=_positive, required=True,
                   help="the regulated output, V: the final value must lie near it")
    b.add_argument("--target-tol", type=_positive, default=0.05,
                   help="largest distance of the final value from the target, V (default 0.05)")
    return p


BENCHES = {"function": function, "efficiency": efficiency,
           "loadstep": loadstep, "startup": startup}


def main(argv):
    a = _parser().parse_args(argv[1:])
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{a.bench}.raw")
    try:
        figures = BENCHES[a.bench](raw.read(path), a)
    except (raw.RawError, wave.MeasureError) as e:
        print(f"error: {a.bench}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
