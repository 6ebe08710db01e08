# Design failures

- Controller synthesis: negative-edge flops with asynchronous clear had no
  sg13g2 cell, and the outputs showed no driver in Yosys's check. Cause: the
  Liberty cells were not read as blackboxes with pin directions, and no
  legalisation to the kit's one flop type was done. Fix: read_liberty -lib, and
  dfflegalize to $_DFF_PN0_ (inverters on the clock) before dfflibmap.
- Controller PWM flop: releasing its clear on the same RST edge that clocks it
  races the flop's recovery time. Fix: the flop loads "TRIP low and RUN high" on
  RST falling, is cleared by TRIP or RUN low only, and its output is gated by
  RST, so PWM still falls at each RST rise.
- lsh_up power-up state (design review L1): the latch took its state only
  from the set and reset pulses of IN's edges, and the unit decks hid this
  with .ic on the latch nodes; from the converter's operating point the high
  side came up "on" with RUN low (GP at VMID, LX at VIN). Cause: no level path
  to "off". Fix: the VCTL-absent detector became the off level: MND (hv, gate
  IN) holds N at VSS only while IN is high; while IN is low, or VCTL is gone,
  MPU (hv, 5 uA at tt) raises N and MNF holds B at VL, so the shifter and its
  nol latch say "off" from either state, edges or none. The unit deck
  (make unit-lsh_up, tt) now sets no state: outputs off at 20 ns, delays as
  before (0.28-0.50 ns), 0.2 nA from VH while off and 5.4 uA while on, off
  within 4.4 ns (HS) and 2.2 ns (LS) of VCTL falling. Every .ic on a latch or
  logic node left the decks; benches/start_states.sp is the one deck that sets
  latches, as the case under test.
- Function deck starting point (design review L2): `.ic v(outc)=1.0` set the
  ESR node, so the output capacitor started empty and OUT fell to 0 V. Fix:
  .ic on OUT with the ESR node at 0 V, VC at the HOLD level, the Type-III
  capacitors at their DC voltages (N2 = FBN = 0.5 V, N3 = OUT) and VMID at
  VIN/2. OUT starts 35 mV high because the converter cannot switch before
  the controller's start proof (RUN at about 0.6 us): 30 mA from 470 nF for
  0.55 us.
- Slow recovery after RUN (design review L11): HOLD pinned VC at VCTL/2, the
  ramp's valley plus 0.1 V, far below the 0.72-0.74 V that 30 mA needs, so
  the loop had to integrate 0.14 V through the Type-III network's slow
  integrator while OUT sagged. Fix: HOLD's level is 7/12 VCTL (0.7 V at
  1.2 V), the middle of the ramp: TRIP toggles in HOLD with 0.2 V of margin
  for the comparator (C2) and VC leaves HOLD near its operating point. Run:
  the tt function deck with a 50 ps step reached 0.992-0.996 V from 0.6 us on
  (schematic).
- Whole-converter transient stops with "timestep too small" (design review
  L8). With the controller's wire loads (flow/v2spice.py) and its clock gated
  the deck still stopped at logic edges (BOK's rise at 0.11 us, TRIP edges
  at 0.21-0.35 us, the first bridge edges at 0.65 us, later ones up to
  2.1 us), with gear and with trap. The node named (vin_l) is only the first
  node of the netlist that fails the Newton test: moving the sources to the
  end of the deck named VIN instead. Not cured (each moved the stop only):
  plain resistors for rsil/rhigh, no source inductance (stopped at 0.50 us),
  a gyrator in place of the 0.5 nH, a damped die decoupling, 100 pF on VCTL,
  abstol 1e-8 and 1e-9 (gear with 1e-9 ran to 2.1 us), itl4 60, trtol 20,
  chgtol, pivrel, KLU, the bridge as 36 parallel copies. Without the bridge
  the deck ran to 1.6 us. What ran: a maximum step of 50 ps (trap, reltol
  1e-4) ran the tt deck to 1.6 us and gave the same output, to 0.1 mV, as
  gear's 2.1 us run: Newton starts close enough at each edge. It costs about
  25,000 time points per simulated us. Fix: every converter deck steps at
  most 50 ps; the [spice] options use method=trap.
- No operating point at ss_cold (function deck): gmin and source stepping
  failed and the transient operating point ended with NaN on every node. The
  deck's operating point converged with the bridge removed, or with 1 Gohm
  from NI to VSS. Cause: with both stacks off and the HSK-gated N keeper off
  (the C1 fix), the inner node NI of the N stack had no path but junction
  and subthreshold leakage, which at ss and -20 C is too small to define it.
  Fix: MLK, a 0.15u/10u NMOS (gate VMID) from NI to VSS in the bridge cell,
  under 1 uA; it does not feed VMID into the output (C1 holds).
- Efficiency over 100 % (first efficiency runs at tt, schematic): 93.6,
  108.0 and 110.0 % at -20, 27 and 85 C. Cause: 2-3 us after the start the
  output is still settling (at 27 C OUT falls about 8 mV/us from its 1.025 V
  peak), so the output capacitor gives up about 4 mW of the load's 30 mW and
  the load power is not what the converter delivered. Fix: the efficiency
  post script counts what the output capacitor and the coil gain or lose
  over its whole cycles (--cout, --lcoil, a known-answer test in
  tests/test_measure.py); the function deck's power balance does the same.
- Command bench of the regulation row: its first decks named only the ota's
  netlist, then lacked the controller's kit cells. Fix: the bench lists every
  cell, and its deck includes the kit's standard-cell SPICE from PDK_ROOT.
- First whole CI run on a clean clone ended SIGNOFF FAIL: the function run
  at ss_cold and the idle run hit their time-outs (40 and 30 minutes) while
  eight other simulations shared the machine's cores. Cause: time-outs set
  near the measured run times. Fix: 90 minutes for function, 60 for idle and
  start_states, above the 30-39 minutes measured a corner.
