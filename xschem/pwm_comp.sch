v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VCTL}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {pwm_comp: NMOS-input two-stage comparator, OUT high when INP > INN. Bias 5 uA in at IB, about 63 uA static. Works from the ramp valley (5/12 VCTL) to its peak at VCTL 1.1 V, ss, -20 C (design review L6); 10 mV overdrive delay 1.4-2.5 ns at tt, ss_cold, ff_hot (benches/cells/pwm_comp_tb.sp).} -420 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=IB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MPB_-20_0 lab=IB}
N 20 30 20 60 {lab=IB}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MPB_20_30 lab=IB}
N 20 -30 20 -60 {lab=VCTL}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MPB_20_-30 lab=VCTL}
N 20 0 60 0 {lab=VCTL}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MPB_20_0 lab=VCTL}
T {diode for the 5 uA sunk at IB} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPB2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 0 300 0 {lab=IB}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_MPB2_340_0 lab=IB}
N 380 30 380 60 {lab=NB}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MPB2_380_30 lab=NB}
N 380 -30 380 -60 {lab=VCTL}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l_MPB2_380_-30 lab=VCTL}
N 380 0 420 0 {lab=VCTL}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_MPB2_380_0 lab=VCTL}
T {x2: 10 uA into the NMOS bias diode} 300 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 0 660 0 {lab=NB}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_MNB_700_0 lab=NB}
N 740 -30 740 -60 {lab=NB}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l_MNB_740_-30 lab=NB}
N 740 30 740 60 {lab=VSS}
C {devices/lab_pin.sym} 740 60 2 0 {name=l_MNB_740_30 lab=VSS}
N 740 0 780 0 {lab=VSS}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_MNB_740_0 lab=VSS}
T {NMOS bias diode 10 uA} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNT
l=1u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 0 1020 0 {lab=NB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MNT_1060_0 lab=NB}
N 1100 -30 1100 -60 {lab=T}
C {devices/lab_pin.sym} 1100 -60 2 0 {name=l_MNT_1100_-30 lab=T}
N 1100 30 1100 60 {lab=VSS}
C {devices/lab_pin.sym} 1100 60 2 0 {name=l_MNT_1100_30 lab=VSS}
N 1100 0 1140 0 {lab=VSS}
C {devices/lab_pin.sym} 1140 0 2 0 {name=l_MNT_1100_0 lab=VSS}
T {tail 35 uA (7u/1u from the 10 uA diode): gm for under 3 ns at 10 mV at every corner} 1020 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=INP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_M1_1420_0 lab=INP}
N 1460 -30 1460 -60 {lab=X1}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=l_M1_1460_-30 lab=X1}
N 1460 30 1460 60 {lab=T}
C {devices/lab_pin.sym} 1460 60 2 0 {name=l_M1_1460_30 lab=T}
N 1460 0 1500 0 {lab=VSS}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l_M1_1460_0 lab=VSS}
T {NMOS pair 10u/0.5u: at the ramp valley at ss_cold (0.458 V) the tail node sits at 77 mV, the tail leaves saturation, and 10 mV still resolves in 2.2 ns} 1380 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 0 1740 0 {lab=INM}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_M2_1780_0 lab=INM}
N 1820 -30 1820 -60 {lab=X2}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l_M2_1820_-30 lab=X2}
N 1820 30 1820 60 {lab=T}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l_M2_1820_30 lab=T}
N 1820 0 1860 0 {lab=VSS}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l_M2_1820_0 lab=VSS}
T {} 1740 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 260 -60 260 {lab=X1}
C {devices/lab_pin.sym} -60 260 0 0 {name=l_M3_-20_260 lab=X1}
N 20 290 20 320 {lab=X1}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_M3_20_290 lab=X1}
N 20 230 20 200 {lab=VCTL}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_M3_20_230 lab=VCTL}
N 20 260 60 260 {lab=VCTL}
C {devices/lab_pin.sym} 60 260 2 0 {name=l_M3_20_260 lab=VCTL}
T {mirror load 3u/0.25u: short, so X2 carries little gate and junction charge (the 10 mV delay was 3.7 ns with 0.5u); wide enough that VSG leaves the pair in saturation at the ramp peak, ss_cold} -60 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=M4
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 260 300 260 {lab=X1}
C {devices/lab_pin.sym} 300 260 0 0 {name=l_M4_340_260 lab=X1}
N 380 290 380 320 {lab=X2}
C {devices/lab_pin.sym} 380 320 2 0 {name=l_M4_380_290 lab=X2}
N 380 230 380 200 {lab=VCTL}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_M4_380_230 lab=VCTL}
N 380 260 420 260 {lab=VCTL}
C {devices/lab_pin.sym} 420 260 2 0 {name=l_M4_380_260 lab=VCTL}
T {} 300 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M5
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 260 660 260 {lab=X2}
C {devices/lab_pin.sym} 660 260 0 0 {name=l_M5_700_260 lab=X2}
N 740 290 740 320 {lab=Y}
C {devices/lab_pin.sym} 740 320 2 0 {name=l_M5_740_290 lab=Y}
N 740 230 740 200 {lab=VCTL}
C {devices/lab_pin.sym} 740 200 2 0 {name=l_M5_740_230 lab=VCTL}
N 740 260 780 260 {lab=VCTL}
C {devices/lab_pin.sym} 780 260 2 0 {name=l_M5_740_260 lab=VCTL}
T {second stage 3u/0.25u = M3: 17.5 uA, equal to each pair half, so no systematic offset} 660 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M6
l=1u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 260 1020 260 {lab=NB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_M6_1060_260 lab=NB}
N 1100 230 1100 200 {lab=Y}
C {devices/lab_pin.sym} 1100 200 2 0 {name=l_M6_1100_230 lab=Y}
N 1100 290 1100 320 {lab=VSS}
C {devices/lab_pin.sym} 1100 320 2 0 {name=l_M6_1100_290 lab=VSS}
N 1100 260 1140 260 {lab=VSS}
C {devices/lab_pin.sym} 1140 260 2 0 {name=l_M6_1100_260 lab=VSS}
T {sink 17.5 uA (3.5u/1u from the 10 uA diode)} 1020 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MNO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 260 1380 260 {lab=Y}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MNO_1420_260 lab=Y}
N 1460 230 1460 200 {lab=OUT}
C {devices/lab_pin.sym} 1460 200 2 0 {name=l_MNO_1460_230 lab=OUT}
N 1460 290 1460 320 {lab=VSS}
C {devices/lab_pin.sym} 1460 320 2 0 {name=l_MNO_1460_290 lab=VSS}
N 1460 260 1500 260 {lab=VSS}
C {devices/lab_pin.sym} 1500 260 2 0 {name=l_MNO_1460_260 lab=VSS}
T {logic output, drives about 10 fF} 1380 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 260 1740 260 {lab=Y}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l_MPO_1780_260 lab=Y}
N 1820 290 1820 320 {lab=OUT}
C {devices/lab_pin.sym} 1820 320 2 0 {name=l_MPO_1820_290 lab=OUT}
N 1820 230 1820 200 {lab=VCTL}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l_MPO_1820_230 lab=VCTL}
N 1820 260 1860 260 {lab=VCTL}
C {devices/lab_pin.sym} 1860 260 2 0 {name=l_MPO_1820_260 lab=VCTL}
T {} 1740 335 0 0 0.2 0.2 {}

