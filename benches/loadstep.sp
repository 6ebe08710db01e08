* loadstep: the whole converter on transistors, 3 mA (333 ohm) until 3 us,
* then a sink adds 27 mA with a 10 ns edge (3 to 30 mA). Started as the
* function deck with its slow states at their operating point (OUT 4 mV high
* for the 3 mA drawn before RUN). The post script prints the undershoot below
* the mean of the 0.5 us before the step and the time until OUT stays within
* 20 mV of its final value (mean of the last 0.5 us).
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
.csparam vin_c={vin}
* converter on its board, 333 ohm load (benches/converter.inc); EN rises
* at once: while it is low the soft start presets its held VC
.param flat=0 en_rise=0 rload=333 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
iload  out 0 pwl(0 0 3u 0 3.01u 27m)
.ic v(out)=1.004 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.004 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* step at most 0.1 ns, method gear at reltol 1e-3 ([spice] options): with
* longer steps Newton fails at the logic edges (timestep too small, design
* review L8; docs/failures.md); against 50 ps, trap and 1e-4 the function
* figures moved by under 0.4 mV and 0.02 points at half the cost (L3, README)
.tran 0.1n 6u 0 0.1n
.control
set num_threads=1
* VINOK and RUN beside OUT: a stop (VINOK or CLKOK dropout, latched off) shows in them
save v(out) v(xdut.vinok) v(xdut.run)
run
write loadstep.raw v(out) v(xdut.vinok) v(xdut.run)
.endc
.end
