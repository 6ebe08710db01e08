* test input for the efficiency post bench: a resistive divider from VIN to the
* load (1.0 V, 20 mA: 20 mW out, 44 mW from VIN) and 2 mA mean of 20 MHz pulses
* from VCTL (2.4 mW); efficiency 100*20/46.4 = 43.103 %. The load current is
* saved through the ammeter vload (efficiency.raw) or not (efficiency_r.raw).
vvin   vin_src 0 2.2
rs     vin_src out 60
vload  out nl 0
rload  nl 0 50
vvctl  vctl_src 0 1.2
ictl   vctl_src 0 pulse(0 10m 20n 1n 1n 9n 50n)
vclk   clk 0 pulse(0 1.2 20n 1n 1n 24n 50n)
.tran 1n 1.2u
.control
run
write efficiency.raw v(out) v(clk) v(vin_src) i(vvin) v(vctl_src) i(vvctl) i(vload)
write efficiency_r.raw v(out) v(clk) v(vin_src) i(vvin) v(vctl_src) i(vvctl)
.endc
.end
