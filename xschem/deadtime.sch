v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=PWM}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=RUN}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=HSON}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=LSON}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VCTL}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSS}
T {deadtime: the two bridge commands from PWM in the VCTL domain, never both high.} -620 -420 0 0 0.35 0.35 {}
T {HSON = PWM and PWM-delayed-rise and RUN; LSON = not PWM and PWM-delayed-fall and RUN. Each command turns off from a short tap (c2, c3)} -620 -370 0 0 0.25 0.25 {}
T {and turns on only after an RC delay (rppd into an NMOS gate), so the dead time added here moves little over corners (design review F3).} -620 -340 0 0 0.25 0.25 {}
T {Cell dead times (HSON/LSON at VCTL/2, unit runs with the wire loads): LS off -> HS on 0.41 / 0.56 / 0.33 ns, HS off -> LS on 0.33 / 0.46 / 0.27 ns at tt / ss_cold / ff_hot.} -620 -310 0 0 0.25 0.25 {}
T {Both low while RUN is low. The bridge gates' dead times add the paths' own skew: benches/path.sp.} -620 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 -60 -20 -60 {lab=PWM}
N -40 60 -20 60 {lab=PWM}
N -40 -60 -40 0 {lab=PWM}
N -40 0 -40 60 {lab=PWM}
N -80 0 -40 0 {lab=PWM}
C {devices/lab_pin.sym} -80 0 0 0 {name=l7 sig_type=std_logic lab=PWM}
N 20 -30 20 0 {lab=c1}
N 20 0 20 30 {lab=c1}
N 20 0 60 0 {lab=c1}
C {devices/lab_pin.sym} 60 0 2 0 {name=l8 sig_type=std_logic lab=c1}
N 20 -90 20 -110 {lab=VCTL}
C {devices/lab_pin.sym} 20 -110 3 0 {name=l9 sig_type=std_logic lab=VCTL}
N 20 -60 40 -60 {lab=VCTL}
C {devices/lab_pin.sym} 40 -60 2 0 {name=l10 sig_type=std_logic lab=VCTL}
N 20 90 20 110 {lab=VSS}
C {devices/lab_pin.sym} 20 110 1 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 60 40 60 {lab=VSS}
C {devices/lab_pin.sym} 40 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {input inverter 0.5u/1u} -80 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -60 280 -60 {lab=c1}
N 260 60 280 60 {lab=c1}
N 260 -60 260 0 {lab=c1}
N 260 0 260 60 {lab=c1}
N 220 0 260 0 {lab=c1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=c1}
N 320 -30 320 0 {lab=c2}
N 320 0 320 30 {lab=c2}
N 320 0 360 0 {lab=c2}
C {devices/lab_pin.sym} 360 0 2 0 {name=l14 sig_type=std_logic lab=c2}
N 320 -90 320 -110 {lab=VCTL}
C {devices/lab_pin.sym} 320 -110 3 0 {name=l15 sig_type=std_logic lab=VCTL}
N 320 -60 340 -60 {lab=VCTL}
C {devices/lab_pin.sym} 340 -60 2 0 {name=l16 sig_type=std_logic lab=VCTL}
N 320 90 320 110 {lab=VSS}
C {devices/lab_pin.sym} 320 110 1 0 {name=l17 sig_type=std_logic lab=VSS}
N 320 60 340 60 {lab=VSS}
C {devices/lab_pin.sym} 340 60 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {c2 = PWM: HS turn-off tap} 220 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 560 -60 580 -60 {lab=c2}
N 560 60 580 60 {lab=c2}
N 560 -60 560 0 {lab=c2}
N 560 0 560 60 {lab=c2}
N 520 0 560 0 {lab=c2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l19 sig_type=std_logic lab=c2}
N 620 -30 620 0 {lab=c3}
N 620 0 620 30 {lab=c3}
N 620 0 660 0 {lab=c3}
C {devices/lab_pin.sym} 660 0 2 0 {name=l20 sig_type=std_logic lab=c3}
N 620 -90 620 -110 {lab=VCTL}
C {devices/lab_pin.sym} 620 -110 3 0 {name=l21 sig_type=std_logic lab=VCTL}
N 620 -60 640 -60 {lab=VCTL}
C {devices/lab_pin.sym} 640 -60 2 0 {name=l22 sig_type=std_logic lab=VCTL}
N 620 90 620 110 {lab=VSS}
C {devices/lab_pin.sym} 620 110 1 0 {name=l23 sig_type=std_logic lab=VSS}
N 620 60 640 60 {lab=VSS}
C {devices/lab_pin.sym} 640 60 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {c3 = not PWM: LS turn-off tap} 520 130 0 0 0.2 0.2 {}
T {PWM sees about 6 fF: MN1/MP1 and the LS delay driver MNDF/MPDF} -80 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPDR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNDR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 400 -20 400 {lab=c1}
N -40 560 -20 560 {lab=c1}
N -40 400 -40 500 {lab=c1}
N -40 500 -40 560 {lab=c1}
N -80 500 -40 500 {lab=c1}
C {devices/lab_pin.sym} -80 500 0 0 {name=l25 sig_type=std_logic lab=c1}
N 20 370 20 350 {lab=VCTL}
C {devices/lab_pin.sym} 20 350 3 0 {name=l26 sig_type=std_logic lab=VCTL}
N 20 400 40 400 {lab=VCTL}
C {devices/lab_pin.sym} 40 400 2 0 {name=l27 sig_type=std_logic lab=VCTL}
N 20 430 20 440 {lab=dr}
C {sg13g2_pr/rppd.sym} 20 470 0 0 {name=RR
w=0.5e-6
l=17.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 20 500 20 530 {lab=xr}
N 20 590 20 610 {lab=VSS}
C {devices/lab_pin.sym} 20 610 1 0 {name=l28 sig_type=std_logic lab=VSS}
N 20 560 40 560 {lab=VSS}
C {devices/lab_pin.sym} 40 560 2 0 {name=l29 sig_type=std_logic lab=VSS}
N 20 500 100 500 {lab=xr}
C {devices/lab_pin.sym} 100 500 3 0 {name=l30 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 20 440 2 0 {name=l31 sig_type=std_logic lab=dr}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 560 0 0 {name=MCR
l=1.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 500 100 560 {lab=xr}
N 100 560 120 560 {lab=xr}
N 160 530 160 560 {lab=VSS}
N 160 560 160 590 {lab=VSS}
N 160 590 160 610 {lab=VSS}
C {devices/lab_pin.sym} 160 610 1 0 {name=l32 sig_type=std_logic lab=VSS}
N 100 500 220 500 {lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MPS1R
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MNS1R
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 440 280 440 {lab=xr}
N 260 560 280 560 {lab=xr}
N 260 440 260 500 {lab=xr}
N 260 500 260 560 {lab=xr}
N 320 470 320 500 {lab=xrb}
N 320 500 320 530 {lab=xrb}
N 320 500 360 500 {lab=xrb}
C {devices/lab_pin.sym} 360 500 2 0 {name=l33 sig_type=std_logic lab=xrb}
N 320 410 320 390 {lab=VCTL}
C {devices/lab_pin.sym} 320 390 3 0 {name=l34 sig_type=std_logic lab=VCTL}
N 320 440 340 440 {lab=VCTL}
C {devices/lab_pin.sym} 340 440 2 0 {name=l35 sig_type=std_logic lab=VCTL}
N 320 590 320 610 {lab=VSS}
C {devices/lab_pin.sym} 320 610 1 0 {name=l36 sig_type=std_logic lab=VSS}
N 320 560 340 560 {lab=VSS}
C {devices/lab_pin.sym} 340 560 2 0 {name=l37 sig_type=std_logic lab=VSS}
T {sense inverter 0.3u/0.6u: little load on xr} 220 630 0 0 0.2 0.2 {}
N 220 500 260 500 {lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 0 {name=MPS2R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MNS2R
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 440 480 440 {lab=xrb}
N 460 560 480 560 {lab=xrb}
N 460 440 460 500 {lab=xrb}
N 460 500 460 560 {lab=xrb}
N 520 470 520 500 {lab=xrs}
N 520 500 520 530 {lab=xrs}
N 520 500 560 500 {lab=xrs}
C {devices/lab_pin.sym} 560 500 2 0 {name=l38 sig_type=std_logic lab=xrs}
N 520 410 520 390 {lab=VCTL}
C {devices/lab_pin.sym} 520 390 3 0 {name=l39 sig_type=std_logic lab=VCTL}
N 520 440 540 440 {lab=VCTL}
C {devices/lab_pin.sym} 540 440 2 0 {name=l40 sig_type=std_logic lab=VCTL}
N 520 590 520 610 {lab=VSS}
C {devices/lab_pin.sym} 520 610 1 0 {name=l41 sig_type=std_logic lab=VSS}
N 520 560 540 560 {lab=VSS}
C {devices/lab_pin.sym} 540 560 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {restores the edge for the NAND} 420 630 0 0 0.2 0.2 {}
N 380 500 460 500 {lab=xrb}
C {devices/lab_pin.sym} 380 500 2 0 {name=l43 sig_type=std_logic lab=xrb}
T {MPDR 2u: on-resistance about 1.5 kohm at tt, small beside RR, so the delay is mostly RR times MCR} -80 650 0 0 0.2 0.2 {}
T {MNDR 1u: clears xr in about 50 ps at the other edge, so a 5 ns off time or a 2 ns pulse starts the next delay from 0 V} -80 675 0 0 0.2 0.2 {}
T {RR rppd 0.5u x 17.7u: 9.2 kohm (260 ohm/sq, +170 ppm/K)} 60 440 0 0 0.2 0.2 {}
T {MCR: NMOS gate 1.5u x 1.5u (about 25 fF above Vth). Its charge sits mostly above Vth, so at slow cold corners less of it is seen before S1R trips:} 180 650 0 0 0.18 0.18 {}
T {over tt / ss_cold / ff_hot the delay spreads less than with a MIM capacitor (ss_cold over ff_hot 1.6 against 1.9 in unit runs of both)} 180 672 0 0 0.18 0.18 {}
T {HS turn-on delay: xr rises through RR when PWM rises (MPDR gate c1), falls at once when PWM falls} -80 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPDF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MNDF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 900 -20 900 {lab=PWM}
N -40 1060 -20 1060 {lab=PWM}
N -40 900 -40 1000 {lab=PWM}
N -40 1000 -40 1060 {lab=PWM}
N -80 1000 -40 1000 {lab=PWM}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l44 sig_type=std_logic lab=PWM}
N 20 870 20 850 {lab=VCTL}
C {devices/lab_pin.sym} 20 850 3 0 {name=l45 sig_type=std_logic lab=VCTL}
N 20 900 40 900 {lab=VCTL}
C {devices/lab_pin.sym} 40 900 2 0 {name=l46 sig_type=std_logic lab=VCTL}
N 20 930 20 940 {lab=df}
C {sg13g2_pr/rppd.sym} 20 970 0 0 {name=RF
w=0.5e-6
l=19.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 20 1000 20 1030 {lab=xf}
N 20 1090 20 1110 {lab=VSS}
C {devices/lab_pin.sym} 20 1110 1 0 {name=l47 sig_type=std_logic lab=VSS}
N 20 1060 40 1060 {lab=VSS}
C {devices/lab_pin.sym} 40 1060 2 0 {name=l48 sig_type=std_logic lab=VSS}
N 20 1000 100 1000 {lab=xf}
C {devices/lab_pin.sym} 100 1000 3 0 {name=l49 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 20 940 2 0 {name=l50 sig_type=std_logic lab=df}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1060 0 0 {name=MCF
l=1.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 1000 100 1060 {lab=xf}
N 100 1060 120 1060 {lab=xf}
N 160 1030 160 1060 {lab=VSS}
N 160 1060 160 1090 {lab=VSS}
N 160 1090 160 1110 {lab=VSS}
C {devices/lab_pin.sym} 160 1110 1 0 {name=l51 sig_type=std_logic lab=VSS}
N 100 1000 220 1000 {lab=xf}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 940 0 0 {name=MPS1F
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=MNS1F
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 940 280 940 {lab=xf}
N 260 1060 280 1060 {lab=xf}
N 260 940 260 1000 {lab=xf}
N 260 1000 260 1060 {lab=xf}
N 320 970 320 1000 {lab=xfb}
N 320 1000 320 1030 {lab=xfb}
N 320 1000 360 1000 {lab=xfb}
C {devices/lab_pin.sym} 360 1000 2 0 {name=l52 sig_type=std_logic lab=xfb}
N 320 910 320 890 {lab=VCTL}
C {devices/lab_pin.sym} 320 890 3 0 {name=l53 sig_type=std_logic lab=VCTL}
N 320 940 340 940 {lab=VCTL}
C {devices/lab_pin.sym} 340 940 2 0 {name=l54 sig_type=std_logic lab=VCTL}
N 320 1090 320 1110 {lab=VSS}
C {devices/lab_pin.sym} 320 1110 1 0 {name=l55 sig_type=std_logic lab=VSS}
N 320 1060 340 1060 {lab=VSS}
C {devices/lab_pin.sym} 340 1060 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {sense inverter 0.3u/0.6u: little load on xf} 220 1130 0 0 0.2 0.2 {}
N 220 1000 260 1000 {lab=xf}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 940 0 0 {name=MPS2F
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1060 0 0 {name=MNS2F
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 940 480 940 {lab=xfb}
N 460 1060 480 1060 {lab=xfb}
N 460 940 460 1000 {lab=xfb}
N 460 1000 460 1060 {lab=xfb}
N 520 970 520 1000 {lab=xfs}
N 520 1000 520 1030 {lab=xfs}
N 520 1000 560 1000 {lab=xfs}
C {devices/lab_pin.sym} 560 1000 2 0 {name=l57 sig_type=std_logic lab=xfs}
N 520 910 520 890 {lab=VCTL}
C {devices/lab_pin.sym} 520 890 3 0 {name=l58 sig_type=std_logic lab=VCTL}
N 520 940 540 940 {lab=VCTL}
C {devices/lab_pin.sym} 540 940 2 0 {name=l59 sig_type=std_logic lab=VCTL}
N 520 1090 520 1110 {lab=VSS}
C {devices/lab_pin.sym} 520 1110 1 0 {name=l60 sig_type=std_logic lab=VSS}
N 520 1060 540 1060 {lab=VSS}
C {devices/lab_pin.sym} 540 1060 2 0 {name=l61 sig_type=std_logic lab=VSS}
T {restores the edge for the NAND} 420 1130 0 0 0.2 0.2 {}
N 380 1000 460 1000 {lab=xfb}
C {devices/lab_pin.sym} 380 1000 2 0 {name=l62 sig_type=std_logic lab=xfb}
T {MPDF 2u: on-resistance about 1.5 kohm at tt, small beside RF, so the delay is mostly RF times MCF} -80 1150 0 0 0.2 0.2 {}
T {MNDF 1u: clears xf in about 50 ps at the other edge, so a 5 ns off time or a 2 ns pulse starts the next delay from 0 V} -80 1175 0 0 0.2 0.2 {}
T {RF rppd 0.5u x 19.4u: 10.1 kohm} 60 940 0 0 0.2 0.2 {}
T {MCF: NMOS gate 1.5u x 1.5u (about 25 fF above Vth). Its charge sits mostly above Vth, so at slow cold corners less of it is seen before S1F trips:} 180 1150 0 0 0.18 0.18 {}
T {over tt / ss_cold / ff_hot the delay spreads less than with a MIM capacitor (ss_cold over ff_hot 1.6 against 1.9 in unit runs of both)} 180 1172 0 0 0.18 0.18 {}
T {LS turn-on delay: xf rises through RF when PWM falls (MPDF gate PWM), falls at once when PWM rises} -80 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MPH0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 1480 -40 1480 {lab=xrs}
C {devices/lab_pin.sym} -40 1480 0 0 {name=l63 sig_type=std_logic lab=xrs}
N 20 1450 20 1430 {lab=VCTL}
C {devices/lab_pin.sym} 20 1430 3 0 {name=l64 sig_type=std_logic lab=VCTL}
N 20 1480 40 1480 {lab=VCTL}
C {devices/lab_pin.sym} 40 1480 2 0 {name=l65 sig_type=std_logic lab=VCTL}
N 20 1510 20 1540 {lab=hsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1480 0 0 {name=MPH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 100 1480 80 1480 {lab=RUN}
C {devices/lab_pin.sym} 80 1480 0 0 {name=l66 sig_type=std_logic lab=RUN}
N 140 1450 140 1430 {lab=VCTL}
C {devices/lab_pin.sym} 140 1430 3 0 {name=l67 sig_type=std_logic lab=VCTL}
N 140 1480 160 1480 {lab=VCTL}
C {devices/lab_pin.sym} 160 1480 2 0 {name=l68 sig_type=std_logic lab=VCTL}
N 140 1510 140 1540 {lab=hsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1480 0 0 {name=MPH2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 1480 200 1480 {lab=c2}
C {devices/lab_pin.sym} 200 1480 0 0 {name=l69 sig_type=std_logic lab=c2}
N 260 1450 260 1430 {lab=VCTL}
C {devices/lab_pin.sym} 260 1430 3 0 {name=l70 sig_type=std_logic lab=VCTL}
N 260 1480 280 1480 {lab=VCTL}
C {devices/lab_pin.sym} 280 1480 2 0 {name=l71 sig_type=std_logic lab=VCTL}
N 260 1510 260 1540 {lab=hsb}
N 20 1540 140 1540 {lab=hsb}
N 140 1540 260 1540 {lab=hsb}
N 260 1540 380 1540 {lab=hsb}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MNH2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1600 320 1600 {lab=xrs}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l72 sig_type=std_logic lab=xrs}
N 380 1600 400 1600 {lab=VSS}
C {devices/lab_pin.sym} 400 1600 2 0 {name=l73 sig_type=std_logic lab=VSS}
N 380 1630 380 1650 {lab=h_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1680 0 0 {name=MNH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1680 320 1680 {lab=RUN}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l74 sig_type=std_logic lab=RUN}
N 380 1680 400 1680 {lab=VSS}
C {devices/lab_pin.sym} 400 1680 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 380 1710 380 1730 {lab=h_s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1760 0 0 {name=MNH0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1760 320 1760 {lab=c2}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l76 sig_type=std_logic lab=c2}
N 380 1760 400 1760 {lab=VSS}
C {devices/lab_pin.sym} 400 1760 2 0 {name=l77 sig_type=std_logic lab=VSS}
N 380 1540 380 1570 {lab=hsb}
N 380 1790 380 1810 {lab=VSS}
C {devices/lab_pin.sym} 380 1810 1 0 {name=l78 sig_type=std_logic lab=VSS}
N 380 1540 480 1540 {lab=hsb}
C {devices/lab_pin.sym} 480 1540 3 0 {name=l79 sig_type=std_logic lab=hsb}
T {NAND3, 1u each: xrs (the last input on the turn-on edge) at the output end of the stack} -40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1480 0 0 {name=MPHO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MNHO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 600 1480 620 1480 {lab=hsb}
N 600 1600 620 1600 {lab=hsb}
N 600 1480 600 1540 {lab=hsb}
N 600 1540 600 1600 {lab=hsb}
N 660 1510 660 1540 {lab=HSON}
N 660 1540 660 1570 {lab=HSON}
N 660 1540 700 1540 {lab=HSON}
C {devices/lab_pin.sym} 700 1540 2 0 {name=l80 sig_type=std_logic lab=HSON}
N 660 1450 660 1430 {lab=VCTL}
C {devices/lab_pin.sym} 660 1430 3 0 {name=l81 sig_type=std_logic lab=VCTL}
N 660 1480 680 1480 {lab=VCTL}
C {devices/lab_pin.sym} 680 1480 2 0 {name=l82 sig_type=std_logic lab=VCTL}
N 660 1630 660 1650 {lab=VSS}
C {devices/lab_pin.sym} 660 1650 1 0 {name=l83 sig_type=std_logic lab=VSS}
N 660 1600 680 1600 {lab=VSS}
C {devices/lab_pin.sym} 680 1600 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {1u/2u: drives lsh_up's input and the bridge's HSK inverter (about 26 fF, INT behind lsh_up's TG included)} 560 1670 0 0 0.2 0.2 {}
N 480 1540 600 1540 {lab=hsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPL0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 1980 -40 1980 {lab=xfs}
C {devices/lab_pin.sym} -40 1980 0 0 {name=l85 sig_type=std_logic lab=xfs}
N 20 1950 20 1930 {lab=VCTL}
C {devices/lab_pin.sym} 20 1930 3 0 {name=l86 sig_type=std_logic lab=VCTL}
N 20 1980 40 1980 {lab=VCTL}
C {devices/lab_pin.sym} 40 1980 2 0 {name=l87 sig_type=std_logic lab=VCTL}
N 20 2010 20 2040 {lab=lsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1980 0 0 {name=MPL1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 100 1980 80 1980 {lab=RUN}
C {devices/lab_pin.sym} 80 1980 0 0 {name=l88 sig_type=std_logic lab=RUN}
N 140 1950 140 1930 {lab=VCTL}
C {devices/lab_pin.sym} 140 1930 3 0 {name=l89 sig_type=std_logic lab=VCTL}
N 140 1980 160 1980 {lab=VCTL}
C {devices/lab_pin.sym} 160 1980 2 0 {name=l90 sig_type=std_logic lab=VCTL}
N 140 2010 140 2040 {lab=lsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1980 0 0 {name=MPL2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 1980 200 1980 {lab=c3}
C {devices/lab_pin.sym} 200 1980 0 0 {name=l91 sig_type=std_logic lab=c3}
N 260 1950 260 1930 {lab=VCTL}
C {devices/lab_pin.sym} 260 1930 3 0 {name=l92 sig_type=std_logic lab=VCTL}
N 260 1980 280 1980 {lab=VCTL}
C {devices/lab_pin.sym} 280 1980 2 0 {name=l93 sig_type=std_logic lab=VCTL}
N 260 2010 260 2040 {lab=lsb}
N 20 2040 140 2040 {lab=lsb}
N 140 2040 260 2040 {lab=lsb}
N 260 2040 380 2040 {lab=lsb}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2100 0 0 {name=MNL2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 2100 320 2100 {lab=xfs}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l94 sig_type=std_logic lab=xfs}
N 380 2100 400 2100 {lab=VSS}
C {devices/lab_pin.sym} 400 2100 2 0 {name=l95 sig_type=std_logic lab=VSS}
N 380 2130 380 2150 {lab=l_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2180 0 0 {name=MNL1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 2180 320 2180 {lab=RUN}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l96 sig_type=std_logic lab=RUN}
N 380 2180 400 2180 {lab=VSS}
C {devices/lab_pin.sym} 400 2180 2 0 {name=l97 sig_type=std_logic lab=VSS}
N 380 2210 380 2230 {lab=l_s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2260 0 0 {name=MNL0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 2260 320 2260 {lab=c3}
C {devices/lab_pin.sym} 320 2260 0 0 {name=l98 sig_type=std_logic lab=c3}
N 380 2260 400 2260 {lab=VSS}
C {devices/lab_pin.sym} 400 2260 2 0 {name=l99 sig_type=std_logic lab=VSS}
N 380 2040 380 2070 {lab=lsb}
N 380 2290 380 2310 {lab=VSS}
C {devices/lab_pin.sym} 380 2310 1 0 {name=l100 sig_type=std_logic lab=VSS}
N 380 2040 480 2040 {lab=lsb}
C {devices/lab_pin.sym} 480 2040 3 0 {name=l101 sig_type=std_logic lab=lsb}
T {NAND3, 1u each: xfs at the output end} -40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1980 0 0 {name=MPLO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=MNLO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 600 1980 620 1980 {lab=lsb}
N 600 2100 620 2100 {lab=lsb}
N 600 1980 600 2040 {lab=lsb}
N 600 2040 600 2100 {lab=lsb}
N 660 2010 660 2040 {lab=LSON}
N 660 2040 660 2070 {lab=LSON}
N 660 2040 700 2040 {lab=LSON}
C {devices/lab_pin.sym} 700 2040 2 0 {name=l102 sig_type=std_logic lab=LSON}
N 660 1950 660 1930 {lab=VCTL}
C {devices/lab_pin.sym} 660 1930 3 0 {name=l103 sig_type=std_logic lab=VCTL}
N 660 1980 680 1980 {lab=VCTL}
C {devices/lab_pin.sym} 680 1980 2 0 {name=l104 sig_type=std_logic lab=VCTL}
N 660 2130 660 2150 {lab=VSS}
C {devices/lab_pin.sym} 660 2150 1 0 {name=l105 sig_type=std_logic lab=VSS}
N 660 2100 680 2100 {lab=VSS}
C {devices/lab_pin.sym} 680 2100 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {1u/2u: same as HSON, matched} 560 2170 0 0 0.2 0.2 {}
N 480 2040 600 2040 {lab=lsb}
C {devices/lab_pin.sym} 380 1650 2 0 {name=l_h_s1 sig_type=std_logic lab=h_s1}
C {devices/lab_pin.sym} 380 1730 2 0 {name=l_h_s0 sig_type=std_logic lab=h_s0}
C {devices/lab_pin.sym} 380 2150 2 0 {name=l_l_s1 sig_type=std_logic lab=l_s1}
C {devices/lab_pin.sym} 380 2230 2 0 {name=l_l_s0 sig_type=std_logic lab=l_s0}
C {devices/capa.sym} 820 0 0 0 {name=Cw_c1
value=4f
m=1
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l_Cw_c1_t lab=c1}
C {devices/lab_pin.sym} 820 30 2 0 {name=l_Cw_c1_b lab=VSS}
T {wire load
estimate} 835 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 920 0 0 0 {name=Cw_c2
value=4f
m=1
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l_Cw_c2_t lab=c2}
C {devices/lab_pin.sym} 920 30 2 0 {name=l_Cw_c2_b lab=VSS}
T {wire load
estimate} 935 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 1020 0 0 0 {name=Cw_c3
value=3f
m=1
}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l_Cw_c3_t lab=c3}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l_Cw_c3_b lab=VSS}
T {wire load
estimate} 1035 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 820 470 0 0 {name=Cw_dr
value=2f
m=1
}
C {devices/lab_pin.sym} 820 440 2 0 {name=l_Cw_dr_t lab=dr}
C {devices/lab_pin.sym} 820 500 2 0 {name=l_Cw_dr_b lab=VSS}
T {wire load
estimate} 835 450 0 0 0.12 0.12 {}
C {devices/capa.sym} 920 470 0 0 {name=Cw_xr
value=3.5f
m=1
}
C {devices/lab_pin.sym} 920 440 2 0 {name=l_Cw_xr_t lab=xr}
C {devices/lab_pin.sym} 920 500 2 0 {name=l_Cw_xr_b lab=VSS}
T {wire load
estimate} 935 450 0 0 0.12 0.12 {}
C {devices/capa.sym} 1020 470 0 0 {name=Cw_xrb
value=3f
m=1
}
C {devices/lab_pin.sym} 1020 440 2 0 {name=l_Cw_xrb_t lab=xrb}
C {devices/lab_pin.sym} 1020 500 2 0 {name=l_Cw_xrb_b lab=VSS}
T {wire load
estimate} 1035 450 0 0 0.12 0.12 {}
C {devices/capa.sym} 1120 470 0 0 {name=Cw_xrs
value=3f
m=1
}
C {devices/lab_pin.sym} 1120 440 2 0 {name=l_Cw_xrs_t lab=xrs}
C {devices/lab_pin.sym} 1120 500 2 0 {name=l_Cw_xrs_b lab=VSS}
T {wire load
estimate} 1135 450 0 0 0.12 0.12 {}
C {devices/capa.sym} 820 970 0 0 {name=Cw_df
value=2f
m=1
}
C {devices/lab_pin.sym} 820 940 2 0 {name=l_Cw_df_t lab=df}
C {devices/lab_pin.sym} 820 1000 2 0 {name=l_Cw_df_b lab=VSS}
T {wire load
estimate} 835 950 0 0 0.12 0.12 {}
C {devices/capa.sym} 920 970 0 0 {name=Cw_xf
value=3.5f
m=1
}
C {devices/lab_pin.sym} 920 940 2 0 {name=l_Cw_xf_t lab=xf}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l_Cw_xf_b lab=VSS}
T {wire load
estimate} 935 950 0 0 0.12 0.12 {}
C {devices/capa.sym} 1020 970 0 0 {name=Cw_xfb
value=3f
m=1
}
C {devices/lab_pin.sym} 1020 940 2 0 {name=l_Cw_xfb_t lab=xfb}
C {devices/lab_pin.sym} 1020 1000 2 0 {name=l_Cw_xfb_b lab=VSS}
T {wire load
estimate} 1035 950 0 0 0.12 0.12 {}
C {devices/capa.sym} 1120 970 0 0 {name=Cw_xfs
value=3f
m=1
}
C {devices/lab_pin.sym} 1120 940 2 0 {name=l_Cw_xfs_t lab=xfs}
C {devices/lab_pin.sym} 1120 1000 2 0 {name=l_Cw_xfs_b lab=VSS}
T {wire load
estimate} 1135 950 0 0 0.12 0.12 {}
C {devices/capa.sym} 820 1600 0 0 {name=Cw_h_s1
value=2f
m=1
}
C {devices/lab_pin.sym} 820 1570 2 0 {name=l_Cw_h_s1_t lab=h_s1}
C {devices/lab_pin.sym} 820 1630 2 0 {name=l_Cw_h_s1_b lab=VSS}
T {wire load
estimate} 835 1580 0 0 0.12 0.12 {}
C {devices/capa.sym} 920 1600 0 0 {name=Cw_h_s0
value=2f
m=1
}
C {devices/lab_pin.sym} 920 1570 2 0 {name=l_Cw_h_s0_t lab=h_s0}
C {devices/lab_pin.sym} 920 1630 2 0 {name=l_Cw_h_s0_b lab=VSS}
T {wire load
estimate} 935 1580 0 0 0.12 0.12 {}
C {devices/capa.sym} 1020 1600 0 0 {name=Cw_hsb
value=4f
m=1
}
C {devices/lab_pin.sym} 1020 1570 2 0 {name=l_Cw_hsb_t lab=hsb}
C {devices/lab_pin.sym} 1020 1630 2 0 {name=l_Cw_hsb_b lab=VSS}
T {wire load
estimate} 1035 1580 0 0 0.12 0.12 {}
C {devices/capa.sym} 1120 1600 0 0 {name=Cw_HSON
value=2f
m=1
}
C {devices/lab_pin.sym} 1120 1570 2 0 {name=l_Cw_HSON_t lab=HSON}
C {devices/lab_pin.sym} 1120 1630 2 0 {name=l_Cw_HSON_b lab=VSS}
T {wire load
estimate} 1135 1580 0 0 0.12 0.12 {}
C {devices/capa.sym} 820 2100 0 0 {name=Cw_l_s1
value=2f
m=1
}
C {devices/lab_pin.sym} 820 2070 2 0 {name=l_Cw_l_s1_t lab=l_s1}
C {devices/lab_pin.sym} 820 2130 2 0 {name=l_Cw_l_s1_b lab=VSS}
T {wire load
estimate} 835 2080 0 0 0.12 0.12 {}
C {devices/capa.sym} 920 2100 0 0 {name=Cw_l_s0
value=2f
m=1
}
C {devices/lab_pin.sym} 920 2070 2 0 {name=l_Cw_l_s0_t lab=l_s0}
C {devices/lab_pin.sym} 920 2130 2 0 {name=l_Cw_l_s0_b lab=VSS}
T {wire load
estimate} 935 2080 0 0 0.12 0.12 {}
C {devices/capa.sym} 1020 2100 0 0 {name=Cw_lsb
value=4f
m=1
}
C {devices/lab_pin.sym} 1020 2070 2 0 {name=l_Cw_lsb_t lab=lsb}
C {devices/lab_pin.sym} 1020 2130 2 0 {name=l_Cw_lsb_b lab=VSS}
T {wire load
estimate} 1035 2080 0 0 0.12 0.12 {}
C {devices/capa.sym} 1120 2100 0 0 {name=Cw_LSON
value=2f
m=1
}
C {devices/lab_pin.sym} 1120 2070 2 0 {name=l_Cw_LSON_t lab=LSON}
C {devices/lab_pin.sym} 1120 2130 2 0 {name=l_Cw_LSON_b lab=VSS}
T {wire load
estimate} 1135 2080 0 0 0.12 0.12 {}
T {Wire load estimates (Cw_NET): 1 fF a net plus 0.5 fF a device pin on it, to VSS.} -620 -250 0 0 0.25 0.25 {}
