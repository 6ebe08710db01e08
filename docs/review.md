# Review table

One row for each finding of the plan's design review (F1-F10), each case of
the second review of the plan (C1-C4) and each finding of the review of the
first landing (L1-L11): the bench, test or run that covers it and what it
showed. "Not run yet" says why. Every figure here comes from the schematic
(xschem netlists with their estimated wire loads, the controller as
synthesised sg13g2 cells with wire loads by fan-out); nothing is drawn or
extracted yet, and no figure comes from a model.

## Findings of the plan's review

| finding | fix in the design | covered by | result |
|---|---|---|---|
| F1 PWM flop never sets | rtl/yuccabuck_ctrl.sv: PWM loaded at RST falling when TRIP is low, cleared by TRIP or RUN low, output gated by RST | benches/function.sp (post: PWM pulses per us) | 20 PWM pulses per us once RUN is high at tt, ss_cold and ff_hot (`signoff sim signoff/yuccabuck.toml function --corner C`, post script) |
| F2 error amplifier too slow | ota GBW target 60 MHz at ss_cold, network poles near 5 MHz | benches/ea.sp, benches/loop.sp | ea_stability met: 70.5 / 63.8 / 71.5 deg at tt / ss_cold / ff_hot; loop_pm met: 55.2 / 54.4 / 54.6 deg, crossover 0.90 / 0.99 / 0.81 MHz, with the redrawn ramp (`signoff sim signoff/yuccabuck.toml ea loop --corner tt,ss_cold,ff_hot`). The ota's own GBW (47.7 MHz tt, 37 MHz ss_cold in its unit deck) stays listed (ota_gbw) |
| F3 dead time through cross-domain sensing | deadtime cell in the VCTL domain, identical lsh_up, nol, drv paths | `make unit-path` at tt; function deck | unit deck: 0.37 ns (HS off to LS on) and 0.27 ns (LS off to HS on) at the drv outputs, no overlap; converter, bridge gates, GN off to GP on / GP off to GN on: 0.14 / 0.33 ns at tt, 0.28 / 0.47 ns at ss_cold, 0.084 / 0.21 ns at ff_hot: never overlapping, under 0.2 ns at tt and ff_hot (listed, dead_time); the sweep of VC across the ramp is not run yet |
| F4 cascode devices over-stressed | keepers on both inner nodes, decap >= 300 pF | function deck (largest terminal-pair voltages, last us) | largest in the last us, edges included: MP2 VDS 1.88 / 2.03 / 1.74 V at tt / ss_cold / ff_hot, MN2 1.35 / 1.29 / 1.39 V, MP1 up to 1.33 V: over 1.32 V, and MP2 over BVDSS's 2.0 V minimum at ss_cold; listed (bridge_stress); the 3 mA runs and the time above 1.32 V are not printed yet |
| F5 mid-rail budgets | N and P stacks equal (gate charge 6.6 and 6.1 pC), VMID decoupling split | `make sweep-bridge` (net VMID current); function deck (VMID mean and ripple) | sweep: 9.6 uA net into VMID at the picked 3600u; converter: VMID mean 1.086 / 1.006 / 1.170 V (-1.2 / +0.6 / -2.5 %) and ripple 62 / 53 / 76 mV at tt / ss_cold / ff_hot: ripple over 60 mV at tt and ff_hot (listed, vmid_ripple); the follower's sink current is not printed yet |
| F6 VIN before VCTL | lsh_up holds "off" while VCTL is absent (and now while IN is low) | `make unit-lsh_up` | with VCTL stepped to 0 while on: off in 4.4 ns (HS) and 2.2 ns (LS) at tt; the power-sequence deck comes with the corners work |
| F7 start without a working loop | BOK reset, HOLD, 8-cycle TRIP proof, CLKOK | function and start_states decks (RUN rises after the proof) | RUN rises 0.67 us after EN at tt and ff_hot, 1.02 us at ss_cold; the start-variant deck is not written yet (corners work) |
| F8 ota input headroom | PMOS pair with an hv PMOS tail from VIN | ea bench at ss_cold | ea_stability met at ss_cold (63.8 deg); the tail's VDS - VDSAT print is not in the bench yet |
| F9 no reverse-current limit | CLKOK and EN switch both sides off; datasheet states the sequences | EN-at-peak deck | not run yet: comes with the corners work |
| F10 simulation time | 50 ps maximum step, clock-gated controller, benches kept to their budgets | wall times in the README | README, "Wall times" |

