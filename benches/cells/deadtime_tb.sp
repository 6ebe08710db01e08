* deadtime_tb: dead times and delays of the VCTL-domain command generator, at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../xschem/deadtime.spice
.param vctl=1.2
.temp 27
.option method=gear reltol=1e-4
VC vctl_s 0 {vctl}
RC vctl_s VCTL 1
* PWM from the controller (0.2 ns edges through 50 ohm); RUN high 2n..40n, low after
VPWM pwm_s 0 PULSE(0 {vctl} 5n 0.2n 0.2n 10n 20n)
RPWM pwm_s PWM 50
VRUN RUN 0 PWL(0 0 2n 0 2.2n {vctl} 40n {vctl} 40.2n 0)
XDT PWM RUN HSON LSON VCTL 0 deadtime
* loads: lsh_up input (24 fF, with INT behind its always-on TG) plus the
* bridge keeper inverter (2 fF) on HSON
CH HSON 0 26f
CL LSON 0 24f
.tran 5p 60n
.param thc={vctl/2}
.meas tran dt_hsoff_lson TRIG v(HSON) VAL={thc} FALL=1 TD=10n TARG v(LSON) VAL={thc} RISE=1 TD=10n
.meas tran dt_lsoff_hson TRIG v(LSON) VAL={thc} FALL=1 TD=20n TARG v(HSON) VAL={thc} RISE=1 TD=20n
.meas tran tpd_pwm_hson TRIG v(PWM) VAL={thc} RISE=1 TD=20n TARG v(HSON) VAL={thc} RISE=1 TD=20n
.meas tran tpd_pwm_hsoff TRIG v(PWM) VAL={thc} FALL=1 TD=10n TARG v(HSON) VAL={thc} FALL=1 TD=10n
.meas tran tpd_pwm_lson TRIG v(PWM) VAL={thc} FALL=1 TD=10n TARG v(LSON) VAL={thc} RISE=1 TD=10n
.meas tran tpd_pwm_lsoff TRIG v(PWM) VAL={thc} RISE=1 TD=20n TARG v(LSON) VAL={thc} FALL=1 TD=20n
.meas tran hson_max_run_low MAX v(HSON) FROM=42n TO=60n
.meas tran lson_max_run_low MAX v(LSON) FROM=42n TO=60n
.meas tran i_vctl_avg AVG i(VC) FROM=20n TO=40n
.control
set num_threads=1
run
.endc
.end
