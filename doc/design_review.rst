Design review
=============

The table keeps every finding of the design reviews: the plan's review (F1-F10),
the second review of the plan (C1-C4), the review of the first landing (L1-L11),
the review of the corners landing (R1-R7), the review of the revised plan
(P1-P5) and the findings on the landed circuit (S1-S4). Each row gives the failing case, its severity, the fix or the reason
for none, and the bench or run that covers it with its result.

Runs are named as follows. "CI" is ``.ci/run`` on a clean clone of the commit
that the README names; "sim" is ``signoff sim signoff/yuccabuck.toml BENCH
--corner C``; "long" is ``signoff sim benches/long.toml BENCH --corner C``
(``make long-BENCH CORNER=C``). A row that names an earlier circuit was not
rerun since. "Extracted" means the converter simulated the drawn bridge
(capacitance only); every other cell is schematic. No figure comes from a model,
which is not written yet. Corners are tt / ss_cold / ff_hot unless named.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - case
     - severity
     - fix
     - run and result
   * - F1 PWM flop never sets
     - severe
     - rtl/yuccabuck_ctrl.sv: PWM loaded at RST falling when TRIP is low, cleared by TRIP or RUN low, output gated by RST
     - function deck (post: PWM pulses per us), CI: 20 pulses per us once RUN is high at every corner, extracted; the logic bench is not written yet (listed, logic_bench)
   * - F2 error amplifier too slow
     - major
     - ota GBW aimed at 60 MHz at ss_cold, network poles near 5 MHz, C1 halved (zeros 230 kHz)
     - ea and loop benches, CI: ea_stability 71.7 / 65.0 / 72.6 deg; loop_pm 47.9 / 48.0 / 45.9 deg, crossover 0.90 / 0.99 / 0.81 MHz: met; the ota's own GBW (47.7 MHz tt, 37 MHz ss_cold, unit deck) stays listed (ota_gbw)
   * - F3 dead time through cross-domain sensing
     - major
     - deadtime cell in the VCTL domain, identical lsh_up, nol, drv paths
     - function deck (CI, extracted); path bench with 8 samples at each corner (CI at tt, sim at ss_cold and ff_hot): converter at the path bench's replica thresholds (R6): GN off to GP on / GP off to GN on 0.210 / 0.515, 0.392 / 0.687, 0.172 / 0.323 ns, so the pair misses 0.2-0.5 ns at every corner (listed, dead_time); path bench: the four dead-time rows miss at some corner (0.126-1.133 ns over corners, VMID +/-5 % and samples) and an overlap of up to 0.103 ns at ff_hot (the LS gate lifted past its threshold as LX rises); three attempts of a branch in docs/failures.md, none merged; listed
   * - F4 cascode devices over-stressed
     - severe
     - keepers on both inner nodes, decap >= 300 pF
     - function deck (CI, extracted): largest terminal-pair voltages, steady voltages 3 ns before each turn-on, time over 1.32 V a cycle; en_fall (long): steady at most 1.27 V (MP1 at ff_hot): under 1.32 V at every corner; over the whole run from t = 0: MP2 drain-source 1.98 / 2.02 / 1.88 V, over 1.65 V, above 1.32 V for 0.16 / 0.68 / 0.12 ns a cycle; MN2 gate-source up to 1.66 V; listed (bridge_stress); EN falling: see F9
   * - F5 mid-rail budgets
     - major
     - N and P stacks equal in the schematic, VMID decoupling split; the shunt's onset set by a replica of the divider current
     - function deck (CI, extracted); midrail bench, 8 samples a corner: VMID mean -4.6 / -2.1 / -5.0 % (at ff_hot on the 5 % limit; extracted gate charges 5.35 / 7.05 pC unbalance it; listed, vmid_mean), ripple 38.8 / 33.0 / 46.8 mV (met since VIN's package inductance got its 1 ohm, R7); midrail rows met at every corner; 16.96-17.79 uA from VIN at tt (budget 20), 35.4-36.4 uA at ff_hot
   * - F6 VIN before VCTL
     - severe
     - lsh_up holds "off" while VCTL is absent and while IN is low
     - lsh_up bench 8 samples a corner (CI at tt, sim); vctl_loss and power_seq (long): lsh_up off 2.41-2.68 ns after VCTL is lost at tt, up to 6.32 ns at ss_cold (row, 10 ns: met); converter with VCTL lost at ss_cold (earlier circuit): both stacks off in 8.2 / 3.9 ns; power sequences (earlier circuit): GP 1.01 V below VIN for 3.3-3.7 ns on a 10 ns VIN edge at ss_cold, disabled unloaded OUT 0.262 V at ff_hot (0.269 V after the mid rail change): listed (power_seq_gp, power_seq_out)
   * - F7 start without a working loop
     - severe
     - BOK reset, HOLD, 8-cycle TRIP proof, CLKOK
     - start_variant, 8 samples at ss_cold (CI); dropout (long, tt, earlier circuit): RUN 0.665-0.865 us after EN, HOLD 180-241 mV above the ramp's valley, no latch-off: met; after CLK stops RUN falls in 202 ns and stays off until EN toggles
   * - F8 ota input headroom
     - major
     - PMOS pair with an hv PMOS tail from VIN
     - ea bench at ss_cold (CI): ea_stability 65.0 deg at ss_cold; the tail's VDS - VDSAT is not printed
   * - F9 no reverse-current limit
     - major
     - CLKOK and EN switch both sides off; the sequences for the datasheet
     - en_fall (long, tt): EN armed by PWM, falling at the coil's peak and valley at 30 and 3 mA: one case run to its end, by an earlier two-run version of the deck on 40f1862's circuit (EN at the first PWM fall after 1.0 us, 30 mA, tt, extracted): coil at 63.1 mA (the loop not yet settled), LX -0.55 to 2.11 V, largest device voltage 1.640 V (MP2, under F4's 1.65 V by 10 mV), 1.09 V 50 ns later, both stacks off in 1.97 ns; the committed four-case deck timed out at 120 minutes beside CI (not run to its end): listed (f9_en_fall)
   * - F10 simulation time
     - major
     - 0.1 ns step cap with gear at 1e-3, clock-gated controller, benches kept to their budgets
     - README, "Wall times": CI within 60 minutes (README)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - case
     - severity
     - fix
     - run and result
   * - C1 off-state pre-charge through the N keeper
     - major
     - N keeper is two series PMOS gated by GN and by KN = NOT HSK: it conducts only while the high side is commanded on
     - power_seq (long, earlier circuit): disabled, unloaded converter: OUT 11 mV at tt, 0.6 mV at ss_cold, 0.262 V at ff_hot (0.269 V after the mid rail change): the keeper path is closed; the ff_hot figure is the off P stack's leakage into the 102 kohm divider, listed (power_seq_out)
   * - C2 start proof blocked by comparator offset
     - major
     - HOLD pins VC at 7/12 VCTL, mid-ramp (valley 5/12 VCTL)
     - start_variant, 8 samples at ss_cold (CI): HOLD 180-241 mV above the valley, TRIP toggles through the proof, RUN 0.665-0.865 us after EN: met
   * - C3 restart with VREF already up
     - major
     - ctrl latches off after a VINOK or CLKOK dropout, and when the start misses a 32-cycle window after EN, until EN toggles
     - dropout (long, tt, earlier circuit); logic bench not written yet: RUN falls 112 ns after VIN sags to 0.8 V and 202 ns after CLK stops, stays off after both return, rises 0.67 us after EN toggles; the logic bench is listed (logic_bench)
   * - C4 non-overlap under mismatch
     - severe
     - matched paths
     - path bench, 8 samples at each corner and at VIN 2.0 V with VCTL 1.1 / 1.3 V (CI at tt, sim): no overlap at tt in any sample or VCTL; 0.037 ns at ss_cold with VCTL 1.3 V (3 of 16) and up to 0.103 ns at ff_hot (8 of 8): rows path_overlap and path_overlap_vctl listed

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - case
     - severity
     - fix
     - run and result
   * - L1 high side on at start
     - severe
     - lsh_up off state by level; no deck sets a latch or logic node (start_states starts the latches on by its stimulus)
     - start_states (CI, every corner): worst GP/GN error from 50 ns to RUN 12.5 / 24.4 / 8.9 mV (row, 0.1 V: met); RUN at 0.671 us, then LX switches every cycle
   * - L2 output capacitor started empty
     - minor
     - .ic on OUT with the ESR node at 0 V, on VC, the Type-III nodes and VMID (slow states only)
     - function deck (CI): OUT 1.0028 / 1.0031 / 1.0026 V over 2.5-3 us, extracted
   * - L3 CI time
     - major
     - gear at 1e-3 with a 0.1 ns step cap; benches that do not fit run as make targets
     - README, "Wall times": the function deck at 15.5-17.3 min a corner against 33.8-38.3 (schematic); 53.8 minutes (beside long runs; 42.9 minutes on a6c5e68) for the whole CI on 5cd781a
   * - L4 schematics cannot be read
     - minor
     - -
     - -: not done: the cells are label grids; listed (xschem_generators)
   * - L5 bridge sizing had no run
     - minor
     - ``make sweep-bridge``
     - README table: least loss at 3529u with both stacks equal; cell at 3600u; on the extracted bridge the gate charges part (Q_GP 5.35, Q_GN 7.05 pC), listed under vmid_ripple
   * - L6 comparator at the ramp valley, ss_cold
     - major
     - HOLD mid-ramp moves the comparator's common mode up
     - start_variant at ss_cold (CI): TRIP toggles through the proof in every sample; the pwm_comp unit deck at the valley at ss_cold is in docs/crossings.md (earlier circuit)
   * - L7 ea bench open at DC
     - minor
     - FB closed at DC through an averaged converter
     - ea bench (CI), and rows ea_stability_samples and ea_fb_dc with 8 samples a corner (sim, CI): nominal VC 0.683 / 0.702 / 0.668 V, FB 0.9996 / 1.0000 / 0.9990 V; over 24 samples: phase margin 63.9-74.0 deg, FB 0.9953-1.0022 V (rows, 45 deg and 1.0 V +/- 1 %: met)
   * - L8 deck stops at logic edges
     - severe
     - wire loads on every controller net, VCTL decoupling, a step cap
     - every converter deck: the function, start_states, idle and loadstep decks ran to their ends at every corner; start_variant's operating point needed more DC iterations in one sample (docs/failures.md)
   * - L9 VINOK margin
     - severe
     - midrail detector with hysteresis and a filter longer than a cycle
     - midrail bench, 8 samples a corner at VCTL 1.1 / 1.3 V (CI at tt, sim); function deck: VINOK rises at VIN 1.00-1.44 / 1.59-1.77 V at tt / ss_cold, hysteresis 0.18-0.34 V, filter 92-124 ns: met; in the converter VINOK never below 1.199 / 1.099 / 1.298 V after RUN
   * - L10 VCTL lost while on
     - major
     - lsh_up's level off state works with VCTL absent
     - lsh_up bench (CI at tt, sim); vctl_loss (long, ss_cold, earlier circuit): off within 6.32 ns at ss_cold; converter both stacks off in 8.2 / 3.9 ns with MP2 up to 2.02 V (listed, bridge_stress)
   * - L11 slow recovery, no loss table
     - major
     - HOLD level mid-ramp, C1 halved; loss deck
     - loadstep (long, extracted); loss deck (schematic, earlier circuit): 3 to 30 mA step: 11.43 / 12.39 / 11.54 mV undershoot, 0 us recovery: met; loss table in the README (1.93 mW on the die at tt)
Findings of the review of the corners landing
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - case
     - severity
     - fix
     - run and result
   * - R1 the binding rows cannot run in CI
     - severe
     - in part: a gate-level view of the controller (flow/v2gl.py, `make ctrl-gl`): the synthesised logic in Icarus inside d_cosim, every pin a kit cell on transistors, the same subckt name and ports as the transistor view, for the regulation, load-step and start-up benches (P1); no bench uses it yet, and efficiency, regulation, load step and start-up still run outside CI. CI's time: the path bench's 72 runs moved to make long-path; CI of d8d682d took 63.9 minutes (466 CPU-minutes by the run folders, 351 of them the decks with the controller on transistors), over the 60 allowed
     - function deck at tt to 1.5 us (signoff's run.sp of ab1e2dc, 50 ps, both views side by side, plain ngspice): transistor / gate-level RUN 670.647 / 670.702 ns, PWM 6 / 6 pulses in 1.2-1.5 us, duty 47.17 / 47.23 %, OUT 1.00618 / 1.00564 V, 11.0 / 5.6 minutes per simulated us (ratio 0.51); start_variant at tt: RUN 0.66512 / 0.66519 us, 292 / 99 s: open until the benches use it
   * - R2 a thin-oxide gate sees VIN in lsh_up (MPX)
     - severe
     - N drives only hv gates (MNX, and MPX as a small hv keeper); the fast edges come from pulsed diode mirrors with restores; MNC removed. An hv MPX alone failed the low-side delay (1.55 ns at ss_cold)
     - lsh_up bench, 8 samples a corner at VIN 2.0 and 2.4 V (sim, 954a21b): every lv device's largest pair 1.100-1.300 V steady (row lsh_up_lv_steady, 1.32 V) and 1.27-1.49 V over the whole run (lsh_up_lv_stress, 1.65 V): met at every corner; the other cells read from the path bench: deadtime's low-side NAND3 at 1.32-1.38 V steady (row path_lv_steady, listed)
   * - R4 a current kick when RUN rises
     - severe
     - soft start (spice/softstart.spice): the ota follows a held VC during the proof, its reference then starts from half of FB and follows VREF less the gap it had at RUN while a current from the ramp's mirror (ISS) closes the gap; HOLD acts at the comparator's input (P3, P4)
     - start-up after power-up (long, present circuit, extracted, 2026-12-26): coil peak 193.5 mA at tt, 201.4 mA at ff_hot (row startup_coil_peak, 200 mA: missed, listed; S4), against 291 mA before; settling 5.24 / 5.92 us, peak 1.020 / 1.022 V; ss_cold judged too short by its post script (waveform: 7.72 us, 1.042 V, 157.7 mA; listed); MP2 up to 2.26 V drain to source during the start (listed, bridge_stress)
   * - R5 seven cells simulated without wire loads
     - major
     - fan-out wire loads (1 fF a net plus 0.5 fF a device pin) on every internal net and output of deadtime, lsh_up, nol, drv, ota, pwm_comp, type3 and the soft start
     - path bench, 8 samples a corner (sim, 954a21b) and CI: the dead times moved by 0.03-0.3 ns; path_overlap at ss_cold (up to 0.312 ns), path_overlap_vctl at tt (0.009 ns), path_dead_time_max at tt (0.502 ns) and path_dead_time_vmid_min at ss_cold (-0.048 ns) were met before and are missed now: listed, not retuned
   * - R6 the function deck counts a conducting switch as off
     - major
     - the path bench's replica thresholds (one bridge finger at 0.1 uA times W/L) in the function deck
     - CI, function (extracted): thresholds 0.373 / 0.461 / 0.277 V (N) and 0.412 / 0.515 / 0.298 V (P); GN off to GP on / GP off to GN on 0.210 / 0.515, 0.392 / 0.687, 0.172 / 0.323 ns: the converter's dead times miss 0.2-0.5 ns at every corner (listed, dead_time); F3's "never overlapping" is not claimed
   * - R3 the regulation bench measures settling
     - severe
     - not yet
     - open; listed under regulation
   * - R7 the converter deck fails off the corners
     - severe
     - in part: the VIN source's 0.5 nH gets 1 ohm of loss in parallel (the package's loss), which damps its 400 MHz ring with the die decoupling; the function and start-up decks step at most 50 ps, so that no edge of the controller's logic falls inside one step (at 0.1 ns the PWM flop's clear fell 0.6 V within one step and Newton failed from there down to 1e-22 s). Why Newton fails after such a step, with no state of the circuit to explain it, is not found; the other converter decks keep 0.1 ns until they are rerun
     - function deck at tt stopped at 1.549 us in CI's run on 37d9599 (0.1 ns), while function_vin_low ran there (0.99317 V); with 50 ps: tt to its end (plain ngspice on that run.sp), function_vin_low 0.9933 V, ss_cold 0.99925 V, ff_hot 0.99936 V (signoff sim); start-up at 50 ps ran to 10.5 us at all three corners; efficiency at ff_hot, -20 and 27 C (0.1 ns) stopped and is not rerun: open

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - case
     - severity
     - fix
     - run and result
   * - P1 a gate-level controller in the binding rows
     - major
     - not yet: every converter row runs the whole controller on transistors
     - open (R1)
   * - P2 regulation needs 24 converter runs
     - major
     - not yet
     - open; listed under regulation
   * - P3 HOLD rewrites the loop's slow states
     - major
     - HOLD acts at pwm_comp's input (7/12 VCTL in place of VC); the ota stays in its loop as a follower of the held VC; the function deck switches its load on with RUN, with OUT and the network at their operating point
     - function deck (CI on 937353c, extracted): OUT settles to 0.5 mV 1.75 / 1.80 / 1.75 us after RUN against about 0.5 us; the tail is the loop's slow closed-loop pole near the Type-III zeros, excited by the coil starting from zero at RUN (a 30 mA step): listed (function_settle)
   * - P4 a step-free release alone cannot keep the coil within 200 mA
     - severe
     - soft start with a bounded rate: REF follows VREF's ramp through a capacitor and closes its gap with ISS (about 0.02 V/us)
     - as R4: coil peak 193.5 / 201.4 mA at tt / ff_hot after power-up (startup_coil_peak missed at ff_hot, listed; S4)
   * - P5 start-up and load-step runs too short to judge their limits
     - major
     - the start-up deck lasts 10.5 us and its post script fails when the final window's slope times 0.7 us exceeds 1 mV; the load-step post applies the same test (its deck still ends 3 us after the step, not rerun since); the function post prints its final slope
     - startup after power-up (long, present circuit): final slopes -0.36 / -1.87 / -0.26 mV/us; ss_cold fails the test (run too short, listed); function (CI on 65b6984): -2.27 / -2.18 / +3.46 mV/us over 2.5-3 us, printed without failing (the steady-state rows use their window's mean)

Findings on the landed circuit
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - case
     - severity
     - fix
     - run and result
   * - S1 loop margin at slow-hot and fast-cold crossings
     - severe
     - ramp current from cap_cmim switched capacitors and rsil: swing follows VIN and the network's time constant
     - sim loop, 24 crossings: 46.7-53.5 deg (loop_pm_crossings, met)
   * - S2 start-up claims beyond the bench's sequence
     - minor
     - README names the supported start: output discharged, VIN and VCTL settled before EN
     - none: documents only
   * - S3 start refused with EN soon after the supplies
     - minor
     - README: EN at least 2 us after VIN and VCTL; the 32-cycle start window stated
     - control blocks, supplies ramped, EN 0.2-4 us after: with 2 us, RUN and VC at RUN as from the operating point; what follows differs (S4)
   * - S4 start-up judged from a state power-up does not give
     - major
     - bench ramps the supplies from 0 V, EN 2 us later; README tells why
     - long startup, 2026-12-26: coil peak 193.5 / 201.4 mA at tt / ff_hot (listed)
