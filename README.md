# yuccabuck

yuccabuck is a 20 MHz synchronous step-down converter IP in IHP SG13G2 for the
1.0 V core of a wearable SoC: VIN 2.0-2.4 V in, 1.0 V out, 0-30 mA, aiming at
80 % efficiency or more from -20 to 85 C. Its power stage is a cascode bridge
of thin-oxide sg13_lv devices whose inner gates sit on a mid rail VMID = VIN/2,
so that no device blocks much more than half the input while each gate swings
only VIN/2. Control is voltage-mode PWM in forced continuous conduction with a
Type-III compensated error amplifier, whose reference comes through a soft
start. The coil (1 uH) and output capacitor (470 nF) are off the die.

```
 VIN ──┬── decap
       ├── midrail ── VMID, VINOK ──> bridge inner gates and keepers, driver rails, ctrl
       └── bridge (power)
 CLK ──> ramp ── RAMP ──> pwm_comp ── TRIP ──> ctrl ── PWM ──> deadtime ─┬─ HSON ─> lsh_up ─> nol ─> drv ─ GPI ─┐
           └── RST, CLKOK ───────────────────> ctrl                      └─ LSON ─> lsh_up ─> nol ─> drv ─ GNI ─┴─> bridge ─ LX ─> coil ─ OUT
 VREF ──> softstart ── REF ──> ota <── type3 <── FB (= OUT);  ota ── VC ──> pwm_comp
 bias ── IB ──> ota, softstart, pwm_comp, ramp;  VMID ──> ramp ── ISS ──> softstart;  BOK ──> ctrl;   ctrl ── RUN ──> deadtime, HOLD ──> ota, softstart, pwm_comp
```

## State and results

The whole converter runs on transistors and regulates at 30 mA at every
corner. The bridge is drawn (below, "The drawn bridge"), DRC and LVS clean,
and every converter row simulates its extraction (capacitance only,
layout/merge_extracted.py; `make check-bridge` agrees with Magic's flat
netlist to 0.000 %). The other cells are schematic: the xschem cells, the
hand-written soft start (spice/softstart.spice) and the controller as
synthesised sg13g2 cells. Every cell carries estimated wire loads by fan-out,
1 fF a net plus 0.5 fF for each device pin on it, on its internal nets and
its outputs (the controller's are written by flow/v2spice.py, the others are
capacitors drawn in the schematics), except ramp and midrail, whose wire
loads were estimated by hand before, and the bridge, whose extraction
carries its own. The controller goes through the kit's stock OpenROAD flow
and passes a reset test in Icarus (rows flow_slack_slow, flow_slack_fast,
flow_violations and logic_reset in CI). The real-number model, the
controller's self-checking bench around it and the datasheet are not built
yet. Every row of the specification, and every cell, fault and finding not
yet built or met, is listed in signoff/pending, which CI prints.

