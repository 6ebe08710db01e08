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
- Cost of the converter decks (design review L3): at trap and reltol 1e-4
  with 50 ps steps the function deck took 34-38 minutes a corner in CI.
  Cause: the 50 ps step cap (20,000 points per us whatever the circuit
  does) and the tight tolerance. Fix: method gear at reltol 1e-3 with a
  0.1 ns cap (every converter deck and the configuration's [spice]
  options). Runs (`signoff sim` of the function deck at tt, ss_cold,
  ff_hot, schematic, beside seven other runs): 15.7, 15.5 and 17.3 minutes;
  OUT moved by 0.34, 0.29 and 0.37 mV, VMID by under 0.3 mV, the power
  balance's efficiency by under 0.02 points against CI's trap runs. Gear at
  1e-3 with the 50 ps cap took 21.5 minutes at tt and moved OUT by 0.08 mV.
- Loop deck's ramp transient at ff_hot with gear at 1e-3: timestep too
  small at 0.62 us with its 0.2 ns step cap. Fix: the 0.1 ns cap of the
  converter decks; the ramp's valley and peak and the loop's margin came out
  as before (55.2 / 54.4 / 54.6 deg).
- Loss deck (benches/loss.sp): with gear at 1e-3 and 0.1 ns it stopped at
  1.25 us with timestep too small at a probe's node (the 0 V sources that
  .probe puts in every pin of every block). Fix: this deck alone keeps trap
  at 1e-4 with 50 ps steps (an .option line after the configuration's),
  with which it ran to its end. Its first run also failed at `<` in a let
  expression (ngspice wants lt and gt there).
- Start-up post script passed a converter that never started: at ss_cold
  (gear, 1e-3) OUT rose to 0.103 V after EN and sat at 0.064 V, and the
  script printed a settling time of 4.46 us and a peak of 0.103 V, both
  "met". Cause: settling was measured to the run's own final value, and the
  only guard refused an output that never moved. Fix: the script takes the
  regulated output (--target 1.0 in benches/long.toml) and refuses a final
  value more than 0.05 V from it, with a test (a stop at 0.064 V fails, a
  final 0.951 V counts). Why ss_cold did not start: VINOK (below); with
  the mended detector it starts (settling 7.98 us, peak 1.139 V, both
  missed as at tt and ff_hot).
- Converter stopped at ss_cold, VIN 2.0 V (loadstep deck at 3 mA; five of
  eight regulation samples): VMID dipped to 0.977 V after RUN, VINOK fell
  at 1.40 us and the controller latched RUN off, as a VINOK dropout must
  (C3). Cause: VINOK's threshold, VMID about 1.01 V at ss_cold, sits inside
  VMID's swing at VIN 2.0 V, with no hysteresis (design review L9). Not
  mended yet: the corners work lowers the trip below VIN 1.8 V, adds
  hysteresis and a filter longer than a cycle.
- Start-up overshoot at tt and ff_hot: 1.111 and 1.100 V (at most 1.05 V),
  settling 7.61 and 7.32 us (at most 7 us). Cause: at RUN (0.67 us after EN)
  VREF is already 66 mV up while OUT is at 0 V; the ota slews VC to its top,
  the coil takes about 300 mA, OUT overshoots 2 VREF by 0.13 V at 1.5 us,
  and the Type-III integrator, whose zero sat at 115 kHz (C1 38.4 pF), then
  carries the excess with a slow closed-loop pole (a tail of about 2 us) to
  the end of VREF's ramp, where the coil's extra 94 mA of ramp current adds
  its own overshoot. A deck with the ota and Type-III network on transistors
  and an averaged bridge (build-only, 2 s a run) gave 1.108 V against the
  converter's 1.111 V, and served the three attempts:
  1. Integrator reset in HOLD (a transmission gate across C1): averaged peak
     1.023-1.032 V and settling 5.1-6.2 us at the three corners, but every
     converter deck that starts at the loop's operating point (function,
     efficiency, loadstep, regulation, L2) then starts with C1 emptied: the
     averaged function start fell to 0.888 V over 2-3 us. Not taken.
  2. The reset only while EN is low (C1 partly recharged in HOLD): averaged
     peak 1.048-1.049 V, settling 6.5-6.8 us. Not taken.
  3. C1 halved (19.2 pF, first zero at 230 kHz, where the architecture puts
     it): averaged 1.039-1.041 V and 5.95-6.19 us; loop bench 47.95 / 47.97 /
     46.10 deg (was 55.2 / 54.4 / 54.6). Converter (schematic bridge, the mid
     rail and shifters before the corners merge, gear at 1e-3): tt 6.27 us
     and 1.041 V, both met; ss_cold 6.98 us (met) and 1.0512 V (missed by
     1.2 mV); ff_hot stopped with timestep too small at 2.84 us. Taken. A 1.2
     times larger R2 with C1 to match (averaged 1.027 V at ss_cold) leaves
     44.5 deg at ss_cold, under the 45 of loop_pm, and was not taken. The
     planted fault (C1 with m=1) now halves it again: 35.5 / 36.4 deg at tt /
     ss_cold (loop bench).
- Start-up operating point at ss_cold with C1 halved: no operating point
  (gmin and source stepping failed). Fix: VMID's .ic at VIN/2, where the
  mid rail holds it whenever VIN is present (a slow state, not a latch).
- Control-block decks with a 0.5 ns step cap (dropout deck): timestep too
  small when RUN rose at 0.67 us. Fix: the 0.1 ns cap of the converter decks.
