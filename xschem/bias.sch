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
T {bias: self-biased constant-gm (beta-multiplier) current source with start-up and a power-on-reset output BOK. Core: MN1/MN2 (K = 8), RS, PMOS mirror MP1/MP2;} -420 -400 0 0 0.3 0.3 {}
T {1.6 uA a branch at tt. IB1..IB3 sink 5.06 uA each at tt (4.09 ss_cold, 6.23 ff_hot into the benches' PMOS diodes). From VCTL, outputs excluded: 4.9 uA at tt (3.9 ss_cold, 6.1 ff_hot).} -420 -360 0 0 0.3 0.3 {}
T {Start-up: with EN high, MPS lifts ST, MNS pulls P down and N1 up; MNS2 drops ST once the core carries itself. The outputs reach 90 % about 20 ns after EN (35 ns at ss_cold).} -420 -320 0 0 0.3 0.3 {}
T {BOK: ST low releases DET; MPD (a copy of the core current) charges CT, so the delay follows the core's own speed; at the trip near VCTL/2 the long-L inverter MNX/MPX and} -420 -280 0 0 0.3 0.3 {}
T {MPDF snap X and latch DET high. BOK = XB and EN, about 150 ns after EN at every corner, outputs then within 3 % of final over PVT and mismatch; BOK edge about 0.1 ns.} -420 -240 0 0 0.3 0.3 {}
T {BOK falls with EN at once, or about 20 ns after the core current is lost (ST high resets DET). EN low: P at VCTL; N1, ST, DET at VSS; BOK low; leakage only (12 nA tt, 0.25 uA ff_hot).} -420 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -60 0 {lab=N1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MN1_g lab=N1}
N 20 -30 20 -60 {lab=N1}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MN1_t lab=N1}
N 20 30 20 60 {lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MN1_b lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MN1_w lab=VSS}
T {MN1 4u/2u: core diode: 1.6 uA at tt,
weak/moderate inversion;
L=2u like MNO1-3 and MNS2,
which copy its VGS} -60 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=MN2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 630 0 590 0 {lab=N1}
C {devices/lab_pin.sym} 590 0 0 0 {name=l_MN2_g lab=N1}
N 670 -30 670 -60 {lab=P}
C {devices/lab_pin.sym} 670 -60 2 0 {name=l_MN2_t lab=P}
N 670 30 670 60 {lab=NR}
C {devices/lab_pin.sym} 670 60 2 0 {name=l_MN2_b lab=NR}
N 670 0 710 0 {lab=VSS}
C {devices/lab_pin.sym} 710 0 2 0 {name=l_MN2_w lab=VSS}
T {MN2 32u/2u ng=8: K = 8 x MN1 (8 fingers):
the VGS difference, 84 mV at tt,
sits across RS} 590 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=RS
w=0.5e-6
l=3900e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 1300 -30 1300 -60 {lab=NR}
C {devices/lab_pin.sym} 1300 -60 2 0 {name=l_RS_p lab=NR}
N 1300 30 1300 60 {lab=VSS}
C {devices/lab_pin.sym} 1300 60 2 0 {name=l_RS_m lab=VSS}
T {RS rsil 0.5u x 3900u: 7800 squares (about 53 kohm):
sets the core current, 1.6 uA at tt;
+3100 ppm/K about cancels the PTAT UT} 1240 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=MP1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1930 0 1890 0 {lab=P}
C {devices/lab_pin.sym} 1890 0 0 0 {name=l_MP1_g lab=P}
N 1970 -30 1970 -60 {lab=VCTL}
C {devices/lab_pin.sym} 1970 -60 2 0 {name=l_MP1_t lab=VCTL}
N 1970 30 1970 60 {lab=N1}
C {devices/lab_pin.sym} 1970 60 2 0 {name=l_MP1_b lab=N1}
N 1970 0 2010 0 {lab=VCTL}
C {devices/lab_pin.sym} 2010 0 2 0 {name=l_MP1_w lab=VCTL}
T {MP1 4u/4u: 1:1 PMOS mirror,
L=4u for a low
channel-length error} 1890 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MP2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2580 0 2540 0 {lab=P}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l_MP2_g lab=P}
N 2620 -30 2620 -60 {lab=VCTL}
C {devices/lab_pin.sym} 2620 -60 2 0 {name=l_MP2_t lab=VCTL}
N 2620 30 2620 60 {lab=P}
C {devices/lab_pin.sym} 2620 60 2 0 {name=l_MP2_b lab=P}
N 2620 0 2660 0 {lab=VCTL}
C {devices/lab_pin.sym} 2660 0 2 0 {name=l_MP2_w lab=VCTL}
T {MP2 4u/4u: PMOS diode of the mirror
(P about 0.67 V at tt)} 2540 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 0 0 0 {name=MNO1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3230 0 3190 0 {lab=N1}
C {devices/lab_pin.sym} 3190 0 0 0 {name=l_MNO1_g lab=N1}
N 3270 -30 3270 -60 {lab=IB1}
C {devices/lab_pin.sym} 3270 -60 2 0 {name=l_MNO1_t lab=IB1}
N 3270 30 3270 60 {lab=VSS}
C {devices/lab_pin.sym} 3270 60 2 0 {name=l_MNO1_b lab=VSS}
N 3270 0 3310 0 {lab=VSS}
C {devices/lab_pin.sym} 3310 0 2 0 {name=l_MNO1_w lab=VSS}
T {MNO1 8u/2u: output sink, 2 x MN1: 5.06 uA at tt
(3.1 x the branch: Vds 0.6 V here
against 0.26 V on MN1); Vdsat < 0.15 V} 3190 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNO2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 420 -60 420 {lab=N1}
C {devices/lab_pin.sym} -60 420 0 0 {name=l_MNO2_g lab=N1}
N 20 390 20 360 {lab=IB2}
C {devices/lab_pin.sym} 20 360 2 0 {name=l_MNO2_t lab=IB2}
N 20 450 20 480 {lab=VSS}
C {devices/lab_pin.sym} 20 480 2 0 {name=l_MNO2_b lab=VSS}
N 20 420 60 420 {lab=VSS}
C {devices/lab_pin.sym} 60 420 2 0 {name=l_MNO2_w lab=VSS}
T {MNO2 8u/2u: output 2, as MNO1} -60 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 420 0 0 {name=MNO3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 630 420 590 420 {lab=N1}
C {devices/lab_pin.sym} 590 420 0 0 {name=l_MNO3_g lab=N1}
N 670 390 670 360 {lab=IB3}
C {devices/lab_pin.sym} 670 360 2 0 {name=l_MNO3_t lab=IB3}
N 670 450 670 480 {lab=VSS}
C {devices/lab_pin.sym} 670 480 2 0 {name=l_MNO3_b lab=VSS}
N 670 420 710 420 {lab=VSS}
C {devices/lab_pin.sym} 710 420 2 0 {name=l_MNO3_w lab=VSS}
T {MNO3 8u/2u: output 3, as MNO1} 590 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=MPEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1280 420 1240 420 {lab=EN}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l_MPEN_g lab=EN}
N 1320 390 1320 360 {lab=VCTL}
C {devices/lab_pin.sym} 1320 360 2 0 {name=l_MPEN_t lab=VCTL}
N 1320 450 1320 480 {lab=P}
C {devices/lab_pin.sym} 1320 480 2 0 {name=l_MPEN_b lab=P}
N 1320 420 1360 420 {lab=VCTL}
C {devices/lab_pin.sym} 1360 420 2 0 {name=l_MPEN_w lab=VCTL}
T {MPEN 0.5u/0.13u: EN low: P to VCTL, core off
(a switch: minimum size)} 1240 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 420 0 0 {name=MNEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1930 420 1890 420 {lab=ENB}
C {devices/lab_pin.sym} 1890 420 0 0 {name=l_MNEN_g lab=ENB}
N 1970 390 1970 360 {lab=N1}
C {devices/lab_pin.sym} 1970 360 2 0 {name=l_MNEN_t lab=N1}
N 1970 450 1970 480 {lab=VSS}
C {devices/lab_pin.sym} 1970 480 2 0 {name=l_MNEN_b lab=VSS}
N 1970 420 2010 420 {lab=VSS}
C {devices/lab_pin.sym} 2010 420 2 0 {name=l_MNEN_w lab=VSS}
T {MNEN 0.5u/0.13u: EN low: N1 to VSS
(a switch: minimum size)} 1890 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 420 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2580 420 2540 420 {lab=EN}
C {devices/lab_pin.sym} 2540 420 0 0 {name=l_MPI_g lab=EN}
N 2620 390 2620 360 {lab=VCTL}
C {devices/lab_pin.sym} 2620 360 2 0 {name=l_MPI_t lab=VCTL}
N 2620 450 2620 480 {lab=ENB}
C {devices/lab_pin.sym} 2620 480 2 0 {name=l_MPI_b lab=ENB}
N 2620 420 2660 420 {lab=VCTL}
C {devices/lab_pin.sym} 2660 420 2 0 {name=l_MPI_w lab=VCTL}
T {MPI 1u/0.13u: EN inverter, P 2 x N
for a mid-rail threshold} 2540 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 420 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3230 420 3190 420 {lab=EN}
C {devices/lab_pin.sym} 3190 420 0 0 {name=l_MNI_g lab=EN}
N 3270 390 3270 360 {lab=ENB}
C {devices/lab_pin.sym} 3270 360 2 0 {name=l_MNI_t lab=ENB}
N 3270 450 3270 480 {lab=VSS}
C {devices/lab_pin.sym} 3270 480 2 0 {name=l_MNI_b lab=VSS}
N 3270 420 3310 420 {lab=VSS}
C {devices/lab_pin.sym} 3310 420 2 0 {name=l_MNI_w lab=VSS}
T {MNI 0.5u/0.13u: EN inverter} 3190 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPS
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 840 -60 840 {lab=ENB}
C {devices/lab_pin.sym} -60 840 0 0 {name=l_MPS_g lab=ENB}
N 20 810 20 780 {lab=VCTL}
C {devices/lab_pin.sym} 20 780 2 0 {name=l_MPS_t lab=VCTL}
N 20 870 20 900 {lab=ST}
C {devices/lab_pin.sym} 20 900 2 0 {name=l_MPS_b lab=ST}
N 20 840 60 840 {lab=VCTL}
C {devices/lab_pin.sym} 60 840 2 0 {name=l_MPS_w lab=VCTL}
T {MPS 0.5u/10u: start-up pull-up, 1.7 uA at tt
(EN high): ST high in about 10 ns;
the steady 1.7 uA goes into MNS2} -60 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 840 0 0 {name=MNS2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 630 840 590 840 {lab=N1}
C {devices/lab_pin.sym} 590 840 0 0 {name=l_MNS2_g lab=N1}
N 670 810 670 780 {lab=ST}
C {devices/lab_pin.sym} 670 780 2 0 {name=l_MNS2_t lab=ST}
N 670 870 670 900 {lab=VSS}
C {devices/lab_pin.sym} 670 900 2 0 {name=l_MNS2_b lab=VSS}
N 670 840 710 840 {lab=VSS}
C {devices/lab_pin.sym} 710 840 2 0 {name=l_MNS2_w lab=VSS}
T {MNS2 8u/2u: senses N1; L=2u to copy MN1,
2 x MN1 sinks 2 x the branch
against MPS: ST low
in steady state (20-30 mV
at every corner)} 590 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=MNSD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 840 1240 840 {lab=ENB}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l_MNSD_g lab=ENB}
N 1320 810 1320 780 {lab=ST}
C {devices/lab_pin.sym} 1320 780 2 0 {name=l_MNSD_t lab=ST}
N 1320 870 1320 900 {lab=VSS}
C {devices/lab_pin.sym} 1320 900 2 0 {name=l_MNSD_b lab=VSS}
N 1320 840 1360 840 {lab=VSS}
C {devices/lab_pin.sym} 1360 840 2 0 {name=l_MNSD_w lab=VSS}
T {MNSD 0.5u/0.13u: EN low: ST to VSS
(a switch: minimum size)} 1240 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 840 0 0 {name=MNS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1930 840 1890 840 {lab=ST}
C {devices/lab_pin.sym} 1890 840 0 0 {name=l_MNS_g lab=ST}
N 1970 810 1970 780 {lab=P}
C {devices/lab_pin.sym} 1970 780 2 0 {name=l_MNS_t lab=P}
N 1970 870 1970 900 {lab=N1}
C {devices/lab_pin.sym} 1970 900 2 0 {name=l_MNS_b lab=N1}
N 1970 840 2010 840 {lab=VSS}
C {devices/lab_pin.sym} 2010 840 2 0 {name=l_MNS_w lab=VSS}
T {MNS 1u/0.5u: start-up injector P -> N1 while ST
is high: pulls P down and N1 up
together, 90 % in about 25 ns;
VGS about -0.24 V in steady state} 1890 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=MPD
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2580 840 2540 840 {lab=P}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l_MPD_g lab=P}
N 2620 810 2620 780 {lab=VCTL}
C {devices/lab_pin.sym} 2620 780 2 0 {name=l_MPD_t lab=VCTL}
N 2620 870 2620 900 {lab=DET}
C {devices/lab_pin.sym} 2620 900 2 0 {name=l_MPD_b lab=DET}
N 2620 840 2660 840 {lab=VCTL}
C {devices/lab_pin.sym} 2660 840 2 0 {name=l_MPD_w lab=VCTL}
T {MPD 1u/4u: timer source: 1/4 copy of MP2
(0.4 uA at tt), so the timer
follows the core current} 2540 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 840 0 0 {name=MCT
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3230 840 3190 840 {lab=DET}
C {devices/lab_pin.sym} 3190 840 0 0 {name=l_MCT_g lab=DET}
N 3270 810 3270 780 {lab=VSS}
C {devices/lab_pin.sym} 3270 780 2 0 {name=l_MCT_t lab=VSS}
N 3270 870 3270 900 {lab=VSS}
C {devices/lab_pin.sym} 3270 900 2 0 {name=l_MCT_b lab=VSS}
N 3270 840 3310 840 {lab=VSS}
C {devices/lab_pin.sym} 3310 840 2 0 {name=l_MCT_w lab=VSS}
T {MCT 4u/4u: CT, gate capacitance to VSS
(0.1-0.2 pF over the ramp): about 130 ns from
ST falling to the trip at tt; to VSS
so a VCTL ramp does not lift DET} 3190 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MNDS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 1260 -60 1260 {lab=ST}
C {devices/lab_pin.sym} -60 1260 0 0 {name=l_MNDS_g lab=ST}
N 20 1230 20 1200 {lab=DET}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l_MNDS_t lab=DET}
N 20 1290 20 1320 {lab=VSS}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l_MNDS_b lab=VSS}
N 20 1260 60 1260 {lab=VSS}
C {devices/lab_pin.sym} 60 1260 2 0 {name=l_MNDS_w lab=VSS}
T {MNDS 0.5u/0.13u: DET held low while ST is high
(start-up injecting or core off);
beats MPDF about 3:1} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1260 0 0 {name=MNDR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 630 1260 590 1260 {lab=ENB}
C {devices/lab_pin.sym} 590 1260 0 0 {name=l_MNDR_g lab=ENB}
N 670 1230 670 1200 {lab=DET}
C {devices/lab_pin.sym} 670 1200 2 0 {name=l_MNDR_t lab=DET}
N 670 1290 670 1320 {lab=VSS}
C {devices/lab_pin.sym} 670 1320 2 0 {name=l_MNDR_b lab=VSS}
N 670 1260 710 1260 {lab=VSS}
C {devices/lab_pin.sym} 710 1260 2 0 {name=l_MNDR_w lab=VSS}
T {MNDR 0.5u/0.13u: EN low: DET low (resets the
latch; beats MPDF about 3:1)} 590 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1260 0 0 {name=MNX
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 1260 1240 1260 {lab=DET}
C {devices/lab_pin.sym} 1240 1260 0 0 {name=l_MNX_g lab=DET}
N 1320 1230 1320 1200 {lab=X}
C {devices/lab_pin.sym} 1320 1200 2 0 {name=l_MNX_t lab=X}
N 1320 1290 1320 1320 {lab=VSS}
C {devices/lab_pin.sym} 1320 1320 2 0 {name=l_MNX_b lab=VSS}
N 1320 1260 1360 1260 {lab=VSS}
C {devices/lab_pin.sym} 1360 1260 2 0 {name=l_MNX_w lab=VSS}
T {MNX 0.3u/2u: long-L inverter on the slow
DET ramp: trips near VCTL/2
with a few uA of crossover} 1240 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1260 0 0 {name=MPX
l=2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1930 1260 1890 1260 {lab=DET}
C {devices/lab_pin.sym} 1890 1260 0 0 {name=l_MPX_g lab=DET}
N 1970 1230 1970 1200 {lab=VCTL}
C {devices/lab_pin.sym} 1970 1200 2 0 {name=l_MPX_t lab=VCTL}
N 1970 1290 1970 1320 {lab=X}
C {devices/lab_pin.sym} 1970 1320 2 0 {name=l_MPX_b lab=X}
N 1970 1260 2010 1260 {lab=VCTL}
C {devices/lab_pin.sym} 2010 1260 2 0 {name=l_MPX_w lab=VCTL}
T {MPX 0.6u/2u: long-L inverter, P 2 x N
for a mid-rail trip} 1890 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1260 0 0 {name=MPDF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2580 1260 2540 1260 {lab=X}
C {devices/lab_pin.sym} 2540 1260 0 0 {name=l_MPDF_g lab=X}
N 2620 1230 2620 1200 {lab=VCTL}
C {devices/lab_pin.sym} 2620 1200 2 0 {name=l_MPDF_t lab=VCTL}
N 2620 1290 2620 1320 {lab=DET}
C {devices/lab_pin.sym} 2620 1320 2 0 {name=l_MPDF_b lab=DET}
N 2620 1260 2660 1260 {lab=VCTL}
C {devices/lab_pin.sym} 2660 1260 2 0 {name=l_MPDF_w lab=VCTL}
T {MPDF 0.3u/0.13u: feedback: once X falls it pulls
DET to VCTL, X snaps and DET
latches (Schmitt action)} 2540 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 1260 0 0 {name=MPI1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3230 1260 3190 1260 {lab=X}
C {devices/lab_pin.sym} 3190 1260 0 0 {name=l_MPI1_g lab=X}
N 3270 1230 3270 1200 {lab=VCTL}
C {devices/lab_pin.sym} 3270 1200 2 0 {name=l_MPI1_t lab=VCTL}
N 3270 1290 3270 1320 {lab=XB}
C {devices/lab_pin.sym} 3270 1320 2 0 {name=l_MPI1_b lab=XB}
N 3270 1260 3310 1260 {lab=VCTL}
C {devices/lab_pin.sym} 3310 1260 2 0 {name=l_MPI1_w lab=VCTL}
T {MPI1 0.6u/0.13u: inverter: sharpens X} 3190 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MNI1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 1680 -60 1680 {lab=X}
C {devices/lab_pin.sym} -60 1680 0 0 {name=l_MNI1_g lab=X}
N 20 1650 20 1620 {lab=XB}
C {devices/lab_pin.sym} 20 1620 2 0 {name=l_MNI1_t lab=XB}
N 20 1710 20 1740 {lab=VSS}
C {devices/lab_pin.sym} 20 1740 2 0 {name=l_MNI1_b lab=VSS}
N 20 1680 60 1680 {lab=VSS}
C {devices/lab_pin.sym} 60 1680 2 0 {name=l_MNI1_w lab=VSS}
T {MNI1 0.3u/0.13u: inverter: sharpens X} -60 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1680 0 0 {name=MPN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 630 1680 590 1680 {lab=XB}
C {devices/lab_pin.sym} 590 1680 0 0 {name=l_MPN1_g lab=XB}
N 670 1650 670 1620 {lab=VCTL}
C {devices/lab_pin.sym} 670 1620 2 0 {name=l_MPN1_t lab=VCTL}
N 670 1710 670 1740 {lab=BOKB}
C {devices/lab_pin.sym} 670 1740 2 0 {name=l_MPN1_b lab=BOKB}
N 670 1680 710 1680 {lab=VCTL}
C {devices/lab_pin.sym} 710 1680 2 0 {name=l_MPN1_w lab=VCTL}
T {MPN1 0.6u/0.13u: NAND(XB, EN):
EN low takes BOK low at once} 590 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1680 0 0 {name=MPN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1280 1680 1240 1680 {lab=EN}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l_MPN2_g lab=EN}
N 1320 1650 1320 1620 {lab=VCTL}
C {devices/lab_pin.sym} 1320 1620 2 0 {name=l_MPN2_t lab=VCTL}
N 1320 1710 1320 1740 {lab=BOKB}
C {devices/lab_pin.sym} 1320 1740 2 0 {name=l_MPN2_b lab=BOKB}
N 1320 1680 1360 1680 {lab=VCTL}
C {devices/lab_pin.sym} 1360 1680 2 0 {name=l_MPN2_w lab=VCTL}
T {MPN2 0.6u/0.13u: NAND} 1240 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1680 0 0 {name=MNN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1930 1680 1890 1680 {lab=XB}
C {devices/lab_pin.sym} 1890 1680 0 0 {name=l_MNN1_g lab=XB}
N 1970 1650 1970 1620 {lab=BOKB}
C {devices/lab_pin.sym} 1970 1620 2 0 {name=l_MNN1_t lab=BOKB}
N 1970 1710 1970 1740 {lab=NA}
C {devices/lab_pin.sym} 1970 1740 2 0 {name=l_MNN1_b lab=NA}
N 1970 1680 2010 1680 {lab=VSS}
C {devices/lab_pin.sym} 2010 1680 2 0 {name=l_MNN1_w lab=VSS}
T {MNN1 0.6u/0.13u: NAND, series pair
as wide as the PMOS} 1890 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1680 0 0 {name=MNN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2580 1680 2540 1680 {lab=EN}
C {devices/lab_pin.sym} 2540 1680 0 0 {name=l_MNN2_g lab=EN}
N 2620 1650 2620 1620 {lab=NA}
C {devices/lab_pin.sym} 2620 1620 2 0 {name=l_MNN2_t lab=NA}
N 2620 1710 2620 1740 {lab=VSS}
C {devices/lab_pin.sym} 2620 1740 2 0 {name=l_MNN2_b lab=VSS}
N 2620 1680 2660 1680 {lab=VSS}
C {devices/lab_pin.sym} 2660 1680 2 0 {name=l_MNN2_w lab=VSS}
T {MNN2 0.6u/0.13u: NAND} 2540 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 1680 0 0 {name=MPBO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3230 1680 3190 1680 {lab=BOKB}
C {devices/lab_pin.sym} 3190 1680 0 0 {name=l_MPBO_g lab=BOKB}
N 3270 1650 3270 1620 {lab=VCTL}
C {devices/lab_pin.sym} 3270 1620 2 0 {name=l_MPBO_t lab=VCTL}
N 3270 1710 3270 1740 {lab=BOK}
C {devices/lab_pin.sym} 3270 1740 2 0 {name=l_MPBO_b lab=BOK}
N 3270 1680 3310 1680 {lab=VCTL}
C {devices/lab_pin.sym} 3310 1680 2 0 {name=l_MPBO_w lab=VCTL}
T {MPBO 1u/0.13u: BOK driver: edge about
0.1 ns into 5 fF} 3190 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNBO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 2100 -60 2100 {lab=BOKB}
C {devices/lab_pin.sym} -60 2100 0 0 {name=l_MNBO_g lab=BOKB}
N 20 2070 20 2040 {lab=BOK}
C {devices/lab_pin.sym} 20 2040 2 0 {name=l_MNBO_t lab=BOK}
N 20 2130 20 2160 {lab=VSS}
C {devices/lab_pin.sym} 20 2160 2 0 {name=l_MNBO_b lab=VSS}
N 20 2100 60 2100 {lab=VSS}
C {devices/lab_pin.sym} 60 2100 2 0 {name=l_MNBO_w lab=VSS}
T {MNBO 0.5u/0.13u: BOK driver} -60 2185 0 0 0.2 0.2 {}
