* startup: the whole converter on transistors from all off, 30 mA load (33.3
* ohm): EN rises at 5 ns, and the SoC ramps VREF from 0 to 0.5 V over 5 us
* from EN (specification); OUT and every slow state start at 0 V as after a
* long disable. The post script prints the time from EN until OUT stays
* within 20 mV of its final value (mean of the last 0.5 us), the highest OUT
* after EN and the final window's slope, and over the whole run from 0 the
* coil's peak current, VIN's extremes at the die and each lv bridge device's
* largest terminal-pair voltage (design review R4, F4). The run lasts the
* 7 us limit plus four of the loop's 0.7 us time constants plus the final
* window (P5); the post script fails when the final slope times 0.7 us
* exceeds 1 mV.
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
.csparam vin_c={vin}
* converter on its board, 33.3 ohm load (benches/converter.inc); the SoC
* ramps VREF from 0 to 0.5 V over 5 us from EN (specification)
.param flat=0 en_rise=5n rload=33.3 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=1
.include $ROOT/benches/converter.inc
vvref  vref_src 0 pwl(0 0 5n 0 5.005u 0.5)
* slow states: OUT at 0 V as after a long disable; VMID at VIN/2, where the
* mid rail holds it whenever VIN is present (the operating point at ss_cold
* did not converge without it: docs/failures.md)
.ic v(out)=0 v(outc)=0 v(xdut.vmid)={vin/2}
* method gear at reltol 1e-3 ([spice] options) with a 50 ps step cap: at
* 0.1 ns the deck stopped with timestep too small at TRIP edges before RUN
* (0.32 us at tt, 1.12 us at ff_hot; docs/failures.md)
.tran 0.05n 10.5u 0 0.05n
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