Figures of the present circuit. "CI" is `.ci/run` on a clean clone of
ab1e2dc (`signoff run signoff/yuccabuck.toml`, 2026-12-24, 64.7 minutes
beside two other runs; the function deck at a 50 ps cap); "sim" is `signoff sim
signoff/yuccabuck.toml BENCH` and "long" is `make long-BENCH CORNER=C`
(`signoff sim benches/long.toml BENCH`), each on the commit or circuit its
row names; "extracted" means the drawn bridge. "Present circuit" is the
switched-capacitor ramp with its ota's tail from IB; the CI rows on ab1e2dc
are of benches without the ramp (bias, path, mid rail, level shifter):

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| OUT mean, 30 mA, 2.5-3 us (rows function_tt / function: 0.95-1.05 V) | 0.9991 V | 1.0031 V | 0.9950 V | sim, function, present circuit, extracted |
| OUT mean at VIN 2.0 V, 30 mA, 2.5-3 us (row function_vin_low: 0.95-1.05 V) | 0.9984 V | | | sim, function_vin_low, present circuit, extracted |
| PWM pulses per us once running (F1) / output ripple, 2-3 us / coil's peak over the whole run | 20 / 3.7 mV p-p / 57.2 mA | 20 / 1.4 mV p-p / 58.3 mA | 20 / 2.6 mV p-p / 53.1 mA | sim, function, present circuit, extracted (post) |
| RUN after EN (bias, EN synchroniser, 8-cycle proof) / OUT settled to 0.5 mV after RUN (P3, about 0.5 us wanted; listed, function_settle) | 0.671 us / 1.90 us | 0.721 us / not within the run (final slope -2.18 mV/us) | 0.670 us / 1.70 us | sim, function, present circuit, extracted |
| dead time GN off to GP on / GP off to GN on at the path bench's replica thresholds (F3, R6; target 0.2-0.5 ns) | 0.205 / 0.529 ns | 0.378 / 0.691 ns | 0.170 / 0.326 ns | sim, function, present circuit, extracted |
| VMID mean (against VIN/2) and ripple (F5: +/-5 %, 60 mV p-p) | 1.047 V (-4.8 %), 38.2 mV | 0.979 V (-2.1 %), 33.0 mV | 1.138 V (-5.2 %), 46.7 mV | sim, function, present circuit, extracted |
| VINOK / VMID at their lowest from RUN to 3 us (L9); VIN's highest / lowest over the whole run | 1.199 / 1.028 V; 2.227 / 2.166 V | 1.099 / 0.960 V; 2.029 / 1.969 V | 1.298 / 1.116 V; 2.426 / 2.362 V | sim, function, present circuit, extracted |
| power balance: efficiency with the output filter's stored energy counted, 2.5-3 us | 90.62 % | 90.32 % | 90.07 % | sim, function, present circuit, extracted |
| largest terminal-pair voltage MP1 / MP2 / MN2 / MN1 over the whole run from t = 0 (F4: 1.65 V in transients) | 1.31 / 1.96 / 1.60 / 1.10 V | 1.21 / 2.03 / 1.65 / 1.00 V | 1.42 / 1.89 / 1.49 / 1.19 V | sim, function, present circuit, extracted (post) |
| steady voltages MP1 / MP2 / MN2 / MN1, 3 ns before each half turns on (F4: 1.32 V steady) | 1.17 / 1.04 / 1.09 / 1.06 V | 1.03 / 0.98 / 0.94 / 0.98 V | 1.28 / 1.13 / 1.20 / 1.16 V | sim, function, present circuit, extracted |
| time above 1.32 V per cycle in the last us, MP2 / MN2 / MP1 | 0.16 / 0.67 / 0 ns | 0.73 / 0 / 0 ns | 0.15 / 1.01 / 0.06 ns | sim, function, present circuit, extracted |
| efficiency at 30 mA, VIN 2.2 V, -20 / 27 / 85 C, 2-3 us, stored energy counted (row efficiency, at least 80 %) | 90.92 / 90.67 / 90.44 % (circuit of 7d9dff6, before the mid rail's shunt change) | 90.44 / 90.28 / 90.25 % | no value / no value / 90.67 % (-20 and 27 C stopped: timestep too small at 2.35 and 0.87 us, node vin_l; listed) | long, efficiency, extracted |
| 3 to 30 mA step at 3 us: undershoot / recovery into +/-20 mV (rows loadstep_undershoot, at most 30 mV; loadstep_recovery, at most 4 us) | 11.43 mV / 0 us | 12.39 mV / 0 us | 11.54 mV / 0 us | long, loadstep, extracted, 0d0c5d1's circuit (before the switched-capacitor ramp); the rerun on the present circuit stopped at tt (timestep too small at 2.67 us, the deck's 0.1 ns cap) and was stopped for time at the other corners |
| start-up after power-up (VIN and VCTL ramped in 0.1 us, EN 2 us later), VREF ramped 0 to 0.5 V over 5 us, 30 mA: settling into 20 mV / highest OUT / coil's peak (rows startup_settle, at most 7 us; startup_peak, at most 1.05 V; startup_coil_peak, at most 200 mA) | 5.24 us / 1.020 V / 193.5 mA | not measured, run too short by the post script's slope test; from the waveform 7.72 us / 1.042 V / 157.7 mA (settling listed) | 5.92 us / 1.022 V / 201.4 mA (coil's peak missed, listed) | long, startup, extracted, present circuit (see "The start") |
| DC output, worst of the converter at 30 and 3 mA plus the DC bench's FB error, 8 mismatch samples (row regulation, 0.97-1.03 V) | not rerun on the present circuit: its 24 runs were started beside CI and stopped for time; earlier circuit (schematic bridge, before the VINOK and C1 changes): 1.0252-1.0378 V | 0.942-1.031 V (earlier circuit) | 1.0261-1.0389 V (earlier circuit) | long, regulation; the DC part alone on the present circuit: FB 0.9924-1.0035 V over 24 samples (row ea_fb_dc, sim, ea) |
| error amplifier's own loop, phase margin at its unity gain (row ea_stability, at least 45 deg; ea_stability_samples, 8 mismatch samples) | 56.6 deg, 4.61 MHz; 55.8-57.5 deg | 52.7 deg, 4.06 MHz; 51.4-54.1 deg | 57.0 deg, 5.21 MHz; 56.3-57.7 deg | sim, ea, present circuit |
| loop phase margin, crossover, modulator gain from the measured ramp (row loop_pm, at least 45 deg) | 53.0 deg, 1.09 MHz, 6.46 | 52.8 deg, 1.10 MHz, 6.09 | 52.4 deg, 1.06 MHz, 6.83 | sim, loop, present circuit; the same to the digits shown in CI on d8d682d |
| the same at -20 and 85 C, VIN 2.0 and 2.4 V, VCTL 1.1 and 1.3 V, each process with its own passives (row loop_pm_crossings, the project's own, at least 45 deg): phase margin / crossover | 51.3-53.4 deg / 1.07-1.14 MHz | 47.9-53.5 deg / 1.10-1.23 MHz | 46.7-52.4 deg / 1.02-1.07 MHz | sim, loop, present circuit (24 runs); the same to the digits shown in CI on d8d682d |
| ramp valley / peak, ten cycles from 1.52 us | 0.496 / 0.799 V | 0.457 / 0.738 V | 0.538 / 0.861 V | CI, loop, d8d682d (0.496 / 0.800, 0.457 / 0.738 and 0.539 / 0.862 V from 2.52 us, sim, loop, present circuit) |
| bias start from the start of VCTL's 1 us ramp (row bias_startup, at most 2 us) | 0.84 us | 0.90 us | 0.81 us | CI, bias |
| latches started on: worst GP/GN error from 50 ns to RUN over the start states (row start_states, at most 0.1 V) | 12.5 mV | 24.3 mV | 8.8 mV | sim, start_states, present circuit |
| control-supply current, switching stopped (row idle_current, at most 0.7 mA) | 0.207 mA | | | sim, idle, present circuit |
| start proof from all off, 8 mismatch samples: EN to RUN / RUN at the end / HOLD above the ramp's valley (rows start_variant, at most 1 us; start_variant_latch, at least 0.55 V; F7, C2) | | 0.715 us in every sample / 1.0998-1.0999 V / 64-80 mV | | sim, start_variant, present circuit (CI on e80d562, before the ramp's ota took its tail from IB: 1.015-1.115 us, every sample over) |
| switching path with the bridge, 8 samples: overlap / overlap at VIN 2.0 V, VCTL 1.1 and 1.3 V (rows path_overlap, path_overlap_vctl, at most 0; C4) | 0 / up to 0.009 ns (2 of 16) | up to 0.312 ns (7 of 8) / up to 0.461 ns (15 of 16) | up to 0.106 ns (8 of 8) / 0 | CI's run of 359a503 (clean clone, 2026-12-25; the bench now runs as make long-path), extracted bridge |
| the same: shortest / longest dead time, VMID at VIN/2 (rows path_dead_time_min, _max: 0.2-0.5 ns) | 0.316 / 0.502 ns | 0.585 / 0.741 ns | 0.198 / 0.303 ns | as above |
| the same with VMID 5 % either side (rows path_dead_time_vmid_min, _max) | 0.136 / 0.670 ns | -0.048 / 1.171 ns | 0.116 / 0.383 ns | as above |
| the same: largest terminal-pair voltage of deadtime's, the shifters', nol's and drv's lv devices and the bridge's last stages and keepers, steady / whole run (rows path_lv_steady, 1.32 V; path_lv_stress, 1.65 V; F4) | 1.323-1.338 / 1.597-1.602 V | 1.241-1.245 / 1.567-1.573 V | 1.368-1.382 / 1.620-1.625 V | as above |
| mid rail, 8 samples at VCTL 1.1 and 1.3 V: VINOK rises at VIN / hysteresis / fall filter (L9: at most 1.8 V, at least 50 mV, over one cycle) | 1.00-1.44 V / 0.18-0.23 V / 96-122 ns | 1.59-1.77 V / 0.25-0.34 V / 92-124 ns | met (rows at every corner) | CI (tt), signoff sim |
| mid rail, 8 samples: VMID offset at no load / 80 uA sink / 30 uA source (rows midrail_vmid_*: +/-5 %) | 0.09-0.97 / 1.72-2.69 / -4.00 to -3.22 % | 1.43-2.01 / 3.75-4.38 / -4.24 to -3.65 % | -1.20 to 0.97 % (dc), met | CI (tt), signoff sim |
| mid rail current from VIN, 8 samples (budget 20 uA, typical) | 16.96-17.79 uA | 7.9-8.1 uA | 35.4-36.4 uA | signoff sim, midrail |
| level shifter, 8 samples: off after VCTL is lost / delay / latch stress (rows lsh_up_*: 10 ns, 0.8 ns, 1.65 V) | 2.41-2.68 ns / 0.366 ns / 1.43-1.45 V | up to 6.32 ns / 0.795 ns / met | met / met / up to 1.53 V | CI (tt), signoff sim |
| EN falling at the coil's peak (F9), 30 mA, tt: coil current / LX low and high / largest device voltage (MP2) / after 50 ns / both stacks off | 63.1 mA (before the loop settled) / -0.55 and 2.11 V / 1.640 V / 1.09 V / 1.97 ns | | | an earlier two-run version of benches/en_fall.sp on 40f1862's circuit, EN at the first PWM fall after 1.0 us, extracted; the committed deck (EN armed by PWM at 1.98 / 2.02 us, four cases) timed out at 120 minutes beside CI at the lowest priority: not run to its end |

Seven path rows miss at some corner and stay listed, the dead-time rows
with three recorded attempts (docs/failures.md); the overlap at ff_hot is
the LS gate lifted a few millivolts past its threshold for about 20 ps as
LX rises, not a dead time, and is not yet attempted. Efficiency,
regulation, loadstep, start-up and the path bench run outside CI for their
time ("Wall times"); their rows stay in signoff/pending with these
figures, path_lv_stress (met) among them.

### The ramp and the loop

The ramp (xschem/ramp.sch) charges CR from its valley VV = 5/12 VCTL with
I = 2 CS2 f VA. VA = VMID k/(1+k), k = RA CS1 f, is the mid rail sampled
onto a cap_cmim capacitor (CS1) at each reset and shared onto RA (rsil) and
CA; a small loop (an ota on GI, the PMOS mirror MPM-MPC) sets I so that the
charge a copy of it puts on VS each cycle matches CS2's at VA. The swing
therefore follows VIN, which keeps the modulator's gain VIN/vm, and about the
0.8th power of rsil times cap_cmim, as the Type-III network's zeros (305 and
173 kHz at tt) and poles (6.6 and 16.5 MHz) do: the crossover stays between
1.02 and 1.23 MHz over process, temperature, VIN and VCTL (table above; loop
bench: schematic ota and network driving an averaged modulator, bridge and
filter whose gain comes from the ramp the deck measures). The ramp loop's
ota takes its tail from IB through MBI, so the ramp has its swing about
0.2 us after EN, in time for the start proof.