- Regulation samples with mismatch stopped with timestep too small under
  gear at 1e-3 with 0.1 ns steps: sample 5 of 8 at tt (0.40 us), samples 2,
  6 and 8 at ff_hot (1.87, 1.47 and 1.17 us). Fix (not yet rerun): the
  command bench runs a sample that stops once more with trap at 1e-4 and a
  50 ps step, and says so; and each sample starts at its own DC operating
  point from the DC bench, so the windows see its DC error, not the
  settling of a nominal start (tests in tests/test_measure.py).
- Merged extraction of the bridge short of capacitance (found before use):
  merged as w=3600u ng=360, the bridge had 14-37 % less capacitance than
  Magic's fingers (PI -14 %, GP -25 %, GN -37 %). Cause: the kit divides the
  outer fringe by ng (cfrw = 2e-16/ng). Fix: one finger with m = the finger
  count; `make check-bridge` holds R and C within 1 % of Magic's flat
  netlist (0.000 % at three corners).
- The extracted bridge unbalances the gate charges: Q_GN 7.05 pC, Q_GP 5.35
  pC (schematic 6.51 / 6.29 pC; full fringe on every finger, about 370 fF of
  wiring a gate). VMID sags to -4.8 % at tt and the LS-to-HS dead time of
  the function deck falls to 0.08-0.14 ns. Not mended: the N/P sizing of F5
  and the dead time need redoing on the extracted bridge (listed).
- Mid rail quiescent (midrail_corners): 20.2 uA from VIN at tt and 52.4 uA
  at ff_hot (midrail bench, nominal, schematic). Cause: the shunt M2 took its
  gate from RX (46k) on MPO's drain, so its onset was its own threshold: at
  rest X sat at 0.66 V (tt) and 0.69 V (ff_hot), and M2 drew 6.7 and 30 uA
  straight from MNO (hand operating points). Attempts (runs:
  `signoff sim signoff/yuccabuck.toml midrail --corner C --samples 0`,
  schematic, corners tt, ff_hot, ss_cold):
  1. RX alone shorter and M2 wider (operating points of the cell only): no
     size met both ends; RX 8.5u kept M2 off at ff_hot (35 uA) but VMID rose
     5.5-8 % under the 80 uA sink at ss_cold, where M2's threshold is highest.
  2. A sink MNX on X mirrored from a replica of MPD (MPR, M3), 45 x a
     quarter of the divider current, RX 163k, M2 40u: 16.9 / 35.3 / 7.9 uA,
     every VMID offset within 4.4 %, but the loop through RX's high
     impedance rang: VMID 109 / 96 / 103 mV p-p under the sink (was 64 / 65 /
     65). Not taken.
  3. RX replaced by a diode MD (4u) that M2 mirrors 15:1, MNX 90u/2u: 16.9 /
     35.3 / 7.9 uA, ripple 64.8 / 69.8 / 69.6 mV, but the slow NB node lagged
     the 0.1 V/us ramp and VINOK rose at VIN 1.777 V at ss_cold, VCTL 1.3 V
     (was 1.745 V). Not taken.
  4. Taken: as 3 with MPR at half the divider current (18u, RT 67.7u, MND
     15u) and MNX 45u/2u: 17.3 / 36.1 / 8.0 uA from VIN at tt / ff_hot /
     ss_cold (was 20.2 / 52.4 / 7.6), VMID offset no load 0.43 / -0.77 / 1.65 %
     (was -0.57 / -3.36 / 1.67), under the sink 2.03 / 0.36 / 3.89 % (was 0.88
     / -2.26 / 3.91), sourcing -3.72 / -3.40 / -4.06 % (was -3.92 / -4.11 /
     -4.02), ripple 60.4 / 65.6 / 64.1 mV; VINOK rises at VIN 1.750 V at
     ss_cold, VCTL 1.3 V (`--at vdd=1.3`).
- Dead time at the bridge gates under a mid-rail error (F3, case C4; rows
  path_dead_time_*; path bench, schematic path with the extracted bridge,
  worked on a branch and not merged). Cause: each half's path after its
  shifter runs on its own swing (HS VIN - VMID, LS VMID), so VMID 5 % low
  speeds the HS path and slows the LS path by about 0.065 / 0.15 / 0.03 ns
  each at tt / ss_cold / ff_hot; on top, each turn-on waits for the shifter
  latch's slow edge, and in the LS placement for lsh_up's off-level cascode
  MNC (an hv NMOS whose gate sat at VMID, near its threshold at ss_cold).
  Stage times from a diagnostic copy of the bench (45 % pulse, nominal).
  Before (40f1862, `signoff sim signoff/yuccabuck.toml path --corner C
  --samples 0`): both dead times 0.187-0.605 ns at tt, 0.231-1.076 ns at
  ss_cold, 0.144-0.304 ns at ff_hot over VMID at VIN/2 and 5 % either side.
  1. Skew delay, unbuffered: each half's command delayed on both edges in
     the deadtime cell by a starved inverter pair whose current copies the
     other half's drive (HS by an lv PMOS at VSG = VMID, LS by one at VSG =
     VIN - VMID). The VMID spread fell from -0.26/+0.38 to +0.15/-0.05 ns at
     tt (over-compensated), but the slow ramp, read at a high threshold on
     one edge and VCTL/2 on the other, added 0.5-0.8 ns to both dead times
     (0.92/0.90 ns at tt, diagnostic copy). Not kept.
  2. Skew delay read by two plain inverters at VCTL/2, so both edges are
     delayed alike: the VMID spread fell to -0.06/+0.15 ns at tt, -0.22/
     +0.33 at ss_cold, +0.01/+0.02 at ff_hot; the corner spread stayed
     (ss_cold 0.3-0.5 ns above ff_hot); an rsil (positive tempco) turn-on RC
     to flatten it made it wider (0.37 ns). Not kept alone.
  3. Attempt 2 with nol's series set PMOS 4u (was 2.5u), lsh_up's MNC gated
     from VIN (new pin), RR/RF 21.4u/22.3u. Eight samples (`signoff sim
     signoff/yuccabuck.toml path --corner C`): the minimum rows met at tt
     (0.317-0.398 ns) and dt_nom_min at ff_hot (0.202-0.262), dt_min at
     ff_hot 0.171-0.211 (was 0.12-0.15), vmid_max at tt 0.487-0.537 (was
     0.57-0.62); but dt_nom_max missed at tt (0.418-0.515) and at ss_cold in
     every sample (0.666-0.729, met before), vmid_max 0.769-0.865 at
     ss_cold, one ss_cold sample found no operating point, path_overlap read
     0.062-0.090 ns at ff_hot, and PWM to GP on grew by 0.4-1.1 ns. Not
     merged: it trades met rows for missed ones and a non-zero overlap figure.
  What would reach the 0.2-0.5 ns window: a dead time that does not grow
  from ff_hot to ss_cold, which no delay made in the cell can give (every
  delay made there grows with the paths' own turn-on lag): each turn-on
  gated in its own domain by the other gate's sensed off state (an
  interlock, with its sensing crossing the domains through a replica of the
  shifter), or a delay from a corner-stable current. Not attempted here.
  The branch also reported the path bench's overlap at ff_hot as 0.086 ns
  on 40f1862 nominal (GN kicked to 0.287 V against the 0.277 V replica
  threshold for about 20 ps as LX rises), while CI's run on 40f1862 printed
  path_overlap 0 in every sample: not yet told apart (listed under dead_time).
