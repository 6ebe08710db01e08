* vctl_loss: the whole converter at 30 mA loses its control supply VCTL in
* 1 ns while switching (design review L10, F6). The deck is the function
* deck's converter, sources and .ic set (slow states only: no latch or logic
* node); RUN rises at about 0.67 us. At tloss the VCTL source falls to 0 V in
* 1 ns; the SoC's CLK, EN and VREF come from that supply and fall with it
* (each is its source's level times VCTL's source / vdd: a bench stimulus).
* tloss = 0.94 us is 20 ns after a CLK edge (high side on); 0.965 us is 45 ns
* after it (low side on): the deck prints which stack conducted at tloss.
* Figures (schematic):
*   t_both_off_ns    from VCTL's source at half to both stacks off for good:
*                    GP >= VIN - 0.1 V and GN <= 0.1 V (F6's test)
*   t_both_off05_ns  the same with 0.5 V (each gate past its threshold)
*   hs_on_at_loss, ls_on_at_loss   1 if that stack was on 1 ns before tloss
*   il_loss_ma       coil current at tloss; il_end_ma at the end
*   mp2_max_v, mn2_max_v   the largest terminal-pair voltage of MP2 and MN2
*                    (drain-source, gate-drain, gate-source) after tloss
*   mp1_max_v, mn1_max_v   the same for the outer devices
*   lx_min_v, lx_max_v     LX after tloss; vmid_min_v, vmid_max_v
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.param tloss=0.94u
.csparam vdd_c={vdd}
.csparam vin_c={vin}
.csparam tloss_c={tloss}

* converter on its board, 33.3 ohm load (benches/converter.inc); VCTL and
* the SoC's signals of their own
.param flat=0 en_rise=0 rload=33.3 own_vin=0 own_vctl=1 own_clk=1 own_en=1 own_vref=1
.include $ROOT/benches/converter.inc
vvctl  vctl_src 0 pwl(0 {vdd} {tloss} {vdd} {tloss+1n} 0)
* SoC signals, each scaled by VCTL's source (they lose their supply with it)
vclkr  clk_raw 0 pulse(0 1 20n 0.2n 0.2n 24.8n 50n)
bclk   clk_src 0 v = v(clk_raw)*v(vctl_src)
venr   en_raw 0 pulse(0 1 5n 1n 1n 1 2)
ben    en_src 0 v = v(en_raw)*v(vctl_src)
bvref  vref_src 0 v = 0.5*v(vctl_src)/{vdd}

* slow states only (no latch or logic node), as the function deck
.ic v(out)=1.035 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.035 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* step at most 0.1 ns, as the function deck (design review L8, L3)
.tran 0.1n {tloss+0.26u} 0 0.1n
.control
set num_threads=1
save v(out) v(lx) v(vin) v(vctl) v(vctl_src) v(xdut.vmid) v(xdut.run) v(xdut.vinok)
+ v(xdut.gp) v(xdut.gn) v(xdut.hson) v(xdut.lson) v(xdut.xbridge.pi) v(xdut.xbridge.ni)
+ i(lcoil) i(vvin)
run
let t0 = tloss_c
* figures up to 0.25 us after the loss (the run ends 10 ns later)
let tend = tloss_c + 0.25u
let thr = vdd_c/2
meas tran t_run_half when v(xdut.run)=$&thr rise=1
let t_run_us = t_run_half*1e6
echo "t_run_us = $&t_run_us"
* which stack conducted just before the loss
let tpre = t0 - 1n
meas tran gp_pre find v(xdut.gp) at=$&tpre
meas tran gn_pre find v(xdut.gn) at=$&tpre
meas tran vin_pre find v(vin) at=$&tpre
let hs_on_at_loss = gp_pre lt (vin_pre - 0.5)
let ls_on_at_loss = gn_pre gt 0.5
echo "hs_on_at_loss = $&hs_on_at_loss"
echo "ls_on_at_loss = $&ls_on_at_loss"
* both stacks off: F6's test (0.1 V) and each gate past its threshold (0.5 V)
let offok = (v(xdut.gp) gt (v(vin) - 0.1)) * (v(xdut.gn) lt 0.1)
let offok05 = (v(xdut.gp) gt (v(vin) - 0.5)) * (v(xdut.gn) lt 0.5)
* the VCTL source at half: the loss's time
let tl = t0 + 0.5n
meas tran off_end find offok at=$&tend
meas tran t_ok when offok=0.5 rise=last from=$&t0
meas tran t_ok05 when offok05=0.5 rise=last from=$&t0
meas tran off_min_after min offok from=$&t_ok to=$&tend
let t_both_off_ns = (t_ok - tl)*1e9
let t_both_off05_ns = (t_ok05 - tl)*1e9
echo "t_both_off_ns = $&t_both_off_ns"
echo "t_both_off05_ns = $&t_both_off05_ns"
* the coil and LX after the loss
meas tran il_loss find i(lcoil) at=$&t0
meas tran il_end find i(lcoil) at=$&tend
let il_loss_ma = il_loss*1000
let il_end_ma = il_end*1000
echo "il_loss_ma = $&il_loss_ma"
echo "il_end_ma = $&il_end_ma"
meas tran lx_min_v min v(lx) from=$&t0 to=$&tend
meas tran lx_max_v max v(lx) from=$&t0 to=$&tend
meas tran vmid_min_v min v(xdut.vmid) from=$&t0 to=$&tend
meas tran vmid_max_v max v(xdut.vmid) from=$&t0 to=$&tend
meas tran vin_max_v max v(vin) from=$&t0 to=$&tend
* terminal pairs of the bridge's lv devices (magnitudes) after the loss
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
meas tran mp2_ds_max max mp2_ds from=$&t0 to=$&tend
meas tran mp2_gd_max max mp2_gd from=$&t0 to=$&tend
meas tran mp2_gs_max max mp2_gs from=$&t0 to=$&tend
meas tran mn2_ds_max max mn2_ds from=$&t0 to=$&tend
meas tran mn2_gd_max max mn2_gd from=$&t0 to=$&tend
meas tran mn2_gs_max max mn2_gs from=$&t0 to=$&tend
meas tran mp1_ds_max max mp1_ds from=$&t0 to=$&tend
meas tran mp1_gs_max max mp1_gs from=$&t0 to=$&tend
meas tran mp1_gd_max max mp1_gd from=$&t0 to=$&tend
meas tran mn1_ds_max max mn1_ds from=$&t0 to=$&tend
meas tran mn1_gs_max max mn1_gs from=$&t0 to=$&tend
meas tran mn1_gd_max max mn1_gd from=$&t0 to=$&tend
let a = (mp2_ds_max + mp2_gd_max + abs(mp2_ds_max - mp2_gd_max))/2
let mp2_max_v = (a + mp2_gs_max + abs(a - mp2_gs_max))/2
let a = (mn2_ds_max + mn2_gd_max + abs(mn2_ds_max - mn2_gd_max))/2
let mn2_max_v = (a + mn2_gs_max + abs(a - mn2_gs_max))/2
let a = (mp1_ds_max + mp1_gd_max + abs(mp1_ds_max - mp1_gd_max))/2
let mp1_max_v = (a + mp1_gs_max + abs(a - mp1_gs_max))/2
let a = (mn1_ds_max + mn1_gd_max + abs(mn1_ds_max - mn1_gd_max))/2
let mn1_max_v = (a + mn1_gs_max + abs(a - mn1_gs_max))/2
echo "mp2_max_v = $&mp2_max_v"
echo "mn2_max_v = $&mn2_max_v"
echo "mp1_max_v = $&mp1_max_v"
echo "mn1_max_v = $&mn1_max_v"
write vctl_loss.raw v(lx) v(xdut.gp) v(xdut.gn) v(vin) v(vctl) i(lcoil) v(out) v(xdut.vmid) v(xdut.run)
.endc
.end
