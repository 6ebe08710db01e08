#!/usr/bin/env python3
"""The crossings: every block's unit deck at crossed process, temperature,
supply and passive corners, outside CI (make crossings).

Each benches/cells/CELL_tb.sp is written at tt. This script copies it into
build/crossings/CASE-CELL/ with the case's model sections, temperature and
supplies, runs ngspice there (two at a time, one thread each), reads the
"name = value" figures it prints and holds the key ones to the block's budget
(architecture.md, blocks table). It writes build/crossings/table.md and
values.csv. A deck that fails (ngspice error, missing figure) is a row that
says so, never a pass.

Cases (VIN 2.0 V, VMID = VIN/2 in every crossed case):
  tt   typical reference: tt, res/cap typical, 27 C, VCTL 1.2 V, VIN 2.2 V
  a    slow transistors, -20 C, VCTL 1.1 V, res/cap typical
  b    fast transistors, 85 C, VCTL 1.3 V, res/cap typical
  c    fast transistors, 85 C, VCTL 1.3 V, res/cap worst case (wcs)
  d    slow transistors, -20 C, VCTL 1.1 V, res/cap best case (bcs)

Substitutions in the copy: '.lib cornerMOSlv.lib mos_tt' (and MOShv) to the
case's process, 'cornerRES.lib res_typ' and 'cornerCAP.lib cap_typ' to its
passives, '.temp 27' to its temperature, and vctl=, vin=, vmid= in .param
lines. Thresholds written as numbers inside a deck (not through those
parameters) stay at their tt values; the table marks figures that use them.
"""
import argparse
import concurrent.futures as cf
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time

CASES = {
    "tt": dict(mos="tt", rc="typ", temp=27, vctl=1.2, vin=2.2,
               text="tt, R/C typical, 27 C, VCTL 1.2 V, VIN 2.2 V"),
    "a": dict(mos="ss", rc="typ", temp=-20, vctl=1.1, vin=2.0,
              text="ss, R/C typical, -20 C, VCTL 1.1 V, VIN 2.0 V"),
    "b": dict(mos="ff", rc="typ", temp=85, vctl=1.3, vin=2.0,
              text="ff, R/C typical, 85 C, VCTL 1.3 V, VIN 2.0 V"),
    "c": dict(mos="ff", rc="wcs", temp=85, vctl=1.3, vin=2.0,
              text="ff, R/C worst case, 85 C, VCTL 1.3 V, VIN 2.0 V"),
    "d": dict(mos="ss", rc="bcs", temp=-20, vctl=1.1, vin=2.0,
              text="ss, R/C best case, -20 C, VCTL 1.1 V, VIN 2.0 V"),
}

