# Writer of xschem cells from a device list: generator of the .sch and .sym files made with it (run from this folder).
import os, sys
OUT = sys.argv[1] if len(sys.argv) > 1 else '../../xschem'
PR = 'sg13g2_pr/'
PINS = {
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
 'two': {'P': (0, -30), 'M': (0, 30)},
}
SYM = {
 'lvn': (PR + 'sg13_lv_nmos.sym', 'nmos', 'sg13_lv_nmos'),
 'lvp': (PR + 'sg13_lv_pmos.sym', 'pmos', 'sg13_lv_pmos'),
 'hvn': (PR + 'sg13_hv_nmos.sym', 'nmos', 'sg13_hv_nmos'),
 'hvp': (PR + 'sg13_hv_pmos.sym', 'pmos', 'sg13_hv_pmos'),
 'rh':  (PR + 'rhigh.sym', 'two', 'rhigh'),
 'cm':  (PR + 'cap_cmim.sym', 'two', 'cap_cmim'),
 'c':   ('devices/capa.sym', 'two', None),
}
HDR = 'v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'

class Cell:
    def __init__(s, name, ports):
        s.name, s.ports, s.items, s.n = name, ports, [], 0
        s.col, s.row = 0, 0
    def dev(s, kind, name, pins, comment='', x=None, y=None, **p):
        if x is None:
            x, y = 200 + 330 * (s.n % 5), 200 + 260 * (s.n // 5)
        s.n += 1
        sym, pk, model = SYM[kind]
        if pk in ('nmos', 'pmos'):
            attrs = 'name=%s\nl=%s\nw=%s\nng=%s\nm=%s\nmodel=%s\nspiceprefix=X' % (
                name, p.get('l', '0.13u'), p['w'], p.get('ng', 1), p.get('m', 1), model)
            order = ['D', 'G', 'S', 'B']
        elif kind == 'rh':
            attrs = 'name=%s\nw=%s\nl=%s\nmodel=rhigh\nbody=%s\nspiceprefix=X\nb=%s\nm=%s' % (
                name, p['w'], p['l'], p.get('body', 'VSS'), p.get('b', 0), p.get('m', 1))
            order = ['P', 'M']
        elif kind == 'cm':
            attrs = 'name=%s\nmodel=cap_cmim\nw=%s\nl=%s\nm=%s\nspiceprefix=X' % (
                name, p['w'], p['l'], p.get('m', 1))
            order = ['P', 'M']
        else:
            attrs = 'name=%s\nvalue=%s\nfooter=1\nm=1' % (name, p['value'])
            attrs = 'name=%s\nvalue=%s\nm=1' % (name, p['value'])
            order = ['P', 'M']
        s.items.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, attrs))
        for pn in order:
            dx, dy = PINS[pk][pn]
            net = pins[pn]
            rot = 0 if dx < 0 else 2
            s.items.append('C {devices/lab_pin.sym} %d %d %d 0 {name=l%d sig_type=std_logic lab=%s}' % (
                x + dx, y + dy, rot, len(s.items), net))
        if comment:
            s.items.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (comment, x + 45, y - 40))
    def text(s, t, x, y):
        s.items.append('T {%s} %d %d 0 0 0.25 0.25 {}' % (t, x, y))
    def write(s):
        out = [HDR]
        for i, (pn, d) in enumerate(s.ports):
            sym = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[d]
            out.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (sym, -200, 100 + 40 * i, i, pn))
        out += s.items
        open(os.path.join(OUT, s.name + '.sch'), 'w').write('\n'.join(out) + '\n')
        # symbol: pins on the left in port order
        n = len(s.ports); h = 20 * n + 20
        sy = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}',
              'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
              'V {}', 'S {}', 'E {}',
              'L 4 -100 -10 100 -10 {}', 'L 4 -100 %d 100 %d {}' % (h - 10, h - 10),
              'L 4 -100 -10 -100 %d {}' % (h - 10), 'L 4 100 -10 100 %d {}' % (h - 10),
              'T {@symname} -40 %d 0 0 0.3 0.3 {}' % (h - 5), 'T {@name} -40 -30 0 0 0.2 0.2 {}']
        for i, (pn, d) in enumerate(s.ports):
            y = 10 + 20 * i
            sy.append('L 7 -120 %d -100 %d {}' % (y, y))
            sy.append('B 5 -122.5 %.1f -117.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, pn, d))
            sy.append('T {%s} -95 %d 0 0 0.2 0.2 {}' % (pn, y - 6))
        open(os.path.join(OUT, s.name + '.sym'), 'w').write('\n'.join(sy) + '\n')
