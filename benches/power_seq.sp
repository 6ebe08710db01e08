* power_seq: the whole converter from all-zero through power sequences, EN low
* unless a case says otherwise, OUT unloaded (design review F6, and the case
* "off pre-charge": disabled and unloaded, OUT stays near 0 V). No .ic at all:
* every node starts from the operating point with both supplies at 0 V.
* Parameter pcase:
*   1  VIN first: VIN 0 -> vin in 10 ns at 0.1 us, VCTL absent throughout
*   2  VCTL first: VCTL 0 -> vdd in 10 ns at 0.1 us, VIN absent throughout
*   3  both, VIN first: VIN at 0.1 us, VCTL at 0.3 us
*   4  both, VCTL first: VCTL at 0.1 us, VIN at 0.3 us
*   5  VIN first with VCTL absent, EN high and CLK running at 20 MHz from the
*      SoC (its own supply) from 0.2 us
* VREF is 0 V (the SoC ramps it from EN; with VCTL absent nothing uses it).
* The mid rail's follower rings after a 10 ns VIN edge and settles in about
* 2 us (VMID +2.5 % at 0.4 us, VIN current 18-90 uA until then: hand run at
* tt), so the run ends 2.1 us after the last VIN edge.
* Figures (schematic), settled window 2.2-2.4 us:
*   i_vin_max_ua, i_vin_avg_ua    VIN current (into the converter)
*   i_vctl_max_ua                 VCTL current
*   gp_err_v    largest VIN - GP once VIN > 1.2 V, edges included (P stack
*               off: <= 0.1 V, F6)
*   gn_max_v    largest GN once VIN > 1.2 V (N stack off: <= 0.1 V); in
*               case 2 (no VIN) both from 0.2 us
*   gp_err_dc_v, gn_dc_v   the same in the settled window
*   gp_bad_ns, gn_bad_ns   time each is outside 0.1 V once VIN > 1.2 V
*   il_max_ma   largest coil current over the run (what a stack that
*               conducts in that time drives into the unloaded output)
*   out_max_v   highest OUT over the run; i_lx_na  current into the coil
*               (what charges the unloaded output), window average
*   vmid_v      VMID at the end; vinok_max_v  highest VINOK in the window
*   out_dc_v, i_vin_dc_ua   the end state as an operating point: OUT of the
*               disabled, unloaded converter (case off pre-charge) and VIN's current
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.param pcase=1
.param tvin={pcase == 2 ? 10 : (pcase == 4 ? 0.3u : 0.1u)}
.param tvctl={pcase == 1 || pcase == 5 ? 10 : (pcase == 3 ? 0.3u : 0.1u)}
.param ten={pcase == 5 ? 0.2u : 10}
.param tw0={pcase == 2 ? 0.2u : tvin + 6.5n}
.csparam vin_c={vin}
.csparam vdd_c={vdd}
.csparam tw0_c={tw0}

* converter on its board, no load (benches/converter.inc); the sequences
* drive every source
.param flat=0 en_rise=0 rload=0 own_vin=1 own_vctl=1 own_clk=1 own_en=1 own_vref=1
.include $ROOT/benches/converter.inc
vvin   vin_src 0 dc {pcase == 2 ? 0 : vin} pwl(0 0 {tvin} 0 {tvin+10n} {vin})
vvctl  vctl_src 0 dc {pcase == 1 || pcase == 5 ? 0 : vdd} pwl(0 0 {tvctl} 0 {tvctl+10n} {vdd})
* CLK and EN from the SoC: low, except case 5 (from ten: EN high, CLK running)
vclk   clk_src 0 pulse(0 {vdd} {ten+20n} 0.2n 0.2n 24.8n 50n)
ven    en_src 0 dc {pcase == 5 ? vdd : 0} pwl(0 0 {ten} 0 {ten+1n} {vdd})
vvref  vref_src 0 0

* 0.2 ns at most: the 10 ns supply edges ring in the 0.5 nH and the decoupling
.tran 0.1n 2.4u 0 0.2n
.control
set num_threads=1
save v(vin) v(vctl) v(out) v(lx) v(xdut.gp) v(xdut.gn) v(xdut.vmid) v(xdut.vinok)
+ v(xdut.run) i(vvin) i(vvctl) i(lcoil)
run
let iv = -i(vvin)
let ic = -i(vvctl)
meas tran i_vin_max max iv from=2.2u to=2.399u
meas tran i_vin_min min iv from=2.2u to=2.399u
meas tran i_vin_avg avg iv from=2.2u to=2.399u
meas tran i_vctl_max max ic from=2.2u to=2.399u
meas tran i_vctl_min min ic from=2.2u to=2.399u
* the largest magnitude of each current in the window
let a = abs(i_vin_max)
let b = abs(i_vin_min)
let i_vin_max_ua = 1e6*(a + b + abs(a - b))/2
let i_vin_avg_ua = 1e6*i_vin_avg
let a = abs(i_vctl_max)
let b = abs(i_vctl_min)
let i_vctl_max_ua = 1e6*(a + b + abs(a - b))/2
echo "i_vin_max_ua = $&i_vin_max_ua"
echo "i_vin_avg_ua = $&i_vin_avg_ua"
echo "i_vctl_max_ua = $&i_vctl_max_ua"
* both stacks off once VIN is there (F6)
let gpe = v(vin) - v(xdut.gp)
meas tran gp_err_v max gpe from=$&tw0_c to=2.399u
meas tran gn_max_v max v(xdut.gn) from=$&tw0_c to=2.399u
* how long each gate stays outside 0.1 V once VIN > 1.2 V, and the coil
* current that a stack conducting in that time builds
let gpbad = gpe gt 0.1
let gnbad = v(xdut.gn) gt 0.1
meas tran gp_bad integ gpbad from=$&tw0_c to=2.399u
meas tran gn_bad integ gnbad from=$&tw0_c to=2.399u
let gp_bad_ns = gp_bad*1e9
let gn_bad_ns = gn_bad*1e9
echo "gp_bad_ns = $&gp_bad_ns"
echo "gn_bad_ns = $&gn_bad_ns"
let ila = abs(i(lcoil))
meas tran il_max max ila from=0 to=2.399u
let il_max_ma = il_max*1000
echo "il_max_ma = $&il_max_ma"
meas tran out_max_v max v(out) from=0 to=2.399u
meas tran gp_err_dc_v max gpe from=2.2u to=2.399u
meas tran gn_dc_v max v(xdut.gn) from=2.2u to=2.399u
meas tran i_lx avg i(lcoil) from=2.2u to=2.399u
let i_lx_na = i_lx*1e9
echo "i_lx_na = $&i_lx_na"
meas tran vmid_v find v(xdut.vmid) at=2.399u
meas tran vinok_max_v max v(xdut.vinok) from=2.2u to=2.399u
meas tran run_max_v max v(xdut.run) from=0 to=2.399u
* the end state as an operating point (each source at its DC value, the
* supplies as they end): where the disabled, unloaded output settles, which
* the 470 nF behind the feedback divider reaches only in milliseconds
op
let out_dc_v = v(out)
let i_vin_dc_ua = -i(vvin)*1e6
echo "out_dc_v = $&out_dc_v"
echo "i_vin_dc_ua = $&i_vin_dc_ua"
.endc
.end
