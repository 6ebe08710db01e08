#!/usr/bin/env python3
"""Merge the fingers of Magic's flat extraction into the schematic's devices.

Magic writes one transistor per finger (the bridge: 1573 of them), which the
converter decks cannot afford. Fingers in parallel - same model, l, finger
width, gate, bulk and drain/source nets (either way round) and same other
parameters - become one device line. A finger drawn the other way round gives
its as/ps to the drain side. Capacitors are summed per net pair (the ground
capacitance of a net is its pair with VSS); one whose two ends are one net is
dropped (counted).

Two forms of the merged device:
  fingers (default)  w = the finger's width, m = the number of fingers, as/ad/
                     ps/pd each finger's mean (PSP multiplies them by m): the
                     same device as Magic's fingers, in charge and current.
  ng                 the schematic's form, w and as/ad/ps/pd summed, ng = the
                     number of fingers. The kit's models divide the outer
                     fringe capacitance by ng (cfrw = 2e-16/ng in
                     sg13g2_moslv_parm.lib), so this form has 25-37 % less
                     capacitance on the bridge's gates and stack nodes than
                     the fingers that Magic extracts; kept for comparison.
The kit's mismatch scales with sqrt(m*w*l), so an m-fold finger draws the
mismatch of the whole device, as the ng form does.

With --schematic, the output takes the schematic's port order, net spelling and
instance names, and the lines of each schematic device must be of the same
model, l and nets, with their width within 1 % of the schematic's (the LVS
tolerance); a layout device with no schematic partner, or the reverse, fails.

usage: merge_extracted.py FLAT.spice OUT.spice [--schematic SCH.spice] [--form fingers|ng]
Generated output (build/layout/bridge_sim.spice) is never edited by hand.
"""
import argparse
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SIDES = ("as", "ad", "ps", "pd")
FLIP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class Fail(Exception):
    pass


def number(text):
    """A SPICE number: 2.35p, 3.6e-3, 10u, 1meg (a unit after the suffix is ignored)."""
    t = text.strip().lower()
    i = 0
    while i < len(t) and (t[i].isdigit() or t[i] in "+-.e"):
        # an 'e' is an exponent only if a digit or sign follows
        if t[i] == "e" and not (i + 1 < len(t) and (t[i + 1].isdigit() or t[i + 1] in "+-")):
            break
        i += 1
    try:
        v = float(t[:i])
    except ValueError:
        raise Fail(f"not a number: {text!r}")
    rest = t[i:]
    if rest.startswith("meg"):
        return v * 1e6
    if rest and rest[0] in SUFFIX:
        return v * SUFFIX[rest[0]]
    if rest and not rest.isalpha():
        raise Fail(f"not a number: {text!r}")
    return v


def eng(v, unit):
    """v in the unit prefix given ('u', 'p', 'f'), 6 significant digits."""
    return f"{v / SUFFIX[unit]:.6g}{unit}"


def logical_lines(path):
    """Lines with '+' continuations joined; comments and blank lines skipped."""
    out = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split("$ ")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not out:
                    raise Fail(f"{path}:{n}: continuation with no line before it")
                out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            else:
                out.append((n, line.strip()))
    return out


def read_netlist(path):
    """One flat subcircuit: (name, ports, transistors, capacitors). A transistor
    is a dict (name, d g s b, model, params p); a capacitor (name, n1, n2, F)."""
    name, ports, devices, caps, ended = None, None, [], [], False
    for n, line in logical_lines(path):
        tok = line.split()
        key = tok[0].lower()
        where = f"{path}:{n}"
        if key == ".subckt":
            if name is not None:
                raise Fail(f"{where}: a second .subckt (the netlist must be flat)")
            name, ports = tok[1], tok[2:]
        elif key == ".ends":
            ended = True
        elif name is None or ended:
            raise Fail(f"{where}: line outside the subcircuit: {line}")
        elif key[0] in "xm":
            nodes = [t for t in tok[1:] if "=" not in t]
            if len(nodes) != 5:
                raise Fail(f"{where}: not a four-terminal transistor: {line}")
            p = {}
            for kv in (t for t in tok[1:] if "=" in t):
                k, v = kv.split("=", 1)
                p[k.lower()] = v
            if "w" not in p or "l" not in p:
                raise Fail(f"{where}: transistor without w or l: {line}")
            d, g, s, b, model = nodes
            devices.append({"name": tok[0], "d": d, "g": g, "s": s, "b": b,
                            "model": model, "p": p})
        elif key[0] == "c":
            rest = [t for t in tok[3:] if "=" not in t]
            mult = [t for t in tok[3:] if t.lower().startswith("m=")]
            if len(tok) < 4 or len(rest) != 1:
                raise Fail(f"{where}: capacitor not read: {line}")
            c = number(rest[0]) * (number(mult[0][2:]) if mult else 1.0)
            caps.append((tok[0], tok[1], tok[2], c))
        else:
            raise Fail(f"{where}: line not understood: {line}")
    if name is None or not ended:
        raise Fail(f"{path}: no complete .subckt")
    return name, ports, devices, caps


