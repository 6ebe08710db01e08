v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 100 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 140 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 180 0 0 {name=p2 lab=VCTL}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=230
spiceprefix=X}
C {devices/lab_pin.sym} 200 170 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 200 230 2 0 {name=l2 sig_type=std_logic lab=VSS}
T {230 units of 30u x 30u MIM = 0.207 mm2: about 315 pF beside the bridge (F4, F5)} 245 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2
model=cap_cmim
w=30e-6
l=30e-6
m=74
spiceprefix=X}
C {devices/lab_pin.sym} 600 170 2 0 {name=l3 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 600 230 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {74 units = 0.067 mm2: about 100 pF VCTL-VSS, so the controller's and comparator's edges are served on the die, not through the 1 ohm of the control supply's feed} 645 160 0 0 0.2 0.2 {}
