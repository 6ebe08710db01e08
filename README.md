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

The converter is not assembled yet, so no converter figure exists. The cells
built so far are first cuts, each with a unit deck at tt (`make unit-CELL`):
bridge (with its last driver stages, keepers and the HSK-gated N keeper),
decap, deadtime, lsh_up, nol, drv and pwm_comp. The controller logic is
written (rtl/yuccabuck_ctrl.sv) and synthesised by Yosys to sg13g2 cells,
whose transistors the converter decks are to simulate. Every row of the
specification, and every cell, fault and finding not yet built or met, is listed
in signoff/pending, which CI prints.

| figure | value | run | source |
|---|---|---|---|
| dead times at the drv outputs, tt | 0.35 ns and 0.26 ns, no overlap | `make unit-path` | schematic |
| bridge off-state output after 2 us from 0 V | 0.11 mV | `make unit-bridge` | schematic |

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
