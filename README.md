# yuccabuck

yuccabuck is a 20 MHz synchronous step-down converter IP in IHP SG13G2 for the
1.0 V core of a wearable SoC: VIN 2.0-2.4 V in, 1.0 V out, 0-30 mA, aiming at
80 % efficiency or more from -20 to 85 C. Its power stage is a cascode bridge
of thin-oxide sg13_lv devices whose inner gates sit on a mid rail VMID = VIN/2,
so that no device blocks much more than half the input while each gate swings
only VIN/2. Control is voltage-mode PWM in forced continuous conduction with a
Type-III compensated error amplifier. The coil (1 uH) and output capacitor
(470 nF) are off the die.

```
 VIN ──┬── decap
       ├── midrail ── VMID, VINOK ──> bridge inner gates and keepers, driver rails, ctrl
       └── bridge (power)
 CLK ──> ramp ── RAMP ──> pwm_comp ── TRIP ──> ctrl ── PWM ──> deadtime ─┬─ HSON ─> lsh_up ─> nol ─> drv ─ GPI ─┐
           └── RST, CLKOK ───────────────────> ctrl                      └─ LSON ─> lsh_up ─> nol ─> drv ─ GNI ─┴─> bridge ─ LX ─> coil ─ OUT
 VREF ──> ota <── type3 <── FB (= OUT);  ota ── VC ──> pwm_comp
 bias ── IB ──> ota, pwm_comp, ramp;  BOK ──> ctrl;   ctrl ── RUN ──> deadtime, HOLD ──> ota
```

## State and results

The whole converter runs on transistors (schematic: the xschem cells with
their estimated wire loads, the controller as synthesised sg13g2 cells with a
wire load on every net) and regulates at 30 mA. The bridge is drawn (below,
"The drawn bridge") and signed off on its own, but the converter rows still
simulate its schematic; the real-number model is not written. So every
converter figure below is a schematic figure. Every row of the
specification, and every cell, fault and finding not yet built or met, is
listed in signoff/pending, which CI prints.

