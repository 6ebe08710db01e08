* idle: converter enabled, CLK held low, so CLKOK drops RUN and switching
* stops; the control-supply current averaged over the last microsecond.
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
vvin   vin_src 0 {vin}
rvin   vin_src vin_l 0.1
lvin   vin_l vin 0.5n
* the package inductance with its losses: damps the 400 MHz ring with the
* die decoupling, and keeps Newton from failing at its edges
rlvin  vin_l vin 1
vvctl  vctl_src 0 {vdd}
rvctl  vctl_src vctl 1
vclk   clk_src 0 0
rclk   clk_src clk 50
ven    en_src 0 pulse(0 {vdd} 5n 1n 1n 1 2)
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
