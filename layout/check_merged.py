#!/usr/bin/env python3
"""The merged bridge netlist against Magic's flat one, by simulation (hand corner).

For each netlist (Magic's flat extraction, one transistor a finger, and the
merged one that the converter decks simulate) this runs, in build/layout/check/:
  ron   benches/bridge_ron.sp as it is: R_P and R_N at 30 mA;
  cap   the small-signal capacitance of LX, GP, GN, PI, NI and VMID at 1 MHz,
        every other net held (AC ground) at a bias with both stacks off,
        LX, PI and NI at VIN/2: C = Im(I) / (2 pi f) of the net's own source;
  qg    (with --qg) the gate charge of GP and GN per turn-on: four cycles of
        20 MHz switching at 30 mA (the last one measured) into the converter's coil (1 uH, 470 nF,
        33.3 ohm), GPI and GNI from ideal 0.2 ns edges with 0.3 ns dead time,
        an ammeter between the last driver stages' outputs and the gates.
It prints each figure for both netlists and their difference, and fails if R or
C differ by more than 1 %. PI and NI are made ports of a copy of each netlist
(and, for qg, the drivers' outputs GPD and GND1) so that a deck can reach them.

usage: check_merged.py FLAT MERGED [--corner tt|ss_cold|ff_hot] [--qg] [-j 1|2]
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
# the project's corners (signoff/bridge.toml): MOS library, temperature, VIN
CORNERS = {"tt": ("mos_tt", 27, 2.2), "ss_cold": ("mos_ss", -20, 2.0),
           "ff_hot": ("mos_ff", 85, 2.4)}
NETS = ["LX", "GP", "GN", "PI", "NI", "VMID"]
FREQ = 1e6


def exposed(src, dst, drivers=False):
    """A copy of the netlist with PI and NI as ports; with drivers, the last
    stages' outputs (devices gated by GPI or GNI) on GPD and GND1."""
    text = open(src).read().replace("\n+", " ")
    out = []
    for line in text.split("\n"):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            line += " PI NI" + (" GPD GND1" if drivers else "")
        elif drivers and tok and tok[0][0] in "xX" and len(tok) > 5:
            gate = tok[2].upper()
            new = {"GPI": ("GP", "GPD"), "GNI": ("GN", "GND1")}.get(gate)
            if new:
                for k in (1, 3):
                    if tok[k].upper() == new[0]:
                        tok[k] = new[1]
                line = " ".join(tok)
        out.append(line)
    with open(dst, "w") as f:
        f.write("\n".join(out))


def header(corner):
    lib, temp, vin = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {lib}", f".temp {temp}", f".param vin={vin}"]


def ron_deck(netlist, corner):
    body = open(os.path.join(ROOT, "benches", "bridge_ron.sp")).read()
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return "\n".join(["* bridge_ron, hand run", *header(corner), f".include {netlist}", body, ".end"])


def cap_deck(netlist, corner):
    vin = CORNERS[corner][2]
    bias = {"VIN": vin, "VMID": vin / 2, "LX": vin / 2, "GP": vin, "GN": 0.0,
            "PI": vin / 2, "NI": vin / 2, "GPI": vin / 2, "GNI": vin / 2, "HSK": 0.0}
    lines = ["* node capacitance, hand run", *header(corner), f".include {netlist}"]
    for k, net in enumerate(NETS):
        for n, v in bias.items():
            ac = " ac 1" if n == net else ""
            lines.append(f"V{n}{k} {n.lower()}{k} 0 dc {v}{ac}")
        ports = "VIN VMID VSS LX GPI GNI GP GN HSK PI NI".split()
        lines.append(f"X{k} " + " ".join("0" if p == "VSS" else f"{p.lower()}{k}" for p in ports)
                     + " bridge")
    lines += [f".ac lin 1 {FREQ} {FREQ}", ".control", "set num_threads=1", "run"]
    for k, net in enumerate(NETS):
        lines.append(f"let c_{net.lower()}_ff = abs(imag(i(v{net.lower()}{k})))/(2*pi*{FREQ})*1e15")
        lines.append(f'echo "c_{net.lower()}_ff = $&c_{net.lower()}_ff"')
    lines += [".endc", ".end"]
    return "\n".join(lines)


