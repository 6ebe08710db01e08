#!/usr/bin/env python3
"""Gate-level view of the synthesised controller for ngspice: its logic runs in
Icarus Verilog inside an XSPICE d_cosim, and every pin is a kit cell on
transistors, so that a converter deck switches view by the file it includes.

usage: v2gl.py NETLIST.v KIT_CELLS.spice CELLS.lib OUT
Writes OUT.v, a wrapper around the netlist's module with one input vector and
one output vector (d_cosim's ports), and OUT.spice, a subcircuit with the
module's name and the ports of flow/v2spice.py's view (the module's ports in
declaration order, then VDD VSS). `make ctrl-gl` compiles OUT.vvp, which
OUT.spice names by its absolute path.

At the pins, from the netlist and the cells' Liberty functions:
- input pin: one cell pin on it, in a copy of its cell whose other inputs sit
  at constants that pass the pin to the output (the fewest such inputs first:
  an inverter is exact), gives the logic its value through an adc_bridge.
- output pin: its driving cell. A combinational one is the netlist's cell
  itself, its inputs on pins taken from those nets and the others from a
  dac_bridge at the logic's values. A flip-flop is cleared (or preset) from
  the dac_bridge as the logic's value goes to that state, and clocked, its
  data at a constant, by an edge that rises over LATE_EDGE as it leaves it;
  a latch is held transparent; a clock gate is held open.
- every other cell pin on a pin's net is there once: its cell, its inputs on
  pins' nets on them, the others (and a pin sensed by a copy) from the
  dac_bridge at the logic's values, its outputs on nets of their own.
So each pin's net carries the cells the netlist hangs on it, switching as in
the netlist, but for the one copy at each input pin. The bridges' levels and
thresholds follow VDD-VSS (threshold half way). Wire loads as in
flow/v2spice.py on the pins' nets and the cells' own outputs.
Anything else (a bus, an escaped name, a pin with no cell to sense or drive
it, a cell the Liberty file does not describe) is an error.
"""
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import v2spice  # noqa: E402

LATE_EDGE = 0.4e-9   # s, rise of a re-clocked flip-flop's clock: its recovery
                     # from the clear, about half of it, with margin at ss_cold
DAC_EDGE = 50e-12    # s, the dac_bridge's ramps (a kit cell's input edge)
BRIDGE_DELAY = 1e-12 # s, adc_bridge and d_cosim (the least d_cosim takes)


def fail(msg):
    raise SystemExit(f"v2gl: {msg}")


# ---- Liberty: the groups and attributes of the cells used -------------------

TOKEN = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*(\{|;)'
                   r'|(\w+)\s*:\s*("(?:[^"\\]|\\.)*"|[^;{}]*?)\s*;'
                   r'|(\}))', re.S)


def groups(text, pos, name):
    """Parse Liberty text from pos to the closing brace: (items, end)."""
    items = []
    while True:
        m = TOKEN.match(text, pos)
        if not m:
            fail(f"Liberty text of {name} not understood near: {text[pos:pos + 60]!r}")
        pos = m.end()
        if m.group(6):
            return items, pos
        if m.group(1):
            args = m.group(2).strip().strip('"')
            if m.group(3) == "{":
                kids, pos = groups(text, pos, name)
                items.append((m.group(1), args, kids))
            else:
                items.append((m.group(1), args, None))
        else:
            items.append((m.group(4), m.group(5).strip().strip('"'), None))


def attrs(items):
    return {k: v for k, v, kids in items if kids is None}


