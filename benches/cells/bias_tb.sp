* bias_tb: output currents into consumer PMOS diodes, BOK, start-up from all-zero, supply current (tt)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../xschem/bias.spice
.param vctl=1.2
.temp 27
.option method=gear reltol=1e-4
* A: VCTL ramps 0 -> vctl in 1 us (from 0.5 us) with EN tied to VCTL
VCA vca_s 0 PWL(0 0 0.5u 0 1.5u {vctl})
RCA vca_s VCTLA 1
REA VCTLA ENA 1k
XA ENA IA1 IA2 IA3 BOKA VCTLA 0 bias
* B: VCTL steady from the operating point with EN low; EN rises at 4 us (1 ns
* edge, through 1 kohm), falls at 7 us, rises again at 7.5 us, falls at 9 us
VCB VCTLB 0 {vctl}
VEB enb_s 0 PWL(0 0 4u 0 4.001u {vctl} 7u {vctl} 7.001u 0 7.5u 0 7.501u {vctl} 9u {vctl} 9.001u 0)
REB enb_s ENB 1k
XB ENB IB1 IB2 IB3 BOKB VCTLB 0 bias
* consumers: a PMOS diode at VCTL each (as in ota, pwm_comp, ramp); current read by a 0 V source
.subckt cons I V
XM I I V V sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends
VMA1 IA1 ca1 0
VMA2 IA2 ca2 0
VMA3 IA3 ca3 0
VMB1 IB1 cb1 0
VMB2 IB2 cb2 0
VMB3 IB3 cb3 0
XCA1 ca1 VCTLA cons
XCA2 ca2 VCTLA cons
XCA3 ca3 VCTLA cons
XCB1 cb1 VCTLB cons
XCB2 cb2 VCTLB cons
XCB3 cb3 VCTLB cons
* BOK drives one controller gate input and its wire
CBA BOKA 0 5f
CBB BOKB 0 5f
.save all @n.xb.xmns.nsg13_lv_nmos[ids] @n.xb.xmn1.nsg13_lv_nmos[ids]
.tran 0.5n 10u
.control
set num_threads=1
run
let ia1 = -i(VMA1)
let ib1c = -i(VMB1)
let ib2c = -i(VMB2)
let ib3c = -i(VMB3)
let iown = -i(VCB) - ib1c - ib2c - ib3c
meas tran i_ib1 FIND ib1c AT=6.5u
meas tran i_ib2 FIND ib2c AT=6.5u
meas tran i_ib3 FIND ib3c AT=6.5u
meas tran v_ib1 FIND v(IB1) AT=6.5u
meas tran i_own_supply FIND iown AT=6.5u
meas tran i_vctl_total_on FIND i(VCB) AT=6.5u
meas tran i_vctl_off_before FIND i(VCB) AT=3.9u
meas tran i_vctl_off_after FIND i(VCB) AT=9.9u
* start-up injector MNS in steady state: its current against the core branch (MN1)
meas tran i_startup_ss FIND @n.xb.xmns.nsg13_lv_nmos[ids] AT=6.5u
meas tran i_core_branch FIND @n.xb.xmn1.nsg13_lv_nmos[ids] AT=6.5u
let vgs_mns = v(xb.st) - v(xb.n1)
meas tran vgs_startup_ss FIND vgs_mns AT=6.5u
* A: supply ramp
meas tran ia1_final FIND ia1 AT=3.9u
meas tran t_vctl_90 WHEN v(VCTLA)=1.08 RISE=1
let th = 0.9*ia1_final
meas tran t_ia1_90 WHEN ia1=th RISE=1
meas tran t_boka WHEN v(BOKA)=0.6 RISE=1
meas tran vctl_at_boka FIND v(VCTLA) AT=t_boka
meas tran ia1_at_boka FIND ia1 AT=t_boka
* B: enable start, BOK edge and level, EN low, restart
let th2 = 0.9*i_ib1
meas tran t_ib1_90 WHEN ib1c=th2 RISE=1 TD=4u
meas tran t_bokb WHEN v(BOKB)=0.6 RISE=1 TD=4u
meas tran t_bokb10 WHEN v(BOKB)=0.12 RISE=1 TD=4u
meas tran t_bokb90 WHEN v(BOKB)=1.08 RISE=1 TD=4u
meas tran ib1_at_bokb FIND ib1c AT=t_bokb
let t_pre = t_bokb10 - 1n
meas tran bokb_max_before_rise MAX v(BOKB) FROM=0 TO=t_pre
meas tran t_bokb_fall WHEN v(BOKB)=0.6 FALL=1 TD=7u
meas tran t_bokb2 WHEN v(BOKB)=0.6 RISE=1 TD=7.5u
meas tran t_ib1_90_2 WHEN ib1c=th2 RISE=1 TD=7.5u
meas tran bokb_before_en FIND v(BOKB) AT=3.9u
meas tran bokb_high FIND v(BOKB) AT=6.5u
meas tran bokb_off_after FIND v(BOKB) AT=9.9u
let ts_vctl_ramp = t_ia1_90 - 0.5u
let ts_vctl_90 = t_ia1_90 - t_vctl_90
let ts_en = t_ib1_90 - 4.0005u
let tbok_en = t_bokb - 4.0005u
let bok_edge = t_bokb90 - t_bokb10
let ib1_at_bok_pct = 100*ib1_at_bokb/i_ib1
let tbok_off = t_bokb_fall - 7.0005u
let ts_en_2 = t_ib1_90_2 - 7.5005u
let tbok_en_2 = t_bokb2 - 7.5005u
let ia1_at_boka_pct = 100*ia1_at_boka/ia1_final
let startup_to_core = i_startup_ss/i_core_branch
echo "startup_from_vctl_ramp_start = $&ts_vctl_ramp"
echo "startup_after_vctl_90pct = $&ts_vctl_90"
echo "ia1_at_boka_pct = $&ia1_at_boka_pct"
echo "startup_after_en = $&ts_en"
echo "bok_after_en = $&tbok_en"
echo "bok_edge_10_90 = $&bok_edge"
echo "ib1_at_bok_pct = $&ib1_at_bok_pct"
echo "bok_fall_after_en_low = $&tbok_off"
echo "startup_after_en_again = $&ts_en_2"
echo "bok_after_en_again = $&tbok_en_2"
echo "startup_current_to_core = $&startup_to_core"
.endc
.end
