* idle: converter enabled, CLK held low, so CLKOK drops RUN and switching
* stops; the control-supply current averaged over the last microsecond.
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
* converter on its board, 33.3 ohm load (benches/converter.inc), CLK low
.param flat=0 en_rise=5n rload=33.3 own_vin=0 own_vctl=0 own_clk=1 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
vclk   clk_src 0 0
* slow states at their operating point, as the function deck (without them
* no operating point is found at tt)
.ic v(out)=1.0 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.0 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* step at most 0.1 ns, method gear at reltol 1e-3 ([spice] options): with
* longer steps Newton fails at the logic edges (timestep too small, design
* review L8; docs/failures.md); against 50 ps, trap and 1e-4 the function
* figures moved by under 0.4 mV and 0.02 points at half the cost (L3, README)
.tran 0.1n 3u 0 0.1n
.control
set num_threads=1
save i(vvctl) v(xdut.run)
run
meas tran ictl avg i(vvctl) from=2u to=3u
let ictl_ma = -ictl*1000
echo "ictl_ma = $&ictl_ma"
meas tran run_max max v(xdut.run) from=2u to=3u
.endc
.end