def liberty_cells(path, names):
    """Map cell name -> {'pins', 'ff', 'latch', 'cg', 'statetable'}."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    cells = {}
    for name in sorted(names):
        m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not m:
            fail(f"cell {name} is not in {path}")
        items, _ = groups(text, m.end(), name)
        cell = {"pins": {}, "ff": None, "latch": None, "statetable": False,
                "cg": attrs(items).get("clock_gating_integrated_cell")}
        for kind, args, kids in items:
            if kids is None:
                continue
            if kind in ("bus", "bundle"):
                fail(f"cell {name} has a {kind}: not handled")
            if kind == "pin":
                a = attrs(kids)
                cell["pins"][args] = {
                    "dir": a.get("direction"), "function": a.get("function"),
                    "state_function": a.get("state_function"),
                    "cap": float(a.get("capacitance", 0)),
                    "cg_enable": a.get("clock_gate_enable_pin") == "true",
                    "cg_test": a.get("clock_gate_test_pin") == "true",
                    "cg_clock": a.get("clock_gate_clock_pin") == "true"}
            elif kind in ("ff", "latch"):
                a = attrs(kids)
                a["vars"] = [v.strip().strip('"') for v in args.split(",")]
                cell[kind] = a
            elif kind == "statetable":
                cell["statetable"] = True
        cells[name] = cell
    return cells


# ---- Liberty's Boolean expressions ------------------------------------------

def expression(text):
    """Parse a Liberty function into nested tuples."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!'*&+|^()]|\S", text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def unary():
        t = take() if peek() is not None else None
        if t == "!":
            e = ("not", unary())
        elif t == "(":
            e = orx()
            if take() != ")":
                fail(f"unbalanced function {text!r}")
        elif t in ("0", "1"):
            e = ("const", int(t))
        elif t and re.fullmatch(r"[A-Za-z_]\w*", t):
            e = ("var", t)
        else:
            fail(f"function not understood: {text!r}")
        while peek() == "'":
            take()
            e = ("not", e)
        return e

    def xor():
        e = unary()
        while peek() == "^":
            take()
            e = ("xor", e, unary())
        return e

    def andx():
        e = xor()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
            e = ("and", e, xor())
        return e

    def orx():
        e = andx()
        while peek() in ("+", "|"):
            take()
            e = ("or", e, andx())
        return e

    e = orx()
    if peek() is not None:
        fail(f"function not understood: {text!r}")
    return e


def names_in(e):
    if e[0] == "var":
        return {e[1]}
    if e[0] == "const":
        return set()
    return set().union(*(names_in(x) for x in e[1:]))


def value(e, vals):
    op = e[0]
    if op == "var":
        if e[1] not in vals:
            fail(f"no value for {e[1]}")
        return vals[e[1]]
    if op == "const":
        return e[1]
    if op == "not":
        return 1 - value(e[1], vals)
    a, b = value(e[1], vals), value(e[2], vals)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


# ---- how a cell passes one input to an output --------------------------------

def comb(cell):
    return cell["ff"] is None and cell["latch"] is None and not cell["statetable"]


def inputs_of(cell):
    return [p for p, d in cell["pins"].items() if d["dir"] == "input"]


def search(free, test):
    """First assignment of the free pins (all 0 first) for which test holds."""
    for bits in itertools.product((0, 1), repeat=len(free)):
        vals = dict(zip(free, bits))
        r = test(vals)
        if r is not None:
            return vals, r
    return None


def state_polarity(cell, kind, out):
    """1 if output pin out is the ff/latch state, 0 if its inverse, else None."""
    fn = cell["pins"][out]["function"]
    if not fn:
        return None
    iq, iqn = (cell[kind]["vars"] + [None, None])[:2]
    e = expression(fn)
    got = [value(e, {iq: s, **({iqn: 1 - s} if iqn else {})}) for s in (0, 1)]
    return {(0, 1): 1, (1, 0): 0}.get(tuple(got))


def inactive(cell, kind, vals):
    """The ff/latch's clear and preset are off at these pin values."""
    for key in ("clear", "preset"):
        if key in cell[kind] and value(expression(cell[kind][key]), vals):
            return False
    return True


