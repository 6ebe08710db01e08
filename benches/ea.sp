* ea: error amplifier and its Type-III network, FB held at 1.0 V by the
* off-die capacitor, the amplifier's own loop broken at its output (large L
* closes DC, large C injects AC); prints the loop's phase margin.
.param vin=2.2
vvctl  vctl_s 0 {vdd}
rvctl  vctl_s vctl 1
vvin   vin_s 0 {vin}
rvin   vin_s vin 0.1
* the bias cell, as in the converter, with its other two outputs loaded
ven    en 0 {vdd}
xbias  en ib ib2 ib3 bok vctl 0 bias
xl2    ib2 ib2 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
xl3    ib3 ib3 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
vvref  vref_s 0 0.5
rvref  vref_s vref 1k
vfb    fb_s 0 1.0
rfb    fb_s fb 10m
cfb    fb 0 470n
vhold  hold 0 0
xota   vref fbn out ib hold vctl vin 0 ota
lb     out vc 1G
cb     vc inj 1
vac    inj 0 dc 0 ac 1
xnet   fb fbn vc 0 type3
* the comparator input on VC
xcmp   ramp vc trip ib3 vctl 0 pwm_comp
vramp  ramp 0 0.7
.ac dec 50 10 1G
.control
set num_threads=1
run
let g = -v(out)/v(vc)
let mag = db(g)
let ph = 180/pi*cph(g)
meas ac ugf_hz when mag=0 fall=1
meas ac ph_ugf find ph at=ugf_hz
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
.endc
.end
