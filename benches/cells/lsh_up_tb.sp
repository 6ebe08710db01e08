* lsh_up_tb: both placements, delays, static current, thin-oxide stress,
* and the VCTL-absent state with VIN present (F6), at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../xschem/lsh_up.spice
.param vin=2.2 vmid=1.1 vctl=1.2
.temp 27
.option method=gear reltol=1e-4
VIN vin_s 0 {vin}
RIN vin_s VIN 0.1
VM vmid_s 0 {vmid}
RM vmid_s VMID 1
CM VMID 0 400p
VC vctl_s 0 {vctl}
RC vctl_s VCTL 1
* VCTL-domain input, 0.1 ns edges through 1 kohm (a deadtime output inverter)
VPIN in_s 0 PULSE(0 {vctl} 5n 0.1n 0.1n 10n 30n)
RIN1 in_s IN 1k
* separate supply sources per placement to read each one's current
VHH VIN VHH 0
VHL VMID VHL 0
XLH IN HOP HON VHH VMID VCTL 0 lsh_up
XLL IN LOP LON VHL 0 VCTL 0 lsh_up
* loads: nol inputs (about 3 fF) plus wire
C1 HOP VMID 4f
C2 HON VMID 4f
C3 LOP 0 4f
C4 LON 0 4f
* VCTL absent (0 V), VIN and VMID present, latches started in the ON state
VHZ VIN VHZ 0
VLZ VMID VLZ 0
XZH 0 ZHOP ZHON VHZ VMID 0 0 lsh_up
XZL 0 ZLOP ZLON VLZ 0 0 0 lsh_up
C5 ZHOP VMID 4f
C6 ZHON VMID 4f
C7 ZLOP 0 4f
C8 ZLON 0 4f
.ic v(XLH.A)={vin} v(XLH.B)={vmid} v(XLL.A)={vmid} v(XLL.B)=0
.ic v(XZH.A)={vmid} v(XZH.B)={vin} v(XZL.A)=0 v(XZL.B)={vmid}
.tran 5p 50n
.param thc={vctl/2} thh={(vin+vmid)/2} thl={vmid/2}
.meas tran hs_tpd_outp_rise TRIG v(IN) VAL={thc} RISE=1 TARG v(HOP) VAL={thh} RISE=1
.meas tran hs_tpd_outn_fall TRIG v(IN) VAL={thc} RISE=1 TARG v(HON) VAL={thh} FALL=1
.meas tran hs_tpd_outp_fall TRIG v(IN) VAL={thc} FALL=1 TARG v(HOP) VAL={thh} FALL=1
.meas tran hs_tpd_outn_rise TRIG v(IN) VAL={thc} FALL=1 TARG v(HON) VAL={thh} RISE=1
.meas tran ls_tpd_outp_rise TRIG v(IN) VAL={thc} RISE=1 TARG v(LOP) VAL={thl} RISE=1
.meas tran ls_tpd_outn_fall TRIG v(IN) VAL={thc} RISE=1 TARG v(LON) VAL={thl} FALL=1
.meas tran ls_tpd_outp_fall TRIG v(IN) VAL={thc} FALL=1 TARG v(LOP) VAL={thl} FALL=1
.meas tran ls_tpd_outn_rise TRIG v(IN) VAL={thc} FALL=1 TARG v(LON) VAL={thl} RISE=1
* static current from VH in each state (quiet windows), both placements
.meas tran hs_ivh_on AVG i(VHH) FROM=12n TO=14n
.meas tran hs_ivh_off AVG i(VHH) FROM=25n TO=34n
.meas tran ls_ivh_on AVG i(VHL) FROM=12n TO=14n
.meas tran ls_ivh_off AVG i(VHL) FROM=25n TO=34n
.meas tran i_vctl_static AVG i(VC) FROM=25n TO=34n
* latch node excursion below VL (thin-oxide stress across the latch PMOS)
.meas tran hs_min_a_minus_vl MIN par('v(XLH.A)-v(VMID)') FROM=4n TO=50n
.meas tran hs_min_b_minus_vl MIN par('v(XLH.B)-v(VMID)') FROM=4n TO=50n
.meas tran hs_max_vh_minus_a MAX par('v(VHH)-v(XLH.A)') FROM=4n TO=50n
.meas tran hs_max_vh_minus_n MAX par('v(VHH)-v(XLH.N)') FROM=4n TO=50n
.meas tran ls_min_a_minus_vl MIN v(XLL.A) FROM=4n TO=50n
* VCTL absent: outputs must say off (OUTP = VL, OUTN = VH), detector current <= 0.2 uA
.meas tran z_hs_outp FIND v(ZHOP) AT=49n
.meas tran z_hs_outn FIND v(ZHON) AT=49n
.meas tran z_ls_outp FIND v(ZLOP) AT=49n
.meas tran z_ls_outn FIND v(ZLON) AT=49n
.meas tran z_hs_ivh AVG i(VHZ) FROM=40n TO=50n
.meas tran z_ls_ivh AVG i(VLZ) FROM=40n TO=50n
.control
set num_threads=1
run
.endc
.end
