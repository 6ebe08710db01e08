* bridge unit deck at tt: cascode bridge with its last driver stages, keepers and decap,
* 20 MHz 45 % drive with 0.3 ns dead time, LC filter and 30 mA load; plus an off-state copy.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../xschem/bridge.spice
.include ../../xschem/decap.spice
.temp 27
.option method=gear reltol=1e-4
.param vin=2.2 vmid=1.1

* ---- switching copy ----
VS   vs   0 {vin}
RS   vs   vs1 0.1
LS   vs1  vin 0.5n
XD   vin  0 0 decap
VM   vm   0 {vmid}
RM   vm   vmid 1
CM   vmid 0 400p
* GPI (HS domain): high = VIN -> P stack on; GNI (LS domain): low = VSS -> N stack on
VGPI gpis 0 PULSE({vmid} {vin} 1n 0.2n 0.2n 22.3n 50n)
RGPI gpis gpi 50
VGNI gnis 0 PULSE(0 {vmid} 0.5n 0.2n 0.2n 23.3n 50n)
RGNI gnis gni 50
VHSK hsks 0 PULSE(0 1.2 1n 0.2n 0.2n 22.3n 50n)
RHSK hsks hsk 50
X1   vin vmid 0 lx gpi gni gp gn hsk bridge
VIL  lx   lxa 0
L1   lxa  l2 1u ic=30m
RLP  lxa  l2 2.5k
RL1  l2   out 0.3
CO   out  co1 470n
RCO  co1  0 10m
RLD  out  0 33.3

* ---- off-state copy: GPI low, GNI high, no HSK, output loaded by 1 Mohm only ----
VS2   vs2   0 {vin}
RS2   vs2   vs21 0.1
LS2   vs21  vin2 0.5n
XD2   vin2  0 0 decap
VM2   vm2   0 {vmid}
RM2   vm2   vmid2 1
CM2   vmid2 0 400p
VGPI2 gpi2  0 {vmid}
VGNI2 gni2  0 {vmid}
VHSK2 hsk2  0 0
X2    vin2 vmid2 0 lx2 gpi2 gni2 gp2 gn2 hsk2 bridge
L2    lx2   m2 1u
RLP2  lx2   m2 2.5k
RL2   m2    out2 0.3
CO2   out2  co2 470n
RCO2  co2   0 10m
RLD2  out2  0 1Meg

.ic v(vin)=2.2 v(vs1)=2.2 v(vmid)=1.1 v(out)=0.985 v(l2)=0.985
+ v(gpi)=1.1 v(gni)=0 v(x1.pi)=1.1 v(x1.ni)=0 v(lx)=0
+ v(vin2)=2.2 v(vs21)=2.2 v(vmid2)=1.1 v(gp2)=2.2 v(gn2)=0 v(x2.pi)=1.1 v(x2.ni)=1.1 v(gpi2)=1.1 v(gni2)=1.1
.control
set num_threads=1
save v(vin) v(vmid) v(lx) v(gp) v(gn) v(gpi) v(gni) v(out) v(x1.pi) v(x1.ni) v(x1.km) v(x1.kn) i(vil)
+ v(out2) v(lx2)
tran 20p 2u uic
let t1=1.85u
let t2=2.0u
* R_P and R_N from the LX drop at mid on-time of the last cycles (coil current from VIL)
meas tran vp_on find v(vin) at=1.8615u
meas tran lx_on find v(lx) at=1.8615u
meas tran il_on find i(vil) at=1.8615u
meas tran lx_off find v(lx) at=1.8875u
meas tran il_off find i(vil) at=1.8875u
let r_p_v = (vp_on-lx_on)/il_on
let r_n_v = -lx_off/il_off
echo "R_P = $&r_p_v"
echo "R_N = $&r_n_v"
* gate edges, 10-90 %
meas tran gp_fall trig v(gp) val=2.09 fall=37 targ v(gp) val=1.21 fall=37
meas tran gp_rise trig v(gp) val=1.21 rise=37 targ v(gp) val=2.09 rise=37
meas tran gn_rise trig v(gn) val=0.11 rise=37 targ v(gn) val=0.99 rise=37
meas tran gn_fall trig v(gn) val=0.99 fall=37 targ v(gn) val=0.11 fall=37
* stress over the last three cycles
let mp1_vds = abs(v(vin)-v(x1.pi))
let mp1_vgs = abs(v(vin)-v(gp))
let mp1_vgd = abs(v(gp)-v(x1.pi))
let mp2_vds = abs(v(x1.pi)-v(lx))
let mp2_vgs = abs(v(x1.pi)-v(vmid))
let mp2_vgd = abs(v(vmid)-v(lx))
let mn2_vds = abs(v(lx)-v(x1.ni))
let mn2_vgs = abs(v(vmid)-v(x1.ni))
let mn2_vgd = abs(v(vmid)-v(lx))
let mn1_vds = abs(v(x1.ni))
let mn1_vgs = abs(v(gn))
let mn1_vgd = abs(v(gn)-v(x1.ni))
let mkp_vds = abs(v(x1.pi)-v(vmid))
let mkp_vgs = abs(v(gp)-v(vmid))
let mkp_vgd = abs(v(gp)-v(x1.pi))
let mkn1_vds = abs(v(vmid)-v(x1.km))
let mkn1_vgs = abs(v(vmid)-v(gn))
let mkn1_vgd = abs(v(gn)-v(x1.km))
let mkn2_vds = abs(v(x1.km)-v(x1.ni))
let mkn2_vgs = abs(v(x1.km)-v(x1.kn))
let mkn2_vgd = abs(v(x1.kn)-v(x1.ni))
let drvh_vds = abs(v(vin)-v(gp))
let drvh_vgs = abs(v(gpi)-v(vmid))
let drvl_vds = abs(v(gn))
let drvl_vgs = abs(v(gni))
foreach d mp1 mp2 mn2 mn1 mkp mkn1 mkn2
  foreach q vds vgs vgd
    meas tran max_{$d}_{$q} max {$d}_{$q} from=1.85u to=2.0u
  end
end
meas tran max_drvh_vds max drvh_vds from=1.85u to=2.0u
meas tran max_drvl_vds max drvl_vds from=1.85u to=2.0u
meas tran lx_max max v(lx) from=1.85u to=2.0u
meas tran lx_min min v(lx) from=1.85u to=2.0u
meas tran vin_max max v(vin) from=1.85u to=2.0u
meas tran vin_min min v(vin) from=1.85u to=2.0u
meas tran vmid_pp pp v(vmid) from=1.85u to=2.0u
meas tran out_avg avg v(out) from=1.85u to=2.0u
meas tran off_out_2us find v(out2) at=2u
meas tran off_out_max max v(out2) from=0 to=2u
.endc
.end
