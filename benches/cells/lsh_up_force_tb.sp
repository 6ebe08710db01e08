* lsh_up_force_tb: the VCTL-absent force against the latch's hold, ss_cold,
* high-side placement at VIN 2.0 V (VH 2.0 V, VL 1.0 V), B swept from VL to VH
* with the force fully on (design review L10: it must win by at least 3:1).
* Devices as drawn in xschem/lsh_up.sch (keep them equal):
*   force MNF lv 1.5u/0.13 (gate F = VH) against MPB lv 0.8u/0.13 (gate A = VL)
* and, for the record, the force before it: MNF hv 6u/0.45 ng=2 (gate N = VH)
* against MPB lv 0.6u/0.13.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp -20
.param vh=2.0 vl=1.0
vh vh 0 {vh}
vl vl 0 {vl}
vb b 0 {(vh+vl)/2}
vmn b d2 0
xmn d2 vh vl vl sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
vpn b8 b 0
xpn b8 vl vh vh sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
vmo b d1 0
xmo d1 vh vl vl sg13_hv_nmos w=6u l=0.45u ng=2 m=1
vpo b6 b 0
xpo b6 vl vh vh sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.control
set num_threads=1
dc vb 1.1 1.9 0.2
let ratio = i(vmn)/i(vpn)
let ratio_before = i(vmo)/i(vpo)
meas dc force_ratio_b03 find ratio at=1.3
meas dc force_ratio_mid find ratio at=1.5
meas dc force_ratio_before_b03 find ratio_before at=1.3
meas dc force_ratio_before_mid find ratio_before at=1.5
.endc
.end