# key figures and budgets of each block: (figure, scale, unit, min, max, why)
# min/max None: printed, not judged. The budget is the architecture's.
NS, UA, MV = 1e9, 1e6, 1e3
BUDGETS = {
    "deadtime": [
        ("dt_lsoff_hson", NS, "ns", 0.0, None, "never overlapping (cell)"),
        ("dt_hsoff_lson", NS, "ns", 0.0, None, "never overlapping (cell)"),
        ("hson_max_run_low", 1, "V", None, 0.1, "both low while RUN low"),
        ("lson_max_run_low", 1, "V", None, 0.1, "both low while RUN low"),
        ("tpd_pwm_hsoff", NS, "ns", None, None, "turn-off delay"),
    ],
    "lsh_up": [
        ("hs_tpd_outp_rise", NS, "ns", None, 0.8, "delay <= 0.8 ns"),
        ("hs_tpd_outn_fall", NS, "ns", None, 0.8, "delay <= 0.8 ns"),
        ("ls_tpd_outp_rise", NS, "ns", None, 0.8, "delay <= 0.8 ns"),
        ("ls_tpd_outn_fall", NS, "ns", None, 0.8, "delay <= 0.8 ns"),
        ("hs_tpd_outn_rise", NS, "ns", None, 0.8, "delay <= 0.8 ns"),
        ("ls_tpd_outn_rise", NS, "ns", None, 0.8, "delay <= 0.8 ns"),
        ("z_hs_t_off", NS, "ns", None, 10.0, "off within 10 ns of VCTL's loss"),
        ("z_ls_t_off", NS, "ns", None, 10.0, "off within 10 ns of VCTL's loss"),
        ("hs_ivh_on", "abs_ua", "uA", None, 5.0, "a few uA static"),
    ],
    "nol": [
        ("ls_tset_out", NS, "ns", None, None, "set delay"),
        ("ls_treset_out", NS, "ns", None, None, "reset delay"),
        ("ls_out_both", "vmid", "of VMID", None, 0.1, "reset wins (OUT low)"),
        ("ls_out_after_set", "vmid", "of VMID", 0.9, None, "set works"),
        ("ls_out_hold_set", "vmid", "of VMID", 0.9, None, "holds"),
    ],
    "drv": [
        ("hs_tpd_rise", NS, "ns", None, None, "delay"),
        ("ls_tpd_fall", NS, "ns", None, None, "delay"),
        ("hs_tr_10_90", NS, "ns", None, 0.4, "edges <= 0.4 ns"),
        ("hs_tf_90_10", NS, "ns", None, 0.4, "edges <= 0.4 ns"),
        ("ls_tr_10_90", NS, "ns", None, 0.4, "edges <= 0.4 ns"),
        ("ls_tf_90_10", NS, "ns", None, 0.4, "edges <= 0.4 ns"),
    ],
    "path": [
        ("dt_hsoff_lson_80a", NS, "ns", 0.0, None, "never overlapping (drv outputs)"),
        ("dt_lsoff_hson_80a", NS, "ns", 0.0, None, "never overlapping (drv outputs)"),
        ("dt_hsoff_lson_10a", NS, "ns", 0.0, None, "never overlapping (drv outputs)"),
        ("dt_lsoff_hson_10a", NS, "ns", 0.0, None, "never overlapping (drv outputs)"),
        ("overlap_s", NS, "ns", None, 0.0, "no overlap"),
        ("tpd_pwm_hson", NS, "ns", None, None, "PWM to GPI"),
    ],
    "pwm_comp": [
        ("v_tpd_rise_10mV", NS, "ns", None, 3.0, "<= 3 ns at 10 mV"),
        ("v_tpd_fall_10mV", NS, "ns", None, 3.0, "<= 3 ns at 10 mV"),
        ("h_tpd_rise_10mV", NS, "ns", None, 3.0, "<= 3 ns at 10 mV"),
        ("h_tpd_fall_10mV", NS, "ns", None, 3.0, "<= 3 ns at 10 mV"),
        ("p_tpd_rise_10mV", NS, "ns", None, 3.0, "<= 3 ns at 10 mV"),
        ("p_tpd_fall_10mV", NS, "ns", None, 3.0, "<= 3 ns at 10 mV"),
        ("v_trip_hi", "vctl", "of VCTL", 0.9, None, "TRIP high at the valley"),
        ("v_trip_lo", "vctl", "of VCTL", None, 0.1, "TRIP low at the valley"),
        ("i_vctl_three_avg", "abs_ua3", "uA", None, 70.0, "<= 70 uA each"),
    ],
    "ramp": [
        ("valley", 1, "V", None, None, "valley 5/12 VCTL"),
        ("peak", 1, "V", None, None, "peak"),
        ("rst_w", NS, "ns", None, None, "RST width about 5 ns"),
    ],
    "midrail": [
        ("vmid_dc_offset_pct", 1, "%", -5.0, 5.0, "VMID = VIN/2 +/-5 %"),
        ("vin_at_vinok_rise", 1, "V", None, 1.8, "VINOK from VIN 1.8 V or lower"),
        ("i_vin_quiescent", UA, "uA", None, 20.0, "<= 20 uA from VIN"),
        ("vmid_ripple_pp", MV, "mV", None, 60.0, "ripple <= 60 mV"),
    ],
    "bias": [
        ("startup_after_en", 1e6, "us", None, 2.0, "starts in <= 2 us"),
        ("i_own_supply", "abs_ua", "uA", None, 20.0, "<= 20 uA"),
    ],
    "ota": [
        ("a0_db", 1, "dB", 60.0, None, "A0 >= 60 dB"),
        ("gbw", 1e-6, "MHz", 60.0, None, "GBW >= 60 MHz"),
        ("pm_miller_deg", 1, "deg", None, None, "own phase margin"),
    ],
    "ea": [
        ("pm_deg", 1, "deg", 45.0, None, "ea_stability >= 45 deg"),
    ],
    "type3": [
        ("fz1_hz", 1e-3, "kHz", None, None, "zero near 230 kHz"),
        ("fp1_hz", 1e-6, "MHz", None, None, "pole near 5 MHz"),
    ],
    "bridge": [
        ("R_P", 1, "ohm", None, 1.5, "P stack <= 1.5 ohm"),
        ("R_N", 1, "ohm", None, 1.0, "N stack <= 1.0 ohm"),
    ],
}
# decks whose figures rest on thresholds written as numbers at tt levels
FIXED_THRESHOLDS = {
    "bias": "VCTL 90 % and BOK thresholds written for 1.2 V",
    "bridge": "gate-edge thresholds and sample times written for VIN 2.2 V",
    "midrail": "VINOK threshold 0.6 V written as a number",
}


