* function: the whole converter on transistors at 30 mA, from an .ic near its
* operating point; prints the mean output over the last microsecond and the
* unlocked figures of the design review (PWM pulses per us, VMID mean and
* ripple).
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
.csparam vin_c={vin}

* ---- sources with their real impedances (architecture pin table) -----------
vvin   vin_src 0 {vin}
rvin   vin_src vin_l 0.1
lvin   vin_l vin 0.5n
vvctl  vctl_src 0 {vdd}
rvctl  vctl_src vctl 1
vclk   clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk   clk_src clk 50
ven    en_src 0 pulse(0 {vdd} 5n 1n 1n 1 2)
ren    en_src en 50
vvref  vref_src 0 0.5
rvref  vref_src vref 1k

* ---- the converter ------------------------------------------------------------
xdut   vin 0 vctl lx out vref clk en yuccabuck

* ---- off-die coil and capacitor, load 30 mA -----------------------------------
lcoil  lx lxr 1u ic=30m
rdcr   lxr out 0.3
rq     lx lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 33.3

.ic v(out)=1.0 v(outc)=1.0
.tran 0.1n 5u 0 1n
.control
set num_threads=1
save v(out) v(lx) v(xdut.pwm) v(xdut.vmid) v(xdut.run) i(vvin) i(vvctl)
run
meas tran vout_v avg v(out) from=4u to=5u
meas tran vmid_mean_v avg v(xdut.vmid) from=4u to=5u
meas tran vmid_max pp v(xdut.vmid) from=4u to=5u
let vmid_ripple_mv = vmid_max*1000
echo "vmid_ripple_mv = $&vmid_ripple_mv"
write function.raw v(xdut.pwm) v(out) v(xdut.vmid)
.endc
.end
