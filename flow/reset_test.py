#!/usr/bin/env python3
"""usage: reset_test.py DESIGN ...

Runs the controller's reset test (rtl/tb/yuccabuck_ctrl_reset_tb.sv) in Icarus
on each design, netlist or RTL, and prints the outputs found unknown after BOK
rose, summed over the designs, as unknown_outputs.
"""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "tb" / "yuccabuck_ctrl_reset_tb.sv"
TOP = "yuccabuck_ctrl_reset_tb"
COUNT = re.compile(r"^unknown outputs: (\d+)$", re.M)
STARTED = re.compile(r"^cases started: (\d+) of (\d+)$", re.M)


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("reset_test: PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for f in files:
        if not f.is_file():
            raise SystemExit(f"reset_test: kit cell models missing: {f}")
    return files


def unknown_count(log):
    """The testbench's count of unknown outputs; an error if absent or repeated."""
    found = COUNT.findall(log)
    if len(found) != 1:
        raise ValueError("no single 'unknown outputs' line in the simulation log")
    return int(found[0])


def simulate(design, workdir):
    design = pathlib.Path(design)
    if not design.is_file():
        raise SystemExit(f"reset_test: {design} not found")
    vvp = pathlib.Path(workdir) / (design.stem + ".vvp")
    # the kit's models stop at specify paths Icarus cannot take ("sorry: ifnone
    # with an edge-sensitive path"); those lines are expected and skipped
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), "-s", TOP, str(BENCH), str(design),
         *map(str, cell_models())], capture_output=True, text=True)
    errors = [l for l in compile_run.stderr.splitlines() if "sorry: ifnone" not in l]
    if compile_run.returncode != 0 or not vvp.is_file():
        raise SystemExit(f"reset_test: {design} does not compile:\n" + "\n".join(errors))
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    if sim.returncode != 0 or "FATAL" in log:
        raise SystemExit(f"reset_test: simulation of {design} failed:\n{log}")
    try:
        count = unknown_count(log)
    except ValueError as e:
        raise SystemExit(f"reset_test: {design}: {e}\n{log}")
    started = STARTED.search(log)
    print(f"{design}: {count} unknown outputs, "
          f"{started.group(1) if started else 'unknown'} cases started")
    for line in log.splitlines():
        if line.startswith("case "):
            print(f"  {line}")
    return count


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    with tempfile.TemporaryDirectory() as workdir:
        total = sum(simulate(d, workdir) for d in argv[1:])
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main(sys.argv)