def passes(cell, pin):
    """How cell passes input pin to an output: (out, consts, inverted) or None.
    Combinational outputs, a latch held transparent, a clock gate held open."""
    ins = inputs_of(cell)
    free = [p for p in ins if p != pin]
    if comb(cell):
        for out, d in cell["pins"].items():
            if d["dir"] != "output" or not d["function"]:
                continue
            e = expression(d["function"])

            def through(vals, e=e):
                lo, hi = value(e, {**vals, pin: 0}), value(e, {**vals, pin: 1})
                return None if lo == hi else hi == 0
            found = search(free, through)
            if found:
                return out, found[0], found[1]
        return None
    if cell["cg"] and cell["pins"][pin]["cg_clock"]:
        consts = {p: 1 if cell["pins"][p]["cg_enable"] else 0 for p in free}
        inner = {p: 1 for p, d in cell["pins"].items() if d["dir"] == "internal"}
        for out, d in cell["pins"].items():
            if d["dir"] == "output" and d["state_function"]:
                e = expression(d["state_function"])
                lo = value(e, {**consts, **inner, pin: 0})
                hi = value(e, {**consts, **inner, pin: 1})
                if lo != hi:
                    return out, consts, hi == 0
        return None
    if cell["latch"] is not None and not cell["statetable"]:
        lt = cell["latch"]
        en, data = expression(lt.get("enable", "0")), expression(lt.get("data_in", "0"))

        def open_latch(vals):
            full = {**vals, pin: 0}
            if not value(en, full) or not inactive(cell, "latch", full):
                return None
            lo, hi = value(data, full), value(data, {**vals, pin: 1})
            return None if lo == hi else hi == 0
        found = search(free, open_latch)
        if found:
            for out, d in cell["pins"].items():
                pol = state_polarity(cell, "latch", out) if d["dir"] == "output" else None
                if pol is not None:
                    return out, found[0], found[1] ^ (pol == 0)
    return None


def reclock(cell, out):
    """A flip-flop driving a pin, set and cleared as the logic's value moves:
    its clear (or preset) pin forces the state the value leaves, and its clock
    pin, rising late, loads the other (its data at a constant). Returns
    (async pin, its active level, forced state, clock pin, consts, pol)."""
    ff = cell["ff"]
    pol = state_polarity(cell, "ff", out)
    if pol is None or "clocked_on" not in ff or "next_state" not in ff:
        return None
    clk_e, nxt = expression(ff["clocked_on"]), expression(ff["next_state"])
    ins = inputs_of(cell)
    for kind, forced in (("clear", 0), ("preset", 1)):
        if kind not in ff:
            continue
        a_e = expression(ff[kind])
        other = expression(ff["preset" if kind == "clear" else "clear"]) \
            if ("preset" if kind == "clear" else "clear") in ff else ("const", 0)
        for apin in sorted(names_in(a_e) & set(ins)):
            for clk in sorted(names_in(clk_e) & set(ins) - {apin}):
                free = [q for q in ins if q not in (apin, clk)]

                def test(vals):
                    act = [x for x in (0, 1) if value(a_e, {**vals, apin: x})]
                    if len(act) != 1:
                        return None
                    idle = {**vals, apin: 1 - act[0]}
                    for x in (0, 1):
                        if value(other, {**vals, apin: x, clk: 0}) or \
                                value(other, {**vals, apin: x, clk: 1}):
                            return None
                    # a rising clock edge loads the state the value moves to
                    if value(clk_e, {**idle, clk: 0}) or not value(clk_e, {**idle, clk: 1}):
                        return None
                    if value(nxt, {**idle, clk: 0}) != 1 - forced:
                        return None
                    return act[0]
                found = search(free, test)
                if found:
                    return apin, found[1], forced, clk, found[0], pol
    return None


# ---- the netlist -------------------------------------------------------------