## Cases of the second review

| case | fix in the design | covered by | result |
|---|---|---|---|
| C1 off-state pre-charge through the N keeper | N keeper is two series PMOS, gated by GN and by KN = NOT HSK (HSK = HSON): it conducts only while the high side is commanded on | `make unit-bridge`, off-state copy | OUT 0.11 mV after 2 us from 0 V with both halves off (earlier run of the unit deck); the converter-level disabled, unloaded run is not written yet (listed) |
| C2 start proof blocked by comparator offset | HOLD pins VC at 7/12 VCTL, the middle of the ramp (valley 5/12 VCTL): 0.2 V of overdrive at 1.2 V, 0.18 V at 1.1 V | function and start_states decks at tt (TRIP toggles, RUN rises) | RUN rose at tt; the start-variant deck with 8 mismatch samples at ss_cold comes with the corners work |
| C3 restart with VREF already up | ctrl latches off after a VINOK or CLKOK dropout, and when the start misses a 32-cycle window after EN, until EN toggles | logic bench | in the RTL; the logic bench is not written yet (listed) |
| C4 non-overlap under mismatch | matched paths | mismatch run of the path at VIN 2.0 V, VCTL 1.1 and 1.3 V | not run yet (listed) |

## Findings of the review of the first landing

| finding | fix | covered by | result |
|---|---|---|---|
| L1 high side on at start | lsh_up off state by level: while IN is low (and with VCTL absent) MPU raises N and MNF holds the latch off; no deck sets a latch or logic node except start_states | `make unit-lsh_up`; benches/start_states.sp (row start_states) | unit deck from its own operating point: outputs off at 20 ns, 0.2 nA while off, 5.4 uA while on; start_states at tt: from both halves on, GP back within 0.1 V of VIN in 0.81 ns; worst error from 50 ns to RUN over the four start states 16.9 mV (row met, at most 0.1 V); RUN at 0.67 us, then LX switches every cycle |
| L2 output capacitor started empty | .ic on OUT with the ESR node at 0 V, on VC, the Type-III nodes and VMID | function deck | OUT 1.035 V at 0 and about 1.0 V when RUN rises; mean over 2.5-3 us 1.0115 / 1.0120 / 1.0118 V at tt / ss_cold / ff_hot |
| L3 CI time | gear at reltol 1e-3 with a 0.1 ns step cap in every converter deck (was trap at 1e-4 with 50 ps); clock gating; benches that do not fit run as make targets (benches/long.toml) | the function deck at tt, ss_cold and ff_hot with both settings (README, "Wall times") | 15.5-17.3 minutes a corner against 33.8-38.3; OUT within 0.37 mV, VMID within 0.3 mV, the power balance within 0.02 points; the loss deck and one regulation sample with mismatch do not run with it (trap kept for the loss deck) |
| L4 schematics cannot be read | - | - | not done: the cells are still drawn as label grids; redrawn with the datasheet work (pending row xschem_generators) |
| L5 bridge sizing had no run | `make sweep-bridge` | its table in the README | least loss at 3529u with both stacks equal; cell set to 3600u (R_P 1.29 ohm, R_N 0.38 ohm) |
| L6 comparator at the ramp valley, ss_cold | - | pwm_comp unit deck at ss_cold | not run yet: corners work; HOLD now sits mid-ramp, which moves the comparator's common mode up by 0.1 V |
| L7 ea bench open at DC | FB closed at DC through an averaged converter; loop probed by voltage and current injection | benches/ea.sp | VC at 0.683 / 0.702 / 0.668 V and FB at 0.9996 / 1.0000 / 0.9990 V at tt / ss_cold / ff_hot; samples in the corners work |
| L8 deck stops at logic edges | wire loads on every controller net (flow/v2spice.py, by fan-out); 100 pF VCTL decoupling on the die; a step cap (50 ps with trap, 0.1 ns with gear at 1e-3, L3) | function, start_states and idle decks | the function deck ran to its end at all three corners with both settings, start_states and idle at tt (docs/failures.md lists what did not cure it); ss_cold also needed the NI leaker for its operating point; the start-up deck at ss_cold found no operating point with trap at 1e-4 (all states at 0 V) |
| L9 VINOK margin | midrail: the VMID sense NMOS five times wider, its degeneration split into RS (41k) and RH (82k), RH shorted by MNH while VINOK is high (hysteresis), the first inverter's pull-down L=10u into 200 fF (VINOK falls 92-123 ns after VMID, about two cycles) | detector hand runs (tt, ss_cold, ff_hot and VCTL 1.1/1.3 V crossings); `make unit-midrail`; function deck at every corner (prints vinok_min_v, vmid_min_v) | before: VINOK rose at VIN 2.03 V at ss_cold, and in the loadstep deck at ss_cold VINOK fell at 1.40 us after VMID dipped to 0.977 V, so RUN latched off; now: rises at VMID 0.69 / 0.79 / 0.55 V (VIN 1.38 / 1.58 / 1.11 V) at tt / ss_cold / ff_hot, 0.88 V (VIN 1.77 V) at ss, -20 C, VCTL 1.3 V, hysteresis 56-159 mV, 60 ns dips rejected (ideal VMID source); unit deck at tt: VIN 1.37 V (was 1.80 V); function deck: VINOK never below 1.199 / 1.099 / 1.298 V after RUN with VMID down to 1.041 / 0.966 / 1.110 V, RUN at 0.67 us at every corner (ss_cold was 1.02 us); 8 mismatch samples of the unit deck not run yet |
| L10 VCTL lost while on | the level off state of L1 works with VCTL absent | `make unit-lsh_up` (tt) | off in 4.4 ns (HS) and 2.2 ns (LS) after VCTL falls; ss_cold and the converter run: corners work |
| L11 slow recovery, no loss table | HOLD level mid-ramp, deck from the loop's operating point; benches/loss.sp (the function deck with every block probed, `make loss`) | function deck at every corner; loss deck at tt | OUT 1.0115 / 1.0117 / 1.0114 V over 2.5-3 us at tt / ss_cold / ff_hot, a slow tail from the network's 117 kHz zero; the loss table (README) puts 1.93 mW on the die at tt: bridge 1.50 (P conduction 0.57, N 0.14, the rest 0.79), ota 0.21, pwm_comp 0.07, midrail 0.04; it comes from the loss deck, not from CI's function run |