def qg_deck(netlist, corner):
    vin = CORNERS[corner][2]
    per, td, dt, duty = 50e-9, 2e-9, 0.3e-9, 1.0 / vin + 0.02
    on = duty * per
    return "\n".join([
        "* gate charge, hand run", *header(corner), f".include {netlist}",
        f"VIN vin 0 {vin}", f"VMID vmid 0 {vin / 2}",
        "* GPI high (VIN): P on; GNI high (VMID): N off, 0.3 ns around P's on-time",
        f"VGPI gpi vmid pulse(0 {vin / 2} {td} 0.2n 0.2n {on - 0.2e-9} {per})",
        f"VGNI gni 0 pulse(0 {vin / 2} {td - dt} 0.2n 0.2n {on - 0.2e-9 + 2 * dt} {per})",
        "VHSK hsk 0 0",
        "X1 vin vmid 0 lx gpi gni gp gn hsk pi ni gpd gnd1 bridge",
        "VAGP gpd gp 0", "VAGN gnd1 gn 0",
        "L1 lx l2 1u ic=30m", "RLP lx l2 2.5k", "RL1 l2 out 0.3", "CO out co1 470n",
        "RCO co1 0 10m", "RLD out 0 33.3",
        "* slow states only: coil current and output; the rest settles in the first cycles",
        ".ic v(out)=1.0 v(co1)=0",
        ".option method=gear reltol=1e-4",
        f".tran 20p {4 * per} 0 20p uic",
        ".control", "set num_threads=1", "run",
        # charge through each gate ammeter from 0.5 ns before to 5 ns after the
        # last turn-on crossing at mid-swing (GP falling, GN rising)
        f"meas tran tpon when v(gp)={0.75 * vin} fall=last",
        f"meas tran tnon when v(gn)={vin / 4} rise=last",
        "let a = tpon - 0.5n", "let b = tpon + 5n",
        "meas tran qgp integ i(vagp) from=$&a to=$&b",
        "let a = tnon - 0.5n", "let b = tnon + 5n",
        "meas tran qgn integ i(vagn) from=$&a to=$&b",
        "let qgp_pc = abs(qgp)*1e12", "let qgn_pc = abs(qgn)*1e12",
        'echo "qgp_pc = $&qgp_pc"', 'echo "qgn_pc = $&qgn_pc"',
        ".endc", ".end"])


def run(folder, deck):
    """Run one deck with ngspice in its own folder; its "name = value" lines."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck + "\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    if r.returncode or re.search(r"(?i)error|timestep too small|singular", log):
        raise RuntimeError(f"ngspice failed in {folder} (see run.log)")
    vals = {}
    for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        vals[m[1].lower()] = float(m[2])
    return vals


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("flat")
    ap.add_argument("merged")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--qg", action="store_true")
    ap.add_argument("-j", type=int, default=2, choices=(1, 2), help="ngspice runs at a time")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "check"))
    a = ap.parse_args(argv)
    jobs = []
    for tag, src in (("flat", a.flat), ("merged", a.merged)):
        d = os.path.join(a.out, a.corner, tag)
        os.makedirs(d, exist_ok=True)
        exposed(src, os.path.join(d, "ports.spice"))
        jobs.append((tag, "ron", d, ron_deck(os.path.abspath(src), a.corner)))
        jobs.append((tag, "cap", d, cap_deck("../ports.spice", a.corner)))
        if a.qg:
            exposed(src, os.path.join(d, "drivers.spice"), drivers=True)
            jobs.append((tag, "qg", d, qg_deck("../drivers.spice", a.corner)))
    # at most two ngspice runs at a time
    with ThreadPoolExecutor(a.j) as pool:
        futs = [(tag, kind, pool.submit(run, os.path.join(d, kind), deck))
                for tag, kind, d, deck in jobs]
        res = {}
        for tag, kind, fut in futs:
            res.setdefault(tag, {}).update(fut.result())
    rows = [("r_p_ohm", "R_P ohm", 1.0), ("r_n_ohm", "R_N ohm", 1.0)]
    rows += [(f"c_{n.lower()}_ff", f"C({n}) fF", 1.0) for n in NETS]
    if a.qg:
        rows += [("qgp_pc", "Q_GP pC", None), ("qgn_pc", "Q_GN pC", None)]
    bad = []
    print(f"corner {a.corner}: {'figure':10s} {'flat':>10s} {'merged':>10s} {'diff %':>8s}")
    for key, label, tol in rows:
        f, m = res["flat"].get(key), res["merged"].get(key)
        if f is None or m is None or not (math.isfinite(f) and math.isfinite(m)):
            bad.append(f"{label}: not measured")
            continue
        d = 100 * (m - f) / f
        print(f"corner {a.corner}: {label:10s} {f:10.4g} {m:10.4g} {d:8.3f}")
        if tol is not None and abs(d) > tol:
            bad.append(f"{label} differs by {d:.2f} %")
    for b in bad:
        print(f"check_merged: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
