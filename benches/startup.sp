* startup: the whole converter on transistors after power-up, 30 mA load
* (33.3 ohm): from all off, VIN and VCTL ramp from 0 V in 0.1 us, CLK runs at
* 20 MHz, EN rises 2 us after the supplies reach their levels (2.1 us), and
* the SoC ramps VREF from 0 to 0.5 V over 5 us from EN (specification). With
* every source at 0 V the operating point is all off, OUT discharged; EN low
* keeps the bias cell off, so the ota is unbiased and only leakage moves VC
* from 0 V until EN. The post script prints the time from EN until OUT stays within 20 mV of
* its final value (mean of the last 0.5 us), the highest OUT after EN and the
* final window's slope, and over the whole run from 0 the coil's peak
* current, VIN's extremes at the die (its least is 0 V, the ramp's start) and
* each lv bridge device's largest terminal-pair voltage (design review R4,
* F4). The run lasts 10.5 us from EN: the 7 us limit plus four of the loop's
* 0.7 us time constants plus the final window (P5); the post script fails
* when the final slope times 0.7 us exceeds 1 mV.
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
.csparam vin_c={vin}
* converter on its board, 33.3 ohm load (benches/converter.inc); the deck
* drives VIN, VCTL and VREF
.param flat=0 en_rise=2.1u rload=33.3 own_vin=1 own_vctl=1 own_clk=0 own_en=0 own_vref=1
.include $ROOT/benches/converter.inc
vvin   vin_src 0 pwl(0 0 0.1u {vin})
vvctl  vctl_src 0 pwl(0 0 0.1u {vdd})
vvref  vref_src 0 pwl(0 0 2.1u 0 7.1u 0.5)
* slow states: OUT and its capacitor at 0 V, as after a long disable
.ic v(out)=0 v(outc)=0
* method gear at reltol 1e-3 ([spice] options) with a 50 ps step cap: at
* 0.1 ns the deck stopped with timestep too small at TRIP edges before RUN
* (0.32 us at tt, 1.12 us at ff_hot; docs/failures.md)
.tran 0.05n 12.6u 0 0.05n
.control
set num_threads=1
* VINOK and RUN beside OUT: a stop (VINOK or CLKOK dropout, latched off) shows in them
save v(out) v(xdut.ref) v(xdut.vc) v(xdut.vinok) v(xdut.run) i(lcoil) v(vin) v(lx) v(xdut.gp) v(xdut.gn)
+ v(xdut.vmid) v(xdut.xbridge.pi) v(xdut.xbridge.ni)
run
write startup.raw v(out) v(xdut.ref) v(xdut.vc) v(xdut.vinok) v(xdut.run) i(lcoil) v(vin) v(lx) v(xdut.gp) v(xdut.gn)
+ v(xdut.vmid) v(xdut.xbridge.pi) v(xdut.xbridge.ni)
.endc
.end
