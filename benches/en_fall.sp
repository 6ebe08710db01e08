* en_fall: EN falls while the converter switches in steady state (design
* review F9), at the coil current's peak (as PWM falls: the high side's
* on-time ends) and at its valley (as PWM rises: the low side's ends), at
* 30 mA (rl 33.3) and at 3 mA (rl 333, forced conduction: the valley current
* is negative). RUN falls with EN and both halves are held off, so the coil's
* current must find its own path: LX flies below VSS after a positive current
* and above VIN after a negative one. One case a run (signoff's at = rl x pk,
* pk 1 peak, 0 valley).
* EN is a bench stimulus timed by the converter's own PWM: it is armed at tarm
* and falls at the next PWM fall (pk 1, armed 12 ns after the CLK edge at
* 1.97 us, while PWM is high) or rise (pk 0, armed 45 ns after it, while PWM
* is low); once RUN has fallen PWM stays low and EN with it. 1.97 us is a
* microsecond after RUN (0.67 us), when the loop has settled (function deck:
* OUT's mean over 2.5-3 us). The deck is the function deck's converter and
* slow-state .ic (no latch or logic node).
* Figures (the bridge as the configuration gives it, extracted in signoff's runs):
*   t_en_fall_ns         when EN crossed half after tarm
*   il_en_ma             coil current then
*   lx_min_v, lx_max_v   LX after EN's fall
*   t_both_off_ns        EN at half to both stacks off for good (GP within
*                        0.1 V of VIN, GN within 0.1 V of VSS)
*   mp1/mp2/mn2/mn1_max_v  largest terminal-pair voltage of each lv bridge
*                        device after EN's fall (F4: 1.65 V in transients)
*   stress_max_v         the largest of the four
*   stress_end_v         the largest over the run's last 50 ns (F4 steady
*                        1.32 V: the coil's energy is gone by then)
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.param rl=33.3 pk=1
.param tarm={pk > 0.5 ? 1.982u : 2.015u}
.csparam vdd_c={vdd}
.csparam tarm_c={tarm}

* converter on its board, load rl (benches/converter.inc), EN of its own
.param flat=0 en_rise=5n rload={rl} own_vin=0 own_vctl=0 own_clk=0 own_en=1 own_vref=0
.include $ROOT/benches/converter.inc
* EN rises at 5 ns (1 ns edge); from tarm it follows PWM's level (peak) or
* its complement (valley), so it falls at the chosen PWM edge
venr   en_raw 0 pwl(0 0 5n 0 6n {vdd})
ben    en_src 0 v = time < {tarm} ? v(en_raw) : ({pk} > 0.5 ? (v(xdut.pwm) > {vdd/2} ? {vdd} : 0) : (v(xdut.pwm) < {vdd/2} ? {vdd} : 0))

* slow states only (no latch or logic node), as the function deck
.ic v(out)=1.035 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.035 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* step at most 0.1 ns, as the function deck (design review L8, L3)
.tran 0.1n {tarm+0.3u} 0 0.1n
.control
set num_threads=1
save v(xdut.pwm) v(en) v(lx) v(vin) v(xdut.vmid) v(xdut.xbridge.pi)
+ v(xdut.xbridge.ni) v(xdut.gp) v(xdut.gn) i(lcoil) v(out)
let th = vdd_c/2
run
meas tran t_en when v(en)=$&th fall=1 from=$&tarm_c
let t_en_fall_ns = t_en*1e9
echo "t_en_fall_ns = $&t_en_fall_ns"
let t0 = t_en
let tl = t_en
let tend = t_en + 0.25u
let tss = tend - 50n
meas tran il_en find i(lcoil) at=$&t0
let il_en_ma = il_en*1000
echo "il_en_ma = $&il_en_ma"
meas tran lx_min_v min v(lx) from=$&t0 to=$&tend
meas tran lx_max_v max v(lx) from=$&t0 to=$&tend
let offok = (v(xdut.gp) gt (v(vin) - 0.1)) * (v(xdut.gn) lt 0.1)
meas tran t_ok when offok=0.5 rise=last from=$&t0
let t_both_off_ns = (t_ok - tl)*1e9
echo "t_both_off_ns = $&t_both_off_ns"
* terminal pairs of the bridge's lv devices (magnitudes)
let pi = v(xdut.xbridge.pi)
let ni = v(xdut.xbridge.ni)
let vm = v(xdut.vmid)
let mp2_ds = abs(pi - v(lx))
let mp2_gd = abs(vm - v(lx))
let mp2_gs = abs(vm - pi)
let mn2_ds = abs(v(lx) - ni)
let mn2_gd = abs(v(lx) - vm)
let mn2_gs = abs(vm - ni)
let mp1_ds = abs(v(vin) - pi)
let mp1_gs = abs(v(vin) - v(xdut.gp))
let mp1_gd = abs(v(xdut.gp) - pi)
let mn1_ds = abs(ni)
let mn1_gs = abs(v(xdut.gn))
let mn1_gd = abs(v(xdut.gn) - ni)
let mp2 = (mp2_ds + mp2_gd + abs(mp2_ds - mp2_gd))/2
let mp2 = (mp2 + mp2_gs + abs(mp2 - mp2_gs))/2
let mn2 = (mn2_ds + mn2_gd + abs(mn2_ds - mn2_gd))/2
let mn2 = (mn2 + mn2_gs + abs(mn2 - mn2_gs))/2
let mp1 = (mp1_ds + mp1_gs + abs(mp1_ds - mp1_gs))/2
let mp1 = (mp1 + mp1_gd + abs(mp1 - mp1_gd))/2
let mn1 = (mn1_ds + mn1_gs + abs(mn1_ds - mn1_gs))/2
let mn1 = (mn1 + mn1_gd + abs(mn1 - mn1_gd))/2
let all4 = (mp2 + mn2 + abs(mp2 - mn2))/2
let all4 = (all4 + mp1 + abs(all4 - mp1))/2
let all4 = (all4 + mn1 + abs(all4 - mn1))/2
meas tran mp1_max_v max mp1 from=$&t0 to=$&tend
meas tran mp2_max_v max mp2 from=$&t0 to=$&tend
meas tran mn2_max_v max mn2 from=$&t0 to=$&tend
meas tran mn1_max_v max mn1 from=$&t0 to=$&tend
meas tran stress_max_v max all4 from=$&t0 to=$&tend
meas tran stress_end_v max all4 from=$&tss to=$&tend
.endc
.end
