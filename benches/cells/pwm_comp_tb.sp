* pwm_comp_tb: delay at 10 mV overdrive after full ramp overdrive, supply current, at tt
.lib cornerMOSlv.lib mos_tt
.include ../../xschem/pwm_comp.spice
.param vctl=1.2
.temp 27
.option method=gear reltol=1e-4
VC vctl_s 0 {vctl}
RC vctl_s VCTL 1
* bias cell model: 5 uA sunk from IB
IB IB 0 5u
* two instances: VC (INN) at 0.5 V and at 0.9 V
* INP: ramp peak (+0.4 V / -0.4 V away), 1 ns ramp reset, then 10 mV overdrive each way
VINA inpa 0 PWL(0 0.9 20n 0.9 21n 0.45 26n 0.45 26.1n 0.51 36n 0.51 36.1n 0.49 46n 0.49)
VINB inpb 0 PWL(0 0.5 20n 0.5 21n 0.95 26n 0.95 26.1n 0.89 36n 0.89 36.1n 0.91 46n 0.91)
VNA inna 0 0.5
VNB innb 0 0.9
XCA inpa inna TRIPA IB VCTL 0 pwm_comp
XCB inpb innb TRIPB IB2 VCTL 0 pwm_comp
IB2 IB2 0 5u
* load: a few standard-cell inputs
CLA TRIPA 0 10f
CLB TRIPB 0 10f
.tran 10p 46n
.param thc={vctl/2}
* A: VC 0.5 V. full overdrive +0.4 -> -0.05 (fall), then +10 mV 5 ns later (rise), then -10 mV (fall)
.meas tran a_tpd_fall_large TRIG v(inpa) VAL=0.5 FALL=1 TARG v(TRIPA) VAL={thc} FALL=1
.meas tran a_tpd_rise_10mV TRIG v(inpa) VAL=0.5 RISE=1 TD=25n TARG v(TRIPA) VAL={thc} RISE=1 TD=25n
.meas tran a_tpd_fall_10mV TRIG v(inpa) VAL=0.5 FALL=1 TD=35n TARG v(TRIPA) VAL={thc} FALL=1 TD=35n
* B: VC 0.9 V
.meas tran b_tpd_rise_large TRIG v(inpb) VAL=0.9 RISE=1 TARG v(TRIPB) VAL={thc} RISE=1
.meas tran b_tpd_fall_10mV TRIG v(inpb) VAL=0.9 FALL=1 TD=25n TARG v(TRIPB) VAL={thc} FALL=1 TD=25n
.meas tran b_tpd_rise_10mV TRIG v(inpb) VAL=0.9 RISE=1 TD=35n TARG v(TRIPB) VAL={thc} RISE=1 TD=35n
.meas tran trip_high_level FIND v(TRIPA) AT=19n
.meas tran trip_low_level FIND v(TRIPA) AT=25n
* both comparators together (two instances)
.meas tran i_vctl_two_avg AVG i(VC) FROM=5n TO=19n
.control
set num_threads=1
run
.endc
.end
