* ota_tb: open-loop gain, GBW and Miller-loop phase margin with type3 as load; output range; HOLD (a follower of INP) and its release into the loop; supply currents (tt)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../xschem/ota.spice
.include ../../xschem/type3.spice
.param vctl=1.2 vin=2.2
.temp 27
.option method=gear reltol=1e-4
VC vctl_s 0 {vctl}
RC vctl_s VCTL 1
VI vin_s 0 {vin}
RI vin_s VIN 1
VH0 HOLD0 0 0
VFB fb_s 0 1.0
RFB fb_s FB 10m
CFB FB 0 470n
* A: open loop at DC bias set by a 1 GH / 1 F break (INN follows OUT at DC), AC into INN; load: type3 (FBN on its divider) + 50 fF
IIBA IBA 0 5u
VRA inpa 0 0.5
XA inpa innA OUTA IBA HOLD0 VCTL VIN 0 ota
LBA OUTA innA 1G
CBA innA injA 1
VACA injA 0 DC 0 AC 1
XT3A FB FBNA OUTA 0 type3
CLA OUTA 0 50f
* B: output range, open loop, INN at 0.5 V, INP swept (same load)
IIBB IBB 0 5u
VNB innB 0 0.5
VPB inpB 0 0.5
XB inpB innB OUTB IBB HOLD0 VCTL VIN 0 ota
XT3B FB FBNB OUTB 0 type3
CLB OUTB 0 50f
* C: closed loop as in the converter (FB held at 1.0 V), HOLD (OUT follows INP) until 3 us, then released (2 ns edge)
IIBC IBC 0 5u
VRC vrefc_s 0 0.5
RRC vrefc_s VREFC 1k
VHC HOLDC 0 PWL(0 {vctl} 3u {vctl} 3.002u 0)
XC VREFC FBNC OUTC IBC HOLDC VCTL VIN 0 ota
XT3C FB FBNC OUTC 0 type3
CLC OUTC 0 50f
.nodeset v(OUTA)=0.6 v(OUTB)=0.6 v(OUTC)=0.6 v(innA)=0.5
.control
set num_threads=1
op
let iv = -i(VC)
let ii = -i(VI)
let ib3 = 15u
let ione_vctl = (iv + 15u)/3
let ione_vin = ii/3
echo "i_vctl_one_ota = $&ione_vctl"
echo "i_vin_one_ota = $&ione_vin"
let vsdt = v(vin) - v(xa.cs)
echo "tail_vsd = $&vsdt"
echo "out_dc_open_loop_bias = $&v(outa)"
ac dec 50 1 1G
let a = -v(outa)/v(inna)
let mag = db(a)
let ph = 180/pi*cph(a)
meas ac a0_db FIND mag AT=10
meas ac gbw WHEN mag=0 FALL=1
meas ac ph_gbw FIND ph AT=gbw
let pm = 180 + ph_gbw
echo "pm_miller_deg = $&pm"
dc VPB 0.46 0.54 0.0002
let gdc = deriv(v(outb))
meas dc out_min MIN v(outb)
meas dc out_max MAX v(outb)
meas dc vin_at_045 WHEN v(outb)=0.45 RISE=1
meas dc vin_at_095 WHEN v(outb)=0.95 RISE=1
meas dc gain_at_045 FIND gdc WHEN v(outb)=0.45 RISE=1
meas dc gain_at_095 FIND gdc WHEN v(outb)=0.95 RISE=1
let g45db = db(gain_at_045)
let g95db = db(gain_at_095)
echo "gain_db_at_out_045 = $&g45db"
echo "gain_db_at_out_095 = $&g95db"
tran 2n 6u
meas tran hold_level FIND v(outc) AT=2.9u
meas tran out_50ns_after_release FIND v(outc) AT=3.05u
meas tran out_300ns_after_release FIND v(outc) AT=3.3u
meas tran out_max_release MAX v(outc) FROM=3u TO=3.3u
meas tran out_min_release MIN v(outc) FROM=3u TO=3.3u
let kick = max(abs(out_max_release-hold_level), abs(out_min_release-hold_level))
echo "release_kick_300ns = $&kick"
.endc
.end