def base_key(dev, net):
    """What a schematic device and its fingers share: model, l, gate, bulk, {d, s}."""
    return (dev["model"].lower(), round(number(dev["p"]["l"]) * 1e12),
            net(dev["g"]), net(dev["b"]), frozenset((net(dev["d"]), net(dev["s"]))))


def finger_key(dev, net):
    """Fingers that are copies of one another: also the finger's w and ng and
    every other parameter that is not summed."""
    other = tuple(sorted((k, v) for k, v in dev["p"].items()
                         if k not in SIDES and k not in ("w", "l", "ng", "m")))
    return base_key(dev, net) + (round(number(dev["p"]["w"]) * 1e12),
                                 round(number(dev["p"].get("ng", "1"))), other)


def merge(flat, sch=None):
    """Read and merge: (name, ports, device lines, capacitor pairs, summary)."""
    name, ports, devices, caps = read_netlist(flat)
    spell, sch_devs = {}, []                     # upper-case net -> spelling
    if sch:
        sname, sports, sch_devs, sch_caps = read_netlist(sch)
        if sname.lower() != name.lower():
            raise Fail(f"cell {name} is not the schematic's {sname}")
        if [p.upper() for p in sports] != [p.upper() for p in ports]:
            raise Fail(f"ports {' '.join(ports)} are not the schematic's {' '.join(sports)}")
        if sch_caps:
            raise Fail(f"the schematic has capacitors ({sch_caps[0][0]}...): its wire "
                       "loads would be counted twice")
        ports = sports
        for dv in sch_devs:
            for t in "dgsb":
                spell.setdefault(dv[t].upper(), dv[t])
    for p in ports:
        spell[p.upper()] = p

    def net(x):
        return spell.setdefault(x.upper(), x)

    groups, order = {}, []
    for dv in devices:
        k = finger_key(dv, net)
        if k not in groups:
            groups[k] = {"model": dv["model"], "l": dv["p"]["l"], "g": net(dv["g"]),
                         "b": net(dv["b"]), "d": net(dv["d"]), "s": net(dv["s"]),
                         "wf": number(dv["p"]["w"]), "ngf": k[6], "other": k[7],
                         "n": 0, **{q: 0.0 for q in SIDES}}
            order.append(k)
        g = groups[k]
        m = number(dv["p"].get("m", "1"))
        if m != round(m) or m < 1:
            raise Fail(f"{dv['name']}: m={m} is no whole count")
        g["n"] += round(m)
        flip = net(dv["d"]) != g["d"]
        for q in SIDES:
            g[q] += number(dv["p"].get(FLIP[q] if flip else q, "0")) * m

    # each schematic device: its finger groups, the schematic's drain first
    if sch:
        want = {}
        for dv in sch_devs:
            want.setdefault(base_key(dv, net), []).append(dv)
        owner = {}
        for k in order:
            if k[:5] not in want:
                g = groups[k]
                raise Fail(f"layout device {g['model']} l={g['l']} g={g['g']} d/s={g['d']}/"
                           f"{g['s']} b={g['b']} ({g['n']} fingers of {eng(g['wf'], 'u')}) "
                           "is in no schematic device")
            owner[k] = want[k[:5]]
        notes = []
        for bk, sd in want.items():
            mine = [k for k in order if k[:5] == bk]
            if not mine:
                raise Fail(f"schematic device {sd[0]['name']} has no layout device")
            if len(sd) > 1:
                raise Fail(f"schematic devices {', '.join(x['name'] for x in sd)} are in "
                           "parallel: one device a net set is what this merge names")
            lw = sum(groups[k]["wf"] * groups[k]["ngf"] * groups[k]["n"] for k in mine)
            sw = number(sd[0]["p"]["w"]) * number(sd[0]["p"].get("m", "1"))
            if abs(lw - sw) > 0.01 * sw:
                raise Fail(f"{sd[0]['name']}: layout w={eng(lw, 'u')} against the "
                           f"schematic's {eng(sw, 'u')}")
            for k in mine:
                orient(groups[k], net(sd[0]["d"]))
        rank = {dv["name"]: i for i, dv in enumerate(sch_devs)}
        order.sort(key=lambda k: rank[owner[k][0]["name"]])
        names, seen = {}, {}
        for k in order:
            base = owner[k][0]["name"]
            seen[base] = seen.get(base, 0) + 1
            names[k] = base if seen[base] == 1 else f"{base}_{seen[base]}"
    else:
        names = {k: f"XM{i}" for i, k in enumerate(order)}

    pairs, order_c, shorted = {}, [], 0
    for _, a, b, c in caps:
        a, b = net(a), net(b)
        if a.upper() == b.upper():
            shorted += 1
            continue
        k = tuple(sorted((a, b), key=str.upper))
        if k not in pairs:
            pairs[k] = 0.0
            order_c.append(k)
        pairs[k] += c
    order_c.sort(key=lambda k: (k[0].upper(), k[1].upper()))   # Magic's order varies
    c_in, c_out = sum(c for *_, c in caps), sum(pairs.values())
    if c_in > 0 and c_out < 0.5 * c_in:
        raise Fail(f"merged capacitance {c_out:.4g} F is under half of Magic's {c_in:.4g} F")
    summary = {"devices_in": len(devices), "devices_out": len(order), "caps_in": len(caps),
               "caps_out": len(pairs), "c_in": c_in, "c_out": c_out, "shorted": shorted}
    return name, ports, [(names[k], groups[k]) for k in order], \
        [(a, b, pairs[(a, b)]) for a, b in order_c], summary