def directions(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    dirs = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        if "[" in names:
            fail(f"bus ports are not handled: {kind}{names}")
        for n in names.split(","):
            n = n.strip()
            if n.startswith("wire ") or n.startswith("reg "):
                n = n.split()[1]
            dirs[v2spice.net(n)] = kind
    return dirs


def spice_num(c):
    return f"{c * 1e15:.2f}f"


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    vpath, kitpath, libpath, out = argv[1:]
    text = open(vpath).read()
    body = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    if "\\" in body:
        fail("escaped identifiers are not handled")
    top, ports, assigns, insts = v2spice.parse(text)
    if not insts:
        fail("the netlist has no cell instances")
    dirs = directions(text)
    for p in ports:
        if dirs.get(p) not in ("input", "output"):
            fail(f"port {p} is {dirs.get(p, 'undeclared')}: not handled")
    res = v2spice.resolve(ports, assigns)
    orders = v2spice.kit_pin_orders(kitpath)
    lib = liberty_cells(libpath, {c for c, _, _ in insts})

    # every instance's pins on resolved nets, as flow/v2spice.py counts them
    cells, count, drivers, readers = {}, {}, {}, {}
    for cell, name, conns in insts:
        if cell not in orders:
            fail(f"cell {cell} is not in the kit netlist")
        pins = {}
        for pin in orders[cell]:
            if pin in ("VDD", "VSS"):
                continue
            d = lib[cell]["pins"].get(pin)
            if d is None or d["dir"] not in ("input", "output"):
                fail(f"pin {pin} of {cell} is not in the Liberty file")
            if pin not in conns and d["dir"] == "input":
                fail(f"input {pin} of {name} is not connected")
            pins[pin] = res(conns[pin]) if pin in conns else f"nc_{name}_{pin}"
            count[pins[pin]] = count.get(pins[pin], 0) + 1
            (drivers if d["dir"] == "output" else readers).setdefault(
                pins[pin], []).append((name, pin))
        cells[name] = (cell, pins)
    load = {n: v2spice.WIRE_C0 + v2spice.WIRE_CPIN * k for n, k in count.items()}
    inputs = [p for p in ports if dirs[p] == "input"]
    outputs = [p for p in ports if dirs[p] == "output"]
    for p in inputs:
        if p in drivers:
            fail(f"input {p} is driven by {drivers[p][0][0]}")
    for p in outputs:
        if len(drivers.get(p, [])) != 1:
            fail(f"output {p} has {len(drivers.get(p, []))} driving cells, not one")

    # ---- output pins: the netlist's combinational cell, or a re-clocked one ----
    mirror, replay, dac = {}, {}, []   # dac: (verilog expression, spice node)
    for p in outputs:
        name, opin = drivers[p][0]
        cell, pins = cells[name]
        c = lib[cell]
        if comb(c):
            mirror[name] = p
            continue
        if name in replay:
            continue
        if c["ff"] is not None:
            how = reclock(c, opin)
            if how is None:
                fail(f"flip-flop {cell} driving {p} cannot be clocked from the logic")
            apin, act, forced, clk, consts, pol = how
            replay[name] = ("ff", p, apin, clk, consts, (act, forced, pol), None)
        else:
            inp = [q for q in inputs_of(c) if c["pins"][q]["cg_clock"]] if c["cg"] \
                else [q for q in inputs_of(c)]
            how = None
            for q in inp:
                how = passes(c, q)
                if how and how[0] == opin:
                    replay[name] = ("open", p, q, None, how[1], how[2], None)
                    break
            else:
                fail(f"cell {cell} driving {p} cannot be held open")

    # ---- one sense cell an input pin: a copy that passes it to the logic ----
    sense = {}    # input pin -> (inst, pin, consts, out, inverted)
    for p in inputs:
        cand = []
        for k, (name, pin) in enumerate(readers.get(p, [])):
            c = lib[cells[name][0]]
            how = passes(c, pin) if name not in mirror else None
            if how:
                # fewest inputs held at constants first: an inverter is exact
                cand.append(((not comb(c), len(inputs_of(c)), -c["pins"][pin]["cap"], k),
                             (name, pin, how[1], how[0], how[2])))
        if cand:
            sense[p] = min(cand)[1]
    sensed = {(v[0], v[1]) for v in sense.values()}

    # ---- every other cell on a pin's net: itself, with the logic's values ----
    # its pins on pins' nets are on them (but those sensed by a copy), its other
    # inputs come from the dac_bridge at the logic's values of their nets
    loads = []
    for name, (cell, pins) in cells.items():
        if name in mirror:
            continue
        c = lib[cell]
        on = [q for q in inputs_of(c) if pins[q] in ports and (name, q) not in sensed]
        if on:
            loads.append(name)

    # ---- what the dac drives, and which inputs the logic needs for it ----
    wanted = set()
    for name in list(mirror) + loads:
        cell, pins = cells[name]
        for q in inputs_of(lib[cell]):
            if pins[q] not in ports or (name, q) in sensed:
                wanted.add(pins[q])
    needed, seen = set(), set()
    todo = list(wanted) + [r[1] for r in replay.values()]
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        if n in inputs:
            needed.add(n)
            continue
        for name, _ in drivers.get(n, []):
            cell, pins = cells[name]
            todo += [m for q, m in pins.items() if lib[cell]["pins"][q]["dir"] == "input"]
    for p in sorted(needed - set(sense), key=inputs.index):
        fail(f"input {p}: only cells that drive output pins read it, "
             "and no other cell could pass it to the logic")

    # every node this view adds, by what it stands for: a name two of them
    # would share (or a port's) is an error, not a short
    made = {p: ("port", p) for p in ports}

    def node(prefix, *parts):
        n = prefix + "_".join(parts)
        if made.setdefault(n, (prefix, parts)) != (prefix, parts):
            fail(f"node name {n} stands for two things")
        return n

    # ---- the wrapper for d_cosim ----
    wrap = f"{top}_gl"
    din = [p for p in inputs if p in needed]
    vlines = []
    for n in sorted(wanted):
        dac.append((f"u.{n}", node("gl_n_", n)))
    late = []   # dac bits with a late rise: the re-clocked flip-flops' clocks
    for name, (kind, p, data, clk, consts, how, _) in replay.items():
        if kind == "ff":
            act, forced, pol = how
            t = f"u.{p}" if pol else f"~u.{p}"   # the state the flop must hold
            n = f"~{t}" if t.startswith("u") else t[1:]
            # the async pin is active while the state is the forced one; the
            # clock rises (late) as the state leaves it
            at_forced = t if forced else n
            vlines.append(f"  // {p}: {name} ({cells[name][0]}) set and cleared from the logic")
            dac.append((at_forced if act else (n if forced else t), node("gl_f_", name, data)))
            late.append((n if forced else t, node("gl_f_", name, clk)))
        else:
            dac.append((f"~u.{p}" if how else f"u.{p}", node("gl_f_", name, data)))
    dac += late
    if bool(din) != bool(dac):
        fail("the logic would have inputs but no outputs, or outputs but no inputs")
    conns = []
    for p in ports:
        if p in needed:
            inv = sense[p][4]
            conns.append(f".{p}({'~' if inv else ''}din[{din.index(p)}])")
        elif p in inputs:
            conns.append(f".{p}(1'b0)")
        else:
            conns.append(f".{p}()")
    src = os.path.relpath(vpath) if not os.path.isabs(vpath) else vpath
    v = [f"// {wrap}: generated by flow/v2gl.py from {src}; do not edit",
         "// d_cosim's view of the netlist: din from the pins' sense cells, "
         "dout to the cells at the output pins",
         "`timescale 1ns/1ps"]
    if not din:
        v += ["// the pins need no logic: every cell is on transistors", f"module {wrap};"]
    else:
        v += [f"module {wrap}(din, dout);", f"  input [0:{len(din) - 1}] din;  // {' '.join(din)}",
              f"  output [0:{len(dac) - 1}] dout;",
              f"  {top} u ({', '.join(conns)});"]
        v += vlines
        for k, (expr_, nd) in enumerate(dac):
            v.append(f"  assign dout[{k}] = {expr_};  // {nd}")
    v.append("endmodule")

    # ---- the subcircuit ----
    vvp = os.path.abspath(out + ".vvp")
    s = [f"* {top}, gate-level view: generated by flow/v2gl.py from {src}; do not edit",
         f"* the logic runs in Icarus Verilog ({vvp}) inside d_cosim;" if din else
         "* the pins need no logic: every cell is on transistors;",
         "* at every pin the kit's cells on transistors (see flow/v2gl.py)",
         f".subckt {top} {' '.join(ports)} VDD VSS"]

    priv = {}
    s.append("* input pins: a copy of a cell on each, its other inputs at constants, "
             "passes it to the logic")
    for p in inputs:
        if p not in sense:
            continue
        name, pin, consts, outp, _ = sense[p]
        cell, pins = cells[name]
        nodes = []
        for q in orders[cell]:
            if q in ("VDD", "VSS"):
                nodes.append(q)
            elif q == pin:
                nodes.append(p)
            elif q in consts:
                nodes.append("VDD" if consts[q] else "VSS")
            else:
                nodes.append(node("gl_c_", name, pin, q))
                priv[nodes[-1]] = load.get(pins[q], v2spice.WIRE_C0)
        s.append(f"X{name}_{pin} {' '.join(nodes)} {cell}")
    s.append("* the other cells on the pins' nets, other inputs at the logic's values")
    for name in loads:
        cell, pins = cells[name]
        nodes = []
        for q in orders[cell]:
            if q in ("VDD", "VSS"):
                nodes.append(q)
            elif lib[cell]["pins"][q]["dir"] == "output":
                nodes.append(node("gl_l_", name, q))
                priv[nodes[-1]] = load.get(pins[q], v2spice.WIRE_C0)
            elif pins[q] in ports and (name, q) not in sensed:
                nodes.append(pins[q])
            else:
                nodes.append(node("gl_n_", pins[q]))
        s.append(f"X{name}{'_load' if name in mirror or name in replay else ''} "
                 f"{' '.join(nodes)} {cell}")
    s.append("* cells driving the output pins")
    for name in list(mirror) + list(replay):
        cell, pins = cells[name]
        nodes = []
        for q in orders[cell]:
            if q in ("VDD", "VSS"):
                nodes.append(q)
                continue
            n = pins[q]
            d = lib[cell]["pins"][q]["dir"]
            if name in replay:
                kind, p, data, clk, consts, _, _ = replay[name]
                if q in (data, clk):
                    nodes.append(node("gl_f_", name, q))
                elif q in consts:
                    nodes.append("VDD" if consts[q] else "VSS")
                elif n in ports and d == "output":
                    nodes.append(n)
                else:
                    nodes.append(node("gl_m_", name, q))
                    priv[nodes[-1]] = load.get(n, v2spice.WIRE_C0)
            elif n in ports:
                nodes.append(n)
            elif d == "input":
                nodes.append(node("gl_n_", n))
            else:
                nodes.append(node("gl_m_", name, q))
                priv[nodes[-1]] = load.get(n, v2spice.WIRE_C0)
        s.append(f"X{name} {' '.join(nodes)} {cell}")
    if din:
        s.append("* the logic: bridges at half VDD-VSS, levels VSS and VDD")
        for p in din:
            name, pin, _, outp, _ = sense[p]
            s.append(f"Bgl_in_{p} {node('gl_a_', p)} 0 "
                     f"v=v({node('gl_c_', name, pin, outp)},VSS)-0.5*v(VDD,VSS)")
        ain = " ".join(node("gl_a_", p) for p in din)
        din_ = " ".join(node("gl_d_", p) for p in din)
        dout = " ".join(node("gl_q", str(k)) for k in range(len(dac)))
        s += [f"Agl_adc [{ain}] [{din_}] gl_adc", f"Agl_logic [{din_}] [{dout}] gl_logic"]
        ks = range(len(dac) - len(late))
        s.append(f"Agl_dac [{' '.join(node('gl_q', str(k)) for k in ks)}] "
                 f"[{' '.join(node('gl_u', str(k)) for k in ks)}] gl_dac")
        if late:
            ks = range(len(dac) - len(late), len(dac))
            s.append(f"Agl_dac_late [{' '.join(node('gl_q', str(k)) for k in ks)}] "
                     f"[{' '.join(node('gl_u', str(k)) for k in ks)}] gl_dac_late")
        for k, (_, nd) in enumerate(dac):
            s.append(f"Bgl_out{k} {nd} VSS v=v({node('gl_u', str(k))})*v(VDD,VSS)")
        s.append(f".model gl_adc adc_bridge in_low=0 in_high=0 "
                 f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}")
        s.append(f'.model gl_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] '
                 f"delay={BRIDGE_DELAY:g}")
        s.append(f".model gl_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 "
                 f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}")
        if late:
            s.append(f".model gl_dac_late dac_bridge out_low=0 out_high=1 out_undef=0.5 "
                     f"t_rise={LATE_EDGE:g} t_fall={DAC_EDGE:g}")
    s.append("* estimated wire loads as flow/v2spice.py: the pins' nets, the cells' outputs")
    for n in ports:
        if n in count:
            s.append(f"Cw_{n} {n} VSS {spice_num(load[n])}")
    for n in sorted(priv):
        s.append(f"Cw_{n} {n} VSS {spice_num(priv[n])}")
    s.append(f".ends {top}")
    elements = [l.split()[0].lower() for l in s if l[:1].isalpha()]
    if len(set(elements)) != len(elements):
        fail("two elements of the subcircuit would share a name")
    with open(out + ".v", "w") as f:
        f.write("\n".join(v) + "\n")
    with open(out + ".spice", "w") as f:
        f.write("\n".join(s) + "\n")


if __name__ == "__main__":
    main(sys.argv)
