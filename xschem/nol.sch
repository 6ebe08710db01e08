v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=SET}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=RESET}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VH}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VL}
T {nol: reset-dominant NOR latch in its own domain; OUT and OUTB from node Q through equal-delay paths (inverter+inverter, TG+inverter).} -420 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP10
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=RESET}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MP10_-20_0 lab=RESET}
N 20 30 20 60 {lab=1_s0}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MP10_20_30 lab=1_s0}
N 20 -30 20 -60 {lab=VH}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MP10_20_-30 lab=VH}
N 20 0 60 0 {lab=VH}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MP10_20_0 lab=VH}
T {Q = NOR(RESET, QB): RESET wins; series PMOS 2.5u for a fast set} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 0 300 0 {lab=RESET}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_MN10_340_0 lab=RESET}
N 380 -30 380 -60 {lab=Q}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l_MN10_380_-30 lab=Q}
N 380 30 380 60 {lab=VL}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MN10_380_30 lab=VL}
N 380 0 420 0 {lab=VL}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_MN10_380_0 lab=VL}
T {} 300 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP11
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 0 660 0 {lab=QB}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_MP11_700_0 lab=QB}
N 740 30 740 60 {lab=Q}
C {devices/lab_pin.sym} 740 60 2 0 {name=l_MP11_740_30 lab=Q}
N 740 -30 740 -60 {lab=1_s0}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l_MP11_740_-30 lab=1_s0}
N 740 0 780 0 {lab=VH}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_MP11_740_0 lab=VH}
T {} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 0 1020 0 {lab=QB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MN11_1060_0 lab=QB}
N 1100 -30 1100 -60 {lab=Q}
C {devices/lab_pin.sym} 1100 -60 2 0 {name=l_MN11_1100_-30 lab=Q}
N 1100 30 1100 60 {lab=VL}
C {devices/lab_pin.sym} 1100 60 2 0 {name=l_MN11_1100_30 lab=VL}
N 1100 0 1140 0 {lab=VL}
C {devices/lab_pin.sym} 1140 0 2 0 {name=l_MN11_1100_0 lab=VL}
T {} 1020 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP20
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=SET}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MP20_1420_0 lab=SET}
N 1460 30 1460 60 {lab=2_s0}
C {devices/lab_pin.sym} 1460 60 2 0 {name=l_MP20_1460_30 lab=2_s0}
N 1460 -30 1460 -60 {lab=VH}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=l_MP20_1460_-30 lab=VH}
N 1460 0 1500 0 {lab=VH}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l_MP20_1460_0 lab=VH}
T {QB = NOR(SET, Q); holds when neither} 1380 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 0 1740 0 {lab=SET}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_MN20_1780_0 lab=SET}
N 1820 -30 1820 -60 {lab=QB}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l_MN20_1820_-30 lab=QB}
N 1820 30 1820 60 {lab=VL}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l_MN20_1820_30 lab=VL}
N 1820 0 1860 0 {lab=VL}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l_MN20_1820_0 lab=VL}
T {} 1740 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP21
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 260 -60 260 {lab=Q}
C {devices/lab_pin.sym} -60 260 0 0 {name=l_MP21_-20_260 lab=Q}
N 20 290 20 320 {lab=QB}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_MP21_20_290 lab=QB}
N 20 230 20 200 {lab=2_s0}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_MP21_20_230 lab=2_s0}
N 20 260 60 260 {lab=VH}
C {devices/lab_pin.sym} 60 260 2 0 {name=l_MP21_20_260 lab=VH}
T {} -60 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MN21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 260 300 260 {lab=Q}
C {devices/lab_pin.sym} 300 260 0 0 {name=l_MN21_340_260 lab=Q}
N 380 230 380 200 {lab=QB}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_MN21_380_230 lab=QB}
N 380 290 380 320 {lab=VL}
C {devices/lab_pin.sym} 380 320 2 0 {name=l_MN21_380_290 lab=VL}
N 380 260 420 260 {lab=VL}
C {devices/lab_pin.sym} 420 260 2 0 {name=l_MN21_380_260 lab=VL}
T {} 300 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 260 660 260 {lab=Q}
C {devices/lab_pin.sym} 660 260 0 0 {name=l_MN1_700_260 lab=Q}
N 740 230 740 200 {lab=q1}
C {devices/lab_pin.sym} 740 200 2 0 {name=l_MN1_740_230 lab=q1}
N 740 290 740 320 {lab=VL}
C {devices/lab_pin.sym} 740 320 2 0 {name=l_MN1_740_290 lab=VL}
N 740 260 780 260 {lab=VL}
C {devices/lab_pin.sym} 780 260 2 0 {name=l_MN1_740_260 lab=VL}
T {OUT path: two inverters} 660 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 260 1020 260 {lab=Q}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_MP1_1060_260 lab=Q}
N 1100 290 1100 320 {lab=q1}
C {devices/lab_pin.sym} 1100 320 2 0 {name=l_MP1_1100_290 lab=q1}
N 1100 230 1100 200 {lab=VH}
C {devices/lab_pin.sym} 1100 200 2 0 {name=l_MP1_1100_230 lab=VH}
N 1100 260 1140 260 {lab=VH}
C {devices/lab_pin.sym} 1140 260 2 0 {name=l_MP1_1100_260 lab=VH}
T {} 1020 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 260 1380 260 {lab=q1}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MN2_1420_260 lab=q1}
N 1460 230 1460 200 {lab=OUT}
C {devices/lab_pin.sym} 1460 200 2 0 {name=l_MN2_1460_230 lab=OUT}
N 1460 290 1460 320 {lab=VL}
C {devices/lab_pin.sym} 1460 320 2 0 {name=l_MN2_1460_290 lab=VL}
N 1460 260 1500 260 {lab=VL}
C {devices/lab_pin.sym} 1500 260 2 0 {name=l_MN2_1460_260 lab=VL}
T {drives a drv input} 1380 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 260 1740 260 {lab=q1}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l_MP2_1780_260 lab=q1}
N 1820 290 1820 320 {lab=OUT}
C {devices/lab_pin.sym} 1820 320 2 0 {name=l_MP2_1820_290 lab=OUT}
N 1820 230 1820 200 {lab=VH}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l_MP2_1820_230 lab=VH}
N 1820 260 1860 260 {lab=VH}
C {devices/lab_pin.sym} 1860 260 2 0 {name=l_MP2_1820_260 lab=VH}
T {} 1740 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNTG
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 520 -60 520 {lab=VH}
C {devices/lab_pin.sym} -60 520 0 0 {name=l_MNTG_-20_520 lab=VH}
N 20 490 20 460 {lab=qt}
C {devices/lab_pin.sym} 20 460 2 0 {name=l_MNTG_20_490 lab=qt}
N 20 550 20 580 {lab=Q}
C {devices/lab_pin.sym} 20 580 2 0 {name=l_MNTG_20_550 lab=Q}
N 20 520 60 520 {lab=VL}
C {devices/lab_pin.sym} 60 520 2 0 {name=l_MNTG_20_520 lab=VL}
T {always-on TG: matches the first inverter of the OUT path} -60 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPTG
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 520 300 520 {lab=VL}
C {devices/lab_pin.sym} 300 520 0 0 {name=l_MPTG_340_520 lab=VL}
N 380 550 380 580 {lab=qt}
C {devices/lab_pin.sym} 380 580 2 0 {name=l_MPTG_380_550 lab=qt}
N 380 490 380 460 {lab=Q}
C {devices/lab_pin.sym} 380 460 2 0 {name=l_MPTG_380_490 lab=Q}
N 380 520 420 520 {lab=VH}
C {devices/lab_pin.sym} 420 520 2 0 {name=l_MPTG_380_520 lab=VH}
T {} 300 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 520 660 520 {lab=qt}
C {devices/lab_pin.sym} 660 520 0 0 {name=l_MN3_700_520 lab=qt}
N 740 490 740 460 {lab=OUTB}
C {devices/lab_pin.sym} 740 460 2 0 {name=l_MN3_740_490 lab=OUTB}
N 740 550 740 580 {lab=VL}
C {devices/lab_pin.sym} 740 580 2 0 {name=l_MN3_740_550 lab=VL}
N 740 520 780 520 {lab=VL}
C {devices/lab_pin.sym} 780 520 2 0 {name=l_MN3_740_520 lab=VL}
T {OUTB = NOT Q, same delay as OUT} 660 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MP3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 520 1020 520 {lab=qt}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MP3_1060_520 lab=qt}
N 1100 550 1100 580 {lab=OUTB}
C {devices/lab_pin.sym} 1100 580 2 0 {name=l_MP3_1100_550 lab=OUTB}
N 1100 490 1100 460 {lab=VH}
C {devices/lab_pin.sym} 1100 460 2 0 {name=l_MP3_1100_490 lab=VH}
N 1100 520 1140 520 {lab=VH}
C {devices/lab_pin.sym} 1140 520 2 0 {name=l_MP3_1100_520 lab=VH}
T {} 1020 595 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 0 0 0 {name=Cw_1_s0
value=2f
m=1
}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_Cw_1_s0_t lab=1_s0}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_Cw_1_s0_b lab=VL}
T {wire load
estimate} 235 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 580 0 0 0 {name=Cw_Q
value=5.5f
m=1
}
C {devices/lab_pin.sym} 580 -30 2 0 {name=l_Cw_Q_t lab=Q}
C {devices/lab_pin.sym} 580 30 2 0 {name=l_Cw_Q_b lab=VL}
T {wire load
estimate} 595 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 0 0 0 {name=Cw_2_s0
value=2f
m=1
}
C {devices/lab_pin.sym} 1660 -30 2 0 {name=l_Cw_2_s0_t lab=2_s0}
C {devices/lab_pin.sym} 1660 30 2 0 {name=l_Cw_2_s0_b lab=VL}
T {wire load
estimate} 1675 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 2020 0 0 0 {name=Cw_QB
value=3.5f
m=1
}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l_Cw_QB_t lab=QB}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l_Cw_QB_b lab=VL}
T {wire load
estimate} 2035 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 260 0 0 {name=Cw_q1
value=3f
m=1
}
C {devices/lab_pin.sym} 940 230 2 0 {name=l_Cw_q1_t lab=q1}
C {devices/lab_pin.sym} 940 290 2 0 {name=l_Cw_q1_b lab=VL}
T {wire load
estimate} 955 240 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 260 0 0 {name=Cw_OUT
value=2f
m=1
}
C {devices/lab_pin.sym} 1660 230 2 0 {name=l_Cw_OUT_t lab=OUT}
C {devices/lab_pin.sym} 1660 290 2 0 {name=l_Cw_OUT_b lab=VL}
T {wire load
estimate} 1675 240 0 0 0.12 0.12 {}
C {devices/capa.sym} 220 520 0 0 {name=Cw_qt
value=3f
m=1
}
C {devices/lab_pin.sym} 220 490 2 0 {name=l_Cw_qt_t lab=qt}
C {devices/lab_pin.sym} 220 550 2 0 {name=l_Cw_qt_b lab=VL}
T {wire load
estimate} 235 500 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 520 0 0 {name=Cw_OUTB
value=2f
m=1
}
C {devices/lab_pin.sym} 940 490 2 0 {name=l_Cw_OUTB_t lab=OUTB}
C {devices/lab_pin.sym} 940 550 2 0 {name=l_Cw_OUTB_b lab=VL}
T {wire load
estimate} 955 500 0 0 0.12 0.12 {}
T {Wire load estimates (Cw_NET): 1 fF a net plus 0.5 fF a device pin on it, to VL (the cell has no VSS pin).} -420 310 0 0 0.25 0.25 {}
