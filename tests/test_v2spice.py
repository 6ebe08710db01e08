"""Tests of flow/v2spice.py, which turns the synthesised controller into SPICE."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "flow" / "v2spice.py"


def run(vfile, kit, out):
    return subprocess.run([sys.executable, str(TOOL), str(vfile), str(kit), str(out)],
                          capture_output=True, text=True)


def test_pins_follow_kit_order_and_assign_aliases(tmp_path):
    out = tmp_path / "small.spice"
    r = run(CASES / "ctrl_small.v", CASES / "kit_cells.spice", out)
    assert r.returncode == 0, r.stderr
    lines = out.read_text().splitlines()
    assert ".subckt small A B Y Z VDD VSS" in lines
    # n1 is joined to port Z by the assign: the nand output is Z, in kit order Y A B
    assert "Xu1 Z A B VDD VSS sg13g2_nand2_1" in lines
    assert "Xu2 Y Z VDD VSS sg13g2_inv_1" in lines


def test_unknown_cell_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    r = run(CASES / "ctrl_small.v", kit, tmp_path / "o.spice")
    assert r.returncode != 0
    assert "sg13g2_nand2_1" in (r.stderr + r.stdout)


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module x(A); input A; this is not verilog; endmodule\n")
    r = run(bad, CASES / "kit_cells.spice", tmp_path / "o.spice")
    assert r.returncode != 0


def test_every_net_gets_a_wire_load_by_fanout(tmp_path):
    out = tmp_path / "small.spice"
    r = run(CASES / "ctrl_small.v", CASES / "kit_cells.spice", out)
    assert r.returncode == 0, r.stderr
    caps = {l.split()[1]: l.split()[3] for l in out.read_text().splitlines()
            if l.startswith("Cw_")}
    # Z (the nand output, aliased from n1) has two pins: 1 fF + 2 x 0.5 fF;
    # A, B and Y one pin each; no load on the rails
    assert caps == {"A": "1.50f", "B": "1.50f", "Y": "1.50f", "Z": "2.00f"}
