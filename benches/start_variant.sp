* start_variant: the start proof of design review F7 and case C2, on the
* control blocks alone (bias, ramp, soft start, ota, type3, pwm_comp,
* controller, mid rail for VINOK), from all off. The switching path and the
* bridge are left out: no stack is commanded before RUN, and OUT is held at
* 0 V as after a long disable (FB at 0 V). During HOLD the comparator sees
* VCTL/2 in place of VC, and TRIP must toggle against the ramp through the
* whole proof. Run with mismatch samples (row start_variant): the
* comparator's offset and the HOLD level's error move against the ramp's
* valley.
* Figures: the time from EN to RUN (start_variant.run_us), how long before RUN the
* eighth TRIP rise came (start_variant.trip8_before_run_ns), RUN at the end (start_variant.run_end_v: no latch-off), and VC's margin
* above the ramp's valley at the comparator's input during HOLD
* (start_variant.hold_margin_mv).
* The run starts from the operating point with both supplies up and EN low
* (as after a long disable), VMID included: an .ic holding VMID at VIN/2
* during that operating point kept it from converging in one mismatch sample
* at ss_cold (CI's run on 40f1862, sample 8), while the free one converges.
* At VIN 2.0 V, ss_cold, Newton needs more than ngspice's default 100 DC
* iterations in some samples (sample 7 after the mid rail's shunt change
* found no operating point, gmin and source stepping included; the same
* sample at VIN 2.2 V did): the DC iteration limits are raised, which changes
* no solution, only how long Newton may look for it.
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
vvin   vin_src 0 {vin}
rvin   vin_src vin 0.1
vvctl  vctl_src 0 {vdd}
rvctl  vctl_src vctl 1
vclk   clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk   clk_src clk 50
ven    en_src 0 pulse(0 {vdd} 5n 1n 1n 1 2)
ren    en_src en 50
* the SoC ramps VREF from 0 over 5 us from EN (specification)
vvref  vref_src 0 pwl(0 0 5n 0 5.005u 0.5)
rvref  vref_src vref 1k
vfb    fb 0 0

* ---- the control blocks as in spice/yuccabuck.spice --------------------------
xdecap vin 0 vctl decap
xmid   vin vmid vinok vctl 0 midrail
xbias  en ib_ota ib_cmp ib_ramp bok vctl 0 bias
xramp  clk ib_ramp ramp rst clkok iss vmid vctl 0 ramp
xnet   fb fbn vc 0 type3
xss    vref fb ref hold en ib_ota iss vctl 0 softstart
xota   ref fbn vc ib_ota hold vctl vin 0 ota
xcmp   ramp vc trip ib_cmp hold vctl 0 pwm_comp
xctrl  clk en rst trip bok clkok vinok pwm run hold vctl 0 yuccabuck_ctrl
* the deadtime cell's PWM input (a minimum gate)
cpwm   pwm 0 2f
.option itl1=500 itl2=500
* step at most 0.1 ns, as the converter decks (logic edges)
.tran 0.1n 1.2u 0 0.1n
.control
set num_threads=1
save v(run) v(trip) v(vc) v(ramp) v(hold) v(en) v(xcmp.inm)
run
let th = vdd_c/2
meas tran t_en when v(en)=$&th rise=1
meas tran t_run when v(run)=$&th rise=1
let run_us = (t_run - t_en)*1e6
echo "run_us = $&run_us"
* the eighth TRIP rise after EN comes before RUN (RUN needs 8 good cycles)
meas tran t_trip8 when v(trip)=$&th rise=8 from=$&t_en
let trip8_before_run_ns = (t_run - t_trip8)*1e9
echo "trip8_before_run_ns = $&trip8_before_run_ns"
meas tran run_end_v find v(run) at=1.19u
* HOLD's level at the comparator against the ramp's valley, last 4 cycles
* before RUN
let t_a = t_run - 200n
meas tran vc_hold avg v(xcmp.inm) from=$&t_a to=$&t_run
meas tran ramp_valley min v(ramp) from=$&t_a to=$&t_run
let hold_margin_mv = (vc_hold - ramp_valley)*1000
echo "hold_margin_mv = $&hold_margin_mv"
.endc
.end
