v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 100 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 140 0 0 {name=p1 lab=VMID}
C {devices/iopin.sym} -200 180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 220 0 0 {name=p3 lab=LX}
C {devices/ipin.sym} -200 260 0 0 {name=p4 lab=GPI}
C {devices/ipin.sym} -200 300 0 0 {name=p5 lab=GNI}
C {devices/opin.sym} -200 340 0 0 {name=p6 lab=GP}
C {devices/opin.sym} -200 380 0 0 {name=p7 lab=GN}
C {devices/ipin.sym} -200 420 0 0 {name=p8 lab=HSK}
T {Cascode bridge: P stack MP1+MP2, N stack MN2+MN1, inner gates on VMID = VIN/2.} 150 0 0 0 0.25 0.25 {}
T {Widths at the minimum of the bridge's whole loss (conduction, gating, LX and inner-node charge) at 30 mA, VIN 2.2 V, tt: make sweep-bridge, least at 3529u with both stacks equal, rounded up to 3600u toward ss 85 C.} 150 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP1
l=0.13u
w=3600u
ng=360
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 2 0 {name=l3 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 180 200 0 0 {name=l4 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 170 2 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 200 2 0 {name=l6 sig_type=std_logic lab=VIN}
T {W=3600u ng=360: with MP2 1.29 ohm at VGS 1.1 V (budget 1.5)} 245 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 200 0 0 {name=MP2
l=0.13u
w=3600u
ng=360
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 230 2 0 {name=l9 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 510 200 0 0 {name=l10 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 550 170 2 0 {name=l11 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 550 200 2 0 {name=l12 sig_type=std_logic lab=PI}
T {cascode, W=3600u; own n-well at PI: |VDB| <= VIN/2} 575 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 200 0 0 {name=MN2
l=0.13u
w=3600u
ng=360
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 170 2 0 {name=l15 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 840 200 0 0 {name=l16 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 880 230 2 0 {name=l17 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 880 200 2 0 {name=l18 sig_type=std_logic lab=NI}
T {cascode, W=3600u; isolated p-well at NI} 905 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 200 0 0 {name=MN1
l=0.13u
w=3600u
ng=360
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 170 2 0 {name=l21 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1170 200 0 0 {name=l22 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1210 230 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1210 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {W=3600u = MP1: GN charge 6.6 pC against GP 6.1 pC, VMID net 10 uA (F5); stack 0.38 ohm} 1235 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 200 0 0 {name=MPDH
l=0.13u
w=140u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 230 2 0 {name=l27 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l28 sig_type=std_logic lab=GPI}
C {devices/lab_pin.sym} 1540 170 2 0 {name=l29 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1540 200 2 0 {name=l30 sig_type=std_logic lab=VIN}
T {last HS stage: W=140u, scaled with the stack, pulls GP to VIN (P off) in < 0.4 ns} 1565 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNDH
l=0.13u
w=70u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 430 2 0 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=GPI}
C {devices/lab_pin.sym} 220 490 2 0 {name=l35 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 460 2 0 {name=l36 sig_type=std_logic lab=VMID}
T {isolated NMOS, bulk VMID: W=70u pulls GP to VMID (P on)} 245 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 460 0 0 {name=MPDL
l=0.13u
w=140u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 490 2 0 {name=l39 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 510 460 0 0 {name=l40 sig_type=std_logic lab=GNI}
C {devices/lab_pin.sym} 550 430 2 0 {name=l41 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 550 460 2 0 {name=l42 sig_type=std_logic lab=VMID}
T {last LS stage: W=140u pulls GN to VMID (N on)} 575 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 460 0 0 {name=MNDL
l=0.13u
w=70u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 430 2 0 {name=l45 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 840 460 0 0 {name=l46 sig_type=std_logic lab=GNI}
C {devices/lab_pin.sym} 880 490 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 460 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {W=70u pulls GN to VSS (N off)} 905 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 460 0 0 {name=MKP
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 430 2 0 {name=l51 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 1170 460 0 0 {name=l52 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1210 490 2 0 {name=l53 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1210 460 2 0 {name=l54 sig_type=std_logic lab=VMID}
T {P keeper, isolated: holds PI at VMID while GP = VIN (F4); W=10u} 1235 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 460 0 0 {name=MKN1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 490 2 0 {name=l57 sig_type=std_logic lab=KM}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l58 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1540 430 2 0 {name=l59 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1540 460 2 0 {name=l60 sig_type=std_logic lab=VMID}
T {N keeper: on while GN low} 1565 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MKN2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 750 2 0 {name=l63 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 180 720 0 0 {name=l64 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 220 690 2 0 {name=l65 sig_type=std_logic lab=KM}
C {devices/lab_pin.sym} 220 720 2 0 {name=l66 sig_type=std_logic lab=VMID}
T {N keeper series device: on only while HSK high, so no VMID-to-LX path with the converter off} 245 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 720 0 0 {name=MK1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 690 2 0 {name=l69 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 510 720 0 0 {name=l70 sig_type=std_logic lab=HSK}
C {devices/lab_pin.sym} 550 750 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 720 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {HSK input: one minimum inverter} 575 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 720 0 0 {name=MK1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 750 2 0 {name=l75 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 840 720 0 0 {name=l76 sig_type=std_logic lab=HSK}
C {devices/lab_pin.sym} 880 690 2 0 {name=l77 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 880 720 2 0 {name=l78 sig_type=std_logic lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 720 0 0 {name=MK2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 690 2 0 {name=l80 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1170 720 0 0 {name=l81 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1210 750 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1210 720 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 720 0 0 {name=MK2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 750 2 0 {name=l85 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l86 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1540 690 2 0 {name=l87 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1540 720 2 0 {name=l88 sig_type=std_logic lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MK3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 950 2 0 {name=l90 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 180 980 0 0 {name=l91 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 220 1010 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 980 2 0 {name=l93 sig_type=std_logic lab=VSS}
T {KN = NOT HSK, LS domain} 245 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 980 0 0 {name=MK3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 1010 2 0 {name=l96 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 510 980 0 0 {name=l97 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 550 950 2 0 {name=l98 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 550 980 2 0 {name=l99 sig_type=std_logic lab=VMID}
T {Wire loads: from the layout (make layout, layout/merge_extracted.py -> build/layout/bridge_sim.spice), not estimated here.} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 1720 0 0 {name=MLK
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2210 1690 2 0 {name=l_mlk1 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 2170 1720 0 0 {name=l_mlk2 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2210 1750 2 0 {name=l_mlk3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2210 1720 2 0 {name=l_mlk4 sig_type=std_logic lab=VSS}
T {NI leaker, 0.15u/10u (below 1 uA): with both stacks off and the N keeper off, NI has no path but leakage; this defines it (near VSS) so that the off state has a solution at every corner, and draws under 1 uA from VMID while the keeper holds NI} 2235 1680 0 0 0.2 0.2 {}
