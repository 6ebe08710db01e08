v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 100 0 0 {name=p0 lab=CLK}
C {devices/iopin.sym} -200 140 0 0 {name=p1 lab=IB}
C {devices/opin.sym} -200 180 0 0 {name=p2 lab=RAMP}
C {devices/opin.sym} -200 220 0 0 {name=p3 lab=RST}
C {devices/opin.sym} -200 260 0 0 {name=p4 lab=CLKOK}
C {devices/iopin.sym} -200 300 0 0 {name=p5 lab=VCTL}
C {devices/iopin.sym} -200 340 0 0 {name=p6 lab=VSS}
T {ramp: 2.5 uA from the IB mirror charges 0.23 pF (+ about 50 fF of comparator and wire) by 0.4 V in 45 ns; RST (5 ns from each CLK rise, RC delay) resets RAMP to the valley VV. VV from an rhigh divider of VCTL, set 0.44 V open circuit so that the returned charging current (about 2.1 uA into 28 kohm) lifts it to 0.5 V. CLKOK falls when no RST came for about 190 ns. About 18 uA from VCTL.} -200 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 2 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 170 2 0 {name=l4 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 220 200 2 0 {name=l5 sig_type=std_logic lab=VCTL}
T {IB diode, 4u/2u: takes the 5 uA sunk by the bias cell} 245 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 200 0 0 {name=MPC
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 230 2 0 {name=l8 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 510 200 0 0 {name=l9 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 550 170 2 0 {name=l10 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 550 200 2 0 {name=l11 sig_type=std_logic lab=VCTL}
T {charging source 2u/2u: IB/2 = 2.5 uA; L=2u for output resistance up to the 0.9 V peak} 575 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 200 0 0 {name=CR
model=cap_cmim
w=12.4e-6
l=12.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 860 170 2 0 {name=l14 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 860 230 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {ramp capacitor 12.4u x 12.4u = 0.23 pF: 2.5 uA x 45 ns / 0.4 V less the comparator load} 905 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1190 200 0 0 {name=Cw_RAMP
value=20f
m=1}
C {devices/lab_pin.sym} 1190 170 2 0 {name=l18 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1190 230 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {estimated wire load} 1235 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 200 0 0 {name=MNR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 170 2 0 {name=l22 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l23 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1540 230 2 0 {name=l24 sig_type=std_logic lab=VV}
C {devices/lab_pin.sym} 1540 200 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {reset switch, NMOS 2u: with MPR about 1 kohm, 0.3 ns against 5 ns of RST} 1565 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MPR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 490 2 0 {name=l28 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 460 0 0 {name=l29 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 220 430 2 0 {name=l30 sig_type=std_logic lab=VV}
C {devices/lab_pin.sym} 220 460 2 0 {name=l31 sig_type=std_logic lab=VCTL}
T {reset switch, PMOS half of the gate} 245 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 530 460 0 0 {name=RVT
w=0.5u
l=25.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 530 430 2 0 {name=l34 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 530 490 2 0 {name=l35 sig_type=std_logic lab=VV}
T {valley divider top 76 kohm} 575 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 460 0 0 {name=RVB
w=0.5u
l=14.9u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 860 430 2 0 {name=l38 sig_type=std_logic lab=VV}
C {devices/lab_pin.sym} 860 490 2 0 {name=l39 sig_type=std_logic lab=VSS}
T {valley divider bottom 44 kohm: 0.44 V open circuit, 10 uA} 905 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1190 460 0 0 {name=CV
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=10
spiceprefix=X}
C {devices/lab_pin.sym} 1190 430 2 0 {name=l42 sig_type=std_logic lab=VV}
C {devices/lab_pin.sym} 1190 490 2 0 {name=l43 sig_type=std_logic lab=VSS}
T {valley decoupling 10 x 36.5u x 36.5u = 20 pF: each reset moves VV about 5 mV} 1235 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 460 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 430 2 0 {name=l46 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l47 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1540 490 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 460 2 0 {name=l49 sig_type=std_logic lab=VSS}
T {CLK inverter} 1565 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 750 2 0 {name=l52 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 180 720 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 690 2 0 {name=l54 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 220 720 2 0 {name=l55 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/rhigh.sym} 530 720 0 0 {name=RD
w=0.5u
l=23.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 530 690 2 0 {name=l57 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 530 750 2 0 {name=l58 sig_type=std_logic lab=DLY}
T {delay resistor 70 kohm} 575 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 720 0 0 {name=CD
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 860 690 2 0 {name=l61 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 860 750 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {delay capacitor 8.2u x 8.2u = 0.1 pF: 0.69 RC = 4.8 ns} 905 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 720 0 0 {name=MND1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 690 2 0 {name=l65 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1170 720 0 0 {name=l66 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 1210 750 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1210 720 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {squares the slow RC edge} 1235 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 720 0 0 {name=MPD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 750 2 0 {name=l71 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l72 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 1540 690 2 0 {name=l73 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1540 720 2 0 {name=l74 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MND2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 950 2 0 {name=l76 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 180 980 0 0 {name=l77 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 220 1010 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 980 2 0 {name=l79 sig_type=std_logic lab=VSS}
T {N3 = CLKB delayed} 245 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 980 0 0 {name=MPD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 1010 2 0 {name=l82 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 510 980 0 0 {name=l83 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 550 950 2 0 {name=l84 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 550 980 2 0 {name=l85 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 980 0 0 {name=MNN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 950 2 0 {name=l87 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 840 980 0 0 {name=l88 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 880 1010 2 0 {name=l89 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 880 980 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {NAND(CLK, N3) = RSTB} 905 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 980 0 0 {name=MNN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 950 2 0 {name=l93 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1170 980 0 0 {name=l94 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1210 1010 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1210 980 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 980 0 0 {name=MPN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 1010 2 0 {name=l98 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l99 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1540 950 2 0 {name=l100 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1540 980 2 0 {name=l101 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=MPN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 2 0 {name=l103 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l104 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 220 1210 2 0 {name=l105 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 220 1240 2 0 {name=l106 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 1240 0 0 {name=MNO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 1210 2 0 {name=l108 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 510 1240 0 0 {name=l109 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 550 1270 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 1240 2 0 {name=l111 sig_type=std_logic lab=VSS}
T {RST driver 1u/2u: reset switch, CLKOK switch and the logic} 575 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1240 0 0 {name=MPO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 1270 2 0 {name=l114 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 840 1240 0 0 {name=l115 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 880 1210 2 0 {name=l116 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 880 1240 2 0 {name=l117 sig_type=std_logic lab=VCTL}
C {devices/capa.sym} 1190 1240 0 0 {name=Cw_RST
value=10f
m=1}
C {devices/lab_pin.sym} 1190 1210 2 0 {name=l119 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1190 1270 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {estimated wire load} 1235 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1240 0 0 {name=MPT
l=2u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 1270 2 0 {name=l123 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l124 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1540 1210 2 0 {name=l125 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1540 1240 2 0 {name=l126 sig_type=std_logic lab=VCTL}
T {watchdog source 0.4u/2u: IB/10 = 0.5 uA} 1565 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=CT
model=cap_cmim
w=10.6e-6
l=10.6e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 2 0 {name=l129 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 200 1530 2 0 {name=l130 sig_type=std_logic lab=VSS}
T {watchdog capacitor 10.6u x 10.6u = 0.17 pF: 0.55 V after about 190 ns} 245 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 1500 0 0 {name=MNT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 1470 2 0 {name=l133 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 510 1500 0 0 {name=l134 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 550 1530 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 1500 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {watchdog reset at each RST} 575 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1500 0 0 {name=MNK1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 1470 2 0 {name=l139 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 840 1500 0 0 {name=l140 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 880 1530 2 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1500 2 0 {name=l142 sig_type=std_logic lab=VSS}
T {L=1u: small crowbar on the slow T} 905 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 1500 0 0 {name=MPK1
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1210 1530 2 0 {name=l145 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1170 1500 0 0 {name=l146 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1210 1470 2 0 {name=l147 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1210 1500 2 0 {name=l148 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1500 0 0 {name=MNK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1540 1470 2 0 {name=l150 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l151 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1540 1530 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1500 2 0 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=MPK2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 2 0 {name=l155 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l156 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 220 1730 2 0 {name=l157 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 220 1760 2 0 {name=l158 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 1760 0 0 {name=MNK3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 550 1730 2 0 {name=l160 sig_type=std_logic lab=CLKOK}
C {devices/lab_pin.sym} 510 1760 0 0 {name=l161 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 550 1790 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 1760 2 0 {name=l163 sig_type=std_logic lab=VSS}
T {CLKOK = NOT T} 575 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1760 0 0 {name=MPK3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 880 1790 2 0 {name=l166 sig_type=std_logic lab=CLKOK}
C {devices/lab_pin.sym} 840 1760 0 0 {name=l167 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 880 1730 2 0 {name=l168 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 880 1760 2 0 {name=l169 sig_type=std_logic lab=VCTL}
