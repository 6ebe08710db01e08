* ea: error amplifier and its Type-III network, the amplifier's own loop.
* FB is closed at DC through an averaged converter (modulator, bridge, filter)
* so that VC sits where the converter puts it (design review L7); the
* modulator input takes VC at DC only, so the converter loop is open in AC.
* The loop is probed at the ota output by a series voltage and a shunt current
* injection (Middlebrook/Tian): the network keeps its load on the ota, and the
* two runs combine to the exact loop gain. Prints ugf_hz and pm_deg.
* nominal ramp, 0.5 to 0.83 V (gain VIN/0.33 = 6.7 at 2.2 V); here it only sets
* the DC point (benches/loop.sp measures the ramp)
.param valley=0.5 vm=0.33

* ---- sources with their real impedances --------------------------------------
vvctl  vctl_s 0 {vdd}
rvctl  vctl_s vctl 1
vvin   vin_s 0 {vin}
rvin   vin_s vin 0.1
ven    en_s 0 {vdd}
ren    en_s en 50
* CLK held low: an AC analysis
vclk   clk_s 0 0
rclk   clk_s clk 50
vvref  vref_s 0 0.5
rvref  vref_s vref 1k
* HOLD low: the converter running
vhold  hold_s 0 0
rhold  hold_s hold 50

* ---- the control blocks as in spice/yuccabuck.spice --------------------------
xbias  en ib_ota ib_cmp ib_ramp bok vctl 0 bias
xmid   vin vmid vinok vctl 0 midrail
xramp  clk ib_ramp ramp rst clkok 0 vmid vctl 0 ramp
xnet   out fbn vc 0 type3
xota   vref fbn eo ib_ota hold vctl vin 0 ota
xcmp   ramp vc trip ib_cmp hold vctl 0 pwm_comp

* ---- probe at the ota output: series voltage vx, shunt current iz ------------
vx     vc eo dc 0 ac 1
iz     0 vc dc 0 ac 0

* ---- averaged converter, closed at DC only: lm and cm keep AC off the
* modulator input; duty limited to 0-90 % ------------------------------------
lm     vc vcm 1G
cm     vcm 0 1
blx    lxa 0 v = {vin} * min(max((v(vcm) - {valley}) / {vm}, 0), 0.9)
lcoil  lxa lxr 1u
rdcr   lxr out 0.3
rq     lxa lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 33.3

.control
set num_threads=1
op
let vc_v = v(vc)
let fb_v = v(out)
echo "vc_v = $&vc_v"
echo "fb_v = $&fb_v"
* run 1: voltage injection
ac dec 50 10 1G
let tv = -v(eo)/v(vc)
* run 2: current injection
alter @vx[acmag] = 0
alter @iz[acmag] = 1
ac dec 50 10 1G
let ti = i(vx)/(1 - i(vx))
let tvv = ac1.tv
let g = (tvv*ti - 1)/(tvv + ti + 2)
let mag = db(g)
let ph = 180/pi*cph(g)
* the gain rises through 0 dB at low frequency (no DC path from VC to FBN):
* the unity-gain frequency is the last falling crossing
meas ac ugf_hz when mag=0 fall=last
meas ac ph_ugf find ph at=ugf_hz
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
.endc
.end
