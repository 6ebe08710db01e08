* lsh_up_tb: both placements at tt, no state set by the deck (design review L1):
* - the latches start wherever the operating point leaves them; with IN low
*   they must say "off" within one clock (20 ns here) with no edge at all;
* - delays of both edges, static current from VH in each state, stress;
* - VCTL lost (1 ns to 0 V) while the latch is on: time until it says off (L10).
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
* VCTL-domain input, 0.1 ns edges through 1 kohm (a deadtime output inverter);
* low for the first 60 ns (level off state), then a 10 ns pulse every 30 ns
VPIN in_s 0 PULSE(0 {vctl} 60n 0.1n 0.1n 10n 30n)
RIN1 in_s IN 1k
* separate supply sources per placement to read each one's current
VHH VIN VHH 0
VHL VMID VHL 0
XLH IN HOP HON VHH VMID VCTL 0 lsh_up
XLL IN LOP LON VHL 0 VCTL 0 lsh_up
* loads: nol inputs (the wire is in the cell)
C1 HOP VMID 4f
C2 HON VMID 4f
C3 LOP 0 4f
C4 LON 0 4f
* VCTL lost: its own VCTL falls 0 -> in 1 ns at 130 ns, while IN (from that
* VCTL) is high and the latches are on; IN falls with it
VC2 vctl2_s 0 PWL(0 {vctl} 130n {vctl} 131n 0)
RC2 vctl2_s VCTL2 1
BIN2 in2_s 0 V = v(VCTL2) * (time > 105n ? 1 : 0)
RIN2 in2_s IN2 1k
CIN2 IN2 0 2f
VHZ VIN VHZ 0
VLZ VMID VLZ 0
XZH IN2 ZHOP ZHON VHZ VMID VCTL2 0 lsh_up
XZL IN2 ZLOP ZLON VLZ 0 VCTL2 0 lsh_up
C5 ZHOP VMID 4f
C6 ZHON VMID 4f
C7 ZLOP 0 4f
C8 ZLON 0 4f
.tran 5p 180n
.param thc={vctl/2} thh={(vin+vmid)/2} thl={vmid/2}
* level off state from the operating point: outputs at 20 ns and 55 ns
.meas tran hs_outp_20n FIND v(HOP) AT=20n
.meas tran hs_outn_20n FIND v(HON) AT=20n
.meas tran ls_outp_20n FIND v(LOP) AT=20n
.meas tran ls_outn_20n FIND v(LON) AT=20n
* delays, from the second pulse on
.meas tran hs_tpd_outp_rise TRIG v(IN) VAL={thc} RISE=2 TARG v(HOP) VAL={thh} RISE=2
.meas tran hs_tpd_outn_fall TRIG v(IN) VAL={thc} RISE=2 TARG v(HON) VAL={thh} FALL=2
.meas tran hs_tpd_outp_fall TRIG v(IN) VAL={thc} FALL=2 TARG v(HOP) VAL={thh} FALL=2
.meas tran hs_tpd_outn_rise TRIG v(IN) VAL={thc} FALL=2 TARG v(HON) VAL={thh} RISE=2
.meas tran ls_tpd_outp_rise TRIG v(IN) VAL={thc} RISE=2 TARG v(LOP) VAL={thl} RISE=2
.meas tran ls_tpd_outn_fall TRIG v(IN) VAL={thc} RISE=2 TARG v(LON) VAL={thl} FALL=2
.meas tran ls_tpd_outp_fall TRIG v(IN) VAL={thc} FALL=2 TARG v(LOP) VAL={thl} FALL=2
.meas tran ls_tpd_outn_rise TRIG v(IN) VAL={thc} FALL=2 TARG v(LON) VAL={thl} RISE=2
* static current from VH: on (IN high) and off (IN low), quiet windows
.meas tran hs_ivh_on AVG i(VHH) FROM=97n TO=99n
.meas tran hs_ivh_off AVG i(VHH) FROM=40n TO=58n
.meas tran ls_ivh_on AVG i(VHL) FROM=97n TO=99n
.meas tran ls_ivh_off AVG i(VHL) FROM=40n TO=58n
* latch node excursion below VL (thin-oxide stress across the latch PMOS)
.meas tran hs_min_a_minus_vl MIN par('v(XLH.A)-v(VMID)') FROM=61n TO=125n
.meas tran hs_max_vh_minus_a MAX par('v(VHH)-v(XLH.A)') FROM=61n TO=125n
* VCTL lost while on: time from VCTL2 at half until OUTP says off (below mid)
.meas tran z_hs_on_before FIND v(ZHOP) AT=129n
.meas tran z_hs_t_off TRIG v(VCTL2) VAL={thc} FALL=1 TARG v(ZHOP) VAL={thh} FALL=1
.meas tran z_ls_t_off TRIG v(VCTL2) VAL={thc} FALL=1 TARG v(ZLOP) VAL={thl} FALL=1
.meas tran z_hs_outn_end FIND v(ZHON) AT=179n
.meas tran z_hs_ivh AVG i(VHZ) FROM=170n TO=180n
.control
set num_threads=1
run
.endc
.end
