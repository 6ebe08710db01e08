"""Generator of xschem/ramp.sch and ramp.sym (run from xschem/gen: python3 mk_ramp.py)."""
import sys; sys.path.insert(0, '.')
import gen
from gen import Cell
gen.OUT = sys.argv[1] if len(sys.argv) > 1 else '..'
def rl(r, w=0.5):  # rhigh length in um for resistance r (ohm), width w um
    return '%.1fu' % (r * (w - 0.04) / 1360.0)
c = Cell('ramp', [('CLK', 'in'), ('IB', 'inout'), ('RAMP', 'out'), ('RST', 'out'),
                  ('CLKOK', 'out'), ('VCTL', 'inout'), ('VSS', 'inout')])
c.text('ramp: 2.5 uA from the IB mirror charges 0.23 pF (+ about 50 fF of comparator and wire) by 0.4 V in 45 ns; '
       'RST (5 ns from each CLK rise, RC delay) resets RAMP to the valley VV. VV from an rhigh divider of VCTL, '
       'set 0.44 V open circuit so that the returned charging current (about 2.1 uA into 28 kohm) lifts it to 0.5 V. '
       'CLKOK falls when no RST came for about 190 ns. About 18 uA from VCTL.', -200, -160)
# current mirror from the bias cell's sink
c.dev('lvp', 'MPB', {'D': 'IB', 'G': 'IB', 'S': 'VCTL', 'B': 'VCTL'}, 'IB diode, 4u/2u: takes the 5 uA sunk by the bias cell', w='4u', l='2u')
c.dev('lvp', 'MPC', {'D': 'RAMP', 'G': 'IB', 'S': 'VCTL', 'B': 'VCTL'}, 'charging source 2u/2u: IB/2 = 2.5 uA; L=2u for output resistance up to the 0.9 V peak', w='2u', l='2u')
c.dev('cm', 'CR', {'P': 'RAMP', 'M': 'VSS'}, 'ramp capacitor 12.4u x 12.4u = 0.23 pF: 2.5 uA x 45 ns / 0.4 V less the comparator load', w='12.4e-6', l='12.4e-6')
c.dev('c', 'Cw_RAMP', {'P': 'RAMP', 'M': 'VSS'}, 'estimated wire load', value='20f')
c.dev('lvn', 'MNR', {'D': 'RAMP', 'G': 'RST', 'S': 'VV', 'B': 'VSS'}, 'reset switch, NMOS 2u: with MPR about 1 kohm, 0.3 ns against 5 ns of RST', w='2u')
c.dev('lvp', 'MPR', {'D': 'RAMP', 'G': 'RSTB', 'S': 'VV', 'B': 'VCTL'}, 'reset switch, PMOS half of the gate', w='2u')
# valley reference
c.dev('rh', 'RVT', {'P': 'VCTL', 'M': 'VV'}, 'valley divider top 76 kohm', w='0.5u', l=rl(76e3))
c.dev('rh', 'RVB', {'P': 'VV', 'M': 'VSS'}, 'valley divider bottom 44 kohm: 0.44 V open circuit, 10 uA', w='0.5u', l=rl(44e3))
c.dev('cm', 'CV', {'P': 'VV', 'M': 'VSS'}, 'valley decoupling 10 x 36.5u x 36.5u = 20 pF: each reset moves VV about 5 mV', w='36.5e-6', l='36.5e-6', m=10)
# RST: CLK AND NOT(CLK delayed 5 ns)
c.dev('lvn', 'MNA', {'D': 'CLKB', 'G': 'CLK', 'S': 'VSS', 'B': 'VSS'}, 'CLK inverter', w='0.5u')
c.dev('lvp', 'MPA', {'D': 'CLKB', 'G': 'CLK', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.dev('rh', 'RD', {'P': 'CLKB', 'M': 'DLY'}, 'delay resistor 70 kohm', w='0.5u', l=rl(70e3))
c.dev('cm', 'CD', {'P': 'DLY', 'M': 'VSS'}, 'delay capacitor 8.2u x 8.2u = 0.1 pF: 0.69 RC = 4.8 ns', w='8.2e-6', l='8.2e-6')
c.dev('lvn', 'MND1', {'D': 'N2', 'G': 'DLY', 'S': 'VSS', 'B': 'VSS'}, 'squares the slow RC edge', w='0.5u')
c.dev('lvp', 'MPD1', {'D': 'N2', 'G': 'DLY', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.dev('lvn', 'MND2', {'D': 'N3', 'G': 'N2', 'S': 'VSS', 'B': 'VSS'}, 'N3 = CLKB delayed', w='0.5u')
c.dev('lvp', 'MPD2', {'D': 'N3', 'G': 'N2', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.dev('lvn', 'MNN1', {'D': 'RSTB', 'G': 'CLK', 'S': 'NS1', 'B': 'VSS'}, 'NAND(CLK, N3) = RSTB', w='1u')
c.dev('lvn', 'MNN2', {'D': 'NS1', 'G': 'N3', 'S': 'VSS', 'B': 'VSS'}, '', w='1u')
c.dev('lvp', 'MPN1', {'D': 'RSTB', 'G': 'CLK', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.dev('lvp', 'MPN2', {'D': 'RSTB', 'G': 'N3', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.dev('lvn', 'MNO', {'D': 'RST', 'G': 'RSTB', 'S': 'VSS', 'B': 'VSS'}, 'RST driver 1u/2u: reset switch, CLKOK switch and the logic', w='1u')
c.dev('lvp', 'MPO', {'D': 'RST', 'G': 'RSTB', 'S': 'VCTL', 'B': 'VCTL'}, '', w='2u')
c.dev('c', 'Cw_RST', {'P': 'RST', 'M': 'VSS'}, 'estimated wire load', value='10f')
# CLKOK: T charged by 0.5 uA, reset by each RST
c.dev('lvp', 'MPT', {'D': 'T', 'G': 'IB', 'S': 'VCTL', 'B': 'VCTL'}, 'watchdog source 0.4u/2u: IB/10 = 0.5 uA', w='0.4u', l='2u')
c.dev('cm', 'CT', {'P': 'T', 'M': 'VSS'}, 'watchdog capacitor 10.6u x 10.6u = 0.17 pF: 0.55 V after about 190 ns', w='10.6e-6', l='10.6e-6')
c.dev('lvn', 'MNT', {'D': 'T', 'G': 'RST', 'S': 'VSS', 'B': 'VSS'}, 'watchdog reset at each RST', w='1u')
c.dev('lvn', 'MNK1', {'D': 'K1', 'G': 'T', 'S': 'VSS', 'B': 'VSS'}, 'L=1u: small crowbar on the slow T', w='0.3u', l='1u')
c.dev('lvp', 'MPK1', {'D': 'K1', 'G': 'T', 'S': 'VCTL', 'B': 'VCTL'}, '', w='0.6u', l='1u')
c.dev('lvn', 'MNK2', {'D': 'K2', 'G': 'K1', 'S': 'VSS', 'B': 'VSS'}, '', w='0.5u')
c.dev('lvp', 'MPK2', {'D': 'K2', 'G': 'K1', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.dev('lvn', 'MNK3', {'D': 'CLKOK', 'G': 'K2', 'S': 'VSS', 'B': 'VSS'}, 'CLKOK = NOT T', w='0.5u')
c.dev('lvp', 'MPK3', {'D': 'CLKOK', 'G': 'K2', 'S': 'VCTL', 'B': 'VCTL'}, '', w='1u')
c.write()
