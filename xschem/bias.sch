v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=IB1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB2}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IB3}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=BOK}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VCTL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {bias: self-biased constant-gm (beta-multiplier) current source, K = 8, weak/moderate inversion: Icore = n*UT*ln(K)/RS, about 2.5 uA a branch.} -420 320 0 0 0.3 0.3 {}
T {RS is rsil on purpose: its +3100 ppm/K roughly cancels the PTAT UT in Icore (UT/RS about flat from -20 to 85 C).} -420 350 0 0 0.3 0.3 {}
T {Start-up: weak PMOS MPS charges ST while the core is off; MNS then pulls P down and feeds N1. Once N1 is up MNS2 pulls ST low and MNS turns off.} -420 380 0 0 0.3 0.3 {}
T {EN low: MPEN ties P to VCTL, MNEN ties N1 to VSS, MNSD grounds ST: no core current, outputs off. IB1..IB3: NMOS mirror drains, 5 uA each (2 x core), sink.} -420 410 0 0 0.3 0.3 {}
T {BOK: MPD copies 2 x core current against a weak leak MND (about 0.5 uA); DET high once the core runs; BOK = DET and EN (VCTL logic).} -420 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -60 0 {lab=N1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MN1_-20_0 lab=N1}
N 20 -30 20 -60 {lab=N1}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MN1_20_-30 lab=N1}
N 20 30 20 60 {lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MN1_20_30 lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MN1_20_0 lab=VSS}
T {core diode, W/L 2 at 2.5 uA: moderate inversion, L=2u for output-mirror accuracy} -60 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 0 340 0 {lab=N1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l_MN2_380_0 lab=N1}
N 420 -30 420 -60 {lab=P}
C {devices/lab_pin.sym} 420 -60 2 0 {name=l_MN2_420_-30 lab=P}
N 420 30 420 60 {lab=NR}
C {devices/lab_pin.sym} 420 60 2 0 {name=l_MN2_420_30 lab=NR}
N 420 0 460 0 {lab=VSS}
C {devices/lab_pin.sym} 460 0 2 0 {name=l_MN2_420_0 lab=VSS}
T {K = 8 x MN1 (8 fingers): UT*ln 8 across RS} 340 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RS
w=0.5e-6
l=3900e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 -30 800 -60 {lab=NR}
C {devices/lab_pin.sym} 800 -60 2 0 {name=l_RS_800_-30 lab=NR}
N 800 30 800 60 {lab=VSS}
C {devices/lab_pin.sym} 800 60 2 0 {name=l_RS_800_30 lab=VSS}
T {RS rsil w=0.5u: sets Icore = n UT ln(K)/RS about 2.5 uA} 740 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {lab=P}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_MP1_1180_0 lab=P}
N 1220 30 1220 60 {lab=N1}
C {devices/lab_pin.sym} 1220 60 2 0 {name=l_MP1_1220_30 lab=N1}
N 1220 -30 1220 -60 {lab=VCTL}
C {devices/lab_pin.sym} 1220 -60 2 0 {name=l_MP1_1220_-30 lab=VCTL}
N 1220 0 1260 0 {lab=VCTL}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l_MP1_1220_0 lab=VCTL}
T {1:1 PMOS mirror, L=4u for low channel-length error} 1140 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 0 1540 0 {lab=P}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_MP2_1580_0 lab=P}
N 1620 30 1620 60 {lab=P}
C {devices/lab_pin.sym} 1620 60 2 0 {name=l_MP2_1620_30 lab=P}
N 1620 -30 1620 -60 {lab=VCTL}
C {devices/lab_pin.sym} 1620 -60 2 0 {name=l_MP2_1620_-30 lab=VCTL}
N 1620 0 1660 0 {lab=VCTL}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l_MP2_1620_0 lab=VCTL}
T {PMOS diode of the mirror} 1540 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 0 1940 0 {lab=EN}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l_MPEN_1980_0 lab=EN}
N 2020 30 2020 60 {lab=P}
C {devices/lab_pin.sym} 2020 60 2 0 {name=l_MPEN_2020_30 lab=P}
N 2020 -30 2020 -60 {lab=VCTL}
C {devices/lab_pin.sym} 2020 -60 2 0 {name=l_MPEN_2020_-30 lab=VCTL}
N 2020 0 2060 0 {lab=VCTL}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l_MPEN_2020_0 lab=VCTL}
T {EN low: P to VCTL (PMOS off)} 1940 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 300 -60 300 {lab=ENB}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_MNEN_-20_300 lab=ENB}
N 20 270 20 240 {lab=N1}
C {devices/lab_pin.sym} 20 240 2 0 {name=l_MNEN_20_270 lab=N1}
N 20 330 20 360 {lab=VSS}
C {devices/lab_pin.sym} 20 360 2 0 {name=l_MNEN_20_330 lab=VSS}
N 20 300 60 300 {lab=VSS}
C {devices/lab_pin.sym} 60 300 2 0 {name=l_MNEN_20_300 lab=VSS}
T {EN low: N1 to VSS (NMOS off)} -60 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 300 340 300 {lab=EN}
C {devices/lab_pin.sym} 340 300 0 0 {name=l_MPI_380_300 lab=EN}
N 420 330 420 360 {lab=ENB}
C {devices/lab_pin.sym} 420 360 2 0 {name=l_MPI_420_330 lab=ENB}
N 420 270 420 240 {lab=VCTL}
C {devices/lab_pin.sym} 420 240 2 0 {name=l_MPI_420_270 lab=VCTL}
N 420 300 460 300 {lab=VCTL}
C {devices/lab_pin.sym} 460 300 2 0 {name=l_MPI_420_300 lab=VCTL}
T {EN inverter} 340 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 300 740 300 {lab=EN}
C {devices/lab_pin.sym} 740 300 0 0 {name=l_MNI_780_300 lab=EN}
N 820 270 820 240 {lab=ENB}
C {devices/lab_pin.sym} 820 240 2 0 {name=l_MNI_820_270 lab=ENB}
N 820 330 820 360 {lab=VSS}
C {devices/lab_pin.sym} 820 360 2 0 {name=l_MNI_820_330 lab=VSS}
N 820 300 860 300 {lab=VSS}
C {devices/lab_pin.sym} 860 300 2 0 {name=l_MNI_820_300 lab=VSS}
T {EN inverter} 740 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPS
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 300 1140 300 {lab=ENB}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MPS_1180_300 lab=ENB}
N 1220 330 1220 360 {lab=ST}
C {devices/lab_pin.sym} 1220 360 2 0 {name=l_MPS_1220_330 lab=ST}
N 1220 270 1220 240 {lab=VCTL}
C {devices/lab_pin.sym} 1220 240 2 0 {name=l_MPS_1220_270 lab=VCTL}
N 1220 300 1260 300 {lab=VCTL}
C {devices/lab_pin.sym} 1260 300 2 0 {name=l_MPS_1220_300 lab=VCTL}
T {start-up pull-up, W/L 1/40: under 1 uA, on only with EN high} 1140 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNS2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 300 1540 300 {lab=N1}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l_MNS2_1580_300 lab=N1}
N 1620 270 1620 240 {lab=ST}
C {devices/lab_pin.sym} 1620 240 2 0 {name=l_MNS2_1620_270 lab=ST}
N 1620 330 1620 360 {lab=VSS}
C {devices/lab_pin.sym} 1620 360 2 0 {name=l_MNS2_1620_330 lab=VSS}
N 1620 300 1660 300 {lab=VSS}
C {devices/lab_pin.sym} 1660 300 2 0 {name=l_MNS2_1620_300 lab=VSS}
T {senses N1: sinks up to Icore, beats MPS once the core runs} 1540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNSD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 300 1940 300 {lab=ENB}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l_MNSD_1980_300 lab=ENB}
N 2020 270 2020 240 {lab=ST}
C {devices/lab_pin.sym} 2020 240 2 0 {name=l_MNSD_2020_270 lab=ST}
N 2020 330 2020 360 {lab=VSS}
C {devices/lab_pin.sym} 2020 360 2 0 {name=l_MNSD_2020_330 lab=VSS}
N 2020 300 2060 300 {lab=VSS}
C {devices/lab_pin.sym} 2060 300 2 0 {name=l_MNSD_2020_300 lab=VSS}
T {EN low: ST low (no start-up injection)} 1940 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 600 -60 600 {lab=ST}
C {devices/lab_pin.sym} -60 600 0 0 {name=l_MNS_-20_600 lab=ST}
N 20 570 20 540 {lab=P}
C {devices/lab_pin.sym} 20 540 2 0 {name=l_MNS_20_570 lab=P}
N 20 630 20 660 {lab=N1}
C {devices/lab_pin.sym} 20 660 2 0 {name=l_MNS_20_630 lab=N1}
N 20 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 2 0 {name=l_MNS_20_600 lab=VSS}
T {start-up injector P -> N1, off once ST is low} -60 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNO1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 600 340 600 {lab=N1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l_MNO1_380_600 lab=N1}
N 420 570 420 540 {lab=IB1}
C {devices/lab_pin.sym} 420 540 2 0 {name=l_MNO1_420_570 lab=IB1}
N 420 630 420 660 {lab=VSS}
C {devices/lab_pin.sym} 420 660 2 0 {name=l_MNO1_420_630 lab=VSS}
N 420 600 460 600 {lab=VSS}
C {devices/lab_pin.sym} 460 600 2 0 {name=l_MNO1_420_600 lab=VSS}
T {output 1: 2 x MN1 = 5 uA sink; Vdsat under 0.15 V (compliance 0.3 V)} 340 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNO2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 600 740 600 {lab=N1}
C {devices/lab_pin.sym} 740 600 0 0 {name=l_MNO2_780_600 lab=N1}
N 820 570 820 540 {lab=IB2}
C {devices/lab_pin.sym} 820 540 2 0 {name=l_MNO2_820_570 lab=IB2}
N 820 630 820 660 {lab=VSS}
C {devices/lab_pin.sym} 820 660 2 0 {name=l_MNO2_820_630 lab=VSS}
N 820 600 860 600 {lab=VSS}
C {devices/lab_pin.sym} 860 600 2 0 {name=l_MNO2_820_600 lab=VSS}
T {output 2: 5 uA sink} 740 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNO3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 600 1140 600 {lab=N1}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l_MNO3_1180_600 lab=N1}
N 1220 570 1220 540 {lab=IB3}
C {devices/lab_pin.sym} 1220 540 2 0 {name=l_MNO3_1220_570 lab=IB3}
N 1220 630 1220 660 {lab=VSS}
C {devices/lab_pin.sym} 1220 660 2 0 {name=l_MNO3_1220_630 lab=VSS}
N 1220 600 1260 600 {lab=VSS}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l_MNO3_1220_600 lab=VSS}
T {output 3: 5 uA sink} 1140 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPD
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 600 1540 600 {lab=P}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l_MPD_1580_600 lab=P}
N 1620 630 1620 660 {lab=DET}
C {devices/lab_pin.sym} 1620 660 2 0 {name=l_MPD_1620_630 lab=DET}
N 1620 570 1620 540 {lab=VCTL}
C {devices/lab_pin.sym} 1620 540 2 0 {name=l_MPD_1620_570 lab=VCTL}
N 1620 600 1660 600 {lab=VCTL}
C {devices/lab_pin.sym} 1660 600 2 0 {name=l_MPD_1620_600 lab=VCTL}
T {BOK detector: 2 x core current into DET} 1540 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MND
l=40u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 600 1940 600 {lab=VCTL}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l_MND_1980_600 lab=VCTL}
N 2020 570 2020 540 {lab=DET}
C {devices/lab_pin.sym} 2020 540 2 0 {name=l_MND_2020_570 lab=DET}
N 2020 630 2020 660 {lab=VSS}
C {devices/lab_pin.sym} 2020 660 2 0 {name=l_MND_2020_630 lab=VSS}
N 2020 600 2060 600 {lab=VSS}
C {devices/lab_pin.sym} 2060 600 2 0 {name=l_MND_2020_600 lab=VSS}
T {leak about 0.5 uA: DET low when the core current is absent} 1940 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 900 -60 900 {lab=DET}
C {devices/lab_pin.sym} -60 900 0 0 {name=l_MPB1_-20_900 lab=DET}
N 20 930 20 960 {lab=DETB}
C {devices/lab_pin.sym} 20 960 2 0 {name=l_MPB1_20_930 lab=DETB}
N 20 870 20 840 {lab=VCTL}
C {devices/lab_pin.sym} 20 840 2 0 {name=l_MPB1_20_870 lab=VCTL}
N 20 900 60 900 {lab=VCTL}
C {devices/lab_pin.sym} 60 900 2 0 {name=l_MPB1_20_900 lab=VCTL}
T {DET inverter} -60 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 900 340 900 {lab=DET}
C {devices/lab_pin.sym} 340 900 0 0 {name=l_MNB1_380_900 lab=DET}
N 420 870 420 840 {lab=DETB}
C {devices/lab_pin.sym} 420 840 2 0 {name=l_MNB1_420_870 lab=DETB}
N 420 930 420 960 {lab=VSS}
C {devices/lab_pin.sym} 420 960 2 0 {name=l_MNB1_420_930 lab=VSS}
N 420 900 460 900 {lab=VSS}
C {devices/lab_pin.sym} 460 900 2 0 {name=l_MNB1_420_900 lab=VSS}
T {DET inverter} 340 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 900 740 900 {lab=DETB}
C {devices/lab_pin.sym} 740 900 0 0 {name=l_MPB2_780_900 lab=DETB}
N 820 930 820 960 {lab=BX}
C {devices/lab_pin.sym} 820 960 2 0 {name=l_MPB2_820_930 lab=BX}
N 820 870 820 840 {lab=VCTL}
C {devices/lab_pin.sym} 820 840 2 0 {name=l_MPB2_820_870 lab=VCTL}
N 820 900 860 900 {lab=VCTL}
C {devices/lab_pin.sym} 860 900 2 0 {name=l_MPB2_820_900 lab=VCTL}
T {NOR(DETB, ENB) = DET and EN} 740 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPB3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 900 1140 900 {lab=ENB}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l_MPB3_1180_900 lab=ENB}
N 1220 930 1220 960 {lab=BOK}
C {devices/lab_pin.sym} 1220 960 2 0 {name=l_MPB3_1220_930 lab=BOK}
N 1220 870 1220 840 {lab=BX}
C {devices/lab_pin.sym} 1220 840 2 0 {name=l_MPB3_1220_870 lab=BX}
N 1220 900 1260 900 {lab=VCTL}
C {devices/lab_pin.sym} 1260 900 2 0 {name=l_MPB3_1220_900 lab=VCTL}
T {NOR series PMOS} 1140 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 900 1540 900 {lab=DETB}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l_MNB2_1580_900 lab=DETB}
N 1620 870 1620 840 {lab=BOK}
C {devices/lab_pin.sym} 1620 840 2 0 {name=l_MNB2_1620_870 lab=BOK}
N 1620 930 1620 960 {lab=VSS}
C {devices/lab_pin.sym} 1620 960 2 0 {name=l_MNB2_1620_930 lab=VSS}
N 1620 900 1660 900 {lab=VSS}
C {devices/lab_pin.sym} 1660 900 2 0 {name=l_MNB2_1620_900 lab=VSS}
T {NOR} 1540 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNB3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 900 1940 900 {lab=ENB}
C {devices/lab_pin.sym} 1940 900 0 0 {name=l_MNB3_1980_900 lab=ENB}
N 2020 870 2020 840 {lab=BOK}
C {devices/lab_pin.sym} 2020 840 2 0 {name=l_MNB3_2020_870 lab=BOK}
N 2020 930 2020 960 {lab=VSS}
C {devices/lab_pin.sym} 2020 960 2 0 {name=l_MNB3_2020_930 lab=VSS}
N 2020 900 2060 900 {lab=VSS}
C {devices/lab_pin.sym} 2060 900 2 0 {name=l_MNB3_2020_900 lab=VSS}
T {NOR} 1940 995 0 0 0.2 0.2 {}
