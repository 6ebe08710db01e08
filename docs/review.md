# Review table

One row for each finding of the plan's design review (F1-F10), each case of
the second review of the plan (C1-C4) and each finding of the review of the
first landing (L1-L11): the fix in the design, the bench or run that covers
it, and what it showed. Runs: "CI" is `.ci/run` on a clean clone of
5cd781a; "sim" is `signoff sim signoff/yuccabuck.toml BENCH --corner C`
on the same circuit; "long" is `make long-BENCH CORNER=C` (benches/long.toml)
on the same circuit unless a row names an earlier one. "Extracted" means the
converter simulated the drawn bridge (C only); every other cell is schematic.
No figure here comes from a model (not written yet). Corners are tt /
ss_cold / ff_hot unless named.

## Findings of the plan's review

| finding | fix in the design | covered by | result |
|---|---|---|---|
| F1 PWM flop never sets | rtl/yuccabuck_ctrl.sv: PWM loaded at RST falling when TRIP is low, cleared by TRIP or RUN low, output gated by RST | function deck (post: PWM pulses per us), CI | 20 pulses per us once RUN is high at every corner, extracted; the logic bench is not written yet (listed, logic_bench) |
| F2 error amplifier too slow | ota GBW aimed at 60 MHz at ss_cold, network poles near 5 MHz, C1 halved (zeros 230 kHz) | ea and loop benches, CI | ea_stability 71.7 / 65.0 / 72.6 deg; loop_pm 47.9 / 48.0 / 45.9 deg, crossover 0.90 / 0.99 / 0.81 MHz: met; the ota's own GBW (47.7 MHz tt, 37 MHz ss_cold, unit deck) stays listed (ota_gbw) |
| F3 dead time through cross-domain sensing | deadtime cell in the VCTL domain, identical lsh_up, nol, drv paths | function deck (CI, extracted); path bench with 8 samples at each corner (CI at tt, sim at ss_cold and ff_hot) | converter: GN off to GP on / GP off to GN on 0.223 / 0.557, 0.351 / 0.682, 0.217 / 0.407 ns, never overlapping; path bench: the four dead-time rows miss at some corner (0.126-1.133 ns over corners, VMID +/-5 % and samples) and an overlap of up to 0.103 ns at ff_hot (the LS gate lifted past its threshold as LX rises); three attempts of a branch in docs/failures.md, none merged; listed |
| F4 cascode devices over-stressed | keepers on both inner nodes, decap >= 300 pF | function deck (CI, extracted): largest terminal-pair voltages, steady voltages 3 ns before each turn-on, time over 1.32 V a cycle; en_fall (long) | steady at most 1.27 V (MP1 at ff_hot): under 1.32 V at every corner; transients: MP2 VDS 1.88 / 1.97 / 1.81 V, over 1.65 V, above 1.32 V for 0.11 / 0.56 / 0.08 ns a cycle; MN2 up to 1.40 V; listed (bridge_stress); EN falling: see F9 |
| F5 mid-rail budgets | N and P stacks equal in the schematic, VMID decoupling split; the shunt's onset set by a replica of the divider current | function deck (CI, extracted); midrail bench, 8 samples a corner | VMID mean -4.7 / -2.0 / -4.7 %, ripple 61.3 / 51.2 / 75.4 mV (over 60 mV at tt and ff_hot; extracted gate charges 5.35 / 7.05 pC unbalance it; listed, vmid_ripple); midrail rows met at every corner; 16.96-17.79 uA from VIN at tt (budget 20), 35.4-36.4 uA at ff_hot |
| F6 VIN before VCTL | lsh_up holds "off" while VCTL is absent and while IN is low | lsh_up bench 8 samples a corner (CI at tt, sim); vctl_loss and power_seq (long) | lsh_up off 2.41-2.68 ns after VCTL is lost at tt, up to 6.32 ns at ss_cold (row, 10 ns: met); converter with VCTL lost at ss_cold (earlier circuit): both stacks off in 8.2 / 3.9 ns; power sequences (earlier circuit): GP 1.01 V below VIN for 3.3-3.7 ns on a 10 ns VIN edge at ss_cold, disabled unloaded OUT 0.262 V at ff_hot (0.269 V after the mid rail change): listed (power_seq_gp, power_seq_out) |
| F7 start without a working loop | BOK reset, HOLD, 8-cycle TRIP proof, CLKOK | start_variant, 8 samples at ss_cold (CI); dropout (long, tt, earlier circuit) | RUN 0.665-0.865 us after EN, HOLD 180-241 mV above the ramp's valley, no latch-off: met; after CLK stops RUN falls in 202 ns and stays off until EN toggles |
| F8 ota input headroom | PMOS pair with an hv PMOS tail from VIN | ea bench at ss_cold (CI) | ea_stability 65.0 deg at ss_cold; the tail's VDS - VDSAT is not printed |
| F9 no reverse-current limit | CLKOK and EN switch both sides off; the sequences for the datasheet | en_fall (long, tt): EN armed by PWM, falling at the coil's peak and valley at 30 and 3 mA | one case run to its end, by an earlier two-run version of the deck on 40f1862's circuit (EN at the first PWM fall after 1.0 us, 30 mA, tt, extracted): coil at 63.1 mA (the loop not yet settled), LX -0.55 to 2.11 V, largest device voltage 1.640 V (MP2, under F4's 1.65 V by 10 mV), 1.09 V 50 ns later, both stacks off in 1.97 ns; the committed four-case deck timed out at 120 minutes beside CI (not run to its end): listed (f9_en_fall) |
| F10 simulation time | 0.1 ns step cap with gear at 1e-3, clock-gated controller, benches kept to their budgets | README, "Wall times" | CI within 60 minutes (README) |

## Cases of the second review

| case | fix in the design | covered by | result |
|---|---|---|---|
| C1 off-state pre-charge through the N keeper | N keeper is two series PMOS gated by GN and by KN = NOT HSK: it conducts only while the high side is commanded on | power_seq (long, earlier circuit): disabled, unloaded converter | OUT 11 mV at tt, 0.6 mV at ss_cold, 0.262 V at ff_hot (0.269 V after the mid rail change): the keeper path is closed; the ff_hot figure is the off P stack's leakage into the 102 kohm divider, listed (power_seq_out) |
| C2 start proof blocked by comparator offset | HOLD pins VC at 7/12 VCTL, mid-ramp (valley 5/12 VCTL) | start_variant, 8 samples at ss_cold (CI) | HOLD 180-241 mV above the valley, TRIP toggles through the proof, RUN 0.665-0.865 us after EN: met |
| C3 restart with VREF already up | ctrl latches off after a VINOK or CLKOK dropout, and when the start misses a 32-cycle window after EN, until EN toggles | dropout (long, tt, earlier circuit); logic bench not written yet | RUN falls 112 ns after VIN sags to 0.8 V and 202 ns after CLK stops, stays off after both return, rises 0.67 us after EN toggles; the logic bench is listed (logic_bench) |
| C4 non-overlap under mismatch | matched paths | path bench, 8 samples at each corner and at VIN 2.0 V with VCTL 1.1 / 1.3 V (CI at tt, sim) | no overlap at tt in any sample or VCTL; 0.037 ns at ss_cold with VCTL 1.3 V (3 of 16) and up to 0.103 ns at ff_hot (8 of 8): rows path_overlap and path_overlap_vctl listed |

## Findings of the review of the first landing

| finding | fix | covered by | result |
|---|---|---|---|
| L1 high side on at start | lsh_up off state by level; no deck sets a latch or logic node (start_states starts the latches on by its stimulus) | start_states (CI, every corner) | worst GP/GN error from 50 ns to RUN 12.5 / 24.4 / 8.9 mV (row, 0.1 V: met); RUN at 0.671 us, then LX switches every cycle |
| L2 output capacitor started empty | .ic on OUT with the ESR node at 0 V, on VC, the Type-III nodes and VMID (slow states only) | function deck (CI) | OUT 1.0028 / 1.0031 / 1.0026 V over 2.5-3 us, extracted |
| L3 CI time | gear at 1e-3 with a 0.1 ns step cap; benches that do not fit run as make targets | README, "Wall times" | the function deck at 15.5-17.3 min a corner against 33.8-38.3 (schematic); 53.8 minutes (beside long runs; 42.9 minutes on a6c5e68) for the whole CI on 5cd781a |
| L4 schematics cannot be read | - | - | not done: the cells are label grids; listed (xschem_generators) |
| L5 bridge sizing had no run | `make sweep-bridge` | README table | least loss at 3529u with both stacks equal; cell at 3600u; on the extracted bridge the gate charges part (Q_GP 5.35, Q_GN 7.05 pC), listed under vmid_ripple |
| L6 comparator at the ramp valley, ss_cold | HOLD mid-ramp moves the comparator's common mode up | start_variant at ss_cold (CI) | TRIP toggles through the proof in every sample; the pwm_comp unit deck at the valley at ss_cold is in docs/crossings.md (earlier circuit) |
| L7 ea bench open at DC | FB closed at DC through an averaged converter | ea bench (CI), and rows ea_stability_samples and ea_fb_dc with 8 samples a corner (sim, CI) | nominal VC 0.683 / 0.702 / 0.668 V, FB 0.9996 / 1.0000 / 0.9990 V; over 24 samples: phase margin 63.9-74.0 deg, FB 0.9953-1.0022 V (rows, 45 deg and 1.0 V +/- 1 %: met) |
| L8 deck stops at logic edges | wire loads on every controller net, VCTL decoupling, a step cap | every converter deck | the function, start_states, idle and loadstep decks ran to their ends at every corner; start_variant's operating point needed more DC iterations in one sample (docs/failures.md) |
| L9 VINOK margin | midrail detector with hysteresis and a filter longer than a cycle | midrail bench, 8 samples a corner at VCTL 1.1 / 1.3 V (CI at tt, sim); function deck | VINOK rises at VIN 1.00-1.44 / 1.59-1.77 V at tt / ss_cold, hysteresis 0.18-0.34 V, filter 92-124 ns: met; in the converter VINOK never below 1.199 / 1.099 / 1.298 V after RUN |
| L10 VCTL lost while on | lsh_up's level off state works with VCTL absent | lsh_up bench (CI at tt, sim); vctl_loss (long, ss_cold, earlier circuit) | off within 6.32 ns at ss_cold; converter both stacks off in 8.2 / 3.9 ns with MP2 up to 2.02 V (listed, bridge_stress) |
| L11 slow recovery, no loss table | HOLD level mid-ramp, C1 halved; loss deck | loadstep (long, extracted); loss deck (schematic, earlier circuit) | 3 to 30 mA step: 11.43 / 12.39 / 11.54 mV undershoot, 0 us recovery: met; loss table in the README (1.93 mW on the die at tt) |
