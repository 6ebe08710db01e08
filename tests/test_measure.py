"""Tests of the project's measurement code (yuccameas)."""
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

from yuccameas import raw, wave, post

import pathlib
CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def write_raw(path, names, data, npoints=None):
    """Write an ngspice binary raw file (real data); npoints may lie."""
    n = data.shape[0] if npoints is None else npoints
    head = ["Title: test", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    kinds = ["time"] + ["current" if nm.startswith("i(") else "voltage" for nm in names[1:]]
    head += [f"\t{k}\t{nm}\t{kd}" for k, (nm, kd) in enumerate(zip(names, kinds))]
    head += ["Binary:"]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(np.asarray(data, dtype="<f8").tobytes())


# ---- efficiency: known answer, tight enough for a factor of 2 ----------------
def test_efficiency_known_answer():
    t = np.linspace(0, 1e-6, 2001)
    vout = np.full_like(t, 1.0)
    iout = np.full_like(t, 0.03)           # 30 mW out
    vin = np.full_like(t, 2.2)
    iin = np.full_like(t, 0.03 / 2.2 / 0.8)  # 37.5 mW in
    eff = wave.efficiency_pct(t, vout, iout, [(vin, iin)], 0, 1e-6)
    assert eff == pytest.approx(80.0, rel=1e-6)


def test_efficiency_counts_every_supply():
    t = np.linspace(0, 1e-6, 101)
    one = np.ones_like(t)
    e1 = wave.efficiency_pct(t, one, 0.03 * one, [(2.2 * one, 0.015 * one)], 0, 1e-6)
    e2 = wave.efficiency_pct(t, one, 0.03 * one,
                             [(2.2 * one, 0.015 * one), (1.2 * one, 0.001 * one)], 0, 1e-6)
    assert e2 < e1
    assert e2 == pytest.approx(100 * 0.03 / (0.033 + 0.0012), rel=1e-9)


def test_efficiency_uses_product_not_product_of_means():
    # current flows only while the voltage is high: mean(v*i) = 2 * mean(v) * mean(i)
    t = np.linspace(0, 1e-6, 20001)
    sq = (np.floor(t / 50e-9) % 2 == 0).astype(float)
    out = np.ones_like(t)
    eff = wave.efficiency_pct(t, out, 0.01 * out, [(2.0 * sq, 0.01 * sq)], 0, 1e-6)
    assert eff == pytest.approx(100.0, rel=2e-2)


def test_efficiency_refuses_no_input_power():
    t = np.linspace(0, 1e-6, 11)
    z = np.zeros_like(t)
    with pytest.raises(wave.MeasureError):
        wave.efficiency_pct(t, z + 1, z + 0.03, [(z + 2.2, z)], 0, 1e-6)


# ---- settling: known answer and edge direction -------------------------------
def test_settle_known_answer_exponential():
    t = np.linspace(0, 10e-6, 100001)
    y = 1.0 - np.exp(-t / 1e-6)            # settles within 20 mV after ln(50) us
    ts = wave.settle_time(t, y, 1.0, 0.02, 0.0)
    assert ts == pytest.approx(np.log(50) * 1e-6, rel=1e-3)


def test_settle_counts_from_start_not_from_zero():
    t = np.linspace(0, 10e-6, 100001)
    y = np.where(t < 2e-6, 0.0, 1.0 - np.exp(-(t - 2e-6) / 1e-6))
    assert wave.settle_time(t, y, 1.0, 0.02, 2e-6) == pytest.approx(np.log(50) * 1e-6, rel=1e-3)


def test_settle_overshoot_counts():
    t = np.linspace(0, 10e-6, 10001)
    y = np.ones_like(t)
    y[(t > 3e-6) & (t < 3.5e-6)] = 1.05    # a late excursion above the band
    assert wave.settle_time(t, y, 1.0, 0.02, 0.0) == pytest.approx(3.5e-6, abs=2e-9)


def test_settle_interpolates_uneven_steps():
    # coarse, uneven steps: the last exit (0.98 V) lies between 2 us and 6 us,
    # at 5.2 us on the straight line between them, not at the next sample
    t = np.array([0, 1e-6, 2e-6, 6e-6, 10e-6])
    y = np.array([0.0, 0.5, 0.9, 1.0, 1.0])
    assert wave.settle_time(t, y, 1.0, 0.02, 0.0) == pytest.approx(5.2e-6, abs=1e-15)


def test_settle_exit_from_above_uses_upper_edge():
    t = np.array([0, 1e-6, 3e-6, 5e-6])
    y = np.array([1.0, 1.1, 1.0, 1.0])     # passes 1.02 at 2.6 us on the way down
    assert wave.settle_time(t, y, 1.0, 0.02, 0.0) == pytest.approx(2.6e-6, abs=1e-15)


def test_settle_start_between_samples():
    # t_start at 3 us inside a 2..6 us step: the value there is interpolated (0.925 V)
    t = np.array([0, 2e-6, 6e-6, 10e-6])
    y = np.array([0.9, 0.9, 1.0, 1.0])
    assert wave.settle_time(t, y, 1.0, 0.02, 3e-6) == pytest.approx(2.2e-6, abs=1e-15)


def test_settle_last_of_two_excursions_both_orders():
    # the later excursion sets the time, whether it is the larger or not
    t = np.linspace(0, 10e-6, 10001)
    early = (t > 2e-6) & (t < 2.5e-6)
    late = (t > 5e-6) & (t < 5.2e-6)
    for a, b in ((1.06, 0.97), (0.97, 1.06)):
        y = np.ones_like(t)
        y[early], y[late] = a, b
        assert wave.settle_time(t, y, 1.0, 0.02, 0.0) == pytest.approx(5.2e-6, abs=2e-9)


def test_peak_to_peak_both_orders_and_window():
    t = np.linspace(0, 4e-6, 4001)
    for up, down in ((1.5e-6, 2.5e-6), (2.5e-6, 1.5e-6)):
        y = np.ones_like(t)
        y[np.abs(t - up) < 1e-8] = 1.012
        y[np.abs(t - down) < 1e-8] = 0.995
        y[t < 0.5e-6] = 0.0                # outside the window: not counted
        assert wave.peak_to_peak(t, y, 1e-6, 3e-6) == pytest.approx(0.017, abs=1e-12)


def test_settle_not_settled_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(wave.MeasureError):
        wave.settle_time(t, np.zeros_like(t), 1.0, 0.02, 0.0)


# ---- edges and pulse counts ---------------------------------------------------
def test_rising_edges_only_rising():
    t = np.linspace(0, 100e-9, 100001)
    y = (np.floor(t / 25e-9) % 2 == 1).astype(float)   # rises at 25 and 75 ns
    e = wave.rising_edges(t, y, 0.5)
    assert len(e) == 2
    assert e[0] == pytest.approx(25e-9, abs=2e-12)
    assert e[1] == pytest.approx(75e-9, abs=2e-12)


def test_pulses_per_us_20mhz():
    t = np.linspace(0, 2e-6, 200001)
    y = ((t % 50e-9) < 20e-9).astype(float)
    assert wave.pulses_per_us(t, y, 0.5, 0.51e-6, 1.51e-6) == 20


# ---- worst-case pick, both orders --------------------------------------------
def test_worst_min_both_orders():
    a = {"tt": 86.0, "ss_cold": 81.5, "ff_hot": 83.0}
    b = dict(reversed(list(a.items())))
    assert wave.worst(a, "min") == ("ss_cold", 81.5)
    assert wave.worst(b, "min") == ("ss_cold", 81.5)


def test_worst_max_both_orders():
    a = {"tt": 12.0, "ss_cold": 25.0, "ff_hot": 9.0}
    b = dict(reversed(list(a.items())))
    assert wave.worst(a, "max") == ("ss_cold", 25.0)
    assert wave.worst(b, "max") == ("ss_cold", 25.0)


def test_worst_negative_values_both_orders():
    a = {"tt": -2.0, "ss_cold": 5.0}
    b = dict(reversed(list(a.items())))
    assert wave.worst(a, "max") == ("ss_cold", 5.0)
    assert wave.worst(b, "max") == ("ss_cold", 5.0)
    assert wave.worst(a, "min") == ("tt", -2.0)
    assert wave.worst(b, "min") == ("tt", -2.0)


def test_worst_refuses_nan_both_orders():
    # max() with a NaN key answers by order; a missing figure must fail instead
    a = {"tt": float("nan"), "ss_cold": 25.0}
    b = dict(reversed(list(a.items())))
    for d in (a, b):
        with pytest.raises(wave.MeasureError, match="tt"):
            wave.worst(d, "max")


def test_worst_refuses_empty():
    with pytest.raises(wave.MeasureError):
        wave.worst({}, "min")


def test_worst_refuses_bad_sense():
    with pytest.raises(wave.MeasureError):
        wave.worst({"tt": 1.0}, "typ")


# ---- raw files ----------------------------------------------------------------
def test_raw_roundtrip(tmp_path):
    p = tmp_path / "a.raw"
    d = np.array([[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    write_raw(p, ["time", "v(out)"], d)
    v = raw.read(p)
    assert list(v["v(out)"]) == [1.0, 2.0, 3.0]


def test_raw_truncated_fails(tmp_path):
    p = tmp_path / "t.raw"
    write_raw(p, ["time", "v(out)"], np.zeros((3, 2)), npoints=5)
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(p)


def test_raw_garbled_header_fails(tmp_path):
    p = tmp_path / "g.raw"
    p.write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n" + b"\0" * 48)
    with pytest.raises(raw.RawError):
        raw.read(p)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_raw_count_not_a_number_fails(tmp_path):
    p = tmp_path / "n.raw"
    p.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\n")
    with pytest.raises(raw.RawError, match="not a number"):
        raw.read(p)


def test_post_exits_nonzero_on_truncated(tmp_path, monkeypatch, capsys):
    p = tmp_path / "function.raw"
    write_raw(p, ["time", "v(xdut.pwm)"], np.zeros((3, 2)), npoints=9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "function", "--t0", "0", "--t1", "1e-9"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_raw_reads_real_ngspice_file(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    r = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    v = raw.read(tmp_path / "rc.raw")
    t, out = v["time"], v["v(out)"]
    # RC step: 63.2 % at one time constant (1 us)
    assert np.interp(1e-6, t, out) == pytest.approx(1 - np.exp(-1), abs=0.01)


# ---- post benches, run as the sign-off tool runs them ---------------------------
def run_post(folder, *args, vdd=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "yuccameas.post", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(r):
    """The 'name = number' lines of a post run that passed."""
    assert r.returncode == 0, r.stderr
    out = {}
    for line in r.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, line
        out[name] = float(value)
    return out


def failed(r, *words):
    assert r.returncode != 0
    assert " = " not in r.stdout           # no figure from a run that failed
    assert r.stderr.strip()
    for w in words:
        assert w in r.stderr, r.stderr


def put(folder, bench, vectors):
    names = list(vectors)
    write_raw(folder / f"{bench}.raw", names, np.column_stack([vectors[n] for n in names]))


# the vectors of the whole-run stress figures, at rest: VIN 2.2, GP 2.2, PI 1.3,
# VMID 1.1, LX 0, NI 0.05, GN 1.1 V, coil 30 mA
QUIET = {"i(lcoil)": 0.03, "v(vin)": 2.2, "v(xdut.gp)": 2.2, "v(xdut.xbridge.pi)": 1.3,
         "v(xdut.vmid)": 1.1, "v(lx)": 0.0, "v(xdut.xbridge.ni)": 0.05, "v(xdut.gn)": 1.1}


def quiet(t):
    return {name: np.full_like(t, value) for name, value in QUIET.items()}


# -- function
def function_vectors(vctl=1.2):
    n = np.arange(25001)                   # 0.1 ns steps, 500 to a 50 ns cycle
    t = n * 1e-10
    pwm = 1.2 * (n % 500 < 200)            # 20 MHz, 40 % duty, 0..1.2 V
    out = 1.0 + 0.005 * np.sin(2 * np.pi * 20e6 * t)
    out[t < 0.5e-6] = 0.8                  # before the window: not counted
    return {"time": t, "v(xdut.pwm)": pwm, "v(out)": out, "v(clk)": vctl * (n % 500 < 250),
            "v(xdut.run)": vctl * (t > 0.3e-6), **quiet(t)}


def test_function_known_answer(tmp_path):
    put(tmp_path, "function", function_vectors())
    f = figures(run_post(tmp_path, "function", "--t0", "1.01e-6", "--t1", "2.01e-6"))
    assert f["pwm_per_us"] == 20           # rising edges only: not 40
    assert f["vout_ripple_mv"] == pytest.approx(10.0, abs=0.01)


def test_function_threshold_is_half_vctl(tmp_path):
    # CLK and RUN at the VCTL given, PWM at 1.2 V
    window = ("--t0", "1.01e-6", "--t1", "2.01e-6")
    put(tmp_path, "function", function_vectors(vctl=2.0))
    assert figures(run_post(tmp_path, "function", *window, vdd="2.0"))["pwm_per_us"] == 20
    # a 1.2 V PWM never reaches 1.5 V
    put(tmp_path, "function", function_vectors(vctl=3.0))
    assert figures(run_post(tmp_path, "function", *window, vdd="3.0"))["pwm_per_us"] == 0


def test_function_needs_its_window(tmp_path):
    put(tmp_path, "function", function_vectors())
    failed(run_post(tmp_path, "function"), "--t0")
    failed(run_post(tmp_path, "function", "--t0", "1e-6", "--t1", "9e-6"), "outside data")
    failed(run_post(tmp_path, "function", "--t0", "1e-6", "--t1", "2e-6", vdd="x"), "SIGNOFF_VDD")


def test_function_missing_vector(tmp_path):
    v = function_vectors()
    del v["v(xdut.pwm)"]
    put(tmp_path, "function", v)
    failed(run_post(tmp_path, "function", "--t0", "1e-6", "--t1", "2e-6"), "v(xdut.pwm)")


# -- efficiency
def efficiency_vectors(vctl_sign=1.0, load=False):
    # VIN draws 90 mA for the first 20 ns of each 50 ns cycle (36 mW mean at
    # 2.2 V), VCTL 1 mA (1.2 mW), 1.0 V on 33.33 ohm (30 mW): 80.645 %
    n = np.arange(20001)                   # 0.1 ns steps, 500 to a 50 ns cycle
    t = n * 1e-10
    clk = 1.2 * (n % 500 < 250)
    on = n % 500 < 200
    v = {"time": t, "v(out)": np.ones_like(t), "v(clk)": clk,
         "v(vin_src)": np.full_like(t, 2.2), "i(vvin)": np.where(on, -0.036 / 2.2 / 0.4, 0.0),
         "v(vctl_src)": np.full_like(t, 1.2), "i(vvctl)": np.full_like(t, -1e-3 * vctl_sign)}
    if load:
        v["i(vload)"] = np.full_like(t, 0.03)
    return v


EFF = 100 * 30 / 37.2


def test_efficiency_known_answer_counts_vctl(tmp_path):
    put(tmp_path, "efficiency", efficiency_vectors())
    # a window that is not whole cycles: the figures come from the whole cycles in it
    f = figures(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "1.53e-6",
                         "--rload", "33.333333333"))
    assert f["eff_pct"] == pytest.approx(EFF, rel=1e-4)
    assert f["pout_mw"] == pytest.approx(30.0, rel=1e-4)
    assert f["pin_vin_mw"] == pytest.approx(36.0, rel=1e-4)
    assert f["pin_vctl_mw"] == pytest.approx(1.2, rel=1e-4)
    assert f["eff_cycles"] == 19         # edges at 0.55 .. 1.50 us


def test_efficiency_load_current_vector(tmp_path):
    put(tmp_path, "efficiency", efficiency_vectors(load=True))
    f = figures(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "1.53e-6"))
    assert f["eff_pct"] == pytest.approx(EFF, rel=1e-4)
    assert f["pout_mw"] == pytest.approx(30.0, rel=1e-4)


def test_efficiency_load_once(tmp_path):
    put(tmp_path, "efficiency", efficiency_vectors(load=True))
    failed(run_post(tmp_path, "efficiency", "--t0", "0.5e-6", "--t1", "1.5e-6",
                    "--rload", "33.3"), "twice")
    put(tmp_path, "efficiency", efficiency_vectors())
    failed(run_post(tmp_path, "efficiency", "--t0", "0.5e-6", "--t1", "1.5e-6"), "no load")
    failed(run_post(tmp_path, "efficiency", "--t0", "0.5e-6", "--t1", "1.5e-6",
                    "--rload", "0"), "not positive")


def test_efficiency_refuses_vctl_taking_power_back(tmp_path):
    # a VCTL current of the wrong sign would lift the figure above 80.645 %
    put(tmp_path, "efficiency", efficiency_vectors(vctl_sign=-1.0))
    failed(run_post(tmp_path, "efficiency", "--t0", "0.5e-6", "--t1", "1.5e-6",
                    "--rload", "33.3"), "takes power back")


def test_efficiency_needs_two_clock_edges(tmp_path):
    put(tmp_path, "efficiency", efficiency_vectors())
    failed(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "0.55e-6",
                    "--rload", "33.3"), "clock edges")


def test_efficiency_on_real_ngspice_file(tmp_path):
    shutil.copy(CASES / "efficiency_rc.sp", tmp_path)
    r = subprocess.run(["ngspice", "-b", "efficiency_rc.sp"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    window = ("--t0", "0.1e-6", "--t1", "1.1e-6")
    f = figures(run_post(tmp_path, "efficiency", *window))        # i(vload) saved
    assert f["eff_pct"] == pytest.approx(100 * 20 / 46.4, abs=0.01)
    assert f["pin_vctl_mw"] == pytest.approx(2.4, abs=0.001)
    (tmp_path / "efficiency_r.raw").replace(tmp_path / "efficiency.raw")
    f = figures(run_post(tmp_path, "efficiency", *window, "--rload", "50"))
    assert f["eff_pct"] == pytest.approx(100 * 20 / 46.4, abs=0.01)


# -- load step
TS = 2e-6


def ripple(t, pp=0.008, phase=5e-9):
    """A 20 MHz triangle of pp volts peak to peak, zero mean over each cycle."""
    x = ((t - phase) / 50e-9) % 1.0
    return pp * (np.abs(2 * x - 1) - 0.5)


def bump(t, at, depth, width=0.1e-6):
    return depth * np.exp(-((t - at) / width) ** 2 / 2)


def exit_after(at, depth, band=0.02, width=0.1e-6):
    """Where a Gaussian bump of the given depth re-enters the band."""
    return at + width * np.sqrt(2 * np.log(depth / band))


def test_loadstep_final_slope(tmp_path):
    # 1 mV/us in the last 0.5 us under 8 mV of ripple: printed, and within
    # 1 mV over 0.7 us; 2 mV/us is not (1.4 mV)
    t = np.linspace(0, 10e-6, 100001)
    for s, passes in ((1.0, True), (-1.0, True), (2.0, False)):
        out = 1.0 + 1e-3 * s * np.clip(t - 9.5e-6, 0, None) / 1e-6 + ripple(t)
        put(tmp_path, "loadstep", {"time": t, "v(out)": out})
        r = run_post(tmp_path, "loadstep", "--t-step", str(TS))
        if passes:
            assert figures(r)["final_slope_mv_per_us"] == pytest.approx(s, abs=0.01)
        else:
            failed(r, "still moves", "final slope 2 mV/us", "1.4 mV")


def test_loadstep_known_dip(tmp_path):
    t = np.linspace(0, 10e-6, 10001)
    x = np.clip(t - TS, 0, None) / 0.3e-6
    out = 1.0 - 0.025 * x * np.exp(1 - x)   # 25 mV dip at 0.3 us after the step
    put(tmp_path, "loadstep", {"time": t, "v(out)": out})
    f = figures(run_post(tmp_path, "loadstep", "--t-step", str(TS)))
    assert f["undershoot_mv"] == pytest.approx(25.0, abs=0.1)
    assert f["vbefore_v"] == pytest.approx(1.0, abs=1e-9)
    assert f["vfinal_v"] == pytest.approx(1.0, abs=1e-9)
    # back within 20 mV where x exp(1 - x) = 0.8 with x > 1
    lo, hi = 1.0, 5.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mid * np.exp(1 - mid) > 0.8 else (lo, mid)
    assert f["recovery_us"] == pytest.approx(0.3 * lo, abs=2e-3)


def test_loadstep_two_dips_both_orders(tmp_path):
    t = np.linspace(0, 10e-6, 20001)
    for d1, d2 in ((0.025, 0.030), (0.030, 0.025)):
        out = 1.0 - bump(t, 3e-6, d1) - bump(t, 5e-6, d2)
        put(tmp_path, "loadstep", {"time": t, "v(out)": out})
        f = figures(run_post(tmp_path, "loadstep", "--t-step", str(TS)))
        assert f["undershoot_mv"] == pytest.approx(30.0, abs=0.1)
        assert f["recovery_us"] == pytest.approx(1e6 * (exit_after(5e-6, d2) - TS), abs=2e-3)


def test_loadstep_no_dip_reads_zero_or_negative(tmp_path):
    t = np.linspace(0, 10e-6, 10001)
    flat = np.ones_like(t)
    put(tmp_path, "loadstep", {"time": t, "v(out)": flat})
    f = figures(run_post(tmp_path, "loadstep", "--t-step", str(TS)))
    assert f["undershoot_mv"] == 0 and f["recovery_us"] == 0
    # 0.98 -> 1.0 V ramp before the step (mean 0.99 V), a rise after it
    rise = np.where(t < TS, 1.0 - 0.02 * (TS - t) / 0.5e-6,
                    1.0 + 0.01 * (1 - np.exp(-(t - TS) / 0.5e-6)))
    put(tmp_path, "loadstep", {"time": t, "v(out)": rise})
    f = figures(run_post(tmp_path, "loadstep", "--t-step", str(TS)))
    assert f["undershoot_mv"] == pytest.approx(-10.0, abs=0.1)
    assert f["vbefore_v"] == pytest.approx(0.99, abs=1e-4)


def test_loadstep_fails_outside_band_at_end(tmp_path):
    t = np.linspace(0, 10e-6, 10001)
    out = np.where(t < 9e-6, 1.0, 1.0 - 0.1 * (t - 9e-6) / 1e-6)   # falls off at the end
    put(tmp_path, "loadstep", {"time": t, "v(out)": out})
    failed(run_post(tmp_path, "loadstep", "--t-step", str(TS)), "outside")


def test_loadstep_windows_must_fit(tmp_path):
    t = np.linspace(0, 10e-6, 10001)
    put(tmp_path, "loadstep", {"time": t, "v(out)": np.ones_like(t)})
    failed(run_post(tmp_path, "loadstep", "--t-step", "0.3e-6"), "outside data")
    failed(run_post(tmp_path, "loadstep", "--t-step", str(TS), "--t-final-window", "9e-6"),
           "final window")


# -- start-up
TEN = 1e-6


def test_startup_known_answer(tmp_path):
    # y = 1 - (1 - x/2) exp(-x), x = (t - TEN)/0.5 us: peak 1 + exp(-3)/2 at x = 3,
    # leaves 1.02 for the last time where (x/2 - 1) exp(-x) = 0.02
    t = np.linspace(0, 20e-6, 40001)
    x = np.clip(t - TEN, 0, None) / 0.5e-6
    out = 1 - (1 - x / 2) * np.exp(-x)
    put(tmp_path, "startup", {"time": t, "v(out)": out, **quiet(t)})
    f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
    assert f["peak_v"] == pytest.approx(1 + np.exp(-3) / 2, abs=1e-5)
    lo, hi = 3.0, 10.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if (mid / 2 - 1) * np.exp(-mid) > 0.02 else (lo, mid)
    assert f["settle_us"] == pytest.approx(0.5 * lo, abs=1e-3)
    assert f["vfinal_v"] == pytest.approx(1.0, abs=1e-6)


def test_startup_from_below(tmp_path):
    t = np.linspace(0, 10e-6, 100001)
    out = np.where(t < TEN, 0.0, 1 - np.exp(-(t - TEN) / 1e-6))
    put(tmp_path, "startup", {"time": t, "v(out)": out, **quiet(t)})
    f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--t-final-window", "0.1e-6",
                             "--target", "1.0"))
    # the mean of the last 0.1 us is 1 - 0.13 mV: the band edge moves with it
    final = 1 - np.exp(-9) * (np.exp(0.1) - 1) / 0.1
    assert f["settle_us"] == pytest.approx(-np.log(1 - (final - 0.02)), abs=1e-4)


def test_startup_two_overshoots_both_orders(tmp_path):
    t = np.linspace(0, 10e-6, 20001)
    rise = np.clip((t - TEN) / 0.5e-6, 0, 1)   # and a glitch before enable, not counted
    for h1, h2 in ((0.045, 0.03), (0.03, 0.045)):
        out = rise + bump(t, 3e-6, h1) + bump(t, 5e-6, h2) + bump(t, 0.5e-6, 1.2)
        put(tmp_path, "startup", {"time": t, "v(out)": out, **quiet(t)})
        f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
        assert f["peak_v"] == pytest.approx(1.045, abs=1e-4)
        assert f["settle_us"] == pytest.approx(1e6 * (exit_after(5e-6, h2) - TEN), abs=2e-3)


def test_startup_refuses_no_start(tmp_path):
    t = np.linspace(0, 10e-6, 1001)
    put(tmp_path, "startup", {"time": t, "v(out)": np.zeros_like(t), **quiet(t)})
    failed(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"), "no start-up")


def test_startup_refuses_a_stop_short_of_regulation(tmp_path):
    # rises to 0.1 V after enable and settles at 0.064 V (a converter latched off
    # early): it settles, but not at the 1.0 V it regulates
    t = np.linspace(0, 10e-6, 10001)
    out = np.where(t < TEN, 0.0, 0.064 + 0.036 * np.exp(-(t - TEN) / 1e-6))
    out = np.where((t >= TEN) & (t < TEN + 0.2e-6), 0.1 * (t - TEN) / 0.2e-6, out)
    put(tmp_path, "startup", {"time": t, "v(out)": out, **quiet(t)})
    failed(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"),
           "did not reach regulation")
    # and a final value 49 mV from the target still counts
    out2 = np.where(t < TEN, 0.0, 0.951 * (1 - np.exp(-(t - TEN) / 0.3e-6)))
    put(tmp_path, "startup", {"time": t, "v(out)": out2, **quiet(t)})
    f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
    assert f["vfinal_v"] == pytest.approx(0.951, abs=1e-4)


def test_startup_final_slope_printed_and_judged(tmp_path):
    # a settled start, then a drift from 9.5 us under 8 mV of ripple: 1.2 mV/us
    # (0.84 mV over 0.7 us) passes and is printed with its sign; 2.4 mV/us
    # (1.68 mV) fails and names its slope; a shorter tau lets it pass
    t = np.linspace(0, 10e-6, 100001)
    start = np.where(t < TEN, 0.0, 1 - np.exp(-(t - TEN) / 0.5e-6))
    args = ("--t-en", str(TEN), "--target", "1.0")
    for s in (1.2, -1.2):
        out = start + 1e-3 * s * np.clip(t - 9.5e-6, 0, None) / 1e-6 + ripple(t)
        put(tmp_path, "startup", {"time": t, "v(out)": out, **quiet(t)})
        assert figures(run_post(tmp_path, "startup", *args))["final_slope_mv_per_us"] == \
            pytest.approx(s, abs=0.01)
    out = start + 2.4e-3 * np.clip(t - 9.5e-6, 0, None) / 1e-6 + ripple(t)
    put(tmp_path, "startup", {"time": t, "v(out)": out, **quiet(t)})
    failed(run_post(tmp_path, "startup", *args), "still moves", "final slope 2.4 mV/us", "1.68 mV")
    f = figures(run_post(tmp_path, "startup", *args, "--tau", "0.3e-6"))
    assert f["final_slope_mv_per_us"] == pytest.approx(2.4, abs=0.01)
    failed(run_post(tmp_path, "startup", *args, "--tau", "0.3e-6", "--drift", "0.5e-3"),
           "still moves")
    failed(run_post(tmp_path, "startup", *args, "--period", "0.3e-6"), "fewer than two periods")


def settled_start():
    t = np.linspace(0, 10e-6, 20001)
    out = np.where(t < TEN, 0.0, 1 - np.exp(-(t - TEN) / 0.5e-6))
    return t, {"time": t, "v(out)": out, **quiet(t)}


def test_startup_coil_peak_and_vin_both_orders(tmp_path):
    # +120 mA and -80 mA: 120 mA whichever sign is the larger and comes first
    t, v = settled_start()
    for a, b in ((0.12, -0.08), (-0.12, 0.08), (0.08, -0.12), (-0.08, 0.12)):
        v["i(lcoil)"] = 0.03 + bump(t, 2e-6, a - 0.03) + bump(t, 4e-6, b - 0.03)
        put(tmp_path, "startup", v)
        f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
        assert f["coil_peak_ma"] == pytest.approx(120.0, abs=1e-6)
    for hi_at, lo_at in ((2e-6, 4e-6), (4e-6, 2e-6)):
        v["v(vin)"] = 2.2 + bump(t, hi_at, 0.31) - bump(t, lo_at, 0.27)
        put(tmp_path, "startup", v)
        f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
        assert f["vin_max_v"] == pytest.approx(2.51, abs=1e-9)
        assert f["vin_min_v"] == pytest.approx(1.93, abs=1e-9)


# terminal pairs as the bridge's netlist connects them (drain, gate, source):
# MP1 PI GP VIN, MP2 LX VMID PI, MN2 LX VMID NI, MN1 NI GN VSS
PAIRS = {
    "mp1_ds": ("v(vin)", "v(xdut.xbridge.pi)"), "mp1_gs": ("v(vin)", "v(xdut.gp)"),
    "mp1_gd": ("v(xdut.xbridge.pi)", "v(xdut.gp)"),
    "mp2_ds": ("v(xdut.xbridge.pi)", "v(lx)"), "mp2_gs": ("v(xdut.xbridge.pi)", "v(xdut.vmid)"),
    "mp2_gd": ("v(lx)", "v(xdut.vmid)"),
    "mn2_ds": ("v(lx)", "v(xdut.xbridge.ni)"), "mn2_gs": ("v(xdut.xbridge.ni)", "v(xdut.vmid)"),
    "mn2_gd": ("v(lx)", "v(xdut.vmid)"),
    "mn1_ds": ("v(xdut.xbridge.ni)", None), "mn1_gs": ("v(xdut.gn)", None),
    "mn1_gd": ("v(xdut.xbridge.ni)", "v(xdut.gn)"),
}


def test_startup_bridge_pairs_over_the_whole_run(tmp_path):
    # every node wanders from its rest value, so that each pair has its own
    # largest magnitude; a pair read between the wrong nodes reads another
    rng = np.random.default_rng(7)
    t, v = settled_start()
    for name in QUIET:
        v[name] = v[name] + 0.3 * rng.standard_normal(len(t))
    put(tmp_path, "startup", v)
    f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
    want = {}
    for name, (a, b) in PAIRS.items():
        want[name] = np.max(np.abs(v[a] - (0 if b is None else v[b])))
        assert f[f"{name}_max_v"] == pytest.approx(want[name], abs=1e-5), name
    assert len({round(x, 3) for x in want.values()}) == len(PAIRS) - 1   # mp2_gd = mn2_gd
    assert f["stress_max_v"] == pytest.approx(max(want.values()), abs=1e-5)


def test_startup_bridge_pair_negative_and_before_enable(tmp_path):
    # MN1's gate-drain pair at -1.4 V (NI low, GN high) outweighs +1.2 V in
    # either order, and a peak before EN counts: the whole run is judged
    t, v = settled_start()
    for first, second in ((-1.4, 1.2), (1.2, -1.4)):
        v["v(xdut.gn)"] = np.full_like(t, 0.1)
        v["v(xdut.xbridge.ni)"] = 0.1 + bump(t, 0.5e-6, first) + bump(t, 5e-6, second)
        put(tmp_path, "startup", v)
        f = figures(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"))
        assert f["mn1_gd_max_v"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("name", list(QUIET))
def test_startup_missing_stress_vector(tmp_path, name):
    t, v = settled_start()
    del v[name]
    put(tmp_path, "startup", v)
    failed(run_post(tmp_path, "startup", "--t-en", str(TEN), "--target", "1.0"), name)


def test_startup_on_real_ngspice_file(tmp_path):
    shutil.copy(CASES / "startup_dut.sp", tmp_path)
    r = subprocess.run(["ngspice", "-b", "startup_dut.sp"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(run_post(tmp_path, "startup", "--t-en", "1e-7", "--target", "1.0"))
    assert f["settle_us"] == pytest.approx(0.965, abs=1e-4)
    assert f["peak_v"] == pytest.approx(1.03, abs=1e-6)
    assert f["vfinal_v"] == pytest.approx(1.00025, abs=1e-6)
    assert f["final_slope_mv_per_us"] == pytest.approx(1.0, abs=1e-3)
    assert f["coil_peak_ma"] == pytest.approx(150.0, abs=0.1)
    assert f["vin_max_v"] == pytest.approx(2.54, abs=1e-6)
    assert f["vin_min_v"] == pytest.approx(1.93, abs=1e-6)
    for name, want in (("mp1_ds", 1.24), ("mp1_gs", 1.0), ("mp1_gd", 0.95), ("mp2_ds", 1.9),
                       ("mp2_gs", 1.05), ("mp2_gd", 1.7), ("mn2_ds", 1.3), ("mn2_gs", 1.05),
                       ("mn2_gd", 1.7), ("mn1_ds", 1.0), ("mn1_gs", 1.1), ("mn1_gd", 1.05),
                       ("stress", 1.9)):
        assert f[f"{name}_max_v"] == pytest.approx(want, abs=1e-6), name


# -- function: settling after RUN by whole clock cycles
def settle_vectors(deviation):
    """Clock rising at 20 ns + k 50 ns, RUN at 0.67 us, OUT 1.0 V plus 8 mV of
    ripple plus deviation(t); 3 us."""
    t = np.arange(30001) * 1e-10
    clk = 1.2 * (((t - 20e-9) % 50e-9) < 25e-9)
    run = 1.2 * np.clip((t - 0.66e-6) / 0.02e-6, 0, 1)
    out = 1.0 + ripple(t) + deviation(t)
    return {"time": t, "v(xdut.pwm)": clk, "v(out)": out, "v(clk)": clk, "v(xdut.run)": run,
            **quiet(t)}


def function_settle(tmp_path, deviation):
    put(tmp_path, "function", settle_vectors(deviation))
    return run_post(tmp_path, "function", "--t0", "2e-6", "--t1", "3e-6")


def test_function_settle_known_answer(tmp_path):
    # 3 mV high until 1.234 us: the cycle from 1.22 us averages 0.84 mV high,
    # so OUT has settled from the next rising clock edge, 1.27 us, 0.60 us
    # after RUN; until 1.225 us the cycle from 1.22 us averages 0.3 mV and counts
    f = figures(function_settle(tmp_path, lambda t: 3e-3 * (t < 1.234e-6)))
    assert f["settle_0p5mv_us"] == pytest.approx(0.60, abs=2e-3)
    assert f["final_slope_mv_per_us"] == pytest.approx(0.0, abs=1e-6)
    f = figures(function_settle(tmp_path, lambda t: 3e-3 * (t < 1.225e-6)))
    assert f["settle_0p5mv_us"] == pytest.approx(0.55, abs=2e-3)


def test_function_settle_last_excursion_both_orders(tmp_path):
    # the later, smaller excursion (1.5-1.6 us) sets it, above or below: the
    # cycle from 1.57 us still averages 1.2 mV off, settled from 1.62 us
    for early, late in ((3e-3, -2e-3), (-3e-3, 2e-3)):
        f = figures(function_settle(tmp_path, lambda t: early * (t < 1.0e-6)
                                    + late * ((t > 1.5e-6) & (t < 1.6e-6))))
        assert f["settle_0p5mv_us"] == pytest.approx(0.95, abs=2e-3)


def test_function_settle_on_a_slope(tmp_path):
    # 0.45 mV/us through 1.0 V at 2.75 us: final mean 1.0 V; the cycle from
    # 1.57 us averages 0.52 mV low, the one from 1.62 us 0.497 mV
    f = figures(function_settle(tmp_path, lambda t: 0.45e-3 * (t - 2.75e-6) / 1e-6))
    assert f["final_slope_mv_per_us"] == pytest.approx(0.45, abs=1e-3)
    assert f["settle_0p5mv_us"] == pytest.approx(0.95, abs=2e-3)
    f = figures(function_settle(tmp_path, lambda t: -0.45e-3 * (t - 2.75e-6) / 1e-6))
    assert f["final_slope_mv_per_us"] == pytest.approx(-0.45, abs=1e-3)


def test_function_not_settled_prints_no_time(tmp_path):
    r = function_settle(tmp_path, lambda t: 4e-3 * (t - 2.75e-6) / 1e-6)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "not settled" in r.stderr
    f = figures(r)
    assert "settle_0p5mv_us" not in f
    assert f["final_slope_mv_per_us"] == pytest.approx(4.0, abs=1e-3)


def test_function_needs_run(tmp_path):
    v = settle_vectors(lambda t: 0 * t)
    v["v(xdut.run)"] = np.zeros_like(v["time"])
    put(tmp_path, "function", v)
    failed(run_post(tmp_path, "function", "--t0", "2e-6", "--t1", "3e-6"), "never rises")
    del v["v(xdut.run)"]
    put(tmp_path, "function", v)
    failed(run_post(tmp_path, "function", "--t0", "2e-6", "--t1", "3e-6"), "v(xdut.run)")


# ---- line and span measurements -----------------------------------------------
def test_line_slope_known_answer_and_sign():
    x = np.array([0.0, 1.0, 2.0, 4.0])
    assert wave.line_slope(x, 3 - 0.5 * x) == pytest.approx(-0.5, abs=1e-12)
    # residuals against x - 1.75: 0.1 / 8.75 more slope
    assert wave.line_slope(x, 3 + 0.5 * x + np.array([0.1, -0.1, -0.1, 0.1])) == \
        pytest.approx(0.5 + 0.1 / 8.75, abs=1e-12)
    with pytest.raises(wave.MeasureError):
        wave.line_slope([1.0], [2.0])
    with pytest.raises(wave.MeasureError):
        wave.line_slope([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


def test_span_slope_ignores_ripple_on_uneven_steps():
    # steps crowded at the ripple's corners, as the simulator's are at the
    # edges; a line through the samples themselves is tilted by the ripple
    coarse = np.linspace(2.5e-6, 3e-6, 1001)
    dense = np.concatenate([c + np.linspace(0, 1e-9, 50)
                            for c in np.arange(2.5e-6 + 5e-9, 3e-6, 25e-9)])
    t = np.unique(np.concatenate([coarse, dense[dense <= 3e-6]]))
    bounds = wave.period_bounds(t[-1], 0.5e-6, 50e-9)
    for s in (2e3, -2e3):
        y = 1.0 + s * (t - 2.5e-6) + ripple(t)
        assert wave.span_slope(t, y, bounds) == pytest.approx(s, rel=1e-6)
        assert abs(np.polyfit(t, y, 1)[0] - s) > 100


def test_period_bounds_known_and_too_short():
    b = wave.period_bounds(3e-6, 0.5e-6, 50e-9)
    assert len(b) == 11 and b[0] == pytest.approx(2.5e-6) and b[-1] == 3e-6
    assert wave.period_bounds(3e-6, 0.12e-6, 50e-9)[0] == pytest.approx(2.9e-6)
    with pytest.raises(wave.MeasureError, match="two periods"):
        wave.period_bounds(3e-6, 0.09e-6, 50e-9)


def test_settle_spans_both_orders_and_unsettled():
    bounds = np.arange(8.0)
    for a, b in ((2.0, -1.0), (-2.0, 1.0)):
        means = np.zeros(7)
        means[1], means[4] = a, b
        assert wave.settle_spans(bounds, means, 0.0, 0.5) == 5.0
    assert wave.settle_spans(bounds, np.full(7, 0.4), 0.0, 0.5) == 0.0
    with pytest.raises(wave.MeasureError, match="not settled"):
        wave.settle_spans(bounds, np.array([0, 0, 0, 0, 0, 0, 0.6]), 0.0, 0.5)
    with pytest.raises(wave.MeasureError):
        wave.settle_spans(bounds, np.zeros(3), 0.0, 0.5)


def test_largest_magnitude_both_orders():
    assert wave.largest_magnitude(np.array([0.3, -1.4, 1.2])) == 1.4
    assert wave.largest_magnitude(np.array([-0.3, 1.4, -1.2])) == 1.4
    with pytest.raises(wave.MeasureError):
        wave.largest_magnitude(np.array([]))


# -- every bench refuses a missing, truncated or garbled raw file
BENCHES = {
    "function": (["v(xdut.pwm)", "v(out)", "v(clk)", "v(xdut.run)", *QUIET],
                 ["--t0", "1e-6", "--t1", "2e-6"]),
    "efficiency": (["v(out)", "v(clk)", "v(vin_src)", "i(vvin)", "v(vctl_src)", "i(vvctl)"],
                   ["--t0", "1e-6", "--t1", "2e-6", "--rload", "33.3"]),
    "loadstep": (["v(out)"], ["--t-step", "1e-6"]),
    "startup": (["v(out)", *QUIET], ["--t-en", "1e-6", "--target", "1.0"]),
}


@pytest.mark.parametrize("bench", BENCHES)
def test_post_missing_raw(tmp_path, bench):
    failed(run_post(tmp_path, bench, *BENCHES[bench][1]), f"{bench}.raw", "No such file")


@pytest.mark.parametrize("bench", BENCHES)
def test_post_truncated_raw(tmp_path, bench):
    names = ["time"] + BENCHES[bench][0]
    data = np.column_stack([np.linspace(0, 3e-6, 301)] + [np.ones(301)] * (len(names) - 1))
    write_raw(tmp_path / f"{bench}.raw", names, data, npoints=3001)
    failed(run_post(tmp_path, bench, *BENCHES[bench][1]), "truncated")


@pytest.mark.parametrize("bench", BENCHES)
def test_post_garbled_header(tmp_path, bench):
    names = ["time"] + BENCHES[bench][0]
    p = tmp_path / f"{bench}.raw"
    write_raw(p, names, np.zeros((301, len(names))))
    p.write_bytes(p.read_bytes().replace(b"No. Points: 301", b"No. Points: 3O1"))
    failed(run_post(tmp_path, bench, *BENCHES[bench][1]), "not a number")


@pytest.mark.parametrize("bench", BENCHES)
def test_post_garbled_data(tmp_path, bench):
    # bytes of the data replaced: time runs backwards
    names = ["time"] + BENCHES[bench][0]
    data = np.column_stack([np.linspace(0, 3e-6, 301)] + [np.ones(301)] * (len(names) - 1))
    data[150, 0] = -1.0
    write_raw(tmp_path / f"{bench}.raw", names, data)
    failed(run_post(tmp_path, bench, *BENCHES[bench][1]), "garbled")


# ---- regulation: how the two deviations add up --------------------------------
from yuccameas import regulation


def test_regulation_adds_magnitudes_with_the_larger_sign():
    # 12 mV low in the converter, 5 mV high from the DC bench: 17 mV low
    assert regulation.combine(-0.012, 0.005) == pytest.approx(0.983, abs=1e-12)
    # both orders of unequal values: the larger deviation sets the sign
    assert regulation.combine(0.005, -0.012) == pytest.approx(0.983, abs=1e-12)
    assert regulation.combine(0.012, -0.005) == pytest.approx(1.017, abs=1e-12)
    assert regulation.combine(-0.005, 0.012) == pytest.approx(1.017, abs=1e-12)
    # never less than either deviation alone
    assert abs(regulation.combine(0.02, 0.0) - 1.0) == pytest.approx(0.02)


def test_regulation_reads_each_figure_and_refuses_garble():
    log = "noise\nvout_30ma_v         =  9.876e-01 from= 1e-06\nvout_3ma_v = 1.0012\n"
    f = regulation.figures(log, ["vout_30ma_v", "vout_3ma_v"])
    assert f == {"vout_30ma_v": pytest.approx(0.9876), "vout_3ma_v": pytest.approx(1.0012)}
    with pytest.raises(regulation.RegulationError):
        regulation.figures("vout_30ma_v = 0.98\n", ["vout_30ma_v", "vout_3ma_v"])
    with pytest.raises(regulation.RegulationError):
        regulation.figures("vout_30ma_v = nan\nvout_3ma_v = 1\n", ["vout_30ma_v", "vout_3ma_v"])
    with pytest.raises(regulation.RegulationError):
        regulation.figures("vout_30ma_v = 0.98x\nvout_3ma_v = 1\n", ["vout_30ma_v", "vout_3ma_v"])


def test_regulation_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    r = subprocess.run([__import__("sys").executable, "-m", "yuccameas.regulation"],
                       capture_output=True, text=True, env=env,
                       cwd=pathlib.Path(__file__).resolve().parents[1])
    assert r.returncode != 0
    assert "regulation" in r.stderr


# -- efficiency with the output filter's stored energy counted
def test_efficiency_counts_energy_leaving_the_output_capacitor(tmp_path):
    # the capacitor sags from 1.01 V to 1.00 V over the 19 whole cycles (0.95 us)
    # while the load takes 30 mW: it gives 0.5 C (1.01^2 - 1.00^2) / 0.95 us =
    # 4.974 mW of the load's power, so the converter delivered 25.026 mW of 37.2
    v = efficiency_vectors()
    t = v["time"]
    c = 470e-9
    t0, t1 = 0.55e-6, 1.50e-6
    vc = np.interp(t, [0, t0, t1, t[-1]], [1.01, 1.01, 1.00, 1.00])
    v["v(outc)"] = v["v(out)"] - vc
    v["i(lcoil)"] = np.full_like(t, 0.03)        # constant: no energy change
    put(tmp_path, "efficiency", v)
    f = figures(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "1.53e-6",
                         "--rload", "33.333333333", "--cout", str(c), "--lcoil", "1e-6"))
    p_store = 0.5 * c * (1.00 ** 2 - 1.01 ** 2) / (t1 - t0)
    assert f["pstore_mw"] == pytest.approx(1e3 * p_store, rel=1e-3)
    assert f["pstore_mw"] < 0                    # energy left the capacitor
    assert f["eff_pct"] == pytest.approx(100 * (30e-3 + p_store) / 37.2e-3, rel=1e-3)
    # the coil alone: its current rising from 20 to 40 mA stores energy
    v["v(outc)"] = v["v(out)"] - 1.0
    v["i(lcoil)"] = np.interp(t, [0, t0, t1, t[-1]], [0.02, 0.02, 0.04, 0.04])
    put(tmp_path, "efficiency", v)
    f = figures(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "1.53e-6",
                         "--rload", "33.333333333", "--cout", str(c), "--lcoil", "1e-6"))
    assert f["pstore_mw"] == pytest.approx(1e3 * 0.5e-6 * (0.04 ** 2 - 0.02 ** 2) / 0.95e-6, rel=1e-3)


def test_efficiency_stored_energy_needs_both_parts_and_vectors(tmp_path):
    put(tmp_path, "efficiency", efficiency_vectors())
    failed(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "1.53e-6",
                    "--rload", "33.3", "--cout", "470e-9"), "--lcoil")
    failed(run_post(tmp_path, "efficiency", "--t0", "0.51e-6", "--t1", "1.53e-6",
                    "--rload", "33.3", "--cout", "470e-9", "--lcoil", "1e-6"), "v(outc)")


def test_regulation_trap_copy_rewrites_the_tran_line():
    deck = "* x\n.tran 0.1n 2u 0 0.1n\n.control\nrun\n.endc\n"
    out = regulation.trap_copy(deck)
    assert ".options method=trap reltol=1e-4\n.tran 0.05n 2u 0 0.05n\n" in out
    assert ".tran 0.1n" not in out


def test_regulation_trap_copy_refuses_a_deck_without_the_line():
    with pytest.raises(regulation.RegulationError):
        regulation.trap_copy("* x\n.tran 1n 2u\n")


def test_regulation_start_values_are_written(tmp_path, monkeypatch):
    # a deck whose $NAME is not given is refused before any simulation
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    monkeypatch.setattr(regulation, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "d.sp").write_text(".ic v(out)=$FB0 v(vc)=$VC0\n")
    with pytest.raises(regulation.RegulationError, match=r"\$VC0"):
        regulation.simulate("d.sp", tmp_path, env, {"FB0": 1.0})