### The start

RUN rises after eight clock cycles in a row in which TRIP rose and fell
(the start proof, design review F7). A start not completed within 32 clock
cycles of the synchronised EN is refused: RUN stays low until EN goes low
and high again.

During the start proof (HOLD high) pwm_comp compares the ramp with VCTL/2
in place of VC, so TRIP toggles whatever VC is, while the ota follows a held
copy of VC (VCS, preset to 0.4 VCTL while EN is low, just under the ramp's
valley). With EN low the bias cell is off, so the ota is unbiased and VC
sits near 0 V, where leakage leaves it (6 / 23 / 197 mV at EN at ss_cold /
tt / ff_hot in the start-up runs below). At EN the ota lifts VC to VCS
within about 0.2 us; the step couples through the Type-III network and
leaves FBN above FB at RUN, so when HOLD falls the ota first pulls VC down. The output rises above 20 mV
0.8-1.0 us after RUN, about 0.7 us later than from an operating point with
VC and the network at rest, and then catches up with REF. When RUN rises,
the soft start (spice/softstart.spice) hands the ota a reference REF that
starts from half of FB and follows VREF less the gap it had at RUN. A
current from the ramp generator's mirror (ISS, so with the ramp's spread)
closes the gap at about 0.02 V/us, and a comparator with a latch
then puts REF onto VREF. REF rises at about 0.12 V/us at most, so the coil
carries the output's charging current and the load without a kick at RUN;
the coil's peak comes later, while the output catches up with REF.
This holds from a discharged output. A start with the output still charged
is not supported: the first cycles run at zero duty, so the low side pulls
the output down and the coil current goes negative before the loop takes
over. Ports beyond the
architecture's table: HOLD on pwm_comp, ISS and VMID on ramp, and the soft
start cell (VREF FB REF HOLD EN IB ISS VCTL VSS).

