* softstart_tb: the start from the operating point with EN low (VC and the network at rest), OUT discharged, with the soft start, bias, ramp, ota and type3 on transistors and the modulator, bridge and filter averaged (tt)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../xschem/bias.spice
.include ../../xschem/ramp.spice
.include ../../xschem/midrail.spice
.include ../../xschem/ota.spice
.include ../../xschem/type3.spice
.include ../../../spice/softstart.spice
.temp 27
.param vdd=1.2 vin=2.2
* the modulator from the loop bench's ramp at tt: valley and slope-equivalent swing
.param valley=0.496 vm=0.326
* RUN as the controller grants it 0.67 us after EN
.param trun=0.67u
.option method=gear reltol=1e-3

vvctl vctl_s 0 {vdd}
rvctl vctl_s vctl 1
vvin vin_s 0 {vin}
rvin vin_s vin 0.1
vclk clk_s 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
ven en_s 0 pulse(0 {vdd} 5n 1n 1n 1 2)
ren en_s en 50
vhold hold_s 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0)
rhold hold_s hold 50
vvref vref_s 0 pwl(0 0 5n 0 5.005u 0.5)
rvref vref_s vref 1k

xbias en ib_ota ib_cmp ib_ramp bok vctl 0 bias
xmid vin vmid vinok vctl 0 midrail
xramp clk ib_ramp ramp rst clkok iss vmid vctl 0 ramp
xss vref out ref hold en ib_ota iss vctl 0 softstart
xnet out fbn vc 0 type3
xota ref fbn vc ib_ota hold vctl vin 0 ota
* the comparator's input and the ramp's load
cvc vc 0 60f
cramp ramp 0 25f

* averaged modulator and bridge: both stacks off until RUN
blx lxa 0 v = {vin} * min(max((v(vc) - {valley}) / {vm}, 0), 0.9) * (v(hold) < {vdd/2} ? 1 : 0)
lcoil lxa lxr 1u
rdcr lxr out 0.3
rq lxa lxr 2.5k
cout out outc 470n
resr outc 0 10m
rload out 0 33.3
.ic v(out)=0 v(outc)=0

.tran 0.1n 10.5u 0 0.1n
.meas tran vc_run find v(vc) at={trun}
.control
set num_threads=1
save v(out) i(lcoil) v(vc) v(ref) v(vref) v(xss.ss)
run
meas tran coil_peak_ma_a max i(lcoil)
let coil_peak_ma = coil_peak_ma_a*1000
echo "coil_peak_ma = $&coil_peak_ma"
meas tran out_peak_v max v(out)
meas tran out_final_v avg v(out) from=10u to=10.5u
* the last time OUT is outside 20 mV of its final value
let outside = time*(abs(v(out) - out_final_v) gt 0.02)
meas tran t_out max outside
let settle_us = t_out*1e6
echo "settle_us = $&settle_us"
meas tran ref_5us find v(ref) at=5u
let ref_gap_5us_mv = (0.5 - ref_5us)*1000
echo "ref_gap_5us_mv = $&ref_gap_5us_mv"
meas tran ref_a find v(ref) at=1u
meas tran ref_b find v(ref) at=2u
let ref_slope_v_per_us = (ref_b - ref_a)/1
echo "ref_slope_v_per_us = $&ref_slope_v_per_us"
.endc
.end
