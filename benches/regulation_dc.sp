* regulation_dc: the DC bench of the regulation command bench
* (yuccameas/regulation.py writes the sample's models and cells in place of
* $HEADER and $NETLIST): error amplifier and Type-III network on transistors,
* with the comparator on VC, FB closed at DC through an averaged converter
* (nominal ramp 0.5-0.83 V: the ramp only sets VC, not FB). FB's operating
* point carries the amplifier's offset and the divider's mismatch of this
* sample. Prints fb_dc_v, and the network's slow states at this operating
* point (vc_dc_v, fbn_dc_v, n2_dc_v), which the converter run of the same
* sample starts from (yuccameas/regulation.py).
.include $HEADER
.include $NETLIST
.param valley=0.5 vm=0.33
vvctl  vctl_s 0 {vdd}
rvctl  vctl_s vctl 1
vvin   vin_s 0 {vin}
rvin   vin_s vin 0.1
ven    en_s 0 {vdd}
ren    en_s en 50
vclk   clk_s 0 0
rclk   clk_s clk 50
vvref  vref_s 0 0.5
rvref  vref_s vref 1k
vhold  hold_s 0 0
rhold  hold_s hold 50
xbias  en ib_ota ib_cmp ib_ramp bok vctl 0 bias
xmid   vin vmid vinok vctl 0 midrail
xramp  clk ib_ramp ramp rst clkok 0 vmid vctl 0 ramp
xnet   out fbn vc 0 type3
xota   vref fbn vc ib_ota hold vctl vin 0 ota
xcmp   ramp vc trip ib_cmp hold vctl 0 pwm_comp
blx    lxa 0 v = {vin} * min(max((v(vc) - {valley}) / {vm}, 0), 0.9)
lcoil  lxa lxr 1u
rdcr   lxr out 0.3
rq     lxa lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 33.3
.control
set num_threads=1
op
let fb_dc_v = v(out)
let vc_dc_v = v(vc)
let fbn_dc_v = v(fbn)
let n2_dc_v = v(xnet.n2)
echo "fb_dc_v = $&fb_dc_v"
echo "vc_dc_v = $&vc_dc_v"
echo "fbn_dc_v = $&fbn_dc_v"
echo "n2_dc_v = $&n2_dc_v"
.endc
.end
