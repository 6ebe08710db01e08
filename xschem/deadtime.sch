v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PWM}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=RUN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=HSON}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=LSON}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VCTL}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {deadtime: HSON = PWM AND PWM delayed AND RUN, LSON = NOT PWM AND NOT PWM delayed AND RUN, both taken from one chain; both dead times span three matched stages (c3..c5 / c4..c6), so they track over corners. Both low while RUN low.} -420 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -60 0 {lab=PWM}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MN1_-20_0 lab=PWM}
N 20 -30 20 -60 {lab=c1}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MN1_20_-30 lab=c1}
N 20 30 20 60 {lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MN1_20_30 lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MN1_20_0 lab=VSS}
T {input inverter, 0.5u/1u: about 3 fF on PWM} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 0 300 0 {lab=PWM}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_MP1_340_0 lab=PWM}
N 380 30 380 60 {lab=c1}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MP1_380_30 lab=c1}
N 380 -30 380 -60 {lab=VCTL}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l_MP1_380_-30 lab=VCTL}
N 380 0 420 0 {lab=VCTL}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_MP1_380_0 lab=VCTL}
T {} 300 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 0 660 0 {lab=c1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_MN2_700_0 lab=c1}
N 740 -30 740 -60 {lab=c2}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l_MN2_740_-30 lab=c2}
N 740 30 740 60 {lab=VSS}
C {devices/lab_pin.sym} 740 60 2 0 {name=l_MN2_740_30 lab=VSS}
N 740 0 780 0 {lab=VSS}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_MN2_740_0 lab=VSS}
T {c2: HS turn-off tap} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 0 1020 0 {lab=c1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MP2_1060_0 lab=c1}
N 1100 30 1100 60 {lab=c2}
C {devices/lab_pin.sym} 1100 60 2 0 {name=l_MP2_1100_30 lab=c2}
N 1100 -30 1100 -60 {lab=VCTL}
C {devices/lab_pin.sym} 1100 -60 2 0 {name=l_MP2_1100_-30 lab=VCTL}
N 1100 0 1140 0 {lab=VCTL}
C {devices/lab_pin.sym} 1140 0 2 0 {name=l_MP2_1100_0 lab=VCTL}
T {} 1020 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=c2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MN3_1420_0 lab=c2}
N 1460 -30 1460 -60 {lab=c3}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=l_MN3_1460_-30 lab=c3}
N 1460 30 1460 60 {lab=VSS}
C {devices/lab_pin.sym} 1460 60 2 0 {name=l_MN3_1460_30 lab=VSS}
N 1460 0 1500 0 {lab=VSS}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l_MN3_1460_0 lab=VSS}
T {c3: LS turn-off tap} 1380 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 0 1740 0 {lab=c2}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_MP3_1780_0 lab=c2}
N 1820 30 1820 60 {lab=c3}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l_MP3_1820_30 lab=c3}
N 1820 -30 1820 -60 {lab=VCTL}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l_MP3_1820_-30 lab=VCTL}
N 1820 0 1860 0 {lab=VCTL}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l_MP3_1820_0 lab=VCTL}
T {} 1740 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 260 -60 260 {lab=c3}
C {devices/lab_pin.sym} -60 260 0 0 {name=l_MN4_-20_260 lab=c3}
N 20 230 20 200 {lab=c4}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_MN4_20_230 lab=c4}
N 20 290 20 320 {lab=VSS}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_MN4_20_290 lab=VSS}
N 20 260 60 260 {lab=VSS}
C {devices/lab_pin.sym} 60 260 2 0 {name=l_MN4_20_260 lab=VSS}
T {delay stage 0.3u/0.6u} -60 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 260 300 260 {lab=c3}
C {devices/lab_pin.sym} 300 260 0 0 {name=l_MP4_340_260 lab=c3}
N 380 290 380 320 {lab=c4}
C {devices/lab_pin.sym} 380 320 2 0 {name=l_MP4_380_290 lab=c4}
N 380 230 380 200 {lab=VCTL}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_MP4_380_230 lab=VCTL}
N 380 260 420 260 {lab=VCTL}
C {devices/lab_pin.sym} 420 260 2 0 {name=l_MP4_380_260 lab=VCTL}
T {} 300 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MN5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 260 660 260 {lab=c4}
C {devices/lab_pin.sym} 660 260 0 0 {name=l_MN5_700_260 lab=c4}
N 740 230 740 200 {lab=c5}
C {devices/lab_pin.sym} 740 200 2 0 {name=l_MN5_740_230 lab=c5}
N 740 290 740 320 {lab=VSS}
C {devices/lab_pin.sym} 740 320 2 0 {name=l_MN5_740_290 lab=VSS}
N 740 260 780 260 {lab=VSS}
C {devices/lab_pin.sym} 780 260 2 0 {name=l_MN5_740_260 lab=VSS}
T {delay stage 0.3u/0.6u} 660 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MP5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 260 1020 260 {lab=c4}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_MP5_1060_260 lab=c4}
N 1100 290 1100 320 {lab=c5}
C {devices/lab_pin.sym} 1100 320 2 0 {name=l_MP5_1100_290 lab=c5}
N 1100 230 1100 200 {lab=VCTL}
C {devices/lab_pin.sym} 1100 200 2 0 {name=l_MP5_1100_230 lab=VCTL}
N 1100 260 1140 260 {lab=VCTL}
C {devices/lab_pin.sym} 1140 260 2 0 {name=l_MP5_1100_260 lab=VCTL}
T {} 1020 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 260 1380 260 {lab=c5}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MN6_1420_260 lab=c5}
N 1460 230 1460 200 {lab=c6}
C {devices/lab_pin.sym} 1460 200 2 0 {name=l_MN6_1460_230 lab=c6}
N 1460 290 1460 320 {lab=VSS}
C {devices/lab_pin.sym} 1460 320 2 0 {name=l_MN6_1460_290 lab=VSS}
N 1460 260 1500 260 {lab=VSS}
C {devices/lab_pin.sym} 1500 260 2 0 {name=l_MN6_1460_260 lab=VSS}
T {c6: HS turn-on tap; dead time = t(c5)-t(c2) = t(c6)-t(c3), three stages each} 1380 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 260 1740 260 {lab=c5}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l_MP6_1780_260 lab=c5}
N 1820 290 1820 320 {lab=c6}
C {devices/lab_pin.sym} 1820 320 2 0 {name=l_MP6_1820_290 lab=c6}
N 1820 230 1820 200 {lab=VCTL}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l_MP6_1820_230 lab=VCTL}
N 1820 260 1860 260 {lab=VCTL}
C {devices/lab_pin.sym} 1860 260 2 0 {name=l_MP6_1820_260 lab=VCTL}
T {} 1740 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNH0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 520 -60 520 {lab=c2}
C {devices/lab_pin.sym} -60 520 0 0 {name=l_MNH0_-20_520 lab=c2}
N 20 490 20 460 {lab=h_s0}
C {devices/lab_pin.sym} 20 460 2 0 {name=l_MNH0_20_490 lab=h_s0}
N 20 550 20 580 {lab=VSS}
C {devices/lab_pin.sym} 20 580 2 0 {name=l_MNH0_20_550 lab=VSS}
N 20 520 60 520 {lab=VSS}
C {devices/lab_pin.sym} 60 520 2 0 {name=l_MNH0_20_520 lab=VSS}
T {NAND3 HSON = PWM, PWM delayed, RUN} -60 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPH0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 520 300 520 {lab=c2}
C {devices/lab_pin.sym} 300 520 0 0 {name=l_MPH0_340_520 lab=c2}
N 380 550 380 580 {lab=hsb}
C {devices/lab_pin.sym} 380 580 2 0 {name=l_MPH0_380_550 lab=hsb}
N 380 490 380 460 {lab=VCTL}
C {devices/lab_pin.sym} 380 460 2 0 {name=l_MPH0_380_490 lab=VCTL}
N 380 520 420 520 {lab=VCTL}
C {devices/lab_pin.sym} 420 520 2 0 {name=l_MPH0_380_520 lab=VCTL}
T {} 300 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 520 660 520 {lab=c6}
C {devices/lab_pin.sym} 660 520 0 0 {name=l_MNH1_700_520 lab=c6}
N 740 490 740 460 {lab=h_s1}
C {devices/lab_pin.sym} 740 460 2 0 {name=l_MNH1_740_490 lab=h_s1}
N 740 550 740 580 {lab=h_s0}
C {devices/lab_pin.sym} 740 580 2 0 {name=l_MNH1_740_550 lab=h_s0}
N 740 520 780 520 {lab=VSS}
C {devices/lab_pin.sym} 780 520 2 0 {name=l_MNH1_740_520 lab=VSS}
T {} 660 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MPH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 520 1020 520 {lab=c6}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MPH1_1060_520 lab=c6}
N 1100 550 1100 580 {lab=hsb}
C {devices/lab_pin.sym} 1100 580 2 0 {name=l_MPH1_1100_550 lab=hsb}
N 1100 490 1100 460 {lab=VCTL}
C {devices/lab_pin.sym} 1100 460 2 0 {name=l_MPH1_1100_490 lab=VCTL}
N 1100 520 1140 520 {lab=VCTL}
C {devices/lab_pin.sym} 1140 520 2 0 {name=l_MPH1_1100_520 lab=VCTL}
T {} 1020 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MNH2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 520 1380 520 {lab=RUN}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l_MNH2_1420_520 lab=RUN}
N 1460 490 1460 460 {lab=hsb}
C {devices/lab_pin.sym} 1460 460 2 0 {name=l_MNH2_1460_490 lab=hsb}
N 1460 550 1460 580 {lab=h_s1}
C {devices/lab_pin.sym} 1460 580 2 0 {name=l_MNH2_1460_550 lab=h_s1}
N 1460 520 1500 520 {lab=VSS}
C {devices/lab_pin.sym} 1500 520 2 0 {name=l_MNH2_1460_520 lab=VSS}
T {} 1380 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPH2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 520 1740 520 {lab=RUN}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l_MPH2_1780_520 lab=RUN}
N 1820 550 1820 580 {lab=hsb}
C {devices/lab_pin.sym} 1820 580 2 0 {name=l_MPH2_1820_550 lab=hsb}
N 1820 490 1820 460 {lab=VCTL}
C {devices/lab_pin.sym} 1820 460 2 0 {name=l_MPH2_1820_490 lab=VCTL}
N 1820 520 1860 520 {lab=VCTL}
C {devices/lab_pin.sym} 1860 520 2 0 {name=l_MPH2_1820_520 lab=VCTL}
T {} 1740 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNL0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 780 -60 780 {lab=c3}
C {devices/lab_pin.sym} -60 780 0 0 {name=l_MNL0_-20_780 lab=c3}
N 20 750 20 720 {lab=l_s0}
C {devices/lab_pin.sym} 20 720 2 0 {name=l_MNL0_20_750 lab=l_s0}
N 20 810 20 840 {lab=VSS}
C {devices/lab_pin.sym} 20 840 2 0 {name=l_MNL0_20_810 lab=VSS}
N 20 780 60 780 {lab=VSS}
C {devices/lab_pin.sym} 60 780 2 0 {name=l_MNL0_20_780 lab=VSS}
T {NAND3 LSON = not PWM, not PWM delayed, RUN} -60 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MPL0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 780 300 780 {lab=c3}
C {devices/lab_pin.sym} 300 780 0 0 {name=l_MPL0_340_780 lab=c3}
N 380 810 380 840 {lab=lsb}
C {devices/lab_pin.sym} 380 840 2 0 {name=l_MPL0_380_810 lab=lsb}
N 380 750 380 720 {lab=VCTL}
C {devices/lab_pin.sym} 380 720 2 0 {name=l_MPL0_380_750 lab=VCTL}
N 380 780 420 780 {lab=VCTL}
C {devices/lab_pin.sym} 420 780 2 0 {name=l_MPL0_380_780 lab=VCTL}
T {} 300 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MNL1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 780 660 780 {lab=c5}
C {devices/lab_pin.sym} 660 780 0 0 {name=l_MNL1_700_780 lab=c5}
N 740 750 740 720 {lab=l_s1}
C {devices/lab_pin.sym} 740 720 2 0 {name=l_MNL1_740_750 lab=l_s1}
N 740 810 740 840 {lab=l_s0}
C {devices/lab_pin.sym} 740 840 2 0 {name=l_MNL1_740_810 lab=l_s0}
N 740 780 780 780 {lab=VSS}
C {devices/lab_pin.sym} 780 780 2 0 {name=l_MNL1_740_780 lab=VSS}
T {} 660 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MPL1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 780 1020 780 {lab=c5}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l_MPL1_1060_780 lab=c5}
N 1100 810 1100 840 {lab=lsb}
C {devices/lab_pin.sym} 1100 840 2 0 {name=l_MPL1_1100_810 lab=lsb}
N 1100 750 1100 720 {lab=VCTL}
C {devices/lab_pin.sym} 1100 720 2 0 {name=l_MPL1_1100_750 lab=VCTL}
N 1100 780 1140 780 {lab=VCTL}
C {devices/lab_pin.sym} 1140 780 2 0 {name=l_MPL1_1100_780 lab=VCTL}
T {} 1020 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MNL2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 780 1380 780 {lab=RUN}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l_MNL2_1420_780 lab=RUN}
N 1460 750 1460 720 {lab=lsb}
C {devices/lab_pin.sym} 1460 720 2 0 {name=l_MNL2_1460_750 lab=lsb}
N 1460 810 1460 840 {lab=l_s1}
C {devices/lab_pin.sym} 1460 840 2 0 {name=l_MNL2_1460_810 lab=l_s1}
N 1460 780 1500 780 {lab=VSS}
C {devices/lab_pin.sym} 1500 780 2 0 {name=l_MNL2_1460_780 lab=VSS}
T {} 1380 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPL2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 780 1740 780 {lab=RUN}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l_MPL2_1780_780 lab=RUN}
N 1820 810 1820 840 {lab=lsb}
C {devices/lab_pin.sym} 1820 840 2 0 {name=l_MPL2_1820_810 lab=lsb}
N 1820 750 1820 720 {lab=VCTL}
C {devices/lab_pin.sym} 1820 720 2 0 {name=l_MPL2_1820_750 lab=VCTL}
N 1820 780 1860 780 {lab=VCTL}
C {devices/lab_pin.sym} 1860 780 2 0 {name=l_MPL2_1820_780 lab=VCTL}
T {} 1740 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNHO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 1040 -60 1040 {lab=hsb}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l_MNHO_-20_1040 lab=hsb}
N 20 1010 20 980 {lab=HSON}
C {devices/lab_pin.sym} 20 980 2 0 {name=l_MNHO_20_1010 lab=HSON}
N 20 1070 20 1100 {lab=VSS}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l_MNHO_20_1070 lab=VSS}
N 20 1040 60 1040 {lab=VSS}
C {devices/lab_pin.sym} 60 1040 2 0 {name=l_MNHO_20_1040 lab=VSS}
T {1u/2u: drives lsh_up input and one bridge inverter} -60 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=MPHO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 1040 300 1040 {lab=hsb}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l_MPHO_340_1040 lab=hsb}
N 380 1070 380 1100 {lab=HSON}
C {devices/lab_pin.sym} 380 1100 2 0 {name=l_MPHO_380_1070 lab=HSON}
N 380 1010 380 980 {lab=VCTL}
C {devices/lab_pin.sym} 380 980 2 0 {name=l_MPHO_380_1010 lab=VCTL}
N 380 1040 420 1040 {lab=VCTL}
C {devices/lab_pin.sym} 420 1040 2 0 {name=l_MPHO_380_1040 lab=VCTL}
T {} 300 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MNLO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 1040 660 1040 {lab=lsb}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l_MNLO_700_1040 lab=lsb}
N 740 1010 740 980 {lab=LSON}
C {devices/lab_pin.sym} 740 980 2 0 {name=l_MNLO_740_1010 lab=LSON}
N 740 1070 740 1100 {lab=VSS}
C {devices/lab_pin.sym} 740 1100 2 0 {name=l_MNLO_740_1070 lab=VSS}
N 740 1040 780 1040 {lab=VSS}
C {devices/lab_pin.sym} 780 1040 2 0 {name=l_MNLO_740_1040 lab=VSS}
T {1u/2u: same as HSON, matched} 660 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=MPLO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 1040 1020 1040 {lab=lsb}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l_MPLO_1060_1040 lab=lsb}
N 1100 1070 1100 1100 {lab=LSON}
C {devices/lab_pin.sym} 1100 1100 2 0 {name=l_MPLO_1100_1070 lab=LSON}
N 1100 1010 1100 980 {lab=VCTL}
C {devices/lab_pin.sym} 1100 980 2 0 {name=l_MPLO_1100_1010 lab=VCTL}
N 1100 1040 1140 1040 {lab=VCTL}
C {devices/lab_pin.sym} 1140 1040 2 0 {name=l_MPLO_1100_1040 lab=VCTL}
T {} 1020 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MN9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1040 1380 1040 {lab=c6}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l_MN9_1420_1040 lab=c6}
N 1460 1010 1460 980 {lab=c6x}
C {devices/lab_pin.sym} 1460 980 2 0 {name=l_MN9_1460_1010 lab=c6x}
N 1460 1070 1460 1100 {lab=VSS}
C {devices/lab_pin.sym} 1460 1100 2 0 {name=l_MN9_1460_1070 lab=VSS}
N 1460 1040 1500 1040 {lab=VSS}
C {devices/lab_pin.sym} 1500 1040 2 0 {name=l_MN9_1460_1040 lab=VSS}
T {dummy load on c6: balances the load of c3} 1380 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MP9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 1040 1740 1040 {lab=c6}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l_MP9_1780_1040 lab=c6}
N 1820 1070 1820 1100 {lab=c6x}
C {devices/lab_pin.sym} 1820 1100 2 0 {name=l_MP9_1820_1070 lab=c6x}
N 1820 1010 1820 980 {lab=VCTL}
C {devices/lab_pin.sym} 1820 980 2 0 {name=l_MP9_1820_1010 lab=VCTL}
N 1820 1040 1860 1040 {lab=VCTL}
C {devices/lab_pin.sym} 1860 1040 2 0 {name=l_MP9_1820_1040 lab=VCTL}
T {} 1740 1115 0 0 0.2 0.2 {}
