* loop: converter loop gain and phase margin (row loop_pm).
* 1. Transient of the ramp cell, clocked at 20 MHz: valley and peak over ten
*    whole cycles from 1.52 us, and the rising slope between 20 % and 80 % of
*    the swing. The valley still creeps after 1.5 us: from 1.52 us it reads
*    0.75 mV under its value from 2.52 us at ff_hot, with the phase margin
*    0.001 deg apart, at about half the run's cost.
* 2. The duty moves by 1/(slope*period) per volt of VC (PWM is set as RST ends
*    and cleared at the ramp crossing), so the averaged modulator and bridge
*    are LX = VIN*(VC - valley)/vm with vm = slope*50 ns, set by alterparam.
* 3. AC of the ota and type3 (transistors, kit rsil and cap_cmim) around the
*    averaged modulator and the off-die filter; FB is OUT. The loop is broken
*    between VC and the modulator input: VC keeps its real load (type3 and
*    the comparator), the modulator input draws nothing, and DC is closed
*    through lb, so VC sits where the loop puts it.
* The bridge's resistance is left out: it would damp the filter and add
* phase, so the figure is on the cautious side.
.csparam vin_c={vin}
* modulator: placeholders, replaced by the measured ramp before the AC run
.param valley=0.5 vm=0.45

* ---- sources with their real impedances --------------------------------------
vvctl  vctl_s 0 {vdd}
rvctl  vctl_s vctl 1
vvin   vin_s 0 {vin}
rvin   vin_s vin 0.1
ven    en_s 0 {vdd}
ren    en_s en 50
vclk   clk_s 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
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
xota   vref fbn vc ib_ota hold vctl vin 0 ota
xcmp   ramp vc trip ib_cmp hold vctl 0 pwm_comp

* ---- loop break: DC closed through lb, AC injected through cb ------------------
* 10 H and 10 uF, with the sweep from 1 kHz: 1 GH and 1 F left the AC matrix so
* ill-conditioned that some crossings gave garbage above 10 MHz
lb     vc vcm 10
cb     vcm inj 10u
vac    inj 0 dc 0 ac 1

* ---- averaged modulator and bridge, duty limited to 0-90 % ----------------------
blx    lxa 0 v = {vin} * min(max((v(vcm) - {valley}) / {vm}, 0), 0.9)

* ---- off-die coil and capacitor, load 30 mA -------------------------------------
lcoil  lxa lxr 1u
rdcr   lxr out 0.3
rq     lxa lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 33.3

* DC iteration limits raised: at ss with 85 C, VIN 2.0 V and VCTL 1.1 V the
* operating point before the AC run otherwise fails gmin and source stepping
* (docs/failures.md). A limit changes no solution, only how long Newton may
* look
.option itl1=500 itl2=500

.control
set num_threads=1
* ---- 1. the ramp: ten whole cycles from 1.52 us (clock edges at 20n + k*50n);
* step at most 0.1 ns as in the converter decks (0.2 ns stopped at ff_hot with
* gear at 1e-3: timestep too small at 0.62 us)
save v(ramp)
tran 0.05n 2.05u 0 0.1n
meas tran ramp_valley_v min v(ramp) from=1.52u to=2.02u
meas tran ramp_peak_v max v(ramp) from=1.52u to=2.02u
let vpp = ramp_peak_v - ramp_valley_v
let va = ramp_valley_v + 0.2*vpp
let vb = ramp_valley_v + 0.8*vpp
meas tran ta when v(ramp)=va rise=1 td=1.97u
meas tran tb when v(ramp)=vb rise=1 td=1.97u
let vm_eff = (vb - va)/(tb - ta)*50n
let modg = vin_c/vm_eff
echo "ramp_vm_v = $&vm_eff"
echo "mod_gain = $&modg"
* ---- 2. the averaged modulator from the measured ramp
set vvl = "$&ramp_valley_v"
set vvm = "$&vm_eff"
alterparam valley = $vvl
alterparam vm = $vvm
reset
* ---- 3. operating point and loop gain T = -v(vc)/v(vcm)
save v(vc) v(vcm)
op
let vc_v = v(vc)
echo "vc_v = $&vc_v"
ac dec 50 1k 100Meg
let t = -v(vc)/v(vcm)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac fc_hz when mag=0 fall=last
meas ac ph_fc find ph at=fc_hz
let pm_deg = 180 + ph_fc
echo "pm_deg = $&pm_deg"
.endc
.end