- start_variant found no operating point in one mismatch sample at ss_cold
  (CI's run on 40f1862: sample 8, "Transient op failed, timestep too small",
  every node NaN), so the row had no value and CI failed. Cause, found by
  running the sample's deck by hand: at VIN 2.0 V (ss_cold) Newton needs
  more than ngspice's default 100 DC iterations for some draws; the same
  draw at VIN 2.2 V converged, and plain `op` with dynamic gmin stepping
  converged where the transient's did not. A first mend (the deck starting
  from all nodes at 0 V with the supplies ramped, uic) is not taken: the
  ramp's slow references (rhigh dividers into 1-7 pF) need microseconds to
  come up, so no sample reached RUN in 1.3 us (runs of 64dcfe1's parent,
  `signoff sim ... start_variant --corner ss_cold`). Fix: the deck starts
  from its operating point without the .ic on VMID (it held VMID during that
  operating point) and raises the DC iteration limits (itl1, itl2 = 500),
  which changes no solution; 8 of 8 samples ran (RUN 0.665-0.865 us).
- Efficiency at ff_hot stopped at two of three temperatures (make
  long-efficiency CORNER=ff_hot on 5cd781a's circuit, extracted bridge):
  gear at 1e-3 with the 0.1 ns cap gave "timestep too small" on node vin_l
  (between the VIN source's 0.1 ohm and its 0.5 nH) at 2.35 us (-20 C) and
  0.87 us (27 C); 85 C ran (90.67 %). Not mended yet: a rerun of the 27 C
  deck with trap at 1e-4 and 50 ps (the regulation bench's fallback) was
  started by hand and stopped for time; listed under the efficiency row.
- Controller flow, DRC of the stock flow's own deck (`make drc` of the
  flow, the platform's minimal deck) on the routed controller: 15 markers,
  every one a global density or fill coverage rule (Activ, GatPoly, Metal1 to
  Metal5, TopMetal1 and 2) over the 94 um block. Cause: those rules judge a
  finished chip, whose fill the block does not carry. Fix: the flow bench runs
  the kit's full deck without its density rules on the flow's GDS, as the
  drawn bridge does (0 markers); density stays with the chip.
- First `signoff sim signoff/yuccabuck.toml flow`: every row not measured
  ("no line 'slack_slow_ns = number' was printed"). Cause: the bench printed
  flow.slack_slow_ns and the like, and signoff adds the bench's name itself.
  Fix: the flow and logic benches print bare names (slack_slow_ns,
  unknown_outputs).
- Reset test on a netlist copy with the PWM flop's reset cut: the run stopped
  at the testbench's start check, which found a PWM pulse in a case that never
  started. Cause: PWM went unknown for zero time as RST fell (the cut flop was
  still unknown in that time step) and the testbench counted that edge as a
  pulse. Fix: PWM is judged at the 1 ns samples, like the unknown outputs, and
  the start check skips a case whose outputs were unknown (those are counted).
  The count is printed before the check.
- A test of flow/reset_test.py expected a design with undriven outputs to
  fail the script. It gives 192 unknown outputs (every output of every case
  is z) and exits 0, so the row fails on the figure. The test now expects 192.
- Final slope of a switching output (design review P5): a least-squares
  line through OUT's samples over the last 0.5 us is tilted by the ripple,
  up to 1.5 mV/us for 8 mV p-p over ten cycles, which is the size of the
  bound it judges (1 mV over 0.7 us). Fix: the post scripts fit the line
  through OUT's means over whole clock periods (tests in
  tests/test_measure.py).
- Function deck's settling after RUN, tt (`signoff sim
  signoff/yuccabuck.toml function --corner tt` on 1f7b59e's circuit,
  extracted bridge): OUT's cycle means sit 17.5 mV above the final mean
  (1.0028 V) at 1.3 us, 2.8 mV at 2.3 us and 0.9 mV below it in the last
  cycle; final slope -4.87 mV/us. OUT has not settled to 0.5 mV by 3 us,
  so the post script exits non-zero and the run gives function_tt and
  function no value. Cause: HOLD rewrites the loop's slow states during the
  start proof (design review P3). Not mended here: the quiet start of P3
  and P4.
- Dead times at the replica thresholds (design review R6), same run: the
  replicas read 0.373 V (N) and 0.412 V (P), and the dead times are 0.176
  ns (GN off to GP on) and 0.511 ns (GP off to GN on), against 0.223 and
  0.557 ns at the former 0.5 V thresholds: both outside 0.2-0.5 ns at tt.
- Bridge voltages over the whole run (F4), same run: MP2 reads 2.06 V drain
  to source at 0.83 us (LX at -0.39 V) and 1.73 V gate to drain at 0.81 us,
  where LX falls to -0.65 V and NI follows it, so MN2 sees 1.72 V gate to
  source; the last microsecond alone reads 1.88 V. A 2 us copy of the
  start-up deck at tt (same circuit) reads a coil peak of 291 mA at 1.0 us,
  VIN from 1.91 to 2.54 V, MP2 2.37 V drain to source and MN2 1.92 V gate
  to source: the current kick at RUN (design review R4). Not mended here.
- Start-up current kick (design review R4, P4): RUN released HOLD with VREF
  already 66 mV up and OUT near 0, and the HOLD follower had pinned VC at
  7/12 VCTL, mid-ramp; the coil reached 291 mA and MP2 2.37 V drain to
  source (2 us copy of the start-up deck, tt, 1f7b59e). Fix: a soft start
  (spice/softstart.spice) gives the ota its reference. During HOLD the ota
  follows a held copy of VC (VCS, preset to 0.4 VCTL, just under the ramp's
  valley, while EN is low) and the comparator sees 7/12 VCTL through a mux
  in pwm_comp in place of VC. At RUN the reference starts from half of FB
  and follows VREF less the gap it had at RUN, while the gap closes, until a
  comparator hands it over to VREF. Figures in the README (long startup).
- Soft start, design iterations on the averaged start-up deck
  (benches/cells/softstart_tb.sp and corner copies of it, ota and network on
  transistors) and on the converter:
  - INP switched to FBN during HOLD made INP equal INN: the ota had no loop
    left and VC ran 0.19 V in the 0.6 us proof. Fix: the ota stays a
    follower during HOLD, of the held VC.
  - A minimum of VREF and a ramp by a clamp (VREF through a resistor,
    pulled down by a mirrored difference current) was slow through its
    resistor (1 Mohm with the ota's input: 2.2 us) and off by up to 17 mV
    where its output mirror left saturation. Dropped for a comparator and a
    latch that switch the ramp onto VREF once it gets there.
  - The ota's output current source (MPL) turned on before its input stage
    when the bias started, kicking VC up 0.23-0.29 V for 50 ns. Fix: 400
    kohm into MPL's gate (RL), so the load current comes up after the input
    stage.
  - A VC preset while EN is low lost to the leakage of the ota's output
    NMOS at ff_hot (VC 0.20 V at the operating point against 0.52 V). Fix:
    the preset acts on the held copy VCS, a capacitor that nothing else
    loads, and the ota drives VC there once biased.
  - A linear ramp from a current (one unit of the ramp generator's mirror,
    through a port ISS, 4.7 pF) ran at 0.108 / 0.085 / 0.132 V/us at tt /
    ss_cold / ff_hot in the converter (signoff sim startup, extracted
    bridge): coil 145 / 159 mA at tt / ff_hot, settled 6.67 / 6.18 us, but
    at ss_cold the ramp reached VREF only at 6.9 us and OUT was still 3.5
    mV/us off at 10.5 us (settling about 8.3 us). No fixed slope with that
    spread keeps both the coil at ff_hot under 200 mA and the settling at
    ss_cold under 7 us. Fix: the reference follows VREF's own ramp through
    a series capacitor (CG), which carries no spread, and only the closing of
    the gap comes from a current; ISS left the ramp cell.
  - A gap closed through a resistor ladder (no current source) lagged VREF
    by 20-40 mV, because SS's capacitance to ground draws its ramp current
    through the ladder.
  - Half of FB for the held level came first from FBN itself: CG's charging
    current (0.6 uA at 0.1 V/us) would move FBN by 15 mV during the proof.
    Fix: a divider of its own from FB (2 x 20 kohm, switched on in HOLD).
- Start proof after the comparator's HOLD mux (start_variant, CI on
  937353c, 8 samples at ss_cold): RUN 0.715-1.065 us after EN, sample 5 over
  the 1 us row. Cause: in HOLD the comparator's INN sits on REFH, the
  240 kohm tap of its own divider, and each TRIP edge kicked it through the
  input pair's gate capacitance, so some proof cycles missed a toggle. Fix:
  2 pF (CREFH) on REFH. Rerun (`signoff sim signoff/yuccabuck.toml
  start_variant --corner ss_cold --samples 8`): RUN 0.665-0.865 us, HOLD
  179-242 mV above the ramp's valley, met.
- Soft start at ss_cold in the converter (`signoff sim benches/long.toml
  startup --corner ss_cold`, 2f68860's circuit, before the merges): REF
  still 50-70 mV under VREF at 5 us and OUT at 1.034 V at 6.5-7 us, still
  falling 2.1 mV/us at 10.5 us (settling about 7.8 us, over the 7 us row).
  Cause: the gap current came from IB_OTA through MG (0.4u/6u against the
  ota's 2u/1u diode), and closed the gap at 0.016 / 0.007 / 0.025 V/us at
  tt / ss_cold / ff_hot (averaged deck): a spread of 3.5 between the slow
  and the fast corner, so the gap closed (within 2 mV) at 3.9 / 6.1 /
  2.7 us. Tried on
  the averaged deck (coil peak, settling into 20 mV, time the gap closed,
  at tt / ss_cold / ff_hot): MG twice as wide, 162 / 138 / 206 mA, 6.0 /
  5.3 / 5.9 us, 1.9 / 2.6 / 1.6 us (ff_hot over 200 mA); MG as six
  0.4u/1u devices in series, matched in length to the diode, 134 / 125 /
  161 mA and slower gaps (4.8 / 7.0 / 2.9 us). Fix: the gap current is
  half a unit of the ramp generator's PMOS mirror (MPSS, a new ramp port
  ISS), whose current is VCTL over an rsil resistor: 147 / 141 / 180 mA,
  6.0 / 5.2 / 5.9 us, gap closed at 3.2 / 3.6 / 2.2 us (averaged deck;
  0.3 of a unit closed it only at 5.2 / 6.0 / 3.4 us). Converter
  figures in the README.
- Start-up deck stopped with "timestep too small" (node vin_l named) at
  0.32 us at tt and 1.12 us at ff_hot, before RUN (`signoff sim
  benches/long.toml startup`, circuit with ISS, gear at 1e-3 and the 0.1 ns
  cap); 2f68860's circuit had run to the end at ss_cold. Every node saved
  over the last steps at tt: TRIP falling 1.05 V and the controller flop
  that samples it (x_111_) switching in the same 0.4 ns, the L8 pattern at
  a logic edge; nothing moved in the power path. itl4 = 100 stopped at the
  same time point; a 50 ps cap with gear ran past it (to 0.45 us), and so
  did trap at 1e-4 with 50 ps. Fix for now: the start-up deck steps at most
  50 ps. The cause at the edge is not found (design review R7, listed).
- Steady-state decks after the quiet start (design review P3): the function
  deck at tt (signoff sim, extracted bridge, before the load was switched at
  RUN) settled to 0.5 mV 1.85 us after RUN, with OUT 13 mV high at 1.2 us.
  Cause: the load sagged OUT during the proof, and FBN followed through C3
  and the divider, so the network's charge moved; and the coil current
  starts from zero at RUN, a 30 mA step to the loop. Fix: the function deck
  switches its load on with RUN, with OUT and the network at their
  operating point. The remaining tail is the loop's slow closed-loop pole
  (near the Type-III zeros, 233 and 234 kHz): the averaged deck settles to
  0.5 mV about 1.9 us after a 30 mA step whatever its shape (listed).
- Thin-oxide gate on N in lsh_up (design review R2): MPX, an lv PMOS with
  source and well at VH, had its gate on N, which MND pulls to VSS while IN
  is high. The note beside MNC said the cascode kept N near VH - VGS, but a
  cascode limits its source, not its drain. Runs (`signoff sim
  signoff/yuccabuck.toml lsh_up`, schematic, nominal, the bench's new
  stress prints on the circuit before the change): MPX at 2.03 / 2.38 V
  over the whole run and 1.98 / 2.35 V steady at VIN 2.0 / 2.4 V (tt; the
  same within 20 mV at ss_cold and ff_hot). First attempt, MPX as an hv
  PMOS 1u/0.4u: no lv device above 1.32 V steady, but in the low-side
  placement (VH = VMID, 1.0 V at ss_cold) an hv PMOS at VSG 1.0 V carries
  4 uA/um against 77 uA/um for the lv device, so M rose 0.76 ns after N and
  ls_tpd_outn_fall reached 1.55 ns at ss_cold (row lsh_up_delay, 0.8 ns).
  Clamping N at VL was not taken: with MND pulling, a clamp carries MND's
  whole saturation current (tens of uA while IN is high) unless a bias below
  VL is made, and in the low-side placement (VL = VSS) a PMOS clamp stops N
  a threshold above VSS. Fix: N gates only hv devices (MNX, and MPX as a
  0.3u/0.4u keeper); the fast edge of M comes from a set mirror: SETP pulls
  the lv diode MPP (hv MNE, 3u), whose mirrors MPE and MPEB raise M and B
  while MHS pulls A; RSTP does the same for A (MPQ, MNQ, MPQA). P and Q swing
  one VSG below VH, never further. MNC (a cascode on an hv device) went.
- lsh_up with the wire loads (design review R5): with 1 fF a net and 0.5 fF
  a pin the cell as it stood gave ls_tpd_outn_fall 1.26 ns and VCTL loss to
  off 10.6 ns at ss_cold (nominal, schematic; was 0.795 and 6.0 ns). The
  mirrors above, the input inverter and TG at 1u/2u and MNY at 1u bring
  them to 0.744 ns and 7.0 ns (6.6-7.5 ns over 8 samples).
- Diode-mirror tail in lsh_up: with the diode alone, P and Q stayed near
  VH - VT (P at 1.57 V with VH 2.0 V, 10 ns after the set at ss_cold), so
  the mirrors conducted between edges and the next set started from a
  biased P. Fix: restore PMOS (0.3u) on P gated by OUTN and on Q gated by
  OUTP, on only once the flip is done; P within 0.08 V of VH 2 ns after
  the set.
- Short pulse reset late in lsh_up: the wire loads on INB, g1, g2 and g3
  stretched the pulse chain from 1.27 to 1.61 ns (IN to g3, tt, VCTL 1.1 V),
  longer than the 1.55 ns IN pulse that a 2 ns PWM pulse leaves, so the reset
  pulse came only when g3 rose, 0.3 ns late; the path bench read 0.25 ns of
  overlap in the copy with VMID 5 % high (path_overlap_vctl at tt, 8 of 16
  samples, met before). Fix: chain devices at L = 0.65u (1.22-1.27 ns at
  every corner, VCTL 1.1 V).
- Path bench at ss_cold stopped at its operating point with the new lsh_up
  (7 of 8 and 15 of 16 samples, and the nominal run: "Transient op failed",
  every node NaN). The same deck converged with rshunt, and with the old
  lsh_up; gmin, source steps and itl1/itl2 = 500 did not help. Cause: the
  stacks' inner nodes (series PMOS in lsh_up and nol, the NAND stacks of
  deadtime) held only by leakage at -20 C. Fix: `.option rshunt=1e12` in
  benches/path.sp (2 pA at 2 V); at tt the dead times moved by under 1 ps.
- Dead times after the wire loads (design review R5; path bench, 8 samples
  a corner, schematic path with the extracted bridge, `signoff sim
  signoff/yuccabuck.toml path --corner C`). The deadtime cell's own dead
  times grew from 0.29 / 0.40 / 0.24 to 0.41 / 0.56 / 0.33 ns (LS off to HS
  on) and from 0.25 / 0.35 / 0.21 to 0.33 / 0.46 / 0.27 ns (HS off to LS on)
  at tt / ss_cold / ff_hot (unit deck and its corner copies). In the copy
  with VMID 5 % high at ss_cold (high side swinging 0.95 V) the high side's
  turn-off slowed more than the low side's turn-on: lsh_up's reset edge to
  OUTN by 0.11 ns (0.348 to 0.462 ns, lsh_up bench at VMID 1.05 V), nol and
  drv by the rest, so HS off to LS on fell from 0.23-0.26 ns (nominal) to
  -0.05-0.07 ns (sample 3).
  Rows met before and missed now: path_overlap at ss_cold (0 before, up to
  0.31 ns, 7 of 8), path_overlap_vctl at tt (0.009 ns, 2 of 16) and at
  ss_cold (0.46 ns, 15 of 16; 0.037 ns before), path_dead_time_max at tt
  (0.502 ns, 1 of 8), path_dead_time_vmid_min at ss_cold (down to -0.05 ns,
  8 of 8). The dead-time path was not retuned: the balance it lost is the
  ratio of the high side's turn-off to the low side's turn-on under a
  mid-rail error, which the earlier attempts above did not reach either.
- Floating stack nodes in deadtime: while PWM is high, the LS NAND3's inner
  nodes (MNL0 and MNL2 off, MNL1 on by RUN) are pulled about 0.12 V below
  VSS by the falling gates of MNL0 and MNL2 and stay there, so MNL1's
  gate-source and MNL2's drain-source voltage reach VCTL + 0.12 V for the
  whole high time: 1.32-1.34 V at tt, 1.37-1.38 V at ff_hot, 1.44-1.46 V at
  VCTL 1.3 V (path bench, row path_lv_steady). Not mended yet (untried:
  RUN's device at the output end of the stack, holding the upper node at
  lsb).
- The path bench's steady windows (from RUN, outside 5 ns after each edge)
  still hold VIN's ringing on its 0.5 nH (up to 2.469 V at ff_hot, VIN
  2.4 V), so with VMID 5 % low the high-side cells read 1.328 V steady at
  ff_hot (VIN - VMID in that copy).
- Function deck at VIN 2.0 V, tt (row function_vin_low; `signoff sim
  signoff/yuccabuck.toml function_vin_low --corner tt`, e32b4ba's circuit,
  8.3 minutes): "timestep too small" on node vin_l at 1.521 us, 1.5 ns after
  a CLK rise, with gear at 1e-3 and the 0.1 ns cap. The circuit was
  regulating there (RUN at 0.671 us, OUT 0.993 V, duty 0.527, coil 26.5 mA,
  VMID 0.958 V mean against VIN/2 = 1.0 V): a Newton failure at a logic edge
  as in L8, not a circuit event; vin_l is the first node of the netlist. The
  1 ohm across VIN's 0.5 nH moved the stop from about 0.72 us to 1.52 us.
  Tried: the same run.sp with trap at 1e-4 and a 50 ps cap (the loss deck's
  settings; plain ngspice on a copy, 29.9 minutes) ran to 3 us: OUT 0.9933 V
  over 2.5-3 us, VC 0.706 V, VMID 0.962 V and 34.0 mV p-p, power balance
  90.86 %, still rising 3.9 mV/us at the end. The row stays on the function
  deck and its configuration settings; not mended yet.
- Function deck at tt (rows function_tt and function) stopped in CI's run
  on 37d9599 (clean clone, 2026-12-24) with "timestep too small" on node
  vin_l at 1.549 us, gear at 1e-3 with the 0.1 ns cap; the same run gave
  function_vin_low (VIN 2.0 V) 0.99317 V, met, so the stop had only moved
  with the soft start's change. CI failed on it. Every node saved over
  1.535-1.56 us (plain ngspice on the run's run.sp, the same stop): the
  step stayed at its 0.1 ns cap up to the last accepted point; TRIP rose
  from 0.004 to 0.894 V over 0.6 ns, and the PWM flop's clear (_003_, the
  gate after TRIP) fell from 1.11 to 0.50 V within one step, an internal
  node of the flop going to -0.11 V; the next step failed, and Newton
  failed at every step down to 1e-22 s. The same run.sp to 3 us (plain
  ngspice, one core each, side by side): a 50 ps cap ran to its end (28.7 min); so did trap at 1e-3 with
  0.1 ns (18 min), 10 pF on vin_l (20.5 min) and the 1 ohm across VIN's
  0.5 nH left out (21 min); gear at 1e-4 with 0.1 ns was stopped at
  1.66 us for time. The last three change the circuit's or the solver's
  state only a little, so each may merely move where the steps fall on an
  edge; the smaller cap halves the longest step on every edge. Fix: the
  function deck steps at most 50 ps under the configuration's gear at
  1e-3, as the start-up deck, about 1.4 times the time.
- Start-up at ss_cold, fourth attempt (`signoff sim benches/long.toml
  startup --corner ss_cold` on a copy of ab1e2dc with the soft start's CSF
  at 2 pF in place of 1 pF, so that REF's end is rounded over 0.3 us in
  place of 0.15 us; extracted bridge, 50 ps, 2.8 hours beside CI): the post
  failed on the final slope again (-2.04 mV/us, 1.43 mV over 0.7 us); read
  by hand, OUT peaks lower (1.0287 V against 1.0418 V) but later, at
  6.5-7 us, and stays over the 20 mV band until 7.42 us (7.37 us with
  1 pF); coil 131.1 mA. The averaged deck had promised 5.9 us. Not taken;
  the tt and ff_hot runs of the copy were stopped. Read from both raws: the
  tail after the ramp's end decays by 0.70 every 0.5 us (a time constant
  of about 1.4 us at ss_cold, twice the 0.7 us of tt), while VC moves by
  only about 1 mV/us: OUT sits 13-32 mV above twice REF at 7-8 us with the
  integrator nearly still, which the averaged deck does not show. A run
  with FBN, SS, SF, ISS and the network's nodes saved (gate-level
  controller) was started to find where that error goes.
- Loop phase margin at the temperature crossings (row loop_pm_crossings:
  benches/loop.sp at -20 and 85 C, VIN 2.0 and 2.4 V, VCTL 1.1 and 1.3 V,
  each process with its own passives; `signoff sim signoff/yuccabuck.toml
  loop`, 24 runs on c5485fe): 10.86 deg at ss, 85 C, VCTL 1.1 V, VIN 2.4 V;
  14 of 24 under 45 deg. Cause: the ramp's slope was (VCTL/12)/(RI CR) with
  RI in rsil, whose +3100 ppm/K offset the process spread only where cold
  goes with slow and hot with fast, the pairing of the three named corners;
  at slow-hot and fast-cold it added to it, so vm ran from 0.291 to 0.711 V,
  the modulator gain from 3.4 to 8.2 and the crossover from 0.53 to
  1.97 MHz, outside the Type-III network's phase boost. Fix (first
  attempt, e80d562): the ramp's current comes from two cap_cmim switched
  capacitors, I = 2 CS2 f VA with VA = VMID k/(1+k), k = RA CS1 f (RA in
  rsil), held by a small loop on VS; the swing follows VIN and about the
  0.8th power of rsil times cap_cmim, as the network's zeros do (300 and
  170 kHz, poles 6.5 and 16 MHz). Loop bench: 47.1-53.5 deg at the 24
  crossings (worst ff, -20 C, VCTL 1.1 V, VIN 2.0 V), 52.7-53.1 deg at the
  named corners, crossover 1.08-1.30 MHz.
- Start proof late after the switched-capacitor ramp (CI on e80d562):
  start_variant gave RUN 1.015-1.115 us after EN at ss_cold over 8 samples
  (at most 1 us), the function deck 0.82 / 1.02 / 0.72 us at tt / ss_cold /
  ff_hot against 0.67 us before, and start_states at ss_cold found no fifth
  LX rise in its 1.1 us. Cause: the ramp loop's ota (MA0-MA4, output GI)
  took its tail from A2, the valley buffer's mirror, which reaches its level
  only as the buffer settles VV's 20 pF (A2 still falling 0.4 us after EN);
  GI climbed from 0 V at about 1.5 mV/ns, the ramp first crossed VCTL/2
  about 0.55 us after EN, and then overshot to VCTL, where in one sample two
  resets left TRIP high. Tried on a control-only copy of the start deck
  (bias, mid rail, ramp and pwm_comp with HOLD high; tt, ss_cold, ff_hot and
  8 seeds at ss_cold; the start of the first run of nine good cycles, EN at
  5 ns): before, no such run within 0.87 us at ss_cold (first good cycle
  at 0.57 us); the ota's tail 3 times larger, still from A2: 0.42 us at
  ss_cold, 0.27 us to none over the seeds; 5 times: 0.37 us, 0.32-0.42 us;
  3 times with MNI 8u/2u: the ramp rang and lost cycles at every seed; 3
  times with the PMOS mirror at 1u/2u in place of 2u/4u: 0.37 us,
  0.22-0.42 us. Fix: IB enters a diode (MBI) whose mirrors feed the valley
  buffer's tail (MBPC, MBND, MBT) and the ota's tail (MA0, 2 IB), so GI
  moves as soon as the bias is up: 0.22 us at ss_cold and at every seed,
  the ramp settling without overshoot; 16 uA more from VCTL
  (37 uA, `make unit-ramp`). `signoff sim signoff/yuccabuck.toml
  start_variant --corner ss_cold --samples 8`: RUN 0.715 us after EN in
  every sample (now set by the bias and the synchroniser), HOLD 64-80 mV
  above the ramp's valley. With it (signoff sim): loop_pm 52.4-53.0 deg,
  loop_pm_crossings 46.7-53.5 deg (worst ff, -20 C, VCTL 1.1 V, VIN 2.0 V),
  ea_stability 52.7-57.0 deg, the function deck's OUT 0.9991 / 1.0031 /
  0.9950 V with RUN 0.671 / 0.721 / 0.670 us after EN, start_states 12.5 /
  24.3 / 8.8 mV; start-up (`signoff sim benches/long.toml startup`):
  settling 6.53 / 7.33 / 6.12 us (ss_cold still over 7 us), highest OUT
  1.026 / 1.031 / 1.027 V, coil 149.2 / 141.4 / 155.7 mA.
- Idle deck without an operating point after the ota's tail moved to IB
  (`signoff sim signoff/yuccabuck.toml idle --corner tt`): gmin and source
  stepping failed and the transient's own operating point stopped with
  every node at NaN; the deck was the only converter deck with no .ic on
  the slow states. A copy with the DC iteration limits raised (itl1, itl2
  500) found one by source stepping; a copy with the function deck's .ic on
  OUT, VC, VCS, FBN, the network's and the soft start's nodes and VMID found
  one by gmin stepping, and gave 0.2066 mA. Fix: the idle deck sets those
  slow states as the other converter decks do.
- Load step on the present circuit (`signoff sim benches/long.toml
  loadstep`, 2026-12-25, beside CI): the tt run stopped with "timestep too
  small" at 2.67 us on node vin_l, the failure the function deck showed at
  its 0.1 ns cap before it moved to 50 ps (design review R7); the load-step
  deck still steps at most 0.1 ns. The ss_cold and ff_hot runs were stopped
  for time after 84 minutes. Not mended yet: the deck's cap is the first
  thing to try.
- Start refused with EN soon after the supplies (control blocks alone, a
  copy of benches/start_variant.sp with VIN and VCTL ramped from 0 V in
  0.1 us, nominal devices, 2026-12-25): at ss_cold with EN 0.2 us after
  the supplies, TRIP first rose 1.58 us after EN, the 32-cycle start
  window ran out, and RUN never rose. Cause: during HOLD pwm_comp compares
  the ramp with VCTL/2 from a rhigh divider with 2 pF, whose time constant
  is about 1 us at ss_cold (0.35 / 0.48 / 0.52 V at EN 1 / 2 / 3 us after
  the supplies, 0.55 V settled), so after a quick supply ramp it crosses
  the ramp's valley late; VCS is preset only while EN is low. The README
  said such a start came late and overshot at ss_cold; on the present
  circuit it is refused. Fix, documents only: the README gives the least
  time from the supplies to EN, 2 us, and the start window. EN 2 us after
  the supplies gives RUN 0.670 / 0.720 / 0.670 us after EN and VC at RUN
  0.404 / 0.395 / 0.403 VCTL, as from the operating point (0.665 / 0.715 /
  0.665 us, 0.402 / 0.402 / 0.401 VCTL); 1 us leaves VC at 0.384 VCTL at
  tt and RUN 1.370 us after EN at ss_cold.
- CI past its 120 minutes at landing (359a503): the landing's CI did not
  finish within 7200 s. A clean-clone `.ci/run` of the same commit here
  took 105.6 minutes (2026-12-25), 785 CPU-minutes of spec runs on 8
  cores, 291 of them the path bench's 72 runs; 65b6984, with the same
  benches, had taken 57.2 minutes that morning. Cause: the configuration's
  runs filled the 8 cores for about 100 minutes at that day's speed, with
  no margin kept against CI's limit for a slower machine. Fix:
  the path bench runs as make long-path (its rows stay listed, path_lv_stress
  among them), and the loop deck reads the ramp from 1.52 us in place of
  2.52 us. CI then took 74.4 minutes on c288cf4 and 63.9 on d8d682d (466
  CPU-minutes), still over the architecture's 60: the decks with the
  controller on transistors take 351 of them (design review R1).
- Loop deck's operating point from the transient fallback (CI's run on
  c288cf4, ss with 85 C, VIN 2.0 V, VCTL 1.1 V): before the AC run, gmin
  and source stepping failed and ngspice's transient operating point gave
  VC at 1.099 V, against 0.671 V before; the margin was the same (48.178
  deg). It had converged in 359a503's run, whose ramp valley differed by
  0.06 mV. Fix: the deck raises the DC iteration limits (itl1, itl2 500),
  as start_variant and path do; dynamic gmin stepping then completes, and
  `signoff sim ... loop --corner ss_cold` shows no fallback in its 9 runs.
- Start-up figures from a state a chip does not reach (start-up bench up to
  b8e3a00): the bench began at the DC operating point with the supplies up
  and EN low, where VC already sat at 0.47-0.48 V and the Type-III network
  was at rest, and gave a coil peak of 149.2 / 141.4 / 155.7 mA at tt /
  ss_cold / ff_hot. After power-up (VIN and VCTL ramped from 0 V in 0.1 us,
  EN 2 us later) the ota is unbiased while EN is low and VC sits near 0 V;
  at EN the ota lifts VC to VCS, the step leaves FBN above FB at RUN, the
  ota first pulls VC down, and the output starts about 0.7 us late and then
  catches up with REF. The control-block runs behind the 2 us figure had
  looked at RUN and VC at RUN only. Fix: the bench's sequence is the
  power-up one (b8e3a00); `signoff sim benches/long.toml startup` at each
  corner, 2026-12-26: coil peak 193.5 mA at tt and 201.4 mA at ff_hot
  (startup_coil_peak missed, listed), settling 5.24 / 5.92 us; at ss_cold
  the post script judged the 10.5 us from EN too short (final slope -1.87
  mV/us), and the waveform gives 7.72 us, 1.042 V and 157.7 mA.