Start-up after power-up at 30 mA (`signoff sim benches/long.toml startup
--corner C`, 2026-12-26, b8e3a00, present circuit, extracted bridge, gear
with a 50 ps cap): from all off, VIN and VCTL ramp from 0 V in 0.1 us, CLK
runs at 20 MHz, EN rises 2 us after the supplies and VREF ramps from 0 to
0.5 V over 5 us from EN, OUT discharged. The runs took 197-205 minutes,
the three side by side, beside CI for their first 102 minutes. Times are
from EN; the rows marked (waveform) come from the run's own waveform
(startup.raw) through the post script's functions, with no new simulation.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| RUN after EN / VC at EN / VC at RUN (waveform) | 0.671 us / 23 mV / 0.404 VCTL | 0.721 us / 6 mV / 0.395 VCTL | 0.670 us / 197 mV / 0.403 VCTL |
| VC 0.1 us after RUN / OUT above 20 mV (waveform) | 0.05 V / 1.65 us | 0.03 V / 1.72 us | 0.12 V / 1.49 us |
| settling into 20 mV (row startup_settle, at most 7 us) | 5.24 us (final slope -0.36 mV/us) | not measured: the post script judged the run too short (final slope -1.87 mV/us, 1.31 mV over 0.7 us against 1 mV); 7.72 us from the waveform against the last 0.5 us's mean, 1.0021 V (listed) | 5.92 us (final slope -0.26 mV/us) |
| highest OUT (row startup_peak, at most 1.05 V) | 1.020 V | not measured (as above); 1.042 V from the waveform | 1.022 V |
| coil's peak (row startup_coil_peak, at most 200 mA) | 193.5 mA, 2.29 us after EN | not measured (as above); 157.7 mA from the waveform, 2.71 us after EN | 201.4 mA, 2.03 us after EN (missed, listed) |
| VIN's highest at the die / lowest from 0.2 us (waveform) | 2.300 / 2.085 V | 2.081 / 1.911 V | 2.507 / 2.276 V |
| largest MP2 drain-source / MN2 gate-source from t = 0 | 2.22 / 1.84 V | 2.26 / 1.77 V (waveform) | 2.16 / 1.87 V |

