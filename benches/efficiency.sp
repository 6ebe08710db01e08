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
* converter on its board, 33.3 ohm load (benches/converter.inc); EN rises
* at once: while it is low the soft start presets its held VC
.param flat=0 en_rise=0 rload=33.3 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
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
