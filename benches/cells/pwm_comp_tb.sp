* pwm_comp_tb: the comparator at its three working levels, each after a full
* ramp overdrive, then 10 mV either way (design review L6, open item
* pwm_comp_delay). INN (VC) sits at:
*   v: the ramp valley, 5/12 VCTL (0.458 V at VCTL 1.1 V)
*   h: HOLD's level, VCTL/2, where the start proof needs TRIP every cycle
*   p: the ramp peak, valley + 0.4 V
* INP: 0.4 V past INN for 20 ns (the ramp's far end), a 1 ns swing to 50 mV
* on the other side (ramp reset or crossing), then 10 mV over and 10 mV under.
* Corner: the lines below are tt. ss_cold: mos_ss, .temp -20, vctl=1.1;
* ff_hot: mos_ff, .temp 85, vctl=1.3 (make crossings writes those copies).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vctl=1.2
.include ../../xschem/pwm_comp.spice
.option method=gear reltol=1e-4
.param lv={5*vctl/12} lh={vctl/2} lp={5*vctl/12+0.4}
VC vctl_s 0 {vctl}
RC vctl_s VCTL 1
* the bias cell's 5 uA, sunk from each IB
IBV IBV 0 5u
IBH IBH 0 5u
IBP IBP 0 5u
* valley and HOLD: from above (ramp peak), reset below, +10 mV, -10 mV
VINV inpv 0 PWL(0 {lv+0.4} 20n {lv+0.4} 21n {lv-0.05} 26n {lv-0.05} 26.1n {lv+0.01} 36n {lv+0.01} 36.1n {lv-0.01} 46n {lv-0.01})
VINH inph 0 PWL(0 {lh+0.4} 20n {lh+0.4} 21n {lh-0.05} 26n {lh-0.05} 26.1n {lh+0.01} 36n {lh+0.01} 36.1n {lh-0.01} 46n {lh-0.01})
* peak: from below (ramp valley), crossing above, -10 mV, +10 mV
VINP inpp 0 PWL(0 {lp-0.4} 20n {lp-0.4} 21n {lp+0.05} 26n {lp+0.05} 26.1n {lp-0.01} 36n {lp-0.01} 36.1n {lp+0.01} 46n {lp+0.01})
VNV innv 0 {lv}
VNH innh 0 {lh}
VNP innp 0 {lp}
XCV inpv innv TRIPV IBV 0 VCTL 0 pwm_comp
XCH inph innh TRIPH IBH 0 VCTL 0 pwm_comp
XCP inpp innp TRIPP IBP 0 VCTL 0 pwm_comp
* load: the controller's input (a few standard-cell inputs)
CLV TRIPV 0 10f
CLH TRIPH 0 10f
CLP TRIPP 0 10f
.tran 10p 46n
.param thc={vctl/2}
.meas tran v_tpd_large TRIG v(inpv) VAL={lv} FALL=1 TARG v(TRIPV) VAL={thc} FALL=1
.meas tran v_tpd_rise_10mV TRIG v(inpv) VAL={lv} RISE=1 TD=25n TARG v(TRIPV) VAL={thc} RISE=1 TD=25n
.meas tran v_tpd_fall_10mV TRIG v(inpv) VAL={lv} FALL=1 TD=35n TARG v(TRIPV) VAL={thc} FALL=1 TD=35n
.meas tran h_tpd_large TRIG v(inph) VAL={lh} FALL=1 TARG v(TRIPH) VAL={thc} FALL=1
.meas tran h_tpd_rise_10mV TRIG v(inph) VAL={lh} RISE=1 TD=25n TARG v(TRIPH) VAL={thc} RISE=1 TD=25n
.meas tran h_tpd_fall_10mV TRIG v(inph) VAL={lh} FALL=1 TD=35n TARG v(TRIPH) VAL={thc} FALL=1 TD=35n
.meas tran p_tpd_large TRIG v(inpp) VAL={lp} RISE=1 TARG v(TRIPP) VAL={thc} RISE=1
.meas tran p_tpd_fall_10mV TRIG v(inpp) VAL={lp} FALL=1 TD=25n TARG v(TRIPP) VAL={thc} FALL=1 TD=25n
.meas tran p_tpd_rise_10mV TRIG v(inpp) VAL={lp} RISE=1 TD=35n TARG v(TRIPP) VAL={thc} RISE=1 TD=35n
* output levels: valley case high before 20 ns, low at 25 ns, high at 35.5 ns, low at 45.5 ns
.meas tran v_trip_hi FIND v(TRIPV) AT=19n
.meas tran v_trip_lo FIND v(TRIPV) AT=25n
.meas tran h_trip_hi FIND v(TRIPH) AT=35.5n
.meas tran h_trip_lo FIND v(TRIPH) AT=45.5n
* tail node of the valley copy: the input pair's headroom (L6)
.meas tran v_tail_v FIND v(XCV.T) AT=35.5n
* three comparators together
.meas tran i_vctl_three_avg AVG i(VC) FROM=5n TO=19n
.control
set num_threads=1
run
.endc
.end