Converter figures (schematic; `signoff sim signoff/yuccabuck.toml BENCH
--corner C` during the work, then CI's `signoff run`). The function, ea,
loop, bias, start_states and idle figures come from runs of 2026-12-23 on
the present circuit (the VINOK detector of L9 included, gear at 1e-3); the
long benches' figures (efficiency, loadstep, startup, regulation) come from
runs of the same day before the VINOK change, each marked where its
settings were trap at 1e-4:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| OUT mean, 30 mA, 2.5-3 us (row function_tt / function: 0.95-1.05 V) | 1.0112 V | 1.0085 V | 1.0111 V | function |
| PWM pulses per us once running (F1) | 20 | 20 | 20 | function (post) |
| output ripple, 2-3 us | 10.5 mV p-p | 6.6 mV p-p | 10.8 mV p-p | function (post) |
| RUN after EN (bias, EN synchroniser, 8-cycle proof) | 0.67 us | 0.67 us | 0.67 us | function |
| dead time GN off to GP on / GP off to GN on, bridge gates (F3) | 0.13 / 0.32 ns | 0.26 / 0.47 ns | 0.080 / 0.20 ns | function |
| VMID mean and ripple (F5) | 1.086 V, 62 mV p-p | 1.003 V, 51 mV p-p | 1.169 V, 78 mV p-p | function |
| VINOK / VMID at their lowest from RUN to 3 us (L9: a VINOK dip latches the converter off) | 1.199 / 1.041 V | 1.099 / 0.966 V | 1.298 / 1.110 V | function |
| power balance: efficiency with the output filter's stored energy counted, 2.5-3 us | 90.91 % | 90.68 % | 89.74 % | function |
| largest terminal-pair voltage, MP1 / MP2 / MN2 / MN1, last us (F4) | 1.25 / 1.86 / 1.34 / 1.10 V | 1.17 / 2.00 / 1.28 / 1.01 V | 1.33 / 1.72 / 1.39 / 1.20 V | function |
| latches started on: GP back at VIN - 0.1 V / worst error from 50 ns to RUN, every start state (row start_states, at most 0.1 V) | 0.81 ns / 16.9 mV | | | start_states |
| control-supply current, switching stopped (row idle_current, at most 0.7 mA) | 0.187 mA | | | idle |
| efficiency at 30 mA, VIN 2.2 V, -20 / 27 / 85 C, over 2-3 us with the output filter's stored energy counted (row efficiency: pending, it needs the extracted bridge) | 91.05 / 90.84 / 90.85 % | 90.77 / 90.79 / 90.81 % | 91.19 / 91.11 / 90.63 % | make long-efficiency |
| OUT mean over that window, -20 / 27 / 85 C (1.0 V once settled: the window is not yet steady where it is far from it) | 0.996 / 1.014 / 1.035 V | 1.022 / 1.041 / 1.058 V | 0.969 / 0.985 / 1.004 V | make long-efficiency |
| 3 to 30 mA step at 3 us: undershoot / recovery into +/-20 mV (rows loadstep_undershoot, at most 30 mV, and loadstep_recovery, at most 4 us: pending, not in CI) | 14.7 mV / 0 us (trap, 1e-4) | 16.1 mV / 0 us with the L9 detector (before it: 191 mV, the converter stopped when VINOK fell at 1.40 us) | 14.6 mV / 0 us | make long-loadstep |
| start-up from EN, VREF ramped from 0 to 0.5 V over 5 us, 30 mA: settling into 20 mV / highest OUT (rows startup_settle, at most 7 us, and startup_peak, at most 1.05 V: pending, not in CI) | 7.61 us / 1.111 V: both missed (trap, 1e-4) | 7.98 us / 1.139 V with the L9 detector: both missed (before it: did not start, OUT at most 0.103 V; with trap at 1e-4 no operating point) | 7.32 us / 1.100 V: both missed (trap, 1e-4) | make long-startup |
| DC output, untrimmed, worst of the converter at 30 and 3 mA plus the DC bench's FB error, 8 mismatch samples (row regulation, 0.97-1.03 V: pending, not in CI) | 1.0252-1.0378 V over 7 samples, 3 over 1.03 V; sample 5 stopped (timestep too small at 0.40 us) | 0.942-1.031 V, 6 of 8 outside: in 5 samples OUT over 1.1-1.4 us is 0.95492 V to five digits, the converter not switching (VINOK, L9, as the loadstep run at ss_cold showed) | 1.0261-1.0389 V over 5 samples, 3 over 1.03 V; samples 2, 6 and 8 stopped (timestep too small at 1.17-1.87 us) | make long-regulation |
| error amplifier's own loop, phase margin at its unity gain (row ea_stability, at least 45 deg) | 70.5 deg, 4.92 MHz | 63.8 deg, 4.25 MHz | 71.5 deg, 5.61 MHz | ea |
| loop phase margin, crossover, modulator gain from the measured ramp (row loop_pm, at least 45 deg) | 55.2 deg, 0.90 MHz, 4.85 | 54.4 deg, 0.99 MHz, 5.03 | 54.6 deg, 0.81 MHz, 4.62 | loop |
| ramp valley / peak | 0.494 / 0.901 V | 0.454 / 0.805 V | 0.538 / 1.007 V | loop |
| bias start, counted from the start of VCTL's 1 us ramp (row bias_startup, at most 2 us); BOK after EN | 0.84 us; 147 ns | 0.90 us; 151 ns | 0.81 us; 146 ns | bias |

Loss table (design review L11): `make loss` runs the function deck's
converter, stimulus and start with every block of the top probed
(benches/loss.sp, ngspice's .probe on each instance; schematic, tt, 27 C,
VIN 2.2 V, 30 mA, over 2.5-3 us). A block's dissipation is the power it takes
through all its pins; its supply columns are what it draws from each rail
(a negative figure is power it hands on, such as the mid rail feeding VMID).
Run of 2026-12-23 (trap at 1e-4 with 50 ps steps: the probes' 0 V sources
stop gear at 1e-3):

| block | dissipation mW | from VIN mW | from VMID mW | from VCTL mW | budget (architecture) |
|---|---|---|---|---|---|
| bridge: stacks, last driver stages, keepers | 1.496 | 28.997 (the converter's input) | 0.007 | - | conduction <= 1.2, gate charge <= 0.6, LX charge, overlap, dead time <= 1.2 |
| - P stack while GP is on (conduction) | 0.565 | | | | |
| - N stack while GN is on (conduction) | 0.145 | | | | |
| - the rest: last stages' gate charge, LX, PI and NI charge, edges, dead times | 0.786 | | | | |
| ota (error amplifier, HOLD switches, divider) | 0.211 | 0.098 | - | 0.115 | control supply <= 0.34 in all |
| pwm_comp | 0.074 | - | - | 0.077 | |
| ramp | 0.019 | - | - | 0.021 | |
| bias | 0.013 | - | - | 0.006 | |
| Type-III network (passive) | 0.010 | - | - | - | divider <= 0.03 |
| controller (synthesised cells) | 0.004 | - | - | 0.004 | |
| deadtime | 0.003 | - | - | 0.003 | |
| midrail | 0.042 | 0.064 | -0.023 | 0.001 | mid rail, shifters, keepers <= 0.15 |
| lsh_up, high side / low side | 0.025 / 0.007 | 0.010 / - | 0.012 / 0.004 | 0.003 / 0.003 | |
| nol, high side / low side | 0.001 / 0.001 | 0.002 / - | -0.001 / 0.001 | - | |
| drv, high side / low side | 0.012 / 0.012 | 0.028 / - | -0.014 / 0.014 | - | |
| decap | 0.000 | | | | |
| the die in all | 1.931 | | | | |
| coil DCR 0.3 ohm / 2.5 kohm across the coil (off the die) | 0.227 / 0.468 | | | | 0.29 / 0.48 |

Into the converter: 29.25 mW from VIN and 0.232 mW from VCTL; to the load
30.73 mW, with about 3.9 mW given up by the output capacitor over the window
(OUT still settling from its start, as in the function deck's power balance).
The die's 1.93 mW against the architecture's 3.5 mW for the die (4.3 mW with
the coil's 0.77) leaves the budget's margin mostly in the bridge's conduction.
The split by gate state is approximate: an edge counts in the stack whose gate
has crossed its threshold.

Unit decks at tt (schematic): midrail's VINOK rises at VIN 1.38 V (was
1.80 V before the L9 change), VMID 1.105 V, 17.3 uA from VIN (19.8 uA before
the mid rail's shunt got its tracking onset) (`make unit-midrail`); lsh_up off by level from its own operating
point in under 20 ns, off 4.4 ns (HS) and 2.2 ns (LS) after VCTL falls, 0.2 nA
while off and 5.4 uA while on (`make unit-lsh_up`); dead times at the drv
outputs 0.37 and 0.27 ns with no overlap (`make unit-path`); ramp valley 0.494
/ 0.454 / 0.539 V and peak 0.898 / 0.799 / 1.006 V at tt / ss_cold / ff_hot,
17 uA from VCTL at tt (`make unit-ramp`, the other corners by copies of the
deck); the Type-III network's zeros at 117 and 234 kHz and poles at 5.07 and
10.3 MHz (`make unit-type3`).

Bridge widths (design review L5): `make sweep-bridge` sweeps the stacks at
30 mA, VIN 2.2 V, tt (42 transients, about 3 minutes on 3 cores). With the
other stack at 6 mm the P sweep is least at 5.4 mm and the N sweep at 2.5 mm,
but the two halves are coupled through LX (P's hard turn-on charges the N
stack's drain) and through VMID (unequal gate charges leave 120-170 uA on the
mid rail), so the pick moves both together:

| W (both stacks) | R_P ohm | R_N ohm | conduction mW | gating mW | switching mW | bridge + mid rail mW | Q_GP / Q_GN pC | VMID net uA |
|---|---|---|---|---|---|---|---|---|
| 3000u | 1.562 | 0.453 | 0.945 | 0.264 | 0.566 | 1.785 | 5.10 / 5.49 | 8.3 |
| 3500u | 1.332 | 0.387 | 0.806 | 0.306 | 0.639 | 1.761 | 5.93 / 6.40 | 9.5 |
| 3600u (cell) | 1.294 | 0.377 | 0.782 | 0.314 | 0.657 | 1.763 | 6.10 / 6.58 | 9.6 |
| 4000u | 1.161 | 0.339 | 0.701 | 0.347 | 0.721 | 1.780 | 6.77 / 7.31 | 10.3 |
| 5000u | 0.924 | 0.270 | 0.557 | 0.429 | 0.884 | 1.882 | 8.43 / 9.13 | 10.7 |
| 6000u (before) | 0.768 | 0.225 | 0.462 | 0.512 | 1.051 | 2.034 | 10.09 / 10.95 | 8.8 |

The least loss is at 3529u; the cell takes 3600u (ng 360), rounded up toward
ss at 85 C where conduction grows, with its last inverters scaled to 140u/70u.

## The drawn bridge

![bridge layout](docs/bridge_layout.png)

layout/bridge.tcl draws the bridge with its last driver stages and keepers
in Magic (`make layout`, 3 s): ten equal units side by side, each with 36
fingers of 10 um in each of MP1, MP2, MN2 and MN1 and a tenth of each last
driver stage, so every unit's gates are driven locally; LX collected between
the cascodes, VIN, LX and VSS up to TopMetal1 and TopMetal2 buses, VMID on
its own Metal3 straps; MN2 in an isolated p-well at NI, the GP driver's
NMOS and the P-side keeper (an NMOS) in isolated p-wells at VMID; the keepers and the HSK
inverter chain once at the right end. signoff/bridge.toml (kind analog, the
project's three corners) signs it off alone. Run of 2026-12-23 (`signoff
run signoff/bridge.toml`, SIGNOFF PASS, about 1.5 minutes):

| figure | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|
| DRC, the kit's KLayout deck (density and antenna rules not run) | 0 errors | | | layout |
| LVS against the schematic without its estimated wire loads | match | | | layout |
| area | 21,824 um2 | | | layout |
| P stack on-resistance at 30 mA (row ron_p, at most 1.5 ohm) | 1.294 ohm | 1.460 ohm (VIN 2.0 V) | 1.071 ohm | extracted, C only |
| N stack on-resistance at 30 mA (row ron_n, at most 0.45 ohm) | 0.377 ohm | 0.370 ohm | 0.415 ohm | extracted, C only |

The rows' limits are the project's, about 15 % over the schematic's 1.29 and
0.38 ohm at tt; wire resistance is not extracted (parasitics "c"), so they
hold no metal resistance, and ss_cold has 0.04 ohm of margin. The extracted
capacitance per net (`signoff extract signoff/bridge.toml bridge`, summed by
net): LX 1207 fF, GP 376 fF, GN 367 fF, PI 1130 fF, NI 1141 fF, VMID 696 fF,
VIN 800 fF, mostly coupling between neighbouring Metal2 slabs, against the
schematic's estimates of 300, 150, 150, 80, 80, 300 and 500 fF. The
converter rows do not simulate the extracted bridge yet: Magic gives one
device a finger (1573 against the schematic's 18), which the converter
decks cannot afford as they stand (signoff/pending, bridge_layout).

## Corners work (2026-12-23): what this commit adds

All figures below name their run; "extracted" means the converter simulated
the drawn bridge (layout/merge_extracted.py from Magic's extraction, C only).

- The bridge's extraction is what every converter row simulates
  ([[cell]] bridge in signoff/yuccabuck.toml; `make check-bridge`: merged and
  flat netlists agree to 0.000 % in R_P, R_N and node capacitances).
- Type-III C1 halved (zero at 230 kHz) for the start-up (docs/failures.md,
  three attempts). `make long-startup`, extracted, present circuit:
  settling 6.27 / 6.92 / 6.02 us and peak 1.041 / 1.049 / 1.039 V at
  tt / ss_cold / ff_hot: both rows met at every corner, outside CI.
- `make long-efficiency` at tt, extracted: 90.92 / 90.67 / 90.44 % at
  -20 / 27 / 85 C. ss_cold and ff_hot not rerun (time).
- benches/start_variant.sp (rows start_variant, start_variant_latch, 8
  samples at ss_cold, in CI); nominal ss_cold: RUN 0.665 us after EN, HOLD
  202 mV above the ramp's valley.
- benches/dropout.sp (long bench, tt): RUN falls 112 ns after VIN sags to
  0.8 V and 202 ns after CLK stops, stays off (under 0.1 mV) after VIN and
  CLK return, and rises 0.67 us after EN toggles (C3, F7).
- Helpers' blocks: path bench with 8 samples (C4: no overlap at any corner
  or VCTL; dead-time rows partly missed, listed), midrail bench (L9 rows met
  at every corner, VCTL 1.1/1.3 V, 8 samples), lsh_up bench (L10: off within
  6.3 ns of VCTL loss at ss_cold), vctl_loss and power_seq decks (long
  benches; F6 misses listed), `make crossings` (docs/crossings.md).
- CI: `.ci/run` on a clean clone of fd24fd8 took 59.4 minutes beside six
  long runs and ended rc 2: signoff/bridge.toml SIGNOFF PASS, and
  signoff/yuccabuck.toml SIGNOFF FAIL, 20 of 36 spec items passed, with one
  row not in signoff/pending: path_dead_time_vmid_max (0.57-0.62 ns at tt
  against 0.5 ns). That row was added to signoff/pending afterwards; CI was
  not run again on this commit.

## Wall times

Each converter deck steps at most 0.1 ns with method gear at reltol 1e-3
(design review L3; before, trap at 1e-4 with 50 ps steps), about 5 minutes
per simulated microsecond on one core, switching or not: the step cap, not
the circuit, sets most of the time points (at least 10,000 per us).

The tolerance study of L3 (the function deck at each corner, schematic, the
same circuit; `signoff sim` with the configuration's [spice] options and
the decks' step cap changed, each beside seven other runs):

| settings | tt | ss_cold | ff_hot |
|---|---|---|---|
| trap, 1e-4, 50 ps (CI's run on a clean clone, 2026-12-23) | 33.8 min; OUT 1.01153 V, VMID 1.0857 V, 62.4 mV p-p, balance 90.924 % | 38.3 min; 1.01201 V, 1.0056 V, 53.2 mV, 90.667 % | 37.8 min; 1.01175 V, 1.1693 V, 76.1 mV, 89.685 % |
| gear, 1e-3, 50 ps | 21.5 min; 1.01145 V, 1.0859 V, 62.2 mV, 90.922 % | - | - |
| gear, 1e-3, 0.1 ns (taken) | 15.7 min; 1.01119 V, 1.0859 V, 61.5 mV, 90.914 % | 15.5 min; 1.01171 V, 1.0054 V, 52.9 mV, 90.648 % | 17.3 min; 1.01138 V, 1.1693 V, 77.8 mV, 89.688 % |

OUT moved by at most 0.37 mV, VMID by 0.3 mV and the power balance's
efficiency by 0.02 points, inside the 1 mV and 0.2 points L3 allows, at
half the cost; dead times moved by up to 0.02 ns. The loop deck's ramp
transient needed the same 0.1 ns cap at ff_hot (docs/failures.md). Two decks
do not run with it: the loss deck (its probes' 0 V sources) keeps trap at
1e-4 with 50 ps, and one regulation sample of eight at tt (mismatch) stopped
with timestep too small at 0.40 us.

Measured on this 8-core machine while other runs shared it, each a single
corner unless named:

| bench | simulated | tt | ss_cold | ff_hot | where |
|---|---|---|---|---|---|
| function | 3 us | 15.7 min | 15.5 min | 17.3 min (18.6 min for the three side by side beside five other runs) | CI |
| start_states and idle | 1.1 us + 3 x 0.25 us; 3 us | 11.1 min for both side by side | - | - | CI (tt) |
| ea, loop, bias | AC, 3 us ramp, 4 us | under 1 min each | under 1 min | under 1 min | CI |
| efficiency | 3 us at each of 3 temperatures | 45 min for the three side by side (trap, 1e-4) | 36 min (trap, 1e-4) | 43 min (trap, 1e-4) | make long-efficiency |
| loadstep | 6 us | 77 min (trap, 1e-4) | 44.5 min (46 min with the L9 detector) | 44.5 min | make long-loadstep |
| startup | 9 us | 106 min (trap, 1e-4) | 62 min with the L9 detector (38 min before it, not starting) | 100 min (trap, 1e-4) | make long-startup |
| regulation | 2 us + DC, a sample | 51 min for 8 samples, 2 at a time | 43 min for 8 samples, 2 at a time | 27 min for 8 samples, 3 at a time | make long-regulation |
| loss | 3 us, every block probed | 42 min (trap, 1e-4) | - | - | make loss |
| sweep-bridge | 42 short transients | 3 min on 3 cores | - | - | make sweep-bridge |
| bridge (drawn) | DRC, LVS, extraction, on-resistance | about 1.5 min for signoff/bridge.toml; make layout 3 s | | | CI |

Sign-off (`make signoff`: signoff/bridge.toml, then signoff/yuccabuck.toml
with the function rows at three corners, start_states and idle at tt, ea,
loop and bias at three corners, all side by side): projected from the table,
about 20 minutes on 8 cores (the longest run sets it); measured: 23.5
minutes for the whole .ci/run on a clean clone of 4dd13b9 (two long runs of
this work beside it) and 19.8 minutes on a clean clone of 8418021 (nothing
beside it), against 38.5 minutes with the old settings. Its
verdicts: SIGNOFF PASS for signoff/bridge.toml (its fault caught) and SIGNOFF
OPEN for signoff/yuccabuck.toml, 7 of 19 spec items passed (function_tt,
function at 1.0112 / 1.0085 / 1.0111 V, start_states, idle_current, loop_pm,
ea_stability, bias_startup) and its fault caught. The locked
rows not in CI need 9 runs of 3 us (efficiency), 24 of 2 us (regulation), 3 of
6 us (loadstep) and 3 of 9 us (startup) more: about 120 simulated us, some
10 core-hours at 5 minutes per us, which is why they run as make targets.

## Commands

The main job (build everything from source, then sign-off of every
configuration in signoff/):

    make signoff

The tests (build everything, then the project's own tests):

    make test

`signoff` is a tool the project needs (installed on the machine). Its last line
is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending.

Needs: xschem, ngspice, Yosys (with read_slang), Magic, KLayout, the IHP
SG13G2 kit under PDK_ROOT, Python 3 with pytest.

Other targets, outside CI: `make unit-CELL` (a cell's own deck at tt, from
benches/cells/), `make sweep-bridge` (the bridge width sweep),
`make long-BENCH CORNER=C` (the converter benches that do not fit CI yet,
benches/long.toml: efficiency, loadstep, startup, regulation), `make loss
CORNER=C` (the loss table), `make layout` (the drawn bridge; `make signoff`
builds it too), `make layout-drc` (the kit's KLayout deck on the bridge
alone) and `make layout-png` (docs/bridge_layout.png).

Planted faults (tests/faults/, each a patch whose first lines say it is a
deliberate test bug; `signoff run` applies each to a copy and requires its
row to fail): type3_c1_multiplier.patch (the Type-III network's C1 with m=1
for m=4: loop_pm falls to 33-36 deg, signoff/yuccabuck.toml) and
bridge_contact_space.patch (the bridge's source/drain strips 0.1 um short:
86,122 Cnt.f errors in the kit's DRC, signoff/bridge.toml).
