* bridge_ron: on-resistance of the bridge's P and N stacks at 30 mA (the load)
* Two copies of the bridge: X1 with the P stack on and 30 mA drawn out of LX,
* X2 with the N stack on and 30 mA pushed into LX. Each stack is the switch
* and its cascode in series; the other stack is held off by its driver.
*   r_p_ohm = (VIN - LX) / 30 mA,  r_n_ohm = LX / 30 mA
.param vmid = {vin/2}

* X1: GPI high (VIN) -> GP = VMID: MP1 on; GNI high (VMID) -> GN = VSS: MN1 off
V1IN  vin1  0 {vin}
V1MID vmid1 0 {vmid}
V1GPI gpi1  0 {vin}
V1GNI gni1  0 {vmid}
V1HSK hsk1  0 0
X1 vin1 vmid1 0 lx1 gpi1 gni1 gp1 gn1 hsk1 bridge
I1 lx1 0 30m

* X2: GPI low (VMID) -> GP = VIN: MP1 off; GNI low (VSS) -> GN = VMID: MN1 on
V2IN  vin2  0 {vin}
V2MID vmid2 0 {vmid}
V2GPI gpi2  0 {vmid}
V2GNI gni2  0 0
V2HSK hsk2  0 0
X2 vin2 vmid2 0 lx2 gpi2 gni2 gp2 gn2 hsk2 bridge
I2 0 lx2 30m

.control
op
let r_p_ohm = (v(vin1) - v(lx1)) / 30m
let r_n_ohm = v(lx2) / 30m
print r_p_ohm r_n_ohm
.endc
.end
