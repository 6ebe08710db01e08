* efficiency: the whole converter on transistors at 30 mA (33.3 ohm), VIN
* from the row's condition, started as the function deck (slow states at their
* operating point, OUT 35 mV high to land near 1.0 V when RUN rises).
* The post script averages over whole CLK cycles from 2 us to 3 us: output
* power in the load against the power drawn from both sources, VIN and VCTL
* (their source resistances counted against the converter). The output is
* still settling there, so what the converter delivers counts the energy that
* the output capacitor and the coil gain or give up over the window as well.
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
* EN rises at once: while it is low the soft start presets its held VC
ven    en_src 0 pulse(0 {vdd} 0 1n 1n 1 2)
ren    en_src en 50
vvref  vref_src 0 0.5
rvref  vref_src vref 1k
xdut   vin 0 vctl lx out vref clk en yuccabuck
lcoil  lx lxr 1u
rdcr   lxr out 0.3
rq     lx lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 33.3
.param vcop={vdd < 1.15 ? 0.630 : (vdd > 1.25 ? 0.740 : 0.683)}
.ic v(out)=1.043 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.043 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* step at most 0.1 ns, method gear at reltol 1e-3 ([spice] options): with
* longer steps Newton fails at the logic edges (timestep too small, design
* review L8; docs/failures.md); against 50 ps, trap and 1e-4 the function
* figures moved by under 0.4 mV and 0.02 points at half the cost (L3, README)
.tran 0.1n 3u 0 0.1n
.control
set num_threads=1
save v(out) v(outc) i(lcoil) v(clk) v(vin_src) v(vctl_src) i(vvin) i(vvctl)
run
meas tran vout_mean_v avg v(out) from=2u to=3u
write efficiency.raw v(out) v(outc) i(lcoil) v(clk) v(vin_src) i(vvin) v(vctl_src) i(vvctl)
.endc
.end
