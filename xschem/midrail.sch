v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 100 0 0 {name=p0 lab=VIN}
C {devices/opin.sym} -200 140 0 0 {name=p1 lab=VMID}
C {devices/opin.sym} -200 180 0 0 {name=p2 lab=VINOK}
C {devices/iopin.sym} -200 220 0 0 {name=p3 lab=VCTL}
C {devices/iopin.sym} -200 260 0 0 {name=p4 lab=VSS}
T {midrail: VMID = VIN/2 from a push-pull sg13_hv source follower on an rhigh divider; the PMOS drain X feeds MNX, a sink of 22.5 x the replica current (MPR, M3: a fixed multiple of the divider current, so it tracks the follower's quiescent at every corner), and the diode MD that the shunt M2 mirrors 15:1: MD and M2 carry nothing at rest and take the net sink once MPO carries more than MNX (was RX 46k into M2's gate, whose threshold set the onset: 6.7 uA through M2 at rest at tt, 30 uA at ff_hot). About 17 uA from VIN at tt, 36 uA at ff_hot (was 20 and 52). Decoupling 2 x 274 pF split to VIN and VSS (F5, F6).} -200 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RT
w=0.5u
l=67.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 170 2 0 {name=l2 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 200 230 2 0 {name=l3 sig_type=std_logic lab=NGN}
T {top of divider, 200k = RB/1.5: it carries MPD's current and MPR's (half of it), so both halves drop the same; about 2.2 uA at tt} 245 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 200 0 0 {name=MND
l=1u
w=15u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 170 2 0 {name=l6 sig_type=std_logic lab=NGN}
C {devices/lab_pin.sym} 510 200 0 0 {name=l7 sig_type=std_logic lab=NGN}
C {devices/lab_pin.sym} 550 230 2 0 {name=l8 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 550 200 2 0 {name=l9 sig_type=std_logic lab=NREF}
T {level-shift diode, isolated p-well at source (no body effect); 1.5x the current of MPD, so W 15u keeps MNO at about 10x its density} 575 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 200 0 0 {name=MPD
l=1u
w=36u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 230 2 0 {name=l12 sig_type=std_logic lab=NGP}
C {devices/lab_pin.sym} 840 200 0 0 {name=l13 sig_type=std_logic lab=NGP}
C {devices/lab_pin.sym} 880 170 2 0 {name=l14 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 880 200 2 0 {name=l15 sig_type=std_logic lab=NREF}
T {level-shift diode, 1/10 of MPO; W 3.6x NMOS (was 2.4x): VSG about 7 mV lower, so NREF = VIN/2 + (VSG - VGS)/2 sits 0.6-1 % lower (+1.7 % at ss_cold, -0.6 % tt, -3.4 % ff_hot, hand op); with 80 uA sunk VMID stays within 4.2 % at ss_cold (was 5.2 %)} 905 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1190 200 0 0 {name=RB
w=0.5u
l=101.5u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 170 2 0 {name=l18 sig_type=std_logic lab=NGP}
C {devices/lab_pin.sym} 1190 230 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {bottom of divider, 300k = RT: NREF at VIN/2} 1235 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 200 0 0 {name=MNO
l=1u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 170 2 0 {name=l22 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l23 sig_type=std_logic lab=NGN}
C {devices/lab_pin.sym} 1540 230 2 0 {name=l24 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1540 200 2 0 {name=l25 sig_type=std_logic lab=VMID}
T {source side, W=100u ng=10: 10x MND, about 15 uA quiescent, weak inversion} 1565 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 460 0 0 {name=MPO
l=1u
w=360u
ng=36
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 490 2 0 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 460 0 0 {name=l29 sig_type=std_logic lab=NGP}
C {devices/lab_pin.sym} 220 430 2 0 {name=l30 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 460 2 0 {name=l31 sig_type=std_logic lab=VMID}
T {sink side, W=360u ng=36: 10x MPD; drain X into MNX and MD} 245 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 460 0 0 {name=MD
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 430 2 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 510 460 0 0 {name=l36 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 550 490 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 460 2 0 {name=l37 sig_type=std_logic lab=VSS}
T {diode of M2, 4u: carries MPO's current beyond MNX's; its low impedance keeps the pole at X far above the loop's crossover (with RX 163k in its place VMID swung 109 mV p-p under the bench's sink at tt)} 575 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 460 0 0 {name=M2
l=1u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 430 2 0 {name=l38 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 840 460 0 0 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 490 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 460 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {shunt sink, W=60u = 15 x MD: off at rest, carries the bridge net sink (up to about 80 uA); 20 x (80u) sank with 0.3 points less offset but 7 mV more ripple at ss_cold, 10 x (40u) 0.7 points more offset} 905 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1190 460 0 0 {name=CT
model=cap_cmim
w=30e-6
l=30e-6
m=200
spiceprefix=X}
C {devices/lab_pin.sym} 1190 430 2 0 {name=l44 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1190 490 2 0 {name=l45 sig_type=std_logic lab=VMID}
T {MIM 200 x 30u x 30u = 274 pF VMID-VIN (F5, F6)} 1235 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 460 0 0 {name=CB
model=cap_cmim
w=30e-6
l=30e-6
m=200
spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l48 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1520 490 2 0 {name=l49 sig_type=std_logic lab=VSS}
T {MIM 200 x 30u x 30u = 274 pF VMID-VSS: a VIN edge moves VMID by half} 1565 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 720 0 0 {name=Cw_VMID
value=300f
m=1}
C {devices/lab_pin.sym} 200 690 2 0 {name=l52 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 200 750 2 0 {name=l53 sig_type=std_logic lab=VSS}
T {estimated wire load} 245 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 720 0 0 {name=MNS
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 690 2 0 {name=l56 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 510 720 0 0 {name=l57 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 550 750 2 0 {name=l58 sig_type=std_logic lab=NSS}
C {devices/lab_pin.sym} 550 720 2 0 {name=l59 sig_type=std_logic lab=VSS}
T {VMID sense, W=20u: conducts when VMID > VGS + I (RS + RH); wide for a low VGS: rises at VMID 0.69 V at tt, 0.79 V at ss_cold, 0.88 V at ss -20 C with VCTL 1.3 V (VIN 1.77 V, under the 1.8 V of review L9)} 575 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 720 0 0 {name=RS
w=0.5u
l=15u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 860 690 2 0 {name=l62 sig_type=std_logic lab=NSS}
C {devices/lab_pin.sym} 860 750 2 0 {name=l63 sig_type=std_logic lab=NSH}
T {source degeneration 41k (with RH below): sets the threshold with the pull-up current (about 1 uA)} 905 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 720 0 0 {name=MPU
l=16u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 750 2 0 {name=l66 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1170 720 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1210 690 2 0 {name=l68 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1210 720 2 0 {name=l69 sig_type=std_logic lab=VCTL}
T {weak pull-up, L=16u: about 0.6 uA from VCTL; holds NS high while VIN is absent} 1235 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 720 0 0 {name=MNI1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 690 2 0 {name=l72 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l73 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1540 750 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 720 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {first inverter; its pull-down L=10u into CF delays VINOK falling by 92-123 ns (about two cycles), so a shorter dip of VMID does not stop the converter (L9 filter)} 1565 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MPI1
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 2 0 {name=l78 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 980 0 0 {name=l79 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 220 950 2 0 {name=l80 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 220 980 2 0 {name=l81 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 980 0 0 {name=MNI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 950 2 0 {name=l83 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 510 980 0 0 {name=l84 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 550 1010 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 980 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {buffer} 575 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 980 0 0 {name=MPI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 1010 2 0 {name=l89 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 840 980 0 0 {name=l90 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 950 2 0 {name=l91 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 880 980 2 0 {name=l92 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 980 0 0 {name=MNI3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 950 2 0 {name=l94 sig_type=std_logic lab=VINOK}
C {devices/lab_pin.sym} 1170 980 0 0 {name=l95 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1210 1010 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1210 980 2 0 {name=l97 sig_type=std_logic lab=VSS}
T {output: VINOK = NOT NS} 1235 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 980 0 0 {name=MPI3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 1010 2 0 {name=l100 sig_type=std_logic lab=VINOK}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l101 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1540 950 2 0 {name=l102 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1540 980 2 0 {name=l103 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/rhigh.sym} 200 1240 0 0 {name=RH
w=0.5u
l=30u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 1210 2 0 {name=l110 sig_type=std_logic lab=NSH}
C {devices/lab_pin.sym} 200 1270 2 0 {name=l111 sig_type=std_logic lab=VSS}
T {hysteresis 82k: in series with RS until VINOK is high, then shorted by MNH; VMID must fall 56-159 mV below the rising trip (corners, VCTL 1.1-1.3 V) before VINOK falls} 245 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 1240 0 0 {name=MNH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 1210 2 0 {name=l112 sig_type=std_logic lab=NSH}
C {devices/lab_pin.sym} 510 1240 0 0 {name=l113 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 550 1270 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 1240 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {shorts RH while N1 (= VINOK) is high: the positive feedback of the hysteresis} 575 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 1240 0 0 {name=CF
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1210 2 0 {name=l116 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 860 1270 2 0 {name=l117 sig_type=std_logic lab=VSS}
T {filter, about 200 fF: with MNI1 sets VINOK's falling delay} 905 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1190 1240 0 0 {name=MPR
l=1u
w=18u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 1270 2 0 {name=l120 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1170 1240 0 0 {name=l121 sig_type=std_logic lab=NGP}
C {devices/lab_pin.sym} 1210 1210 2 0 {name=l122 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1210 1240 2 0 {name=l123 sig_type=std_logic lab=NREF}
T {replica of MPD, W 18u = 1/2: half the divider current (about 0.7 uA at tt), whatever the corner; at 1/4 (9u) with MNX 90u the slow NB node lagged a 0.1 V/us VIN ramp, MD and M2 sank the difference, VMID fell 20 mV under VIN/2 at VIN 1.6 V and VINOK rose 32 mV of VIN later at ss_cold, VCTL 1.3 V} 1235 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1240 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 1210 2 0 {name=l124 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l125 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 1270 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1240 2 0 {name=l127 sig_type=std_logic lab=VSS}
T {mirror diode, 2u/2u for matching} 1565 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=MNX
l=2u
w=45u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 2 0 {name=l128 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l129 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 1530 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1500 2 0 {name=l131 sig_type=std_logic lab=VSS}
T {X sink, 22.5 x M3 = about 11 x the divider current, a little above MPO's quiescent at every corner, so MD and M2 stay off at rest; each 10 % more adds about 0.4 points of VMID offset under the 80 uA sink} 245 1460 0 0 0.2 0.2 {}
