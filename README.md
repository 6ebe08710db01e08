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

@@RESULTS@@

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

@@TIMES@@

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
