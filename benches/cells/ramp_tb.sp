* ramp_tb: valley, peak, slope, RST width, hold and CLKOK of the ramp cell, loaded
* by its next stage (pwm_comp with VC at VCTL/2) and biased by the bias cell, with
* VMID from the mid rail cell. CLK (20 MHz, 0.2 ns edges, 50 ohm) runs from 20 ns, stops low from
* 2.0 to 2.5 us and stops high from 2.97 (last rise) to 3.5 us.
* Corner: the five lines below are tt. ss_cold: mos_ss, res_wcs, cap_wcs, .temp -20,
* vctl=1.1. ff_hot: mos_ff, res_bcs, cap_bcs, .temp 85, vctl=1.3.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vctl=1.2
.param vin=2.2
.include ../../xschem/ramp.spice
.include ../../xschem/bias.spice
.include ../../xschem/pwm_comp.spice
.include ../../xschem/midrail.spice
.csparam vdd={vctl}
.option method=gear reltol=1e-4

* control supply through 1 ohm; the ramp's own current is read by vmr
vvctl vctl_s 0 {vctl}
rvctl vctl_s vctl 1
vmr vctl vctl_r 0
* VIN through 0.1 ohm and the mid rail that makes VMID
vvin vin_s 0 {vin}
rvin vin_s vin 0.1
xmid vin vmid vinok vctl 0 midrail
* bias cell, enabled; IB3 feeds the ramp, IB2 the comparator, IB1 the check copy below
xbias vctl ib_ota ib_cmp ib_ramp bok vctl 0 bias
cbok bok 0 5f
* clock: 20 MHz from 50 ohm; gl opens it except 2.0-2.5 us (stopped low),
* gh holds it high from 2.975 to 3.5 us (stopped high after the rise at 2.97 us)
vclk clk_s 0 pulse(0 {vctl} 20n 0.2n 0.2n 24.8n 50n)
vgl gl 0 pwl(0 1 2.0u 1 2.0002u 0 2.5u 0 2.5002u 1)
vgh gh 0 pwl(0 0 2.975u 0 2.9752u 1 3.5u 1 3.5002u 0)
bclk clk_g 0 v = max(v(clk_s)*v(gl), {vctl}*v(gh))
rclk clk_g clk 50
xramp clk ib_ramp ramp rst clkok 0 vmid vctl_r 0 ramp
* next stage: the PWM comparator, VC held at the ota's HOLD level VCTL/2
vvc vc_s 0 {vctl/2}
rvc vc_s vc 1k
xcmp ramp vc trip ib_cmp 0 vctl 0 pwm_comp
* check copy: the same cell with a linear 25 fF load (the comparator's mean input),
* so that its slope shows the charging source alone, without the comparator's
* input-capacitance step at the crossing
xramp2 clk ib_ota ramp2 rst2 clkok2 0 vmid vctl 0 ramp
cl2 ramp2 0 25f
crst2 rst2 0 10f
cok2 clkok2 0 10f
* ctrl inputs on RST, CLKOK and TRIP: a few standard-cell inputs
crst rst 0 10f
cok clkok 0 10f
ctrip trip 0 10f
.tran 0.05n 4u 0 0.2n

.control
set num_threads=1
save v(xramp.va) v(xramp.vs) v(ramp) v(rst) v(clkok) v(trip) v(clk) v(xramp.rsth) i(vmr) v(ramp2)
run
* steady state: ten cycles from 1.52 us (CLK rises at 20 ns + k 50 ns)
meas tran valley min v(ramp) from=1.52u to=2.02u
meas tran peak max v(ramp) from=1.52u to=2.02u
let vpp = peak - valley
let v10 = valley + 0.1*vpp
let v30 = valley + 0.3*vpp
let v70 = valley + 0.7*vpp
let v90 = valley + 0.9*vpp
meas tran t10 when v(ramp)=v10 rise=1 td=1.82u
meas tran t30 when v(ramp)=v30 rise=1 td=1.82u
meas tran t70 when v(ramp)=v70 rise=1 td=1.82u
meas tran t90 when v(ramp)=v90 rise=1 td=1.82u
* slope in V/us over 10-90 %, and over the lower and upper fifths (straightness)
let slope = 0.8*vpp/(t90 - t10)*1e-6
let slope_lo = 0.2*vpp/(t30 - t10)*1e-6
let slope_hi = 0.2*vpp/(t90 - t70)*1e-6
let hold_margin = {vdd/2} - valley
* the check copy: straightness of the charging source
meas tran valley_lin min v(ramp2) from=1.52u to=2.02u
meas tran peak_lin max v(ramp2) from=1.52u to=2.02u
let vpp_lin = peak_lin - valley_lin
let u10 = valley_lin + 0.1*vpp_lin
let u30 = valley_lin + 0.3*vpp_lin
let u70 = valley_lin + 0.7*vpp_lin
let u90 = valley_lin + 0.9*vpp_lin
meas tran s10 when v(ramp2)=u10 rise=1 td=1.82u
meas tran s30 when v(ramp2)=u30 rise=1 td=1.82u
meas tran s70 when v(ramp2)=u70 rise=1 td=1.82u
meas tran s90 when v(ramp2)=u90 rise=1 td=1.82u
let slope_lin_lo = 0.2*vpp_lin/(s30 - s10)*1e-6
let slope_lin_hi = 0.2*vpp_lin/(s90 - s70)*1e-6
* valley of the 1st, 2nd and 5th cycle after CLK starts (DC operating point, CLK low)
meas tran valley_c1 min v(ramp) from=20n to=70n
meas tran valley_c2 min v(ramp) from=70n to=120n
meas tran valley_c5 min v(ramp) from=220n to=270n
* RST: width at VCTL/2 of the 30th pulse, delay from CLK
meas tran rst_w trig v(rst) val={vdd/2} rise=30 targ v(rst) val={vdd/2} fall=30
meas tran rst_delay trig v(clk) val={vdd/2} rise=30 targ v(rst) val={vdd/2} rise=30
* TRIP toggles every cycle with VC at the HOLD level: mean period over ten rises
meas tran trip_r1 when v(trip)={vdd/2} rise=1 td=1.52u
meas tran trip_r10 when v(trip)={vdd/2} rise=10 td=1.52u
let trip_period = (trip_r10 - trip_r1)/9
* CLK stopped low after its fall at 1.995 us (last rise 1.97 us): CLKOK falls
meas tran clkok_fall1 when v(clkok)={vdd/2} fall=1 td=1.97u
let clkok_drop_low = clkok_fall1 - 1.97u
* the reset switch is held on (RAMP parked at the valley) once no RST came for about 110 ns
meas tran hold_on when v(xramp.rsth)={vdd/2} rise=1 td=1.99u
let hold_after_stop = hold_on - 1.97u
* CLK restarts with a rise at 2.52 us: CLKOK rises, valley of cycles 1 and 5
meas tran clkok_rise1 when v(clkok)={vdd/2} rise=1 td=2.5u
let clkok_up_low = clkok_rise1 - 2.52u
meas tran valley_r1 min v(ramp) from=2.52u to=2.57u
meas tran valley_r5 min v(ramp) from=2.72u to=2.77u
* CLK stopped high after its rise at 2.97 us: CLKOK falls
meas tran clkok_fall2 when v(clkok)={vdd/2} fall=1 td=2.97u
let clkok_drop_high = clkok_fall2 - 2.97u
meas tran valley_s1 min v(ramp) from=3.52u to=3.57u
meas tran valley_s5 min v(ramp) from=3.72u to=3.77u
meas tran valley_end min v(ramp) from=3.92u to=3.97u
* VA and VS (the switched-capacitor loop holds VS on VA), and the swing a
* whole period at the mean slope, as the loop bench reads the modulator
meas tran va_v avg v(xramp.va) from=1.52u to=2.02u
meas tran vs_v avg v(xramp.vs) from=1.52u to=2.02u
let swing_v = slope*50e-3
* start: the swing 0.6 us and 1.2 us after CLK starts (the start proof needs it
* above HOLD's level, VCTL/12 over the valley)
meas tran pp_06 pp v(ramp) from=0.6u to=0.65u
meas tran pp_12 pp v(ramp) from=1.2u to=1.25u
* the ramp's current from VCTL, its share of IB included
meas tran ivctl avg i(vmr) from=1.52u to=2.02u
print swing_v vpp slope slope_lo slope_hi vpp_lin slope_lin_lo slope_lin_hi hold_margin trip_period hold_after_stop clkok_drop_low clkok_up_low clkok_drop_high
.endc
.end
