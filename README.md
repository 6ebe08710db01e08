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
wire load on every net) and regulates at 30 mA. Nothing is drawn or extracted
yet and the real-number model is not written, so every figure below is a
schematic figure. Every row of the specification, and every cell, fault and
finding not yet built or met, is listed in signoff/pending, which CI prints.

Converter figures (schematic; `signoff sim signoff/yuccabuck.toml BENCH
--corner C` during the work, then CI's `signoff run`; the function runs at tt
and ff_hot were made before the NI leaker joined the bridge, a 0.15u device
that only defines NI while both stacks are off; ss_cold's run has it):

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| OUT mean, 30 mA, 2.5-3 us (row function_tt / function: 0.95-1.05 V) | 1.0115 V | 1.0120 V | 1.0118 V | function |
| PWM pulses per us once running (F1) | 20 | 20 | 20 | function (post) |
| output ripple, 2-3 us | 10.6 mV p-p | 2.7 mV p-p | 11.1 mV p-p | function (post) |
| RUN after EN (bias, EN synchroniser, 8-cycle proof) | 0.67 us | 1.02 us | 0.67 us | function |
| dead time GN off to GP on / GP off to GN on, bridge gates (F3) | 0.14 / 0.33 ns | 0.28 / 0.47 ns | 0.084 / 0.21 ns | function |
| VMID mean and ripple (F5) | 1.086 V, 62 mV p-p | 1.006 V, 53 mV p-p | 1.170 V, 76 mV p-p | function |
| largest terminal-pair voltage, MP1 / MP2 / MN2 / MN1, last us (F4) | 1.25 / 1.88 / 1.35 / 1.11 V | 1.18 / 2.03 / 1.29 / 1.02 V | 1.33 / 1.74 / 1.39 / 1.20 V | function |
| latches started on: GP back at VIN - 0.1 V / worst error from 50 ns to RUN, every start state (row start_states, at most 0.1 V) | 0.81 ns / 16.9 mV | | | start_states |
| control-supply current, switching stopped (row idle_current, at most 0.7 mA) | 0.187 mA | | | idle |
| efficiency at 30 mA, VIN 2.2 V, -20 / 27 / 85 C, over 2-3 us with the output filter's stored energy counted (row efficiency: pending, it needs the extracted bridge) | 91.05 / 90.84 / 90.85 % | not run | not run | make long-efficiency |
| 3 to 30 mA step at 3 us: undershoot / recovery into +/-20 mV (rows loadstep_*: pending, not in CI) | 14.7 mV / 0 us | not run | not run | make long-loadstep |
| DC output, untrimmed, worst of the converter at 30 and 3 mA plus the DC bench's FB error (row regulation: pending, not in CI) | 1.0283, 1.0290 V (2 samples) | not run | not run | `signoff sim benches/long.toml regulation --corner tt --samples 2` |
| error amplifier's own loop, phase margin at its unity gain (row ea_stability, at least 45 deg) | 70.5 deg, 4.92 MHz | 63.8 deg, 4.25 MHz | 71.5 deg, 5.61 MHz | ea |
| loop phase margin, crossover, modulator gain from the measured ramp (row loop_pm, at least 45 deg) | 55.2 deg, 0.90 MHz, 4.85 | 54.4 deg, 0.99 MHz, 5.03 | 54.6 deg, 0.81 MHz, 4.62 | loop |
| ramp valley / peak | 0.494 / 0.901 V | 0.454 / 0.805 V | 0.538 / 1.007 V | loop |
| bias start, counted from the start of VCTL's 1 us ramp (row bias_startup, at most 2 us); BOK after EN | 0.84 us; 147 ns | 0.90 us; 151 ns | 0.81 us; 146 ns | bias |

Unit decks at tt (schematic): lsh_up off by level from its own operating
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

## Wall times

Each converter deck steps at most 50 ps (docs/failures.md, design review L8)
and costs about 10 minutes per simulated microsecond on one core, switching
or not.

Measured on this 8-core machine while other runs shared it (so on the slow
side), each a single corner unless named:

| bench | simulated | tt | ss_cold | ff_hot | where |
|---|---|---|---|---|---|
| function | 3 us | 30 min (36 min beside 8 other runs) | 39 min | 36 min | CI |
| start_states | 1.1 us + 3 x 0.25 us | 17 min | - | - | CI (tt) |
| idle | 3 us | 15 min | - | - | CI (tt) |
| ea, loop, bias | AC, 3 us ramp, 4 us | under 1 min each | under 1 min | under 1 min | CI |
| efficiency | 3 us at each of 3 temperatures | 45 min for the three side by side | not run | not run | make long-efficiency |
| loadstep | 6 us | 77 min | not run | not run | make long-loadstep |
| startup | 9 us | stopped unfinished (about 90 min expected) | not run | not run | make long-startup |
| regulation | 2 us + DC, a sample | 27 min for 2 samples side by side | not run | not run | make long-regulation |
| sweep-bridge | 42 short transients | 3 min on 3 cores | - | - | make sweep-bridge |

Sign-off (`make signoff`, the function rows at three corners, start_states
and idle at tt, ea, loop and bias at three corners, all side by side):
projected from the table, about 40 minutes on 8 cores (the longest run sets
it); measured: 38.5 minutes for the whole .ci/run on a clean clone with nothing else running (SIGNOFF OPEN, 7 of 19 spec items passed: function_tt, function at 1.0115 / 1.0120 / 1.0118 V, start_states, idle_current, loop_pm, ea_stability, bias_startup; its idle run noted an operating point reached only through ngspice's transient fallback). The locked rows not in CI need
about 3 x 3 x 3 us (efficiency), 24 x 2 us (regulation), 3 x 6 us (loadstep)
and 3 x 9 us (startup) more: about 120 simulated us, some 20 core-hours at
10 minutes per us, which is why they run as make targets until the cost per
microsecond falls (the 50 ps step costs about twice the time points of the
switching itself). The tolerance study of design review L3 (reltol 1e-3
against 1e-4 on the switching converter) is not run yet.

## Commands

The main job (build everything from source, then sign-off of every
configuration in signoff/):

    make signoff

The tests (build everything, then the project's own tests):

    make test

`signoff` is a tool the project needs (installed on the machine). Its last line
is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending.

Needs: xschem, ngspice, Yosys (with read_slang), the IHP SG13G2 kit under
PDK_ROOT, Python 3 with pytest.

Other targets, outside CI: `make unit-CELL` (a cell's own deck at tt, from
benches/cells/), `make sweep-bridge` (the bridge width sweep),
`make long-BENCH CORNER=C` (the converter benches that do not fit CI yet,
benches/long.toml: efficiency, loadstep, startup, regulation).
