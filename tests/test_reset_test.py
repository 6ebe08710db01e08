"""Tests of the controller's reset test in Icarus (flow/reset_test.py)."""
import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "flow" / "reset_test.py"
NETLIST = ROOT / "build" / "ctrl" / "yuccabuck_ctrl.v"
RTL = ROOT / "rtl" / "yuccabuck_ctrl.sv"

spec = importlib.util.spec_from_file_location("reset_test", TOOL)
reset_test = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_test)


def run(*designs):
    return subprocess.run([sys.executable, str(TOOL), *map(str, designs)],
                          capture_output=True, text=True, cwd=ROOT)


def figure(stdout):
    found = re.findall(r"^unknown_outputs = (\d+)$", stdout, re.M)
    assert len(found) == 1, stdout
    return int(found[0])


def cut_reset(tmp_path, q):
    """A copy of the synthesised netlist with the reset of the flop driving q tied off."""
    text = NETLIST.read_text()
    cells = re.split(r"(?=\n  sg13g2_)", text)
    hits = [i for i, c in enumerate(cells) if f".Q({q})" in c and ".RESET_B(" in c]
    assert len(hits) == 1, f"no single flop with a reset drives {q}"
    cells[hits[0]] = re.sub(r"\.RESET_B\([^)]*\)", ".RESET_B(1'b1)", cells[hits[0]])
    copy = tmp_path / f"cut_{q}.v"
    copy.write_text(f"// deliberate test bug: the reset of the flop driving {q} is cut\n"
                    + "".join(cells))
    return copy


def test_netlist_and_rtl_have_no_unknown_outputs():
    r = run(NETLIST, RTL)
    assert r.returncode == 0, r.stdout + r.stderr
    assert figure(r.stdout) == 0
    assert r.stdout.count("0 unknown outputs, 8 cases started") == 2


@pytest.mark.parametrize("q", ["RUN", "pwm_q", "started", "en_s1"])
def test_cut_reset_gives_unknown_outputs(tmp_path, q):
    r = run(cut_reset(tmp_path, q))
    assert r.returncode == 0, r.stdout + r.stderr
    assert figure(r.stdout) > 0


def test_counts_add_over_designs(tmp_path):
    one = figure(run(cut_reset(tmp_path, "RUN")).stdout)
    both = figure(run(cut_reset(tmp_path, "RUN"), NETLIST, cut_reset(tmp_path, "RUN")).stdout)
    assert both == 2 * one


def test_garbled_or_missing_design_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module yuccabuck_ctrl(CLK); input CLK; this is not verilog; endmodule\n")
    r = run(bad)
    assert r.returncode != 0
    assert "unknown_outputs =" not in r.stdout
    r = run(tmp_path / "missing.v")
    assert r.returncode != 0


def test_undriven_outputs_count_every_output_of_every_case(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module yuccabuck_ctrl(input CLK, EN, TRIP, RST, BOK, CLKOK, VINOK,\n"
                     "                      output PWM, RUN, HOLD);\nendmodule\n")
    r = run(empty)
    assert r.returncode == 0, r.stdout + r.stderr
    assert figure(r.stdout) == 3 * 64


def test_count_line_is_required_once():
    assert reset_test.unknown_count("cases started: 8 of 64\nunknown outputs: 12\n") == 12
    with pytest.raises(ValueError):
        reset_test.unknown_count("cases started: 8 of 64\n")
    with pytest.raises(ValueError):
        reset_test.unknown_count("unknown outputs: 1\nunknown outputs: 1\n")
    with pytest.raises(ValueError):
        reset_test.unknown_count("unknown outputs: many\n")
