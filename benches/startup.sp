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
vvin   vin_src 0 {vin}
rvin   vin_src vin_l 0.1
lvin   vin_l vin 0.5n
* the package inductance with its losses: damps the 400 MHz ring with the
* die decoupling, and keeps Newton from failing at its edges
rlvin  vin_l vin 1
vvctl  vctl_src 0 {vdd}
rvctl  vctl_src vctl 1
vclk   clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk   clk_src clk 50
ven    en_src 0 pulse(0 {vdd} 5n 1n 1n 1 2)
ren    en_src en 50
vvref  vref_src 0 pwl(0 0 5n 0 5.005u 0.5)
rvref  vref_src vref 1k
xdut   vin 0 vctl lx out vref clk en yuccabuck
lcoil  lx lxr 1u
rdcr   lxr out 0.3
rq     lx lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 33.3
* slow states: OUT at 0 V as after a long disable; VMID at VIN/2, where the
* mid rail holds it whenever VIN is present (the operating point at ss_cold
* did not converge without it: docs/failures.md)
.ic v(out)=0 v(outc)=0 v(xdut.vmid)={vin/2}
* step at most 0.1 ns, method gear at reltol 1e-3 ([spice] options), as the
* other converter decks (design review L3). One run stopped with timestep too
* small (ff_hot, 2.84 us, before the bridge was drawn): docs/failures.md
.tran 0.1n 10.5u 0 0.1n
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
