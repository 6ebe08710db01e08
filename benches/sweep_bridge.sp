* sweep_bridge: one point of the bridge width sweep (design review L5) at tt, 27 C,
* VIN 2.2 V, 30 mA into 33.3 ohm, 20 MHz open-loop PWM.
* Each stack is sized at the width where conduction plus switching loss (gating, LX
* and inner-node charge, dead time) is least: the method of "An Exploratory Design of a 65 nm CMOS
* Buck Converter for Maximum Efficiency" (MIT master's thesis, 2008), chapter 2,
* sections 2.1 to 2.3, here with the project's devices, drivers and coil.
* Run by flow/sweep_bridge.py (make sweep-bridge) in build/sweep_bridge/POINT/, which
* writes point.inc there: wp wn (stack widths), duty, tstop, tsave and the .ic line.
*
* The power devices and last driver inverters copy xschem/bridge.sch with their widths
* as parameters: same devices and models, l = 0.13u, ng = w/10u; last inverters scaled
* with their stack. Keepers and their HSK inverters as in the cell; the cell's wire
* loads scaled with the stack they sit on.
* Ammeters split each half: P side = MP1, MP2, MKP, HS driver; N side = MN2, MN1,
* the N keeper and its inverters, LS driver.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../xschem/drv.spice
.include ../../xschem/decap.spice
.include point.inc
.param vin=2.2 vmid=1.1 vctl=1.2 per=50n td=1n dt=0.3n
.param ngp={nint(wp/10u)} ngn={nint(wn/10u)}
* last inverters: the cell's 240u/120u at 6000u, scaled, in whole 10u fingers
.param wpd={10u*nint(wp/250u)} wpdn={10u*nint(wp/500u)} wnd={10u*nint(wn/250u)} wndn={10u*nint(wn/500u)}
.temp 27
.option method=gear reltol=1e-4

* ---- supplies: VIN through its bench impedance onto the die decap ----
VS   vs   0 {vin}
RS   vs   vs1 0.1
LS   vs1  vin 0.5n
XDC  vin  0 0 decap
Cw_VIN vin 0 500f
* VMID: an ideal 1.1 V source through 1 ohm with 400 pF, in place of the midrail cell
* (its follower's share of the gate charge is added by the script from the net
* VMID current).
VM   vm   0 {vmid}
RM   vm   vmid 1
CM   vmid 0 400p
Cw_VMID vmid 0 300f

* ---- ammeters: each half's supply terminals and its LX terminal ----
VAP  vin  vinp 0
VAHD vin  vhd  0
VAHL vmid vhl  0
VAPM vmid vpm  0
VAND vmid vnd  0
VANM vmid vnm  0
VALP lxp  lx   0
VALN lxn  lx   0

* ---- PWM commands, 20 MHz, 0.2 ns edges, 0.3 ns dead time either side ----
* HS: high (VIN) = P on, referred to VMID; LS: high (VMID) = N off; HSK = HSON (VCTL)
VHS  hin  vmid PULSE(0 {vin-vmid} {td} 0.2n 0.2n {duty*per-0.2n} {per})
VLS  lin  0    PULSE(0 {vmid} {td-dt} 0.2n 0.2n {duty*per-0.2n+2*dt} {per})
VHSK hsk  0    PULSE(0 {vctl} {td} 0.2n 0.2n {duty*per-0.2n} {per})

* ---- drivers: the project's tapered chain, then the bridge's last inverter ----
XDH  hin  gpi  vhd vhl drv
XDL  lin  gni  vnd 0   drv
XMPDH gpo gpi vhd vhd sg13_lv_pmos w={wpd}  l=0.13u ng={nint(wpd/10u)}
XMNDH gpo gpi vhl vhl sg13_lv_nmos w={wpdn} l=0.13u ng={nint(wpdn/10u)}
VGP  gpo  gp   0
XMPDL gno gni vnd vnd sg13_lv_pmos w={wnd}  l=0.13u ng={nint(wnd/10u)}
XMNDL gno gni 0   0   sg13_lv_nmos w={wndn} l=0.13u ng={nint(wndn/10u)}
VGN  gno  gn   0

* ("gnd" is ngspice's ground: the gate nodes before their ammeters are gpo, gno)
* ---- power stacks ----
XMP1 pi   gp  vinp vinp sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XMP2 lxp  vpm pi   pi   sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XMN2 lxn  vnm ni   ni   sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XMN1 ni   gn  0    0    sg13_lv_nmos w={wn} l=0.13u ng={ngn}

* ---- keepers, as in the cell ----
XMKP  pi  gp  vpm vpm sg13_lv_nmos w=10u l=0.13u ng=2
XMKN1 km  gn  vnm vnm sg13_lv_pmos w=10u l=0.13u ng=2
XMKN2 ni  kn  km  vnm sg13_lv_pmos w=10u l=0.13u ng=2
XMK1N k1  hsk 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK1P k1  hsk vnm vnm sg13_lv_pmos w=1u l=0.13u ng=1
XMK2N k2  k1  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK2P k2  k1  vnm vnm sg13_lv_pmos w=1u l=0.13u ng=1
XMK3N kn  k2  0   0   sg13_lv_nmos w=1u l=0.13u ng=1
XMK3P kn  k2  vnm vnm sg13_lv_pmos w=2u l=0.13u ng=1

* ---- wire loads of the cell, scaled with the stack ----
Cw_LX lx 0 {300f*(wp+wn)/12000u}
Cw_GP gp 0 {150f*wp/6000u}
Cw_GN gn 0 {150f*wn/6000u}
Cw_PI pi 0 {80f*wp/6000u}
Cw_NI ni 0 {80f*wn/6000u}

* ---- coil, output capacitor, 30 mA load (off the die) ----
VIL  lx   lxa  0
L1   lxa  l2   1u ic={il0}
RLP  lxa  l2   2.5k
RL1  l2   out  0.3
CO   out  co1  470n
RCO  co1  0    10m
RLD  out  0    33.3

* ---- on-resistance: a static copy of each stack at 30 mA, gates fully on ----
VSD  vsd  0 {vin}
VMD  vmd  0 {vmid}
XQP1 pid  vmd vsd  vsd  sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XQP2 lxpd vmd pid  pid  sg13_lv_pmos w={wp} l=0.13u ng={ngp}
IPD  lxpd 0   30m
XQN2 lxnd vmd nid  nid  sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XQN1 nid  vmd 0    0    sg13_lv_nmos w={wn} l=0.13u ng={ngn}
IND  vsd  lxnd 30m

* start from the operating point: coil current (L1 ic), OUT and the supplies (point.inc);
* 50 ps steps at most (20 ps moved the losses by 0.1 %)
.tran 50p {tstop} {tsave} uic

.control
set num_threads=1
save v(vin) v(vmid) v(lx) v(gp) v(gn) v(out) v(co1) v(lxpd) v(lxnd)
+ i(vil) i(vap) i(vahd) i(vahl) i(vapm) i(vand) i(vanm) i(valp) i(valn) i(vgp) i(vgn)
run
write sweep.raw
.endc
.end
