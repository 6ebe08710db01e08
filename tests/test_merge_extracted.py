"""Tests of layout/merge_extracted.py, which merges the fingers of Magic's flat
extraction into the schematic's devices (build/layout/bridge_sim.spice)."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "layout" / "merge_extracted.py"


def run(out, *args, flat=CASES / "merge_flat.spice", sch=CASES / "merge_sch.spice"):
    cmd = [sys.executable, str(TOOL), str(flat), str(out)]
    if sch:
        cmd += ["--schematic", str(sch)]
    return subprocess.run(cmd + list(args), capture_output=True, text=True)


def body(path):
    return [ln for ln in path.read_text().splitlines() if not ln.startswith("*")]


def test_fingers_merge_both_ways_round(tmp_path):
    out = tmp_path / "m.spice"
    r = run(out)
    assert r.returncode == 0, r.stderr
    # 3 P fingers (one drawn source-first) and 2 N fingers -> the schematic's two
    # devices, with its names, port order and net spelling (Y, not Magic's y);
    # the drain side (Y) takes the flipped finger's as/ps
    assert body(out)[:3] == [
        ".subckt inv2 A Y VDD VSS",
        "XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=3 as=1.66667p ad=1p "
        "ps=6.66667u pd=4u pre_layout=0",
        "XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=1p ad=0.5p ps=6u pd=3u "
        "pre_layout=0",
    ]
    # capacitors summed per net pair, either order; one across a single net dropped
    assert body(out)[3:] == ["Cw0 A VDD 0.25f", "Cw1 A Y 2f", "Cw2 VSS Y 3f", ".ends inv2"]
    assert "devices 5 -> 2" in r.stdout
    assert "total C 8.25 fF -> 5.25 fF (1 across one net dropped)" in r.stdout


def test_ng_form_sums(tmp_path):
    out = tmp_path / "m.spice"
    r = run(out, "--form", "ng")
    assert r.returncode == 0, r.stderr
    assert body(out)[1] == ("XMP Y A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=5p ad=3p "
                            "ps=20u pd=12u pre_layout=0")
    assert body(out)[2] == ("XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=2p ad=1p "
                            "ps=12u pd=6u pre_layout=0")


def test_width_off_schematic_fails(tmp_path):
    sch = tmp_path / "sch.spice"
    sch.write_text((CASES / "merge_sch.spice").read_text().replace("w=6u", "w=7u"))
    r = run(tmp_path / "m.spice", sch=sch)
    assert r.returncode == 1
    assert "XMP: layout w=6u against the schematic's 7u" in r.stderr


def test_other_nets_fail(tmp_path):
    sch = tmp_path / "sch.spice"
    sch.write_text((CASES / "merge_sch.spice").read_text().replace("XMN Y A VSS VSS", "XMN Y A VSS A"))
    r = run(tmp_path / "m.spice", sch=sch)
    assert r.returncode == 1
    assert "is in no schematic device" in r.stderr


def test_unread_line_fails(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text((CASES / "merge_flat.spice").read_text().replace(".ends", "R0 A y 1k\n.ends"))
    r = run(tmp_path / "m.spice", flat=flat)
    assert r.returncode == 1
    assert "line not understood: R0 A y 1k" in r.stderr


def test_capacitance_under_half_fails(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text((CASES / "merge_flat.spice").read_text().replace("C5 y y 3f", "C5 y y 30f"))
    r = run(tmp_path / "m.spice", flat=flat)
    assert r.returncode == 1
    assert "under half" in r.stderr


def test_without_schematic(tmp_path):
    out = tmp_path / "m.spice"
    r = run(out, sch=None)
    assert r.returncode == 0, r.stderr
    assert body(out)[1].startswith("XM0 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=3")