C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 560 -60 560 {lab=HOLDB}
C {devices/lab_pin.sym} -60 560 0 0 {name=l_MNH1_g lab=HOLDB}
N 20 530 20 500 {lab=INM}
C {devices/lab_pin.sym} 20 500 2 0 {name=l_MNH1_t lab=INM}
N 20 590 20 620 {lab=INN}
C {devices/lab_pin.sym} 20 620 2 0 {name=l_MNH1_b lab=INN}
N 20 560 60 560 {lab=VSS}
C {devices/lab_pin.sym} 60 560 2 0 {name=l_MNH1_w lab=VSS}
T {input mux: INN (VC) to the pair while HOLD is low} -60 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 560 0 0 {name=MPH1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 560 300 560 {lab=HOLD}
C {devices/lab_pin.sym} 300 560 0 0 {name=l_MPH1_g lab=HOLD}
N 380 530 380 500 {lab=INN}
C {devices/lab_pin.sym} 380 500 2 0 {name=l_MPH1_t lab=INN}
N 380 590 380 620 {lab=INM}
C {devices/lab_pin.sym} 380 620 2 0 {name=l_MPH1_b lab=INM}
N 380 560 420 560 {lab=VCTL}
C {devices/lab_pin.sym} 420 560 2 0 {name=l_MPH1_w lab=VCTL}
T {PMOS half} 300 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=MNH2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 560 660 560 {lab=HOLD}
C {devices/lab_pin.sym} 660 560 0 0 {name=l_MNH2_g lab=HOLD}
N 740 530 740 500 {lab=INM}
C {devices/lab_pin.sym} 740 500 2 0 {name=l_MNH2_t lab=INM}
N 740 590 740 620 {lab=REFH}
C {devices/lab_pin.sym} 740 620 2 0 {name=l_MNH2_b lab=REFH}
N 740 560 780 560 {lab=VSS}
C {devices/lab_pin.sym} 780 560 2 0 {name=l_MNH2_w lab=VSS}
T {HOLD: REFH to the pair, so TRIP toggles mid-ramp during the start proof while VC stays where the loop holds it} 660 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 560 0 0 {name=MPH2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 560 1020 560 {lab=HOLDB}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l_MPH2_g lab=HOLDB}
N 1100 530 1100 500 {lab=REFH}
C {devices/lab_pin.sym} 1100 500 2 0 {name=l_MPH2_t lab=REFH}
N 1100 590 1100 620 {lab=INM}
C {devices/lab_pin.sym} 1100 620 2 0 {name=l_MPH2_b lab=INM}
N 1100 560 1140 560 {lab=VCTL}
C {devices/lab_pin.sym} 1140 560 2 0 {name=l_MPH2_w lab=VCTL}
T {PMOS half} 1020 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=MNHI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 560 1380 560 {lab=HOLD}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l_MNHI_g lab=HOLD}
N 1460 530 1460 500 {lab=HOLDB}
C {devices/lab_pin.sym} 1460 500 2 0 {name=l_MNHI_t lab=HOLDB}
N 1460 590 1460 620 {lab=VSS}
C {devices/lab_pin.sym} 1460 620 2 0 {name=l_MNHI_b lab=VSS}
N 1460 560 1500 560 {lab=VSS}
C {devices/lab_pin.sym} 1500 560 2 0 {name=l_MNHI_w lab=VSS}
T {HOLD inverter} 1380 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 560 0 0 {name=MPHI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 560 1740 560 {lab=HOLD}
C {devices/lab_pin.sym} 1740 560 0 0 {name=l_MPHI_g lab=HOLD}
N 1820 530 1820 500 {lab=VCTL}
C {devices/lab_pin.sym} 1820 500 2 0 {name=l_MPHI_t lab=VCTL}
N 1820 590 1820 620 {lab=HOLDB}
C {devices/lab_pin.sym} 1820 620 2 0 {name=l_MPHI_b lab=HOLDB}
N 1820 560 1860 560 {lab=VCTL}
C {devices/lab_pin.sym} 1860 560 2 0 {name=l_MPHI_w lab=VCTL}
T {} 1740 655 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 860 0 0 {name=RDT
w=0.5e-6
l=203e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 830 0 800 {lab=VCTL}
C {devices/lab_pin.sym} 0 800 2 0 {name=l_RDT_p lab=VCTL}
N 0 890 0 920 {lab=REFH}
C {devices/lab_pin.sym} 0 920 2 0 {name=l_RDT_n lab=REFH}
T {REFH = VCTL/2, VCTL/12 above the ramp's valley: under the smallest swing's peak (0.2 V at ff, -20 C, VIN 2.0 V) at every VCTL; 1 uA} -60 955 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 860 0 0 {name=RDB
w=0.5e-6
l=203e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 360 830 360 800 {lab=REFH}
C {devices/lab_pin.sym} 360 800 2 0 {name=l_RDB_p lab=REFH}
N 360 890 360 920 {lab=VSS}
C {devices/lab_pin.sym} 360 920 2 0 {name=l_RDB_n lab=VSS}
T {rhigh 203u, the same unit as RDT: the ratio tracks} 300 955 0 0 0.2 0.2 {}

C {devices/capa.sym} 0 1160 0 0 {name=Cw_HOLDB
value=3f
m=1
}
N 0 1130 0 1100 {lab=HOLDB}
C {devices/lab_pin.sym} 0 1100 2 0 {name=l_Cw_HOLDB_p lab=HOLDB}
N 0 1190 0 1220 {lab=VSS}
C {devices/lab_pin.sym} 0 1220 2 0 {name=l_Cw_HOLDB_n lab=VSS}
T {wire load estimate} -60 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1160 0 0 {name=Cw_IB
value=2.5f
m=1
}
N 240 1130 240 1100 {lab=IB}
C {devices/lab_pin.sym} 240 1100 2 0 {name=l_Cw_IB_p lab=IB}
N 240 1190 240 1220 {lab=VSS}
C {devices/lab_pin.sym} 240 1220 2 0 {name=l_Cw_IB_n lab=VSS}
T {wire load estimate} 180 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1160 0 0 {name=Cw_INM
value=3.5f
m=1
}
N 480 1130 480 1100 {lab=INM}
C {devices/lab_pin.sym} 480 1100 2 0 {name=l_Cw_INM_p lab=INM}
N 480 1190 480 1220 {lab=VSS}
C {devices/lab_pin.sym} 480 1220 2 0 {name=l_Cw_INM_n lab=VSS}
T {wire load estimate} 420 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1160 0 0 {name=Cw_NB
value=3.5f
m=1
}
N 720 1130 720 1100 {lab=NB}
C {devices/lab_pin.sym} 720 1100 2 0 {name=l_Cw_NB_p lab=NB}
N 720 1190 720 1220 {lab=VSS}
C {devices/lab_pin.sym} 720 1220 2 0 {name=l_Cw_NB_n lab=VSS}
T {wire load estimate} 660 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1160 0 0 {name=Cw_OUT
value=2f
m=1
}
N 960 1130 960 1100 {lab=OUT}
C {devices/lab_pin.sym} 960 1100 2 0 {name=l_Cw_OUT_p lab=OUT}
N 960 1190 960 1220 {lab=VSS}
C {devices/lab_pin.sym} 960 1220 2 0 {name=l_Cw_OUT_n lab=VSS}
T {wire load estimate} 900 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1160 0 0 {name=Cw_REFH
value=3f
m=1
}
N 1200 1130 1200 1100 {lab=REFH}
C {devices/lab_pin.sym} 1200 1100 2 0 {name=l_Cw_REFH_p lab=REFH}
N 1200 1190 1200 1220 {lab=VSS}
C {devices/lab_pin.sym} 1200 1220 2 0 {name=l_Cw_REFH_n lab=VSS}
T {wire load estimate} 1140 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1160 0 0 {name=Cw_T
value=2.5f
m=1
}
N 1440 1130 1440 1100 {lab=T}
C {devices/lab_pin.sym} 1440 1100 2 0 {name=l_Cw_T_p lab=T}
N 1440 1190 1440 1220 {lab=VSS}
C {devices/lab_pin.sym} 1440 1220 2 0 {name=l_Cw_T_n lab=VSS}
T {wire load estimate} 1380 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1160 0 0 {name=Cw_X1
value=3f
m=1
}
N 1680 1130 1680 1100 {lab=X1}
C {devices/lab_pin.sym} 1680 1100 2 0 {name=l_Cw_X1_p lab=X1}
N 1680 1190 1680 1220 {lab=VSS}
C {devices/lab_pin.sym} 1680 1220 2 0 {name=l_Cw_X1_n lab=VSS}
T {wire load estimate} 1620 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1160 0 0 {name=Cw_X2
value=2.5f
m=1
}
N 1920 1130 1920 1100 {lab=X2}
C {devices/lab_pin.sym} 1920 1100 2 0 {name=l_Cw_X2_p lab=X2}
N 1920 1190 1920 1220 {lab=VSS}
C {devices/lab_pin.sym} 1920 1220 2 0 {name=l_Cw_X2_n lab=VSS}
T {wire load estimate} 1860 1255 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 1160 0 0 {name=Cw_Y
value=3f
m=1
}
N 2160 1130 2160 1100 {lab=Y}
C {devices/lab_pin.sym} 2160 1100 2 0 {name=l_Cw_Y_p lab=Y}
N 2160 1190 2160 1220 {lab=VSS}
C {devices/lab_pin.sym} 2160 1220 2 0 {name=l_Cw_Y_n lab=VSS}
T {wire load estimate} 2100 1255 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 720 860 0 0 {name=CREFH
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 720 830 720 800 {lab=REFH}
C {devices/lab_pin.sym} 720 800 2 0 {name=l_CREFH_p lab=REFH}
N 720 890 720 920 {lab=VSS}
C {devices/lab_pin.sym} 720 920 2 0 {name=l_CREFH_n lab=VSS}
T {2 pF: REFH is a 240 kohm node; the comparator's kickback would move it and delay TRIP in the start proof} 660 955 0 0 0.2 0.2 {}
