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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=HOLD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VCTL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VIN}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {ota: two-stage Miller OTA, PMOS input pair with an hv PMOS tail from VIN (about 1 V of headroom at VIN 2.0 V, VREF 0.5 V), NMOS mirror load, NMOS common-source second stage.} -420 360 0 0 0.3 0.3 {}
T {Currents from the 5 uA sunk at IB: IB diode 5 (VCTL), turnaround 5 (VCTL), hv leg 5 (VIN), tail 40 (VIN), second stage 90 (VCTL), about 145 uA.} -420 390 0 0 0.3 0.3 {}
T {Polarity: INP on the output side of the mirror (non-inverting), INN on the diode side. OUT rises with INP.} -420 420 0 0 0.3 0.3 {}
T {Offset (1 sigma): pair W*L = 15 um2 -> 0.57 mV; mirror W*L = 24 um2 -> 0.8 mV x gm_n/gm_p (about 0.5) -> 0.4 mV; total about 0.7 mV.} -420 510 0 0 0.3 0.3 {}
T {HOLD high: INN is switched to OUT, so the amplifier follows INP (the held VC from the soft start); HOLD low: INN is the network's summing node. INP is never switched.} -420 450 0 0 0.3 0.3 {}
T {The follower keeps the second stage and Miller cap biased during HOLD, so the release is a smooth handover with no slewing.} -420 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB0
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=IB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MPB0_-20_0 lab=IB}
N 20 30 20 60 {lab=IB}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MPB0_20_30 lab=IB}
N 20 -30 20 -60 {lab=VCTL}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MPB0_20_-30 lab=VCTL}
N 20 0 60 0 {lab=VCTL}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MPB0_20_0 lab=VCTL}
T {IB diode at VCTL: 5 uA sunk by the bias cell; IB sits near VCTL - 0.5 V (safe for its lv NMOS drain)} -60 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 0 340 0 {lab=IB}
C {devices/lab_pin.sym} 340 0 0 0 {name=l_MPB1_380_0 lab=IB}
N 420 30 420 60 {lab=NB}
C {devices/lab_pin.sym} 420 60 2 0 {name=l_MPB1_420_30 lab=NB}
N 420 -30 420 -60 {lab=VCTL}
C {devices/lab_pin.sym} 420 -60 2 0 {name=l_MPB1_420_-30 lab=VCTL}
N 420 0 460 0 {lab=VCTL}
C {devices/lab_pin.sym} 460 0 2 0 {name=l_MPB1_420_0 lab=VCTL}
T {1:1 copy, 5 uA into the NMOS turnaround} 340 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNB0
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 0 740 0 {lab=NB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l_MNB0_780_0 lab=NB}
N 820 -30 820 -60 {lab=NB}
C {devices/lab_pin.sym} 820 -60 2 0 {name=l_MNB0_820_-30 lab=NB}
N 820 30 820 60 {lab=VSS}
C {devices/lab_pin.sym} 820 60 2 0 {name=l_MNB0_820_30 lab=VSS}
N 820 0 860 0 {lab=VSS}
C {devices/lab_pin.sym} 860 0 2 0 {name=l_MNB0_820_0 lab=VSS}
T {turnaround diode} 740 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 0 1140 0 {lab=NB}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_MNB1_1180_0 lab=NB}
N 1220 -30 1220 -60 {lab=X1}
C {devices/lab_pin.sym} 1220 -60 2 0 {name=l_MNB1_1220_-30 lab=X1}
N 1220 30 1220 60 {lab=VSS}
C {devices/lab_pin.sym} 1220 60 2 0 {name=l_MNB1_1220_30 lab=VSS}
N 1220 0 1260 0 {lab=VSS}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l_MNB1_1220_0 lab=VSS}
T {5 uA sink for the hv leg} 1140 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNHC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1580 0 1540 0 {lab=VCTL}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_MNHC_1580_0 lab=VCTL}
N 1620 -30 1620 -60 {lab=PH}
C {devices/lab_pin.sym} 1620 -60 2 0 {name=l_MNHC_1620_-30 lab=PH}
N 1620 30 1620 60 {lab=X1}
C {devices/lab_pin.sym} 1620 60 2 0 {name=l_MNHC_1620_30 lab=X1}
N 1620 0 1660 0 {lab=VSS}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l_MNHC_1620_0 lab=VSS}
T {hv NMOS cascode, gate at VCTL: keeps X1 under 0.6 V while PH sits near VIN - 0.9 V} 1540 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPH0
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1980 0 1940 0 {lab=PH}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l_MPH0_1980_0 lab=PH}
N 2020 30 2020 60 {lab=PH}
C {devices/lab_pin.sym} 2020 60 2 0 {name=l_MPH0_2020_30 lab=PH}
N 2020 -30 2020 -60 {lab=VIN}
C {devices/lab_pin.sym} 2020 -60 2 0 {name=l_MPH0_2020_-30 lab=VIN}
N 2020 0 2060 0 {lab=VIN}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l_MPH0_2020_0 lab=VIN}
T {hv PMOS diode at VIN, 5 uA} 1940 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPH1
l=1u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 300 -60 300 {lab=PH}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_MPH1_-20_300 lab=PH}
N 20 330 20 360 {lab=CS}
C {devices/lab_pin.sym} 20 360 2 0 {name=l_MPH1_20_330 lab=CS}
N 20 270 20 240 {lab=VIN}
C {devices/lab_pin.sym} 20 240 2 0 {name=l_MPH1_20_270 lab=VIN}
N 20 300 60 300 {lab=VIN}
C {devices/lab_pin.sym} 60 300 2 0 {name=l_MPH1_20_300 lab=VIN}
T {tail x8 = 40 uA from VIN (F8): VSD about 1 V at VIN 2.0 V, inputs 0.5 V} -60 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPA
l=0.5u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 300 340 300 {lab=GN}
C {devices/lab_pin.sym} 340 300 0 0 {name=l_MPA_380_300 lab=GN}
N 420 330 420 360 {lab=D1}
C {devices/lab_pin.sym} 420 360 2 0 {name=l_MPA_420_330 lab=D1}
N 420 270 420 240 {lab=CS}
C {devices/lab_pin.sym} 420 240 2 0 {name=l_MPA_420_270 lab=CS}
N 420 300 460 300 {lab=CS}
C {devices/lab_pin.sym} 460 300 2 0 {name=l_MPA_420_300 lab=CS}
T {input pair, INN side (mirror diode side); W*L 15 um2 for offset; bulk at CS} 340 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPBB
l=0.5u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 300 740 300 {lab=INP}
C {devices/lab_pin.sym} 740 300 0 0 {name=l_MPBB_780_300 lab=INP}
N 820 330 820 360 {lab=O1}
C {devices/lab_pin.sym} 820 360 2 0 {name=l_MPBB_820_330 lab=O1}
N 820 270 820 240 {lab=CS}
C {devices/lab_pin.sym} 820 240 2 0 {name=l_MPBB_820_270 lab=CS}
N 820 300 860 300 {lab=CS}
C {devices/lab_pin.sym} 860 300 2 0 {name=l_MPBB_820_300 lab=CS}
T {input pair, INP side (output side); gm about 0.45 mS at 20 uA} 740 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNM0
l=2u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 300 1140 300 {lab=D1}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MNM0_1180_300 lab=D1}
N 1220 270 1220 240 {lab=D1}
C {devices/lab_pin.sym} 1220 240 2 0 {name=l_MNM0_1220_270 lab=D1}
N 1220 330 1220 360 {lab=VSS}
C {devices/lab_pin.sym} 1220 360 2 0 {name=l_MNM0_1220_330 lab=VSS}
N 1220 300 1260 300 {lab=VSS}
C {devices/lab_pin.sym} 1260 300 2 0 {name=l_MNM0_1220_300 lab=VSS}
T {mirror diode, W*L 24 um2 for offset, moderate inversion} 1140 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNM1
l=2u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 300 1540 300 {lab=D1}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l_MNM1_1580_300 lab=D1}
N 1620 270 1620 240 {lab=O1}
C {devices/lab_pin.sym} 1620 240 2 0 {name=l_MNM1_1620_270 lab=O1}
N 1620 330 1620 360 {lab=VSS}
C {devices/lab_pin.sym} 1620 360 2 0 {name=l_MNM1_1620_330 lab=VSS}
N 1620 300 1660 300 {lab=VSS}
C {devices/lab_pin.sym} 1660 300 2 0 {name=l_MNM1_1620_300 lab=VSS}
T {mirror output: first-stage output O1} 1540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN2
l=2u
w=54u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 300 1940 300 {lab=O1}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l_MN2_1980_300 lab=O1}
N 2020 270 2020 240 {lab=OUT}
C {devices/lab_pin.sym} 2020 240 2 0 {name=l_MN2_2020_270 lab=OUT}
N 2020 330 2020 360 {lab=VSS}
C {devices/lab_pin.sym} 2020 360 2 0 {name=l_MN2_2020_330 lab=VSS}
N 2020 300 2060 300 {lab=VSS}
C {devices/lab_pin.sym} 2060 300 2 0 {name=l_MN2_2020_300 lab=VSS}
T {second stage, W/L = 4.5 x mirror for 90 uA at equal current density (no systematic offset)} 1940 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPL
l=1u
w=36u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 600 -60 600 {lab=IBL}
C {devices/lab_pin.sym} -60 600 0 0 {name=l_MPL_-20_600 lab=IBL}
N 20 630 20 660 {lab=OUT}
C {devices/lab_pin.sym} 20 660 2 0 {name=l_MPL_20_630 lab=OUT}
N 20 570 20 540 {lab=VCTL}
C {devices/lab_pin.sym} 20 540 2 0 {name=l_MPL_20_570 lab=VCTL}
N 20 600 60 600 {lab=VCTL}
C {devices/lab_pin.sym} 60 600 2 0 {name=l_MPL_20_600 lab=VCTL}
T {second-stage load, 18 x MPB0 = 90 uA; Vdsat about 0.1 V: OUT up to 0.95 V at VCTL 1.1 V} -60 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CC
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X
}
N 400 570 400 540 {lab=O1}
C {devices/lab_pin.sym} 400 540 2 0 {name=l_CC_400_570 lab=O1}
N 400 630 400 660 {lab=ZC}
C {devices/lab_pin.sym} 400 660 2 0 {name=l_CC_400_630 lab=ZC}
T {Miller cap about 0.8 pF: GBW = gm1/(2 pi Cc)} 340 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 600 0 0 {name=RZ
w=0.5e-6
l=71.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 570 800 540 {lab=ZC}
C {devices/lab_pin.sym} 800 540 2 0 {name=l_RZ_800_570 lab=ZC}
N 800 630 800 660 {lab=OUT}
C {devices/lab_pin.sym} 800 660 2 0 {name=l_RZ_800_630 lab=OUT}
T {Rz about 1 kohm rsil: moves the right-half-plane zero to the left half plane} 740 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNT3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 900 340 900 {lab=HOLDB}
C {devices/lab_pin.sym} 340 900 0 0 {name=l_MNT3_380_900 lab=HOLDB}
N 420 870 420 840 {lab=GN}
C {devices/lab_pin.sym} 420 840 2 0 {name=l_MNT3_420_870 lab=GN}
N 420 930 420 960 {lab=INN}
C {devices/lab_pin.sym} 420 960 2 0 {name=l_MNT3_420_930 lab=INN}
N 420 900 460 900 {lab=VSS}
C {devices/lab_pin.sym} 460 900 2 0 {name=l_MNT3_420_900 lab=VSS}
T {input switch INN -> GN (on with HOLD low)} 340 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPT3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 900 740 900 {lab=HOLD}
C {devices/lab_pin.sym} 740 900 0 0 {name=l_MPT3_780_900 lab=HOLD}
N 820 930 820 960 {lab=GN}
C {devices/lab_pin.sym} 820 960 2 0 {name=l_MPT3_820_930 lab=GN}
N 820 870 820 840 {lab=INN}
C {devices/lab_pin.sym} 820 840 2 0 {name=l_MPT3_820_870 lab=INN}
N 820 900 860 900 {lab=VCTL}
C {devices/lab_pin.sym} 860 900 2 0 {name=l_MPT3_820_900 lab=VCTL}
T {input switch INN -> GN, PMOS half} 740 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNT4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 900 1140 900 {lab=HOLD}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l_MNT4_1180_900 lab=HOLD}
N 1220 870 1220 840 {lab=GN}
C {devices/lab_pin.sym} 1220 840 2 0 {name=l_MNT4_1220_870 lab=GN}
N 1220 930 1220 960 {lab=OUT}
C {devices/lab_pin.sym} 1220 960 2 0 {name=l_MNT4_1220_930 lab=OUT}
N 1220 900 1260 900 {lab=VSS}
C {devices/lab_pin.sym} 1260 900 2 0 {name=l_MNT4_1220_900 lab=VSS}
T {HOLD: OUT -> GN (follower)} 1140 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPT4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 900 1540 900 {lab=HOLDB}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l_MPT4_1580_900 lab=HOLDB}
N 1620 930 1620 960 {lab=GN}
C {devices/lab_pin.sym} 1620 960 2 0 {name=l_MPT4_1620_930 lab=GN}
N 1620 870 1620 840 {lab=OUT}
C {devices/lab_pin.sym} 1620 840 2 0 {name=l_MPT4_1620_870 lab=OUT}
N 1620 900 1660 900 {lab=VCTL}
C {devices/lab_pin.sym} 1660 900 2 0 {name=l_MPT4_1620_900 lab=VCTL}
T {HOLD: OUT -> GN, PMOS half} 1540 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 900 1940 900 {lab=HOLD}
C {devices/lab_pin.sym} 1940 900 0 0 {name=l_MPI_1980_900 lab=HOLD}
N 2020 930 2020 960 {lab=HOLDB}
C {devices/lab_pin.sym} 2020 960 2 0 {name=l_MPI_2020_930 lab=HOLDB}
N 2020 870 2020 840 {lab=VCTL}
C {devices/lab_pin.sym} 2020 840 2 0 {name=l_MPI_2020_870 lab=VCTL}
N 2020 900 2060 900 {lab=VCTL}
C {devices/lab_pin.sym} 2060 900 2 0 {name=l_MPI_2020_900 lab=VCTL}
T {HOLD inverter} 1940 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 1200 -60 1200 {lab=HOLD}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l_MNI_-20_1200 lab=HOLD}
N 20 1170 20 1140 {lab=HOLDB}
C {devices/lab_pin.sym} 20 1140 2 0 {name=l_MNI_20_1170 lab=HOLDB}
N 20 1230 20 1260 {lab=VSS}
C {devices/lab_pin.sym} 20 1260 2 0 {name=l_MNI_20_1230 lab=VSS}
N 20 1200 60 1200 {lab=VSS}
C {devices/lab_pin.sym} 60 1200 2 0 {name=l_MNI_20_1200 lab=VSS}
T {HOLD inverter} -60 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=RL
w=0.5e-6
l=147e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 1170 400 1140 {lab=IB}
C {devices/lab_pin.sym} 400 1140 2 0 {name=l_RL_400_1170 lab=IB}
N 400 1230 400 1260 {lab=IBL}
C {devices/lab_pin.sym} 400 1260 2 0 {name=l_RL_400_1230 lab=IBL}
T {400 kohm into MPL's gate (about 0.25 pF): the load current comes up after the input stage at power-up, so VC is not kicked} 340 1295 0 0 0.2 0.2 {}

C {devices/capa.sym} 0 1500 0 0 {name=Cw_CS
value=2.5f
m=1
}
N 0 1470 0 1440 {lab=CS}
C {devices/lab_pin.sym} 0 1440 2 0 {name=l_Cw_CS_p lab=CS}
N 0 1530 0 1560 {lab=VSS}
C {devices/lab_pin.sym} 0 1560 2 0 {name=l_Cw_CS_n lab=VSS}
T {wire load estimate} -60 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1500 0 0 {name=Cw_D1
value=3f
m=1
}
N 240 1470 240 1440 {lab=D1}
C {devices/lab_pin.sym} 240 1440 2 0 {name=l_Cw_D1_p lab=D1}
N 240 1530 240 1560 {lab=VSS}
C {devices/lab_pin.sym} 240 1560 2 0 {name=l_Cw_D1_n lab=VSS}
T {wire load estimate} 180 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1500 0 0 {name=Cw_GN
value=3.5f
m=1
}
N 480 1470 480 1440 {lab=GN}
C {devices/lab_pin.sym} 480 1440 2 0 {name=l_Cw_GN_p lab=GN}
N 480 1530 480 1560 {lab=VSS}
C {devices/lab_pin.sym} 480 1560 2 0 {name=l_Cw_GN_n lab=VSS}
T {wire load estimate} 420 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1500 0 0 {name=Cw_HOLDB
value=3f
m=1
}
N 720 1470 720 1440 {lab=HOLDB}
C {devices/lab_pin.sym} 720 1440 2 0 {name=l_Cw_HOLDB_p lab=HOLDB}
N 720 1530 720 1560 {lab=VSS}
C {devices/lab_pin.sym} 720 1560 2 0 {name=l_Cw_HOLDB_n lab=VSS}
T {wire load estimate} 660 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1500 0 0 {name=Cw_IB
value=3f
m=1
}
N 960 1470 960 1440 {lab=IB}
C {devices/lab_pin.sym} 960 1440 2 0 {name=l_Cw_IB_p lab=IB}
N 960 1530 960 1560 {lab=VSS}
C {devices/lab_pin.sym} 960 1560 2 0 {name=l_Cw_IB_n lab=VSS}
T {wire load estimate} 900 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw_IBL
value=2f
m=1
}
N 1200 1470 1200 1440 {lab=IBL}
C {devices/lab_pin.sym} 1200 1440 2 0 {name=l_Cw_IBL_p lab=IBL}
N 1200 1530 1200 1560 {lab=VSS}
C {devices/lab_pin.sym} 1200 1560 2 0 {name=l_Cw_IBL_n lab=VSS}
T {wire load estimate} 1140 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1500 0 0 {name=Cw_NB
value=3f
m=1
}
N 1440 1470 1440 1440 {lab=NB}
C {devices/lab_pin.sym} 1440 1440 2 0 {name=l_Cw_NB_p lab=NB}
N 1440 1530 1440 1560 {lab=VSS}
C {devices/lab_pin.sym} 1440 1560 2 0 {name=l_Cw_NB_n lab=VSS}
T {wire load estimate} 1380 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1500 0 0 {name=Cw_O1
value=3f
m=1
}
N 1680 1470 1680 1440 {lab=O1}
C {devices/lab_pin.sym} 1680 1440 2 0 {name=l_Cw_O1_p lab=O1}
N 1680 1530 1680 1560 {lab=VSS}
C {devices/lab_pin.sym} 1680 1560 2 0 {name=l_Cw_O1_n lab=VSS}
T {wire load estimate} 1620 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1500 0 0 {name=Cw_OUT
value=3.5f
m=1
}
N 1920 1470 1920 1440 {lab=OUT}
C {devices/lab_pin.sym} 1920 1440 2 0 {name=l_Cw_OUT_p lab=OUT}
N 1920 1530 1920 1560 {lab=VSS}
C {devices/lab_pin.sym} 1920 1560 2 0 {name=l_Cw_OUT_n lab=VSS}
T {wire load estimate} 1860 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 1500 0 0 {name=Cw_PH
value=3f
m=1
}
N 2160 1470 2160 1440 {lab=PH}
C {devices/lab_pin.sym} 2160 1440 2 0 {name=l_Cw_PH_p lab=PH}
N 2160 1530 2160 1560 {lab=VSS}
C {devices/lab_pin.sym} 2160 1560 2 0 {name=l_Cw_PH_n lab=VSS}
T {wire load estimate} 2100 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1500 0 0 {name=Cw_X1
value=2f
m=1
}
N 2400 1470 2400 1440 {lab=X1}
C {devices/lab_pin.sym} 2400 1440 2 0 {name=l_Cw_X1_p lab=X1}
N 2400 1530 2400 1560 {lab=VSS}
C {devices/lab_pin.sym} 2400 1560 2 0 {name=l_Cw_X1_n lab=VSS}
T {wire load estimate} 2340 1595 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 1500 0 0 {name=Cw_ZC
value=2f
m=1
}
N 2640 1470 2640 1440 {lab=ZC}
C {devices/lab_pin.sym} 2640 1440 2 0 {name=l_Cw_ZC_p lab=ZC}
N 2640 1530 2640 1560 {lab=VSS}
C {devices/lab_pin.sym} 2640 1560 2 0 {name=l_Cw_ZC_n lab=VSS}
T {wire load estimate} 2580 1595 0 0 0.2 0.2 {}
