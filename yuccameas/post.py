"""Post scripts of the converter benches: read the raw file a deck wrote in
$SIGNOFF_DIR and print figures as 'name = number'. Exit non-zero when the raw
file is missing or garbled, or a measurement cannot be made.

usage: python3 -m yuccameas.post BENCH   (BENCH: function, efficiency)
"""
import os
import sys

from . import raw, wave

# Window of the figures: the last microsecond of a 5 us deck.
T0, T1 = 4e-6, 5e-6


def _vec(v, name):
    if name not in v:
        raise wave.MeasureError(f"the raw file has no vector {name}")
    return v[name]


def function(v, vdd):
    t = _vec(v, "time")
    return {
        "pwm_per_us": wave.pulses_per_us(t, _vec(v, "v(xdut.pwm)"), vdd / 2, T0, T1),
    }


def efficiency(v, vdd):
    t = _vec(v, "time")
    a, b, n = wave.whole_cycles(t, _vec(v, "v(clk)"), vdd / 2, T0 - 1e-6, T1)
    out = _vec(v, "v(out)")
    eff = wave.efficiency_pct(
        t, out, out / 33.3,
        [(_vec(v, "v(vin_src)"), -_vec(v, "i(vvin)")),
         (_vec(v, "v(vctl_src)"), -_vec(v, "i(vvctl)"))], a, b)
    return {"eff_pct": eff, "eff_cycles": n}


BENCHES = {"function": function, "efficiency": efficiency}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = os.path.join(folder, f"{argv[1]}.raw")
    try:
        figures = BENCHES[argv[1]](raw.read(path), vdd)
    except (raw.RawError, wave.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