For comparison, the bench's earlier sequence, which began at the DC
operating point with the supplies up and EN low, VC already at 0.47-0.48 V
and the network at rest (a state no enable delay after power-up gives;
2026-12-25, same circuit): settling 6.53 / 7.33 / 6.12 us, highest OUT
1.026 / 1.031 / 1.027 V, coil's peak 149.2 / 141.4 / 155.7 mA.

The bench raises EN 2 us after VIN and VCTL reach their levels, the least
time the start needs: HOLD's level (VCTL/2 from a rhigh divider with 2 pF,
time constant about 1 us at ss_cold) and VCS (preset only while EN is low) need that time. With EN
sooner, the start proof can miss its 32-cycle window, as it does at ss_cold
with EN raised 0.2 us after the supplies: the start is then refused and the
converter stays off until EN is toggled. Control blocks alone (schematic; a
copy of benches/start_variant.sp with VIN and VCTL ramped from 0 V in 0.1
us, nominal devices, 2026-12-25), EN 2 us after the supplies: RUN 0.670 /
0.720 / 0.670 us after EN with VC at RUN 0.404 / 0.395 / 0.403 VCTL (other
delays: docs/failures.md, and the whole grid in 359a503's message).

The averaged start-up deck (`make unit-softstart`, tt, present circuit),
which begins at the operating point with EN low and VC at rest, gives a
coil peak of 146.1 mA, settling in 5.15 us and a peak of 1.019 V.

### Loss table (schematic bridge, circuit before C1 was halved)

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
outputs 0.37 and 0.27 ns with no overlap (`make unit-path`); ramp swing 0.332 V,
slope 6.64 V/us, 37 uA from VCTL with the 4.4 uA of IB (`make unit-ramp`, present circuit); the Type-III network's
zeros at 305 and 173 kHz and poles at 6.61 and 16.5 MHz (`make unit-type3`,
present circuit).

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
schematic's estimates of 300, 150, 150, 80, 80, 300 and 500 fF. Magic
gives one device a finger (1573 against the schematic's 18);
layout/merge_extracted.py merges each finger set into one device with m =
the finger count (the kit divides the outer fringe by ng, so ng would lose
14-37 % of the gate capacitance), and `make check-bridge` holds the merged
netlist's R_P, R_N and node capacitances to Magic's flat one (0.000 % at
three corners). Every converter row simulates the merged extraction
([[cell]] bridge with layout and parasitics = "c" in
signoff/yuccabuck.toml).

The extracted bridge beside its schematic (the schematic with its
estimated wire loads):

| figure | schematic | extracted | runs |
|---|---|---|---|
| R_P / R_N at 30 mA, tt | 1.294 / 0.377 ohm | 1.294 / 0.377 ohm (no wire resistance: C only) | bridge_ron bench; signoff/bridge.toml |
| gate charge Q_GP / Q_GN, tt | 6.29 / 6.51 pC | 5.35 / 7.05 pC | function deck's gate currents, corners work (docs/failures.md) |
| LX / GP / GN capacitance | 300 / 150 / 150 fF (estimates) | 1207 / 376 / 367 fF | signoff extract |
| function deck's power balance at 30 mA, tt / ss_cold / ff_hot, same circuit (before C1 was halved) | 90.91 / 90.68 / 89.74 % | 91.03 / 90.76 / 89.74 % | signoff sim function, 2026-12-23 |
| the same on the present circuit | - | 90.62 / 90.32 / 90.07 % | sim, function |
| efficiency row at tt, -20 / 27 / 85 C | 91.05 / 90.84 / 90.85 % (earlier circuit, trap at 1e-4) | 90.92 / 90.67 / 90.44 % | make long-efficiency |

## Wall times

Each converter deck steps at most 0.1 ns with method gear at reltol 1e-3
(design review L3; before, trap at 1e-4 with 50 ps steps), about 5 minutes
per simulated microsecond on one core, switching or not: the step cap, not
the circuit, sets most of the time points (at least 10,000 per us). The
function and start-up decks step at most 50 ps (design review R7): at
0.1 ns the function deck stopped at a TRIP edge in CI's run on 37d9599.
The function deck at 50 ps took 28.7 minutes at tt (plain ngspice on
CI's run.sp, beside five other runs; 18-21 minutes for the 0.1 ns
variants beside it) and 31 / 38 / 38 minutes for function_vin_low,
ss_cold and ff_hot (`signoff sim`, eight runs on eight cores), with OUT
0.99331 / 0.99925 / 0.99936 V against 0.99317 / 0.9994 / 0.9992 V at
0.1 ns in CI.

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
| function | 3 us at the 50 ps cap (R7) | 49.4 min; function_vin_low 48.2 min | 52.7 min | 50.6 min (CI's run on d8d682d, each beside seven other runs; 28.7 / 38 / 38 min on 2026-12-24, 15.5-17.3 min at the 0.1 ns cap before R7) | CI |
| start_states and idle | 1.1 us + 3 x 0.25 us; 3 us | 17.4-18.1 min for start_states at the three corners, 17.4 min for idle (CI's run on d8d682d) | | | CI |
| ea, bias | AC; 4 us | under 0.2 min each (CI's run on d8d682d) | | | CI |
| loop at the 24 crossings and the 3 corners | 27 AC runs, each after a 2.05 us ramp | 57 CPU-minutes for the 27 (1.7-2.4 min each) in CI's run on d8d682d | | | CI |
| start_variant | 1.2 us, 8 samples | - | 8.4-14.6 min each, 80 CPU-minutes (CI's run on d8d682d) | - | CI |
| path | 195 ns, three path copies with the bridge; 72 runs (8 samples, 3 corners, 3 supply conditions) | 291 CPU-minutes for the 72 (1.6-5.1 min each) in CI's run on 359a503; `make long-path CORNER=tt` on 1c7e247's circuit: its 24 runs in 15.0 minutes (107 CPU-minutes), every figure as in that CI run | | | make long-path CORNER=C |
| efficiency | 3 us at each of 3 temperatures | 45 min for the three side by side (trap, 1e-4) | 36 min (trap, 1e-4) | 43 min (trap, 1e-4) | make long-efficiency |
| loadstep | 6 us | 77 min (trap, 1e-4) | 44.5 min (46 min with the L9 detector) | 44.5 min | make long-loadstep |
| startup | 12.6 us (10.5 us from EN), gear at 1e-3, 50 ps cap | 198 min, the three side by side, beside CI for 102 min (2026-12-26) | 197 min | 205 min | make long-startup |
| regulation | 2 us + DC, a sample | 51 min for 8 samples, 2 at a time | 43 min for 8 samples, 2 at a time | 27 min for 8 samples, 3 at a time | make long-regulation |
| loss | 3 us, every block probed | 42 min (trap, 1e-4) | - | - | make loss |
| sweep-bridge | 42 short transients | 3 min on 3 cores | - | - | make sweep-bridge |
| bridge (drawn) | DRC, LVS, extraction, on-resistance | about 1.5 min for signoff/bridge.toml; make layout 3 s | | | CI |

Sign-off (`make signoff`: signoff/bridge.toml, then signoff/yuccabuck.toml
with the function rows at three corners and function_vin_low, start_states,
ea, loop and bias at three corners, idle at tt, start_variant with 8
samples at ss_cold, and the midrail and lsh_up rows with 8 samples at each
corner, all side by side on 8 cores). `.ci/run` on a clean clone of d8d682d
(2026-12-26, empty HOME, alone on the machine) took 63.9 minutes, 474
CPU-minutes; the spec check took 3516 s, set by the four function runs
(48-53 minutes each beside seven other runs). CPU-minutes by bench, from
the run folders' times: function 153, start_variant 80, loop 57,
start_states 53, function_vin_low 48, lsh_up 45, idle 17, midrail 7, the
rest 6. Verdicts: SIGNOFF PASS for signoff/bridge.toml; SIGNOFF OPEN for
signoff/yuccabuck.toml with 28 of 44 spec items passed, every failed row in
signoff/pending (the path rows among them, path_lv_stress met outside CI),
its fault caught; the lock check N/A (the clone had no ../shared/lock
beside it). The same benches on c288cf4 took 74.4 minutes the same day.
This is over the 60 minutes the architecture gives CI: the decks with the
whole controller on transistors take 351 of the 466 CPU-minutes (design
review R1, open). With the path bench, 359a503 took
105.6 minutes here on 2026-12-25 (785 CPU-minutes, 291 of them the path
bench's 72 runs) and CI at its landing went past its 120 minutes; the
same benches had taken 57.2 minutes on 65b6984 earlier that day. The
function runs took 48-52 minutes each in 359a503's run, 55-58 in
c288cf4's and 48-53 in d8d682d's: the machine's speed changes from run to
run. The locked rows not in CI need 9
runs of 3 us (efficiency), 24 of 2 us (regulation), 3 of 6 us (loadstep) and
3 of 12.6 us (startup): about 130 simulated us, some 11 core-hours, which is
why they run as make targets; on 2026-12-23 the three loadstep runs took
under an hour side by side beside CI, and on 2026-12-26 the start-up runs
197-205 minutes each.

The controller's gate-level view (design review R1, P1; `make ctrl-gl`,
flow/v2gl.py): the synthesised logic runs in Icarus inside d_cosim with
zero delay, and every pin of the controller is a kit cell on transistors
(the netlist's own readers and drivers at each pin, with the transistor
view's wire loads), so the comparator, ramp, bias and deadtime see real
loads and drivers. Both views of the function deck at tt to 1.5 us
(signoff's run.sp of ab1e2dc at 50 ps, plain ngspice, side by side, load
about 10 on 8 cores):

| | transistor view | gate-level view |
|---|---|---|
| RUN's rise | 670.647 ns | 670.702 ns |
| PWM pulses, 1.2-1.5 us / duty | 6 / 47.17 % | 6 / 47.23 % |
| OUT at 1.5 us | 1.00618 V | 1.00564 V |
| VCTL current, 1.2-1.5 us / in the start proof, 0.2-0.6 us | 206.0 / 189.7 uA | 204.7 / 178.5 uA |
| minutes per simulated us (wall) | 11.0 | 5.6 (ratio 0.51; 0.48 in CPU time) |

PWM rises 0.17 ns early in the gate-level view (no clock-to-Q in its
logic) and its internal logic draws no VCTL current, which is why the rows
that count the controller's power keep the transistor view. The start
variant deck at tt gave RUN at 0.66512 / 0.66519 us in 292 / 99 s. No bench
uses the gate-level view yet.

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
`make long-BENCH CORNER=C` (the benches that do not fit CI yet,
benches/long.toml: efficiency, loadstep, startup, regulation, path and the
other long benches there), `make loss
CORNER=C` (the loss table), `make layout` (the drawn bridge; `make signoff`
builds it too), `make layout-drc` (the kit's KLayout deck on the bridge
alone) and `make layout-png` (docs/bridge_layout.png).

Planted faults (tests/faults/, each a patch whose first lines say it is a
deliberate test bug; `signoff run` applies each to a copy and requires its
row to fail): type3_c1_multiplier.patch (the Type-III network's C1 with m=1
for m=2: loop_pm falls to 38.9-39.5 deg on e80d562's circuit,
signoff/yuccabuck.toml) and
bridge_contact_space.patch (the bridge's source/drain strips 0.1 um short:
86,122 Cnt.f errors in the kit's DRC, signoff/bridge.toml).