def copy_deck(src, dst, case):
    c = CASES[case]
    text = open(src).read()
    lines = []
    has_temp = False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".lib"):
            line = re.sub(r"(cornerMOS(?:lv|hv)\.lib\s+)mos_tt", r"\g<1>mos_" + c["mos"], line)
            line = re.sub(r"(cornerRES\.lib\s+)res_typ", r"\g<1>res_" + c["rc"], line)
            line = re.sub(r"(cornerCAP\.lib\s+)cap_typ", r"\g<1>cap_" + c["rc"], line)
        if low.startswith(".temp"):
            line = ".temp %g" % c["temp"]
            has_temp = True
        if low.startswith(".param"):
            line = re.sub(r"\bvctl=[0-9.]+", "vctl=%g" % c["vctl"], line)
            line = re.sub(r"\bvin=[0-9.]+", "vin=%g" % c["vin"], line)
            line = re.sub(r"\bvmid=[0-9.]+", "vmid=%g" % (c["vin"] / 2), line)
        lines.append(line)
    if not has_temp:
        lines.insert(1, ".temp %g" % c["temp"])
    open(dst, "w").write("\n".join(lines) + "\n")


FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


def run_one(root, spiceinit, cell, case):
    rundir = os.path.join(root, "build", "crossings", "%s-%s" % (case, cell))
    shutil.rmtree(rundir, ignore_errors=True)
    os.makedirs(rundir)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(open(spiceinit).read())
        f.write("\nset num_threads=1\n")
    deck = os.path.join(rundir, "deck.sp")
    copy_deck(os.path.join(root, "benches", "cells", cell + "_tb.sp"), deck, case)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.time() - t0
    log = p.stdout
    open(os.path.join(rundir, "run.log"), "w").write(log)
    open(os.path.join(rundir, "rc"), "w").write("%d %.1f\n" % (p.returncode, wall))
    return parse(cell, case, log, p.returncode, wall)


def read_back(root, cell, case):
    """Figures of an earlier run (--table-only); a missing log is a failed run."""
    rundir = os.path.join(root, "build", "crossings", "%s-%s" % (case, cell))
    try:
        log = open(os.path.join(rundir, "run.log")).read()
        rc, wall = open(os.path.join(rundir, "rc")).read().split()
        return parse(cell, case, log, int(rc), float(wall))
    except (OSError, ValueError):
        return cell, case, {}, True, float("nan")


