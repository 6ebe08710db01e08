* type3_tb: the Type-III network alone (tt): the zeros and poles it realises
* and its DC divider ratio.
* Around an ideal amplifier FBN is a virtual ground, so VC/FB = -Yi/Yf, where
* Yi and Yf are the currents into FBN, held at its DC level, per volt on FB
* (copy A) and per volt on VC (copy B). Element values are read where each
* one dominates: R1 and C1+C2 at 1 Hz, R3 and C3 from Yi - 1/R1 at 1 MHz,
* R2 and C2 from Yf at 100 MHz. They give the zeros and poles; the two-zero,
* two-pole model is then checked against the simulated -Yi/Yf.
* Copy C: FBN unloaded (the ota input is a gate) for the divider ratio.
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../xschem/type3.spice
.temp 27
.option method=gear reltol=1e-4
* A: AC on FB (1.0 V through the output capacitor's 10 mohm ESR), VC held at 0.7 V
VFBA fba_s 0 DC 1.0 AC 1
RFBA fba_s FBA 10m
VNA FBNA 0 0.5
VCA VCA 0 0.7
XA FBA FBNA VCA 0 type3
* B: AC on VC, FB held at 1.0 V
VFBB fbb_s 0 1.0
RFBB fbb_s FBB 10m
VNB FBNB 0 0.5
VCB VCB 0 DC 0.7 AC 1
XB FBB FBNB VCB 0 type3
* C: FBN unloaded
VFBC fbc_s 0 1.0
RFBC fbc_s FBC 10m
VCC VCC 0 0.7
XC FBC FBNC VCC 0 type3
.control
set num_threads=1
op
let divider_ratio = v(fbnc)/v(fbc)
let rtot = v(fbc)/(-i(VFBC))
echo "divider_ratio = $&divider_ratio"
set rtotv = "$&rtot"
ac dec 50 1 100Meg
let w = 2*pi*frequency
let yi = i(VNA)/v(fba)
let yf = i(VNB)/v(vcb)
let h = -yi/yf
* Zi = R1 || (R3 + C3)
let gyi = real(yi)
meas ac g1 find gyi at=1
let zb = 1/(yi - g1)
let rzb = real(zb)
let czb = -1/(w*imag(zb))
meas ac r3 find rzb at=1Meg
meas ac c3 find czb at=1Meg
* Zf = C2 || (R2 + C1)
let cyf = imag(yf)/w
let gyf = real(yf)
meas ac ctot find cyf at=1
meas ac c2 find cyf at=100Meg
meas ac g2 find gyf at=100Meg
let r1 = 1/g1
let r2 = 1/g2
let c1 = ctot - c2
let rbot = $rtotv - r1
echo "r1_ohm = $&r1"
echo "rbot_ohm = $&rbot"
echo "r3_ohm = $&r3"
echo "r2_ohm = $&r2"
echo "c1_f = $&c1"
echo "c2_f = $&c2"
echo "c3_f = $&c3"
let fz1_hz = 1/(2*pi*r2*c1)
let fz2_hz = 1/(2*pi*(r1 + r3)*c3)
let fp1_hz = 1/(2*pi*r3*c3)
let fp2_hz = 1/(2*pi*r2*c1*c2/(c1 + c2))
echo "fz1_hz = $&fz1_hz"
echo "fz2_hz = $&fz2_hz"
echo "fp1_hz = $&fp1_hz"
echo "fp2_hz = $&fp2_hz"
* gains: |VC/FB| at 1 MHz and the high-frequency plateau R2/R3
let hmag = abs(h)
meas ac gain_1mhz find hmag at=1Meg
let gain_hf = r2/r3
echo "gain_hf = $&gain_hf"
* the two-zero, two-pole model against the simulated response
let s = j(w)
let yim = g1 + 1/(r3 + 1/(s*c3))
let yfm = s*c2 + 1/(r2 + 1/(s*c1))
let hm = -yim/yfm
let edb = abs(db(h) - db(hm))
let eph = abs(180/pi*(cph(h) - cph(hm)))
meas ac model_err_db max edb
meas ac model_err_deg max eph
.endc
.end
