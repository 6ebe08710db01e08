* drv_tb: both placements of the tapered driver, 0.4 pF bridge-input loads, at tt
.lib cornerMOSlv.lib mos_tt
.include ../../xschem/drv.spice
.param vin=2.2 vmid=1.1 vctl=1.2
.temp 27
.option method=gear reltol=1e-4
VIN vin_s 0 {vin}
RIN vin_s VIN 0.1
VM vmid_s 0 {vmid}
RM vmid_s VMID 1
CM VMID 0 400p
* inputs: domain-level steps, 0.1 ns edges, through 2 kohm (a small inverter's output resistance)
VH_IN hin_s VMID PULSE(0 {vin-vmid} 2n 0.1n 0.1n 10n 20n)
RHI hin_s HIN 2k
VL_IN lin_s 0 PULSE(0 {vmid} 2n 0.1n 0.1n 10n 20n)
RLI lin_s LIN 2k
XDH HIN HOUT VIN VMID drv
XDL LIN LOUT VMID 0 drv
CH HOUT VMID 0.4p
CL LOUT 0 0.4p
.tran 5p 40n
.param thh={(vin+vmid)/2} thl={vmid/2}
.meas tran hs_tpd_rise TRIG v(HIN) VAL={thh} RISE=1 TARG v(HOUT) VAL={thh} RISE=1
.meas tran hs_tpd_fall TRIG v(HIN) VAL={thh} FALL=1 TARG v(HOUT) VAL={thh} FALL=1
.meas tran ls_tpd_rise TRIG v(LIN) VAL={thl} RISE=1 TARG v(LOUT) VAL={thl} RISE=1
.meas tran ls_tpd_fall TRIG v(LIN) VAL={thl} FALL=1 TARG v(LOUT) VAL={thl} FALL=1
.meas tran ls_tr_10_90 TRIG v(LOUT) VAL={0.1*vmid} RISE=1 TARG v(LOUT) VAL={0.9*vmid} RISE=1
.meas tran ls_tf_90_10 TRIG v(LOUT) VAL={0.9*vmid} FALL=1 TARG v(LOUT) VAL={0.1*vmid} FALL=1
.meas tran hs_tr_10_90 TRIG v(HOUT) VAL={vmid+0.1*(vin-vmid)} RISE=1 TARG v(HOUT) VAL={vmid+0.9*(vin-vmid)} RISE=1
.meas tran hs_tf_90_10 TRIG v(HOUT) VAL={vmid+0.9*(vin-vmid)} FALL=1 TARG v(HOUT) VAL={vmid+0.1*(vin-vmid)} FALL=1
* input capacitance = -ls_qin / VMID (charge drawn by the LS input on its rising step)
.meas tran ls_qin INTEG i(VL_IN) FROM=1.9n TO=6n
.control
set num_threads=1
run
.endc
.end
