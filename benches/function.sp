* function: the whole converter on transistors at 30 mA, VREF 0.5 V.
* Every slow state starts at its operating point (design review L2): OUT on
* the capacitor (ESR node at 0 V), VC and the soft start's held copy of it
* (VCS) at the corner's 30 mA operating point, the Type-III capacitors at
* their DC voltages, the soft-start capacitor at FBN, VMID at VIN/2. No latch
* or logic node is set: EN rises at once, the controller is reset by BOK and
* runs its start proof (about 0.67 us) while the ota follows VCS; the load
* comes on with RUN.
* Figures: mean output over the last 0.5 us (function.vout_v); the deck prints
* the design review's unlocked figures: both dead times at the bridge gates
* against replica thresholds, which it prints too (F3, R6), VMID mean and
* ripple (F5), each lv bridge device's largest terminal-pair voltage over the
* last 1 us (F4). The post script adds PWM pulses per us and ripple, the
* settling after RUN and the final slope, the coil's peak current, VIN's
* extremes and the F4 voltages over the whole run.
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.csparam vdd_c={vdd}
.csparam vin_c={vin}

* converter on its board (benches/converter.inc). EN low would preset VCS
* to the ramp's valley (a disabled converter's state): it rises at once so
* that VCS keeps its operating point
.param flat=0 en_rise=0 rload=0 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
* load 30 mA, on with RUN: the proof then leaves OUT and the network's
* charges where the .ic put them (a sagging OUT drags FBN through C3 and
* rewrites the integrator's charge)
bload  out 0 i = v(out)/33.3*0.5*(1 + tanh((v(xdut.run) - {vdd/2})/0.03))

* threshold replicas for the dead times, as in benches/path.sp: one bridge
* finger, 10u/0.13u, diode-connected at 0.1 uA*W/L, no mismatch draw, on a
* source of their own so that the power balance does not count them
vrep   rep 0 {vin}
xrn    vthn vthn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1 mm_ok=0
irn    rep vthn 7.7u
xrp    vthp vthp rep rep sg13_lv_pmos w=10u l=0.13u ng=1 m=1 mm_ok=0
irp    vthp 0 7.7u

* slow states only (no latch or logic node)
* VC at vcop (benches/converter.inc)
.ic v(out)=1.0 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.0 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* step at most 50 ps, method gear at reltol 1e-3 ([spice] options), as the
* start-up deck: with the 0.1 ns cap the integrator took two full steps
* across a TRIP edge (TRIP 0.17 to 0.89 V, the PWM flop's reset with it) and
* Newton then failed at every step down to 1e-22 s (design review R7,
* docs/failures.md); 50 ps puts points on such an edge
.tran 0.05n 3u 0 0.05n
.control
set num_threads=1
save v(out) v(clk) v(xdut.pwm) v(xdut.vmid) v(xdut.run) v(xdut.vc) v(lx) v(xdut.vinok) v(xdut.ref)
+ v(xdut.gp) v(xdut.gn) v(xdut.gpi) v(xdut.gni) v(vin) v(xdut.xbridge.pi) v(xdut.xbridge.ni)
+ i(vvin) i(vvctl) i(lcoil) v(vin_src) v(vctl_src) v(lxr) v(outc) v(vthn) v(vthp)
run
let th_run = vdd_c/2
meas tran vout_v avg v(out) from=2.5u to=3u
* VC's mean in the window: the operating point the deck's .ic aims at
meas tran vc_v avg v(xdut.vc) from=2.5u to=3u
meas tran vmid_mean_v avg v(xdut.vmid) from=2.5u to=3u
meas tran vmid_pp pp v(xdut.vmid) from=2.5u to=3u
let vmid_ripple_mv = vmid_pp*1000
echo "vmid_ripple_mv = $&vmid_ripple_mv"
meas tran t_run when v(xdut.run)=$&th_run rise=1
let t_run_us = t_run*1e6
echo "t_run_us = $&t_run_us"
* VINOK's lowest level and VMID's lowest from RUN to the end (design review L9:
* a dip of VINOK latches the converter off)
meas tran vinok_min_v min v(xdut.vinok) from=$&t_run to=3u
meas tran vmid_min_v min v(xdut.vmid) from=$&t_run to=3u
* dead times at the bridge gates in the first cycle after 2.9 us: MN1 is on
* while GN is above the replica's threshold, MP1 while VIN - GP at the die
* is above the P replica's. Each crossing is searched from its PWM edge, so
* that GN's kick as LX rises is not taken for a turn-on.
meas tran vthn_v find v(vthn) at=2.9u
meas tran vthp_rep find v(vthp) at=2.9u
let vthp_v = vin_c - vthp_rep
echo "vthp_v = $&vthp_v"
let vsg_mp1 = v(vin) - v(xdut.gp)
meas tran t_pwm_rise when v(xdut.pwm)=$&th_run rise=1 td=2.9u
meas tran t_pwm_fall when v(xdut.pwm)=$&th_run fall=1 td=$&t_pwm_rise
meas tran t_gn_off when v(xdut.gn)=$&vthn_v fall=1 td=$&t_pwm_rise
meas tran t_gp_on when vsg_mp1=$&vthp_v rise=1 td=$&t_pwm_rise
meas tran t_gp_off when vsg_mp1=$&vthp_v fall=1 td=$&t_pwm_fall
meas tran t_gn_on when v(xdut.gn)=$&vthn_v rise=1 td=$&t_pwm_fall
let dt_ls_hs_ns = (t_gp_on - t_gn_off)*1e9
let dt_hs_ls_ns = (t_gn_on - t_gp_off)*1e9
echo "dt_ls_hs_ns = $&dt_ls_hs_ns"
echo "dt_hs_ls_ns = $&dt_hs_ls_ns"
* largest terminal-pair voltages of the lv bridge devices (F4), last 1 us
let vmp1 = v(vin) - v(xdut.xbridge.pi)
let vmp2 = v(xdut.xbridge.pi) - v(lx)
let vmn2 = v(lx) - v(xdut.xbridge.ni)
let vmn1 = v(xdut.xbridge.ni)
let vgmp2 = v(xdut.xbridge.pi) - v(xdut.vmid)
let vgdmp2 = v(xdut.vmid) - v(lx)
let vgdmn2 = v(lx) - v(xdut.vmid)
meas tran mp1_vds_max max vmp1 from=2u to=3u
meas tran mp2_vds_max max vmp2 from=2u to=3u
meas tran mn2_vds_max max vmn2 from=2u to=3u
meas tran mn1_vds_max max vmn1 from=2u to=3u
meas tran mp2_vdg_max max vgdmp2 from=2u to=3u
meas tran mn2_vdg_max max vgdmn2 from=2u to=3u
* F4 tells steady from transient: the steady voltages are read 3 ns before
* each half turns on in the last cycle (edges and ringing gone: MP2 and MP1
* off with LX low before GP falls, MN2 and MN1 off with LX high before GN
* rises); the time above 1.32 V is integrated over the last 1 us and given
* per cycle (20 cycles)
let t_ps = t_gp_on - 3n
let t_ns = t_gn_on - 3n
meas tran mp2_vds_ss find vmp2 at=$&t_ps
meas tran mp1_vds_ss find vmp1 at=$&t_ps
meas tran mn2_vds_ss find vmn2 at=$&t_ns
meas tran mn1_vds_ss find vmn1 at=$&t_ns
let o_mp2 = vmp2 gt 1.32
let o_mn2 = vmn2 gt 1.32
let o_mp1 = vmp1 gt 1.32
meas tran t_o_mp2 integ o_mp2 from=2u to=3u
meas tran t_o_mn2 integ o_mn2 from=2u to=3u
meas tran t_o_mp1 integ o_mp1 from=2u to=3u
let mp2_over_ns = t_o_mp2*1e9/20
let mn2_over_ns = t_o_mn2*1e9/20
let mp1_over_ns = t_o_mp1*1e9/20
echo "mp2_over_ns = $&mp2_over_ns"
echo "mn2_over_ns = $&mn2_over_ns"
echo "mp1_over_ns = $&mp1_over_ns"
meas tran icoil_ma avg i(lcoil) from=2.5u to=3u
* power balance over the last 10 cycles (2.5-3 us), mW: from VIN and VCTL at
* their sources, into the load, the coil's DCR and its 2.5 kohm; the rest is
* lost on the die (bridge, drivers, shifters, mid rail, control blocks)
let p_vin = -v(vin_src)*i(vvin)
let p_vctl = -v(vctl_src)*i(vvctl)
let p_out = v(out)*v(out)/33.3
let p_dcr = i(lcoil)*i(lcoil)*0.3
let p_rq = (v(lx)-v(lxr))*(v(lx)-v(lxr))/2500
meas tran pin_vin avg p_vin from=2.5u to=3u
meas tran pin_vctl avg p_vctl from=2.5u to=3u
meas tran pout avg p_out from=2.5u to=3u
meas tran pcoil_dcr avg p_dcr from=2.5u to=3u
meas tran pcoil_rq avg p_rq from=2.5u to=3u
* energy the output capacitor and the coil gain over the window (the output
* is still settling): part of what the converter delivers
let vcap = v(out) - v(outc)
meas tran vc0 find vcap at=2.5u
meas tran vc1 find vcap at=3u
meas tran il0 find i(lcoil) at=2.5u
meas tran il1 find i(lcoil) at=3u
let pstore = (0.5*470e-9*(vc1*vc1 - vc0*vc0) + 0.5*1e-6*(il1*il1 - il0*il0))/0.5e-6
let pstore_mw = pstore*1000
echo "pstore_mw = $&pstore_mw"
let loss_die_mw = (pin_vin + pin_vctl - pout - pstore - pcoil_dcr - pcoil_rq)*1000
let loss_coil_mw = (pcoil_dcr + pcoil_rq)*1000
let pin_vctl_mw = pin_vctl*1000
let eff_est_pct = 100*(pout + pstore)/(pin_vin + pin_vctl)
echo "loss_die_mw = $&loss_die_mw"
echo "loss_coil_mw = $&loss_coil_mw"
echo "pin_vctl_mw = $&pin_vctl_mw"
echo "eff_est_pct = $&eff_est_pct"
write function.raw v(xdut.pwm) v(out) v(clk) v(vin_src) i(vvin) v(vctl_src) i(vvctl)
+ v(xdut.run) i(lcoil) v(vin) v(lx) v(xdut.gp) v(xdut.gn) v(xdut.vmid)
+ v(xdut.xbridge.pi) v(xdut.xbridge.ni)
.endc
.end
