* ea_tb: ota + type3, FB held at 1.0 V, the ota's own loop broken at its output (tt)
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
* bias cell output: 5 uA sunk from IB
IIB IB 0 5u
* VREF 0.5 V through 1 kohm, FB held at 1.0 V (the off-die 470 nF with 10 mohm ESR)
VR vref_s 0 0.5
RR vref_s VREF 1k
VFB fb_s 0 1.0
RFB fb_s FB 10m
CFB FB 0 470n
VH HOLD 0 0
XOTA VREF FBN OUT IB HOLD VCTL VIN 0 ota
* loop break: DC closed through LB, AC injected through CB into VC
LB OUT VC 1G
CB VC inj 1
VAC inj 0 DC 0 AC 1
XT3 FB FBN VC 0 type3
* comparator input and wire at VC
CCMP VC 0 50f
.nodeset v(OUT)=0.6 v(VC)=0.6 v(XOTA.CS)=0.95 v(XOTA.O1)=0.33 v(XOTA.PH)=1.3 v(XOTA.D1)=0.33
.ac dec 50 10 1G
.control
set num_threads=1
run
let g = -v(out)/v(vc)
let mag = db(g)
let ph = 180/pi*cph(g)
meas ac ugf WHEN mag=0 FALL=1
meas ac ph_ugf FIND ph AT=ugf
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
meas ac gain_1khz_db FIND mag AT=1k
op
print v(out) v(fbn) v(vref) v(xota.cs) v(xota.o1) v(xota.ph)
let vsd_tail = v(vin) - v(xota.cs)
echo "tail_vsd = $&vsd_tail"
let ivctl = -i(VC)
let ivin = -i(VI)
echo "i_vctl = $&ivctl"
echo "i_vin = $&ivin"
.endc
.end
