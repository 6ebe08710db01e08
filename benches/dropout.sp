* dropout: the controller's latch-off (design review C3, with F7's "CLK
* stopped 5 us, then restarted"), on the control blocks alone as in
* benches/start_variant.sp. RUN is what commands the stacks: with RUN low the
* deadtime cell holds both halves off (benches/start_states.sp shows the
* stacks off from every latch state while RUN is low).
*   0-0.9 us     EN rises at 5 ns, VREF ramps, the start proof, RUN rises
*   0.9-1.2 us   VIN sags to 0.8 V: VINOK falls and RUN with it (a sag to
*                1.2 V stays inside VINOK's hysteresis at tt: RUN stayed high)
*   1.2-2.0 us   VIN back: RUN must stay low (latched off)
*   2.0-2.2 us   EN low, then high with a fresh VREF ramp: RUN rises again
*   3.0-8.0 us   CLK held low for 5 us: CLKOK falls and RUN with it
*   8.0-8.8 us   CLK runs again: RUN must stay low until EN toggles
* Figures (dropout.*): RUN's fall after VIN sagged (vin_run_off_ns) and after
* the last CLK edge (clk_run_off_ns), RUN's highest level while latched off
* after VIN returned (vin_latched_max_v) and after CLK restarted
* (clk_latched_max_v), RUN's rise after EN toggled (restart_us).
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
vvin   vin_src 0 pwl(0 {vin} 0.9u {vin} 0.91u 0.8 1.2u 0.8 1.21u {vin})
rvin   vin_src vin 0.1
vvctl  vctl_src 0 {vdd}
rvctl  vctl_src vctl 1
* CLK: 20 MHz from 20 ns; last rising edge before 3 us at 2.97 us, held low
* from its fall at 2.995 us until 8.02 us, then 20 MHz again
vclk1  clk_a 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclkg  clk_g 0 pwl(0 1 2.999u 1 3u 0 8.0u 0 8.001u 1)
bclk   clk_src 0 v = v(clk_a) * v(clk_g)
rclk   clk_src clk 50
ven    en_src 0 pwl(0 0 5n 0 6n {vdd} 2u {vdd} 2.001u 0 2.2u 0 2.201u {vdd})
ren    en_src en 50
* VREF: ramped from each enable (F9); at 0 while EN is low
vvref  vref_src 0 pwl(0 0 5n 0 2u 0.2 2.001u 0 2.2u 0 7.2u 0.5)
rvref  vref_src vref 1k
vfb    fb 0 0
xdecap vin 0 vctl decap
xmid   vin vmid vinok vctl 0 midrail
xbias  en ib_ota ib_cmp ib_ramp bok vctl 0 bias
xramp  clk ib_ramp ramp rst clkok iss vmid vctl 0 ramp
xnet   fb fbn vc 0 type3
xss    vref fb ref hold en ib_ota iss vctl 0 softstart
xota   ref fbn vc ib_ota hold vctl vin 0 ota
xcmp   ramp vc trip ib_cmp hold vctl 0 pwm_comp
xctrl  clk en rst trip bok clkok vinok pwm run hold vctl 0 yuccabuck_ctrl
cpwm   pwm 0 2f
.ic v(vmid)={vin/2}
* step at most 0.1 ns, as the converter decks (0.5 ns stopped with timestep
* too small when RUN rose)
.tran 0.1n 8.8u 0 0.1n
.control
set num_threads=1
save v(run) v(clk) v(clkok) v(vinok) v(vin) v(en)
run
let th = vdd_c/2
meas tran t_run1 when v(run)=$&th rise=1
meas tran t_off1 when v(run)=$&th fall=1
let vin_run_off_ns = (t_off1 - 0.9u)*1e9
echo "vin_run_off_ns = $&vin_run_off_ns"
meas tran vin_latched_max_v max v(run) from=1.3u to=2u
meas tran t_run2 when v(run)=$&th rise=2
let restart_us = (t_run2 - 2.2u)*1e6
echo "restart_us = $&restart_us"
meas tran t_off2 when v(run)=$&th fall=2
let clk_run_off_ns = (t_off2 - 2.97u)*1e9
echo "clk_run_off_ns = $&clk_run_off_ns"
meas tran clk_latched_max_v max v(run) from=8u to=8.8u
.endc
.end
