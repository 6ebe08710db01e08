#!/usr/bin/env python3
"""Bridge width sweep (design review L5): P and N stack widths swept separately at
30 mA, VIN 2.2 V, tt, 27 C, each with the other stack at 6000u, then both together
with W_N = W_P (equal drive charge, F5), which picks the widths. Prints, for each
width, the stack's conduction loss, its gating loss, the rest of its switching loss
(LX and inner-node charge, overlap, dead-time conduction) and the half's total, then
the bridge total with the mid rail's share; the least of that total picks the width
(each half's switching share holds the other half's drain capacitance, which it
charges at turn-on, so a half's own total alone would misplace the minimum).
Sizing method after "An Exploratory Design of a 65 nm CMOS Buck Converter for
Maximum Efficiency" (MIT master's thesis, 2008), chapter 2, sections 2.1 to 2.3.

Each point is benches/sweep_bridge.sp run three times in build/sweep_bridge/POINT/:
  pass 1 (0.3 us) from an estimated operating point gives the average LX voltage;
  the duty is then trimmed so that OUT sits at 1.0 V (30 mA); pass 1 again from the
  trimmed state trims once more, and pass 2 (1.5 us) starts at that operating point,
  coil current at its cycle-start value, and is averaged over the 20 whole cycles
  from 0.5 us to 1.5 us.
Loss split of one half (P: MP1, MP2, MKP, HS driver; N: MN2, MN1, N keeper, LS driver):
  total      = power into the half at VIN, VMID and LX (ammeters of the deck)
  gating     = power its driver (drv cell and last inverter) draws from its rails
  conduction = R_on * mean(i_L^2 while its gate is past mid-swing); R_on from the
               deck's static stack copy at 30 mA, gate drive VIN/2
  switching  = total - conduction - gating
VMID is ideal in the deck; 'mid-rail' adds what the midrail follower would burn on the
net VMID current (sourced from VIN or sunk to VSS), 1.1 V times that current.
The pick: the least total of the W_N = W_P sweep (parabola through the least point and
its neighbours), raised if needed to meet R_P <= 1.5 and R_N <= 1.0 ohm, rounded up to
100 um.

usage: sweep_bridge.py --spiceinit FILE [--out DIR] [-j N]
Exit 1 if a simulation fails or a measurement cannot be made.
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from yuccameas import raw, wave  # noqa: E402

DECK = os.path.join(ROOT, "benches", "sweep_bridge.sp")
WIDTHS = [2000, 3000, 4000, 6000, 8000]      # um, each stack
W_FIXED = 6000                               # um, the other stack (the present cell)
# both stacks together, W_N = W_P: their drivers then draw equal charge per cycle
# within a few %, so VMID's net current stays near zero (review F5)
DIAG = [3000, 3500, 4000, 5000, 6000]
R_P_MAX, R_N_MAX = 1.5, 1.0                  # ohm, typical budgets (architecture)
PER = 50e-9                                  # 20 MHz
VIN, VMID = 2.2, 1.1
R_LOAD, R_DCR = 33.3, 0.3
V_OUT = 1.0
I_OUT = V_OUT / R_LOAD
DUTY0 = 0.46
PASS1 = (0.3e-6, 0.1e-6)                     # stop, start of the window (twice)
PASS2 = (1.5e-6, 0.5e-6)
T_SAVE2 = 0.49e-6                            # raw file of pass 2 from here
I_TOL = 0.02                                 # coil current within 2 % of 30 mA
BAD_LOG = re.compile(r"error|aborted|singular|timestep too small", re.I)


class SweepError(Exception):
    pass


def point_name(wp, wn):
    return f"P{wp}_N{wn}"


def write_point(folder, wp, wn, duty, tstop, tsave, il0, out0):
    with open(os.path.join(folder, "point.inc"), "w") as f:
        f.write(f"* written by flow/sweep_bridge.py\n"
                f".param wp={wp}u wn={wn}u duty={duty:.6f}\n"
                f".param tstop={tstop:.4g} tsave={tsave:.4g} il0={il0:.6e}\n"
                # supplies, decap plate and OUT at their operating point; no logic node
                f".ic v(out)={out0:.6f} v(vin)={VIN} v(vs1)={VIN} v(xdc.xc1.1)={VIN} "
                f"v(vmid)={VMID}\n")


def simulate(folder, tag, tstop):
    deck = os.path.relpath(DECK, folder)
    log = os.path.join(folder, f"{tag}.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    bad = BAD_LOG.search(text)
    if rc != 0 or bad:
        raise SweepError(f"{folder}: ngspice {tag} failed (rc {rc}"
                         f"{', ' + bad.group(0) if bad else ''}), see {log}")
    path = os.path.join(folder, f"{tag}.raw")
    os.replace(os.path.join(folder, "sweep.raw"), path)
    v = raw.read(path)
    if v["time"][-1] < tstop * (1 - 1e-6):
        raise SweepError(f"{folder}: {tag} stopped at {v['time'][-1]:.4g} s")
    return v


def get(v, name):
    if name not in v:
        raise wave.MeasureError(f"the raw file has no vector {name}")
    return v[name]


def r_on(v):
    """On-resistances of the static stack copies at 30 mA (last sample)."""
    return ((VIN - get(v, "v(lxpd)")[-1]) / 30e-3, get(v, "v(lxnd)")[-1] / 30e-3)


def phase_offset(t, y, t0, t1):
    """Value at the cycle starts in [t0, t1] minus the local cycle mean (the mean of
    the cycles before and after, so that a slow drift cancels)."""
    ks = np.arange(np.ceil(t0 / PER) + 1, np.floor(t1 / PER))
    if len(ks) == 0:
        raise wave.MeasureError("no whole cycle on both sides of a cycle start")
    d = [np.interp(k * PER, t, y) - 0.5 * (wave.average(t, y, (k - 1) * PER, k * PER)
                                           + wave.average(t, y, k * PER, (k + 1) * PER))
         for k in ks]
    return float(np.mean(d))


def trim(v, duty, rp, rn):
    """Duty for OUT = 1.0 V and the starting state of the next pass, from a pass 1."""
    t = get(v, "time")
    a, b = PASS1[1], PASS1[0]
    v_lx = wave.average(t, get(v, "v(lx)"), a, b)
    i_l = wave.average(t, get(v, "i(vil)"), a, b)
    v_in = wave.average(t, get(v, "v(vin)"), a, b)
    r_br = duty * rp + (1 - duty) * rn
    # average LX = V0(duty) - R_br I; V0 moves by VIN per unit of duty
    need = V_OUT + (R_DCR + r_br) * I_OUT
    have = v_lx + r_br * i_l
    duty2 = duty + (need - have) / v_in
    il0 = I_OUT + phase_offset(t, get(v, "i(vil)"), a, b)
    out0 = V_OUT + phase_offset(t, get(v, "v(out)"), a, b)
    return duty2, il0, out0


def clip(t, y, t0, t1):
    """Samples of y in [t0, t1], the ends interpolated."""
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return tt, np.interp(tt, t, y)


def crossings(t, y, level, rising):
    return wave.rising_edges(t, y if rising else -y, level if rising else -level)


def edge_charge(t, i, edges, t0, t1):
    """Mean charge through a gate ammeter from 0.5 ns before to 5 ns after each
    turn-on crossing in [t0, t1]: the gate charge delivered by the last inverter."""
    q = []
    for e in edges[(edges > t0) & (edges < t1 - 5e-9)]:
        tt, ii = clip(t, i, e - 0.5e-9, e + 5e-9)
        q.append(np.trapezoid(ii, tt))
    if not q:
        raise wave.MeasureError("no gate edge for the gate charge")
    return float(np.mean(q))


def dead_times(t, gp, gn, t0, t1):
    """Mean dead times at the bridge gates, mid-swing levels: N off -> P on, P off -> N on."""
    lp, ln = (VIN + VMID) / 2, VMID / 2
    gp_on, gp_off = crossings(t, gp, lp, False), crossings(t, gp, lp, True)
    gn_on, gn_off = crossings(t, gn, ln, True), crossings(t, gn, ln, False)
    d1, d2 = [], []
    for e in gp_on[(gp_on > t0) & (gp_on < t1)]:
        prev = gn_off[gn_off < e]
        if len(prev):
            d1.append(e - prev[-1])
    for e in gn_on[(gn_on > t0) & (gn_on < t1)]:
        prev = gp_off[gp_off < e]
        if len(prev):
            d2.append(e - prev[-1])
    if not d1 or not d2:
        raise wave.MeasureError("no gate edges for the dead times")
    return float(np.mean(d1)), float(np.mean(d2))


def losses(v, rp, rn):
    t = get(v, "time")
    t1, t0 = PASS2

    def avg(y):
        return wave.average(t, y, t0, t1)

    vin, vmid, vlx = get(v, "v(vin)"), get(v, "v(vmid)"), get(v, "v(lx)")
    gp, gn, il = get(v, "v(gp)"), get(v, "v(gn)"), get(v, "i(vil)")
    i = {k: get(v, f"i({k})") for k in
         ("vap", "vahd", "vahl", "vapm", "vand", "vanm", "valp", "valn", "vgp", "vgn")}
    tot_p = avg(vin * (i["vap"] + i["vahd"]) + vmid * (i["vahl"] + i["vapm"]) - vlx * i["valp"])
    tot_n = avg(vmid * (i["vand"] + i["vanm"]) - vlx * i["valn"])
    gate_p = avg(vin * i["vahd"] + vmid * i["vahl"])
    gate_n = avg(vmid * i["vand"])
    on_p = (vin - gp) > (vin - vmid) / 2
    on_n = gn > vmid / 2
    cond_p = rp * avg(il * il * on_p)
    cond_n = rn * avg(il * il * on_n)
    i_mid = avg(i["vahl"] + i["vapm"] + i["vand"] + i["vanm"])
    v_in, v_mid = avg(vin), avg(vmid)
    mid = (v_in - v_mid) * i_mid if i_mid > 0 else v_mid * -i_mid

    d1, d2 = dead_times(t, gp, gn, t0, t1)
    r = {
        "cond_p": cond_p, "gate_p": gate_p, "sw_p": tot_p - cond_p - gate_p, "tot_p": tot_p,
        "cond_n": cond_n, "gate_n": gate_n, "sw_n": tot_n - cond_n - gate_n, "tot_n": tot_n,
        "bridge": tot_p + tot_n, "mid": mid, "system": tot_p + tot_n + mid,
        "i_mid": i_mid,
        "q_gp": -edge_charge(t, i["vgp"], crossings(t, gp, (VIN + VMID) / 2, False), t0, t1),
        "q_gn": edge_charge(t, i["vgn"], crossings(t, gn, VMID / 2, True), t0, t1),
        "q_hs": avg(i["vahd"]) * PER, "q_ls": avg(i["vand"]) * PER,
        "il": avg(il), "il_rms": float(np.sqrt(avg(il * il))),
        "out": avg(get(v, "v(out)")), "dt_np": d1, "dt_pn": d2,
        "lx_min": float(clip(t, vlx, t0, t1)[1].min()),
    }
    if abs(r["il"] / I_OUT - 1) > I_TOL:
        raise wave.MeasureError(f"coil current {r['il']*1e3:.2f} mA is not 30 mA +/- 2 %")
    return r


def run_point(out, spiceinit, wp, wn):
    folder = os.path.join(out, point_name(wp, wn))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    t_start = time.monotonic()
    # pass 1: coil current at an estimated valley (27 mA p-p ripple), OUT 1.0 V
    write_point(folder, wp, wn, DUTY0, PASS1[0], 0, I_OUT - 13.5e-3, V_OUT)
    v1 = simulate(folder, "pass1a", PASS1[0])
    rp, rn = r_on(v1)
    duty, il0, out0 = trim(v1, DUTY0, rp, rn)
    # once more from that state: the first estimate saw the output ring
    write_point(folder, wp, wn, duty, PASS1[0], 0, il0, out0)
    duty, il0, out0 = trim(simulate(folder, "pass1b", PASS1[0]), duty, rp, rn)
    write_point(folder, wp, wn, duty, PASS2[0], T_SAVE2, il0, out0)
    v2 = simulate(folder, "pass2", PASS2[0])
    rp2, rn2 = r_on(v2)
    r = losses(v2, rp2, rn2)
    r.update(wp=wp, wn=wn, rp=rp2, rn=rn2, duty=duty, il0=il0,
             wall=time.monotonic() - t_start)
    return r


def parabola_min(ws, ys):
    """Width at the least of a parabola through the least swept point and its
    neighbours; the swept width itself at an end of the sweep."""
    k = int(np.argmin(ys))
    if k == 0 or k == len(ws) - 1:
        return float(ws[k]), True
    x, y = np.array(ws[k - 1:k + 2], float), np.array(ys[k - 1:k + 2], float)
    a, b, _ = np.polyfit(x, y, 2)
    return float(-b / (2 * a)) if a > 0 else float(ws[k]), False


def mw(x):
    return f"{x * 1e3:6.3f}"


def table(rows, side):
    s = side.lower()
    o = "n" if s == "p" else "p"
    lines = [
        f"{side} stack swept, {o.upper()} stack at {W_FIXED}u",
        f"{'W'+s:>6} {'R'+s:>6} | {'cond':>6} {'gating':>6} {'switch':>6} {side+' half':>6} | "
        f"{o.upper()+' half':>6} {'bridge':>6} {'midrl':>6} {'total':>6} | "
        f"{'Q_GP':>5} {'Q_GN':>5} {'Qdr_P':>5} {'Qdr_N':>5} | {'dt_NP':>5} {'dt_PN':>5} "
        f"{'I_L':>5} {'OUT':>6} {'duty':>6}",
        f"{'um':>6} {'ohm':>6} | {'mW':>6} {'mW':>6} {'mW':>6} {'mW':>6} | "
        f"{'mW':>6} {'mW':>6} {'mW':>6} {'mW':>6} | {'pC':>5} {'pC':>5} {'pC':>5} {'pC':>5} | "
        f"{'ns':>5} {'ns':>5} {'mA':>5} {'V':>6} {'':>6}",
    ]
    for r in rows:
        lines.append(
            f"{r['w'+s]:6d} {r['r'+s]:6.3f} | {mw(r['cond_'+s])} {mw(r['gate_'+s])} "
            f"{mw(r['sw_'+s])} {mw(r['tot_'+s])} | {mw(r['tot_'+o])} {mw(r['bridge'])} "
            f"{mw(r['mid'])} {mw(r['system'])} | {r['q_gp']*1e12:5.2f} {r['q_gn']*1e12:5.2f} "
            f"{r['q_hs']*1e12:5.2f} {r['q_ls']*1e12:5.2f} | {r['dt_np']*1e9:5.2f} "
            f"{r['dt_pn']*1e9:5.2f} {r['il']*1e3:5.2f} {r['out']:6.4f} {r['duty']:6.4f}")
    ws = [r["w" + s] for r in rows]
    pick_h, edge_h = parabola_min(ws, [r["tot_" + s] for r in rows])
    pick, edge = parabola_min(ws, [r["system"] for r in rows])
    lines.append(f"least total (bridge + mid-rail): W{s} = {pick:.0f}u"
                 f"{' (end of the sweep)' if edge else ''};  "
                 f"least {side} half alone: W{s} = {pick_h:.0f}u"
                 f"{' (end of the sweep)' if edge_h else ''}")
    return lines, pick, pick_h


def row_both(r, label=None):
    return (f"{label or r['wp']:>6} {r['rp']:6.3f} {r['rn']:6.3f} | {mw(r['cond_p'])} "
            f"{mw(r['cond_n'])} {mw(r['gate_p'] + r['gate_n'])} {mw(r['sw_p'] + r['sw_n'])} | "
            f"{mw(r['bridge'])} {mw(r['mid'])} {mw(r['system'])} | {r['q_gp']*1e12:5.2f} "
            f"{r['q_gn']*1e12:5.2f} {r['q_hs']*1e12:5.2f} {r['q_ls']*1e12:5.2f} "
            f"{r['i_mid']*1e6:5.1f} | {r['dt_np']*1e9:5.2f} {r['dt_pn']*1e9:5.2f} "
            f"{r['il']*1e3:5.2f} {r['out']:6.4f} {r['duty']:6.4f}")


def table_both(rows):
    lines = [
        "Both stacks, W_N = W_P (equal drive charge, F5)",
        f"{'W':>6} {'Rp':>6} {'Rn':>6} | {'condP':>6} {'condN':>6} {'gating':>6} {'switch':>6} | "
        f"{'bridge':>6} {'midrl':>6} {'total':>6} | {'Q_GP':>5} {'Q_GN':>5} {'Qdr_P':>5} "
        f"{'Qdr_N':>5} {'I_MID':>5} | {'dt_NP':>5} {'dt_PN':>5} {'I_L':>5} {'OUT':>6} {'duty':>6}",
        f"{'um':>6} {'ohm':>6} {'ohm':>6} | {'mW':>6} {'mW':>6} {'mW':>6} {'mW':>6} | "
        f"{'mW':>6} {'mW':>6} {'mW':>6} | {'pC':>5} {'pC':>5} {'pC':>5} {'pC':>5} {'uA':>5} | "
        f"{'ns':>5} {'ns':>5} {'mA':>5} {'V':>6} {'':>6}",
    ] + [row_both(r) for r in rows]
    ws = np.array([r["wp"] for r in rows], float)
    w_opt, edge = parabola_min(list(ws), [r["system"] for r in rows])
    # on-resistance scales as 1/W: the least width inside both budgets
    w_budget = max(float(np.interp(w_opt, ws, ws * [r["rp"] for r in rows])) / R_P_MAX,
                   float(np.interp(w_opt, ws, ws * [r["rn"] for r in rows])) / R_N_MAX)
    w_pick = int(np.ceil(max(w_opt, w_budget) / 100.0) * 100)
    lines.append(f"least total at W = {w_opt:.0f}u{' (end of the sweep)' if edge else ''}; "
                 f"budgets R_P <= {R_P_MAX} and R_N <= {R_N_MAX} ohm need W >= "
                 f"{w_budget:.0f}u; pick (rounded up to 100 um) {w_pick}u, run:")
    return lines, w_pick, w_opt, edge


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--spiceinit", required=True)
    ap.add_argument("--out", default="build/sweep_bridge")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    a = ap.parse_args(argv[1:])
    os.makedirs(a.out, exist_ok=True)
    points = sorted({(w, W_FIXED) for w in WIDTHS} | {(W_FIXED, w) for w in WIDTHS}
                    | {(w, w) for w in DIAG})
    t0 = time.monotonic()
    res, failed = {}, []
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        fut = {ex.submit(run_point, a.out, a.spiceinit, wp, wn): (wp, wn) for wp, wn in points}
        for f in cf.as_completed(fut):
            try:
                res[fut[f]] = f.result()
            except (SweepError, wave.MeasureError, raw.RawError) as e:
                failed.append(f"{point_name(*fut[f])}: {e}")
    if failed:
        for m in failed:
            print(f"sweep-bridge: {m}", file=sys.stderr)
        return 1
    rows_p = [res[(w, W_FIXED)] for w in WIDTHS]
    rows_n = [res[(W_FIXED, w)] for w in WIDTHS]
    lp, pick_p, pick_ph = table(rows_p, "P")
    ln, pick_n, pick_nh = table(rows_n, "N")
    lb, w_pick, w_opt, edge = table_both([res[(w, w)] for w in DIAG])
    try:
        pick = res.get((w_pick, w_pick)) or run_point(a.out, a.spiceinit, w_pick, w_pick)
    except (SweepError, wave.MeasureError, raw.RawError) as e:
        print(f"sweep-bridge: {point_name(w_pick, w_pick)}: {e}", file=sys.stderr)
        return 1
    n_runs = 3 * (len(points) + ((w_pick, w_pick) not in res))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime
    ok = pick["rp"] <= R_P_MAX and pick["rn"] <= R_N_MAX
    lb += [row_both(pick, "pick"),
           f"pick: W_P = W_N = {w_pick}u, ng = {w_pick // 10}; last inverters "
           f"{10 * round(w_pick / 250)}u/{10 * round(w_pick / 500)}u (P/N) in both drivers; "
           f"R_P = {pick['rp']:.3f} ohm, R_N = {pick['rn']:.3f} ohm "
           f"({'within' if ok else 'OUTSIDE'} budgets); Q_GN/Q_GP = "
           f"{pick['q_gn'] / pick['q_gp']:.2f}"]
    head = [
        "Bridge width sweep: tt, 27 C, VIN 2.2 V, 30 mA, 20 MHz, 20 cycles after 0.5 us",
        "  cond = R_on x mean(i_L^2 while on); gating = its driver's rails; switch = rest of",
        "  the half (LX and inner-node charge, overlap, dead time); bridge = P half + N half;",
        "  midrl = 1.1 V x net VMID current (the midrail follower's share); total = bridge +",
        "  midrl picks the width. Q_G: gate charge per turn-on at the gate; Qdr: charge per",
        "  cycle from the driver's upper rail. dt: dead times at the gates, mid-swing.", ""]
    tail = ["", f"runs: {n_runs} ngspice transients, {cpu:.0f} s CPU, "
            f"{time.monotonic() - t0:.0f} s wall with {a.jobs} at once"]
    text = "\n".join(head + lp + [""] + ln + [""] + lb + tail)
    print(text)
    with open(os.path.join(a.out, "table.txt"), "w") as f:
        f.write(text + "\n")
    with open(os.path.join(a.out, "results.json"), "w") as f:
        json.dump({"points": [res[p] for p in points],
                   "one_at_a_time": {"wp": pick_p, "wp_half": pick_ph,
                                     "wn": pick_n, "wn_half": pick_nh},
                   "w_opt": w_opt, "pick": pick}, f, indent=1)
    if not ok:
        print("sweep-bridge: the pick misses an on-resistance budget", file=sys.stderr)
        return 1
    if edge:
        print("sweep-bridge: the least total of the W_N = W_P sweep is at its end: "
              "widen the sweep", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