def parse(cell, case, log, returncode, wall):
    figs = {}
    for line in log.splitlines():
        m = FIG.match(line.strip())
        if m:
            try:
                figs[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    bad = returncode != 0 or re.search(r"error|aborted|singular|timestep too small", log, re.I)
    return cell, case, figs, bool(bad), wall


def judge(cell, case, figs, bad):
    c = CASES[case]
    shown, verdict, why = [], "met", []
    if bad:
        verdict = "failed to run"
    judged = False
    for name, scale, unit, lo, hi, reason in BUDGETS.get(cell, []):
        name = name.lower()
        if name not in figs:
            shown.append("%s missing" % name)
            verdict = "failed to run"
            continue
        if scale == "vmid":
            val = figs[name] / (c["vin"] / 2)
        elif scale == "vctl":
            val = figs[name] / c["vctl"]
        elif scale == "abs_ua":
            val = abs(figs[name]) * UA
        elif scale == "abs_ua3":
            val = abs(figs[name]) * UA / 3
        else:
            val = figs[name] * scale
        shown.append("%s %.3g %s" % (name, val, unit))
        if lo is not None or hi is not None:
            b = []
            if lo is not None:
                b.append(">= %g" % lo)
            if hi is not None:
                b.append("<= %g" % hi)
            why.append("%s %s" % (name, " ".join(b)))
            judged = True
            ok = (lo is None or val >= lo) and (hi is None or val <= hi) and not math.isnan(val)
            if not ok and verdict == "met":
                verdict = "missed"
            if not ok:
                shown[-1] = "**" + shown[-1] + "**"
    if not judged and verdict == "met":
        verdict = "figures only (no numeric budget)"
    return "; ".join(shown), "; ".join(sorted(set(r for r in why))) or "-", verdict


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=".")
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--cells", nargs="*", help="only these blocks")
    ap.add_argument("--cases", nargs="*", default=list(CASES))
    ap.add_argument("--table-only", action="store_true",
                    help="rewrite the table from the runs already in build/crossings")
    a = ap.parse_args()
    root = os.path.abspath(a.root)
    cells = sorted(f[:-6] for f in os.listdir(os.path.join(root, "benches", "cells"))
                   if f.endswith("_tb.sp"))
    if a.cells:
        cells = [c for c in cells if c in a.cells]
    jobs = [(c, k) for c in cells for k in a.cases]
    results = []
    if a.table_only:
        results = [read_back(root, c, k) for c, k in jobs]
    else:
      with cf.ThreadPoolExecutor(max_workers=a.j) as ex:
        futs = [ex.submit(run_one, root, a.spiceinit, c, k) for c, k in jobs]
        for f in cf.as_completed(futs):
            r = f.result()
            results.append(r)
            print("%-9s %-3s %s %.0f s" % (r[0], r[1], "FAILED" if r[3] else "ran", r[4]), flush=True)
    order = {k: i for i, k in enumerate(a.cases)}
    results.sort(key=lambda r: (r[0], order[r[1]]))
    out = os.path.join(root, "build", "crossings")
    rows, missed = [], 0
    with open(os.path.join(out, "values.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["block", "case", "figure", "value"])
        for cell, case, figs, bad, wall in results:
            for n, v in sorted(figs.items()):
                w.writerow([cell, case, n, v])
    for cell, case, figs, bad, wall in results:
        shown, budget, verdict = judge(cell, case, figs, bad)
        if verdict in ("missed", "failed to run"):
            missed += 1
        note = FIXED_THRESHOLDS.get(cell, "")
        rows.append("| %s | %s | %s | %s | %s | %.0f s%s |" % (
            cell, case, shown, budget, verdict, wall, " (" + note + ")" if note and case != "tt" else ""))
    with open(os.path.join(out, "table.md"), "w") as f:
        f.write("# Crossings: unit decks at crossed corners (schematic)\n\n")
        for k in a.cases:
            f.write("- %s: %s\n" % (k, CASES[k]["text"]))
        f.write("\nMade by flow/crossings.py (make crossings); figures from each block's "
                "benches/cells/CELL_tb.sp copied with the case's models. Bold: outside "
                "the budget.\n\n")
        f.write("| block | case | key figures | budget | verdict | wall time |\n|---|---|---|---|---|---|\n")
        f.write("\n".join(rows) + "\n")
    print("build/crossings/table.md: %d rows, %d missed or failed" % (len(rows), missed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
