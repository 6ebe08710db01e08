"""Tests of the project's measurement code (yuccameas)."""
import shutil
import struct
import subprocess

import numpy as np
import pytest

from yuccameas import raw, wave, post

import pathlib
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_raw(path, names, data, npoints=None):
    """Write an ngspice binary raw file (real data); npoints may lie."""
    n = data.shape[0] if npoints is None else npoints
    head = ["Title: test", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{nm}\t{'time' if k == 0 else 'voltage'}" for k, nm in enumerate(names)]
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


def test_post_exits_nonzero_on_truncated(tmp_path, monkeypatch, capsys):
    p = tmp_path / "function.raw"
    write_raw(p, ["time", "v(xdut.pwm)"], np.zeros((3, 2)), npoints=9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "function"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_raw_reads_real_ngspice_file(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    r = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    v = raw.read(tmp_path / "rc.raw")
    t, out = v["time"], v["v(out)"]
    # RC step: 63.2 % at one time constant (1 us)
    assert np.interp(1e-6, t, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
