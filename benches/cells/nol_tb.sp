* nol_tb: reset-dominant latch in both domains, at tt
.lib cornerMOSlv.lib mos_tt
.include ../../xschem/nol.spice
.param vin=2.2 vmid=1.1
.temp 27
.option method=gear reltol=1e-4
VIN vin_s 0 {vin}
RIN vin_s VIN 0.1
VM vmid_s 0 {vmid}
RM vmid_s VMID 1
CM VMID 0 400p
* sequence: 2n reset, 6n set, 10-14 hold (none), 14n set + reset together, 20n hold, 24n set, 30n reset
VLS ls_s 0 PWL(0 0 6n 0 6.1n {vmid} 8n {vmid} 8.1n 0 14n 0 14.1n {vmid} 18n {vmid} 18.1n 0 24n 0 24.1n {vmid} 26n {vmid} 26.1n 0)
VLR lr_s 0 PWL(0 0 2n 0 2.1n {vmid} 4n {vmid} 4.1n 0 14n 0 14.1n {vmid} 18n {vmid} 18.1n 0 30n 0 30.1n {vmid} 32n {vmid} 32.1n 0)
RLS ls_s LS 1k
RLR lr_s LR 1k
EHS hs_s VMID ls_s 0 1
EHR hr_s VMID lr_s 0 1
RHS hs_s HS 1k
RHR hr_s HR 1k
XNL LS LR LOUT LOUTB VMID 0 nol
XNH HS HR HOUT HOUTB VIN VMID nol
* loads: drv inputs (about 3 fF; the wire is in the cell)
CL1 LOUT 0 3f
CL2 LOUTB 0 3f
CH1 HOUT VMID 3f
CH2 HOUTB VMID 3f
.tran 5p 36n
.param thl={vmid/2} thh={(vin+vmid)/2}
.meas tran ls_out_after_reset FIND v(LOUT) AT=5n
.meas tran ls_out_after_set FIND v(LOUT) AT=10n
.meas tran ls_out_hold_set FIND v(LOUT) AT=13.9n
.meas tran ls_out_both FIND v(LOUT) AT=17n
.meas tran ls_outb_both FIND v(LOUTB) AT=17n
.meas tran ls_out_hold_reset FIND v(LOUT) AT=23n
.meas tran hs_out_both FIND v(HOUT) AT=17n
.meas tran hs_out_after_set FIND v(HOUT) AT=10n
.meas tran ls_tset_out TRIG v(LS) VAL={thl} RISE=1 TD=5n TARG v(LOUT) VAL={thl} RISE=1 TD=5n
.meas tran ls_tset_outb TRIG v(LS) VAL={thl} RISE=1 TD=5n TARG v(LOUTB) VAL={thl} FALL=1 TD=5n
.meas tran ls_treset_out TRIG v(LR) VAL={thl} RISE=1 TD=29n TARG v(LOUT) VAL={thl} FALL=1 TD=29n
.meas tran ls_treset_outb TRIG v(LR) VAL={thl} RISE=1 TD=29n TARG v(LOUTB) VAL={thl} RISE=1 TD=29n
.meas tran hs_tset_out TRIG v(HS) VAL={thh} RISE=1 TD=5n TARG v(HOUT) VAL={thh} RISE=1 TD=5n
.meas tran hs_treset_out TRIG v(HR) VAL={thh} RISE=1 TD=29n TARG v(HOUT) VAL={thh} FALL=1 TD=29n
.control
set num_threads=1
run
.endc
.end