def orient(g, drain):
    """Put the given drain first, with the summed sides following it."""
    if g["d"] == drain:
        return
    if g["s"] != drain:
        raise Fail(f"{drain} is neither side of a {g['model']} on {g['d']}/{g['s']}")
    g["d"], g["s"] = g["s"], g["d"]
    for q in ("as", "ps"):
        g[q], g[FLIP[q]] = g[FLIP[q]], g[q]


def device_line(name, g, form):
    n, extra = g["n"], "".join(f" {a}={b}" for a, b in g["other"])
    if form == "ng":
        size = f"w={eng(g['wf'] * g['ngf'] * n, 'u')} l={g['l']} ng={g['ngf'] * n}"
        sides = {q: g[q] for q in SIDES}
    else:
        size = f"w={eng(g['wf'], 'u')} l={g['l']} ng={g['ngf']} m={n}"
        sides = {q: g[q] / n for q in SIDES}
    return (f"{name} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} {size} "
            f"as={eng(sides['as'], 'p')} ad={eng(sides['ad'], 'p')} "
            f"ps={eng(sides['ps'], 'u')} pd={eng(sides['pd'], 'u')}{extra}")


def write(flat, out, sch=None, form="fingers"):
    name, ports, devs, pairs, s = merge(flat, sch)
    how = {"fingers": "w a finger, m the fingers, as/ad/ps/pd a finger's mean",
           "ng": "w, ng and as/ad/ps/pd summed (the kit's ng form)"}[form]
    lines = [f"* {name}: Magic's flat extraction ({flat}), parallel fingers merged",
             f"* by layout/merge_extracted.py ({how}): {s['devices_in']} devices -> "
             f"{s['devices_out']}, {s['caps_in']} capacitors ({eng(s['c_in'], 'f')}) -> "
             f"{s['caps_out']} ({eng(s['c_out'], 'f')})",
             f".subckt {name} {' '.join(ports)}"]
    lines += [device_line(n, g, form) for n, g in devs]
    lines += [f"Cw{i} {a} {b} {eng(c, 'f')}" for i, (a, b, c) in enumerate(pairs)]
    lines.append(f".ends {name}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("flat")
    ap.add_argument("out")
    ap.add_argument("--schematic")
    ap.add_argument("--form", choices=("fingers", "ng"), default="fingers")
    a = ap.parse_args(argv)
    try:
        s = write(a.flat, a.out, a.schematic, a.form)
    except (Fail, OSError) as e:
        print(f"merge_extracted: {e}", file=sys.stderr)
        return 1
    print(f"merge_extracted: {a.out}: devices {s['devices_in']} -> {s['devices_out']}, "
          f"capacitors {s['caps_in']} -> {s['caps_out']}, total C "
          f"{s['c_in'] * 1e15:.2f} fF -> {s['c_out'] * 1e15:.2f} fF"
          + (f" ({s['shorted']} across one net dropped)" if s["shorted"] else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
