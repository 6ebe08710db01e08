v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VH}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VL}
T {drv: non-inverting four-stage taper (3.5) into the bridge last stage (0.4 pF). NMOS bulk VL (isolated in the HS instance), PMOS bulk VH.} -420 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -60 0 {lab=IN}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MN1_-20_0 lab=IN}
N 20 -30 20 -60 {lab=s1}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MN1_20_-30 lab=s1}
N 20 30 20 60 {lab=VL}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MN1_20_30 lab=VL}
N 20 0 60 0 {lab=VL}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MN1_20_0 lab=VL}
T {stage 1: 0.5u/1.1u, about 3 fF input} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 0 300 0 {lab=IN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_MP1_340_0 lab=IN}
N 380 30 380 60 {lab=s1}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MP1_380_30 lab=s1}
N 380 -30 380 -60 {lab=VH}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l_MP1_380_-30 lab=VH}
N 380 0 420 0 {lab=VH}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_MP1_380_0 lab=VH}
T {} 300 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 0 660 0 {lab=s1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_MN2_700_0 lab=s1}
N 740 -30 740 -60 {lab=s2}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l_MN2_740_-30 lab=s2}
N 740 30 740 60 {lab=VL}
C {devices/lab_pin.sym} 740 60 2 0 {name=l_MN2_740_30 lab=VL}
N 740 0 780 0 {lab=VL}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_MN2_740_0 lab=VL}
T {x3.5} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP2
l=0.13u
w=3.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 0 1020 0 {lab=s1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MP2_1060_0 lab=s1}
N 1100 30 1100 60 {lab=s2}
C {devices/lab_pin.sym} 1100 60 2 0 {name=l_MP2_1100_30 lab=s2}
N 1100 -30 1100 -60 {lab=VH}
C {devices/lab_pin.sym} 1100 -60 2 0 {name=l_MP2_1100_-30 lab=VH}
N 1100 0 1140 0 {lab=VH}
C {devices/lab_pin.sym} 1140 0 2 0 {name=l_MP2_1100_0 lab=VH}
T {} 1020 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=s2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MN3_1420_0 lab=s2}
N 1460 -30 1460 -60 {lab=s3}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=l_MN3_1460_-30 lab=s3}
N 1460 30 1460 60 {lab=VL}
C {devices/lab_pin.sym} 1460 60 2 0 {name=l_MN3_1460_30 lab=VL}
N 1460 0 1500 0 {lab=VL}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l_MN3_1460_0 lab=VL}
T {x3.5} 1380 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3
l=0.13u
w=13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 0 1740 0 {lab=s2}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_MP3_1780_0 lab=s2}
N 1820 30 1820 60 {lab=s3}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l_MP3_1820_30 lab=s3}
N 1820 -30 1820 -60 {lab=VH}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l_MP3_1820_-30 lab=VH}
N 1820 0 1860 0 {lab=VH}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l_MP3_1820_0 lab=VH}
T {} 1740 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN4
l=0.13u
w=21u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 260 -60 260 {lab=s3}
C {devices/lab_pin.sym} -60 260 0 0 {name=l_MN4_-20_260 lab=s3}
N 20 230 20 200 {lab=OUT}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_MN4_20_230 lab=OUT}
N 20 290 20 320 {lab=VL}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_MN4_20_290 lab=VL}
N 20 260 60 260 {lab=VL}
C {devices/lab_pin.sym} 60 260 2 0 {name=l_MN4_20_260 lab=VL}
T {x3.5: 0.4 pF load, edges near 0.1 ns} -60 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MP4
l=0.13u
w=46u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 260 300 260 {lab=s3}
C {devices/lab_pin.sym} 300 260 0 0 {name=l_MP4_340_260 lab=s3}
N 380 290 380 320 {lab=OUT}
C {devices/lab_pin.sym} 380 320 2 0 {name=l_MP4_380_290 lab=OUT}
N 380 230 380 200 {lab=VH}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_MP4_380_230 lab=VH}
N 380 260 420 260 {lab=VH}
C {devices/lab_pin.sym} 420 260 2 0 {name=l_MP4_380_260 lab=VH}
T {} 300 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 0 0 0 {name=Cw_s1
value=3f
m=1
}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_Cw_s1_t lab=s1}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_Cw_s1_b lab=VL}
T {wire load
estimate} 235 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 0 0 0 {name=Cw_s2
value=3f
m=1
}
C {devices/lab_pin.sym} 940 -30 2 0 {name=l_Cw_s2_t lab=s2}
C {devices/lab_pin.sym} 940 30 2 0 {name=l_Cw_s2_b lab=VL}
T {wire load
estimate} 955 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 0 0 0 {name=Cw_s3
value=3f
m=1
}
C {devices/lab_pin.sym} 1660 -30 2 0 {name=l_Cw_s3_t lab=s3}
C {devices/lab_pin.sym} 1660 30 2 0 {name=l_Cw_s3_b lab=VL}
T {wire load
estimate} 1675 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 220 260 0 0 {name=Cw_OUT
value=2f
m=1
}
C {devices/lab_pin.sym} 220 230 2 0 {name=l_Cw_OUT_t lab=OUT}
C {devices/lab_pin.sym} 220 290 2 0 {name=l_Cw_OUT_b lab=VL}
T {wire load
estimate} 235 240 0 0 0.12 0.12 {}
T {Wire load estimates (Cw_NET): 1 fF a net plus 0.5 fF a device pin on it, to VL (the cell has no VSS pin).} -420 230 0 0 0.25 0.25 {}
