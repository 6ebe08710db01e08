# Review table

One row for each finding of the plan's design review (F1-F10) and each case of
the second review of the plan (C1-C4): the bench, test or run that covers it
and what it showed. "Not run yet" says why. Figures come from the schematic
unless marked otherwise.

| finding | fix in the design | covered by | result |
|---|---|---|---|
| F1 PWM flop never sets | rtl/yuccabuck_ctrl.sv: PWM loaded at RST falling when TRIP is low, cleared by TRIP or RUN low, output gated by RST | benches/function.sp (PWM pulses per us, post script) | not run yet: the converter is not assembled (cells ota, type3, bias, midrail, ramp missing) |
| F2 error amplifier too slow | ota GBW >= 60 MHz at ss_cold, network poles near 5 MHz | ea and loop benches | not run yet: ota and type3 not drawn |
| F3 dead time through cross-domain sensing | deadtime cell in the VCTL domain, identical lsh_up, nol, drv paths | `make unit-path` at tt | 0.35 ns (HS off to LS on) and 0.26 ns (LS off to HS on) at the drv outputs, no overlap; a hand run of an earlier version at ss_cold gave 0.52 ns (over 0.5 ns, listed) |
| F4 cascode devices over-stressed | keepers on both inner nodes, decap >= 300 pF | `make unit-bridge` | run, but the coil current was 169 mA, not 30 mA (filter not at its operating point): MP2 VDS 2.14 V, MN2 VGD 1.69 V; to be rerun at 30 mA (listed) |
| F5 mid-rail budgets | MN1 as wide as MP1 (equal gate charge), VMID decoupling split | function deck (VMID mean and ripple) | not run yet: midrail not drawn |
| F6 VIN before VCTL | lsh_up forces "off" while VCTL is absent | `make unit-lsh_up` | with VCTL at 0 and VIN present, OUTP = VL and OUTN = VH in both placements, 30 nA from VH; the power-sequence deck comes with the corners work |
| F7 start without a working loop | BOK reset, HOLD, 8-cycle TRIP proof, CLKOK | rtl/yuccabuck_ctrl.sv; start-variant deck | not run yet: the start-variant deck comes with the corners work |
| F8 ota input headroom | PMOS pair with an hv PMOS tail from VIN | ea bench at ss_cold | not run yet: ota not drawn |
| F9 no reverse-current limit | CLKOK and EN switch both sides off; datasheet states the supported sequences | EN-at-peak deck | not run yet: comes with the corners work |
| F10 simulation time | function deck measured first | wall time of 1 us of the tt function deck | not run yet: the converter is not assembled |
| C1 off-state pre-charge through the N keeper | N keeper is two series PMOS, gated by GN and by KN = NOT HSK (HSK = HSON): it conducts only while the high side is commanded on | `make unit-bridge`, off-state copy | OUT 0.11 mV after 2 us from 0 V with both halves off (limit of the deck 50 mV); the converter-level disabled, unloaded run is not written yet |
| C2 start proof blocked by comparator offset | HOLD pins VC at VCTL/2, 0.1 V above the ramp valley VCTL*5/12 | start-variant deck with mismatch | not built yet: ota and ramp not drawn |
| C3 restart with VREF already up | ctrl latches off after a VINOK or CLKOK dropout, and when the start misses a 32-cycle window after EN, until EN toggles | logic bench | written in the RTL; the logic bench is not written yet |
| C4 non-overlap under mismatch | matched paths | mismatch run of the path at VIN 2.0 V, VCTL 1.1 and 1.3 V | not run yet (listed) |
