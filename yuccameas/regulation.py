"""Regulation command bench (row regulation, figure regulation.vout_dc_v).

At one corner and one mismatch sample (signoff sets SIGNOFF_* and supplies the
models with the sample's seed in $SIGNOFF_HEADER and the cells in
$SIGNOFF_NETLIST), two simulations of this sample:
  1. the whole converter on transistors, 30 mA until 1.4 us, then 3 mA
     (benches/regulation_conv.sp): the mean output over 1.1-1.4 us (30 mA)
     and over 1.8-2.0 us (3 mA); the converter's error is the larger of the
     two deviations from 1.0 V, with its sign;
  2. a DC bench of the error amplifier and its Type-III network on transistors
     (benches/regulation_dc.sp), FB closed at DC through an averaged converter:
     FB's deviation from 1.0 V is the amplifier's offset and the divider's
     mismatch, times the divider's gain.
The DC bench runs first: its operating point of the network (FB, VC, FBN
and N2, this sample's) is where the converter run starts its slow states, so
that its windows see this sample's DC error, not the tail of a nominal start.
When the converter run stops with "timestep too small" under the
configuration's gear at 1e-3, it is run once more with trap at 1e-4 and a
50 ps step (the settings before design review L3), and the log says so.
The converter run already holds the sample's offset, so adding the DC error
again counts it twice: the figure is 1.0 V plus the sum of both deviations'
magnitudes, with the sign of the larger. It never counts less than the
sample's whole error. Exit non-zero when a simulation or measure fails.

usage: python3 -m yuccameas.regulation
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NOMINAL = 1.0


class RegulationError(Exception):
    pass


def combine(e_conv, e_dc):
    """The sample's figure from the converter's and the DC bench's deviations
    (V): nominal plus both magnitudes, signed as the larger deviation."""
    sign = 1.0 if (e_conv if abs(e_conv) >= abs(e_dc) else e_dc) >= 0 else -1.0
    return NOMINAL + sign * (abs(e_conv) + abs(e_dc))


def figures(log, names):
    """Read 'name = number' lines of an ngspice log; every name must be there once
    with a finite value."""
    found = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if m and m.group(1) in names:
            try:
                x = float(m.group(2))
            except ValueError:
                raise RegulationError(f"{m.group(1)}: value {m.group(2)!r} is not a number")
            if x != x or x in (float("inf"), float("-inf")):
                raise RegulationError(f"{m.group(1)} is not finite")
            if m.group(1) in found and found[m.group(1)] != x:
                raise RegulationError(f"{m.group(1)} printed twice with different values")
            found[m.group(1)] = x
    missing = [n for n in names if n not in found]
    if missing:
        raise RegulationError(f"the simulation printed no {', '.join(missing)}")
    return found


def simulate(deck, folder, env, subst=None, fallback=False):
    """Write the deck with the sample's header and netlist (and the values of
    subst in place of their $NAMEs), run ngspice, return its log. With
    fallback, a run that stops with "timestep too small" is run once more with
    trap at 1e-4 and a 50 ps step."""
    text = (ROOT / "benches" / deck).read_text()
    for k, v in (subst or {}).items():
        text = text.replace("$" + k, f"{v:.6g}")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if k not in env:
            raise RegulationError(f"${k} is not set: run this through signoff")
    text = text.replace("$HEADER", env["SIGNOFF_HEADER"]).replace("$NETLIST", env["SIGNOFF_NETLIST"])
    text = text.replace("$ROOT", str(ROOT))
    if "$STDCELLS" in text:
        if not env.get("PDK_ROOT"):
            raise RegulationError("$PDK_ROOT is not set: the kit's standard cells are needed")
        cells = pathlib.Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        text = text.replace("$STDCELLS", str(cells))
    left = re.findall(r"\$[A-Z][A-Z0-9_]*", text)
    if left:
        raise RegulationError(f"{deck}: {', '.join(sorted(set(left)))} not written")
    log = run_deck(pathlib.Path(folder) / deck, text)
    if fallback and re.search(r"timestep too small", log, re.I):
        slow = trap_copy(text)
        print(f"note: {deck} stopped with timestep too small under gear at 1e-3; "
              "run again with trap at 1e-4 and a 50 ps step", file=sys.stderr)
        log = run_deck(pathlib.Path(folder) / (pathlib.Path(deck).stem + "_trap.sp"), slow)
    if re.search(r"timestep too small|aborted|singular|error", log, re.I):
        raise RegulationError(f"{deck} failed; see its log in {folder}")
    return log


def trap_copy(text):
    """The deck with trap at 1e-4 and a 50 ps step in place of its
    '.tran 0.1n T 0 0.1n' line (the configuration's gear at 1e-3 stays in the
    header; the later .options line wins)."""
    m = re.search(r"^\.tran 0\.1n (\S+) 0 0\.1n\s*$", text, re.M)
    if not m:
        raise RegulationError("no '.tran 0.1n T 0 0.1n' line to rerun with trap")
    return text[:m.start()] + f".options method=trap reltol=1e-4\n.tran 0.05n {m.group(1)} 0 0.05n" + text[m.end():]


def run_deck(path, text):
    """Write and run one deck; its log beside it. A non-zero exit fails."""
    path.write_text(text)
    r = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = r.stdout + r.stderr
    path.with_suffix(".log").write_text(log)
    if r.returncode != 0 and not re.search(r"timestep too small", log, re.I):
        raise RegulationError(f"{path.name} failed (exit {r.returncode}); see {path.stem}.log")
    return log


def main():
    env = dict(os.environ)
    folder = env.get("SIGNOFF_DIR", ".")
    try:
        if "SIGNOFF_VDD" not in env:
            raise RegulationError("$SIGNOFF_VDD is not set: run this through signoff")
        dc = figures(simulate("regulation_dc.sp", folder, env),
                     ["fb_dc_v", "vc_dc_v", "fbn_dc_v", "n2_dc_v"])
        start = {"FB0": dc["fb_dc_v"], "VC0": dc["vc_dc_v"], "FBN0": dc["fbn_dc_v"], "N20": dc["n2_dc_v"]}
        conv = figures(simulate("regulation_conv.sp", folder, env, start, fallback=True),
                       ["vout_30ma_v", "vout_3ma_v"])
    except (RegulationError, OSError) as e:
        print(f"error: regulation: {e}", file=sys.stderr)
        return 1
    devs = [conv["vout_30ma_v"] - NOMINAL, conv["vout_3ma_v"] - NOMINAL]
    e_conv = max(devs, key=abs)
    e_dc = dc["fb_dc_v"] - NOMINAL
    print(f"vout_30ma_v = {conv['vout_30ma_v']:.6g}")
    print(f"vout_3ma_v = {conv['vout_3ma_v']:.6g}")
    print(f"fb_dc_v = {dc['fb_dc_v']:.6g}")
    print(f"vout_dc_v = {combine(e_conv, e_dc):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