## Runs of the corners work (2026-12-23), not yet folded into the rows above

The rows above predate these runs; where they differ, these stand. Runs by
`signoff sim` unless named; "extracted" is the drawn bridge in the converter.

| finding or case | covered by | result |
|---|---|---|
| F3, C4 non-overlap and dead time | benches/path.sp, 8 samples at every corner and at VIN 2.0 V with VCTL 1.1 / 1.3 V (CI run of fd24fd8) | no overlap in any sample; dead time under 0.2 ns at ff_hot (0.194 ns) and, with VMID 5 % off, 0.12-0.15 ns at ff_hot and over 0.5 ns at tt (0.57-0.62 ns): listed |
| F6 power sequences, C1 off pre-charge | benches/power_seq.sp (long bench, five sequences, three corners) | GN held at every corner; GP 1.01 V below VIN for 3.3-3.7 ns on a 10 ns VIN edge at ss_cold; disabled unloaded OUT 0.262 V at ff_hot; listed |
| F7, C2 start proof | benches/start_variant.sp, 8 samples at ss_cold (CI) | nominal ss_cold: RUN 0.665 us after EN, HOLD 202 mV above the valley; rows in CI's run of fd24fd8 |
| C3 restart | benches/dropout.sp at tt (long bench) | RUN off 112 ns after VIN sags to 0.8 V and 202 ns after CLK stops; latched off after both return; restarts 0.67 us after EN toggles |
| F9 EN at the coil's peak | benches/en_fall.sp at tt (long bench) | ran, printed no figures (not yet read): open |
| L9 VINOK | benches/midrail.sp, 8 samples, every corner, VCTL 1.1 / 1.3 V | rise at VIN 1.00-1.76 V, hysteresis 0.080-0.333 V, filter 92-124 ns: met |
| L10 VCTL lost | benches/lsh_up.sp, 8 samples; benches/vctl_loss.sp at ss_cold | shifter off in 5.5-6.3 ns at ss_cold; converter both stacks off in 8.2 ns (high side on) and 3.9 ns (low side on) |
| start-up (rows startup_settle, startup_peak) | make long-startup, extracted, C1 halved | 6.27 / 6.92 / 6.02 us and 1.041 / 1.049 / 1.039 V at tt / ss_cold / ff_hot: met outside CI |
| L7 ea bench with samples | - | not run yet (listed) |
