* path_tb: deadtime -> 2x lsh_up -> 2x nol -> 2x drv, 0.4 pF loads, at tt
* Dead times at the drv outputs (50 % of each domain), overlap, path delays.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../xschem/deadtime.spice
.include ../../xschem/lsh_up.spice
.include ../../xschem/nol.spice
.include ../../xschem/drv.spice
.param vin=2.2 vctl=1.2 vmid=1.1
.temp 27
.option method=gear reltol=1e-4

* supplies through their source impedances
VIN   vin_s  0 {vin}
RIN   vin_s  VIN 0.1
VM    vmid_s 0 {vmid}
RM    vmid_s VMID 1
CM    VMID 0 400p
VC    vctl_s 0 {vctl}
RC    vctl_s VCTL 1

* PWM at 20 MHz: two periods at 10 % duty, then two at 80 %; 0.2 ns edges from 50 ohm
VPWM pwm_s 0 PWL(0 0 5n 0 5.2n {vctl} 10n {vctl} 10.2n 0 55n 0 55.2n {vctl} 60n {vctl} 60.2n 0
+ 105n 0 105.2n {vctl} 145n {vctl} 145.2n 0 155n 0 155.2n {vctl} 195n {vctl} 195.2n 0)
RPWM pwm_s PWM 50
VRUN RUN 0 PWL(0 0 1n 0 1.2n {vctl})

XDT PWM RUN HSON LSON VCTL 0 deadtime
* bridge keeper inverter gate on HSON (minimum LS-domain inverter)
CHK HSON 0 2f
XLH HSON HOP HON VIN VMID VCTL 0 lsh_up
XLL LSON LOP LON VMID 0 VCTL 0 lsh_up
XNH HOP HON HOUT HOUTB VIN VMID nol
XNL LOP LON LOUT LOUTB VMID 0 nol
XDH HOUT GPI VIN VMID drv
XDL LOUTB GNI VMID 0 drv
* bridge last-stage inverter inputs
CGP GPI VMID 0.4p
CGN GNI 0 0.4p

* overlap flag (measurement only): both switches on
BOV ov 0 V = (v(GPI) > {(vin+vmid)/2}) && (v(GNI) < {vmid/2}) ? 1 : 0
.tran 20p 205n

.param thh={(vin+vmid)/2} thl={vmid/2} thc={vctl/2}
* HS turn-off -> LS turn-on (GPI falls, then GNI falls)
.meas tran dt_hsoff_lson_10a TRIG v(GPI) VAL={thh} FALL=1 TD=8n TARG v(GNI) VAL={thl} FALL=1 TD=8n
.meas tran dt_hsoff_lson_10b TRIG v(GPI) VAL={thh} FALL=1 TD=58n TARG v(GNI) VAL={thl} FALL=1 TD=58n
.meas tran dt_hsoff_lson_80a TRIG v(GPI) VAL={thh} FALL=1 TD=140n TARG v(GNI) VAL={thl} FALL=1 TD=140n
.meas tran dt_hsoff_lson_80b TRIG v(GPI) VAL={thh} FALL=1 TD=190n TARG v(GNI) VAL={thl} FALL=1 TD=190n
* LS turn-off -> HS turn-on (GNI rises, then GPI rises)
.meas tran dt_lsoff_hson_10a TRIG v(GNI) VAL={thl} RISE=1 TD=3n TARG v(GPI) VAL={thh} RISE=1 TD=3n
.meas tran dt_lsoff_hson_10b TRIG v(GNI) VAL={thl} RISE=1 TD=53n TARG v(GPI) VAL={thh} RISE=1 TD=53n
.meas tran dt_lsoff_hson_80a TRIG v(GNI) VAL={thl} RISE=1 TD=103n TARG v(GPI) VAL={thh} RISE=1 TD=103n
.meas tran dt_lsoff_hson_80b TRIG v(GNI) VAL={thl} RISE=1 TD=153n TARG v(GPI) VAL={thh} RISE=1 TD=153n
.meas tran overlap_s INTEG v(ov) FROM=2n TO=205n
* break-down at the 10 % pulse's falling PWM edge (PWM 50 % to each node's 50 %)
.meas tran tpd_hson_fall TRIG v(PWM) VAL={thc} FALL=1 TD=8n TARG v(HSON) VAL={thc} FALL=1 TD=8n
.meas tran tpd_lson_rise TRIG v(PWM) VAL={thc} FALL=1 TD=8n TARG v(LSON) VAL={thc} RISE=1 TD=8n
.meas tran tpd_hs_lsh_fall TRIG v(PWM) VAL={thc} FALL=1 TD=8n TARG v(HOP) VAL={thh} FALL=1 TD=8n
.meas tran tpd_ls_lsh_rise TRIG v(PWM) VAL={thc} FALL=1 TD=8n TARG v(LOP) VAL={thl} RISE=1 TD=8n
.meas tran tpd_hs_nol_fall TRIG v(PWM) VAL={thc} FALL=1 TD=8n TARG v(HOUT) VAL={thh} FALL=1 TD=8n
.meas tran tpd_ls_nol_fall TRIG v(PWM) VAL={thc} FALL=1 TD=8n TARG v(LOUTB) VAL={thl} FALL=1 TD=8n
* path delays from PWM (50 %)
.meas tran tpd_pwm_hson TRIG v(PWM) VAL={thc} RISE=1 TD=103n TARG v(GPI) VAL={thh} RISE=1 TD=103n
.meas tran tpd_pwm_hsoff TRIG v(PWM) VAL={thc} FALL=1 TD=140n TARG v(GPI) VAL={thh} FALL=1 TD=140n
.meas tran tpd_pwm_lson TRIG v(PWM) VAL={thc} FALL=1 TD=140n TARG v(GNI) VAL={thl} FALL=1 TD=140n
.meas tran tpd_pwm_lsoff TRIG v(PWM) VAL={thc} RISE=1 TD=103n TARG v(GNI) VAL={thl} RISE=1 TD=103n
* average supply currents over the 80 % periods
.meas tran i_vin_avg AVG i(VIN) FROM=100n TO=200n
.meas tran i_vctl_avg AVG i(VC) FROM=100n TO=200n
.control
set num_threads=1
run
.endc
.end
