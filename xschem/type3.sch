v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=FB}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=FBN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VC}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {type3: Type-III compensation network (rsil, cap_cmim). FB -> R1 || (R3+C3) -> FBN -> ota INN; feedback C2 || (R2+C1) from FBN to VC.} -420 200 0 0 0.3 0.3 {}
T {Values: R1 = Rbottom = 50 kohm (100 kohm divider, 10 uA at 1.0 V), R3 = 1.34 kohm, C3 = 18.3 pF, R2 = 24.3 kohm, C1 = 21.9 pF, C2 = 0.41 pF.} -420 230 0 0 0.3 0.3 {}
T {Zeros: R2*C1 = 300 kHz, (R1+R3)*C3 = 170 kHz; poles: R3*C3 = 6.5 MHz, R2*C2 = 16 MHz. The ramp's swing tracks rsil times cap_cmim, so the crossover stays near 1.1 MHz while these move about 2.2:1 over corners and temperature. The integrator's zero sits high because the start-up's end of ramp leaves a tail at R2*C1; the C3 zero sits low for phase.} -420 260 0 0 0.3 0.3 {}
T {Mid-band: |VC/FB| = R2*2*pi*f*C3 about 2.8 at 1 MHz; high-frequency gain R2/R3 = 18. Poles higher than 6.5 MHz cost the ota's own loop its margin (ea bench).} -420 290 0 0 0.3 0.3 {}
T {R1 and Rbottom are equal separate unit resistors drawn side by side (ratio match). rsil w=0.5u: 7 ohm/sq, l = (R - 18 ohm)*0.51u/7.} -420 320 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=3641e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -60 {lab=FB}
C {devices/lab_pin.sym} 0 -60 2 0 {name=l_R1_0_-30 lab=FB}
N 0 30 0 60 {lab=FBN}
C {devices/lab_pin.sym} 0 60 2 0 {name=l_R1_0_30 lab=FBN}
T {R1 = 50 kohm rsil: top of the FB divider, matched unit with RBOT} -60 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RBOT
w=0.5e-6
l=3641e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -30 400 -60 {lab=FBN}
C {devices/lab_pin.sym} 400 -60 2 0 {name=l_RBOT_400_-30 lab=FBN}
N 400 30 400 60 {lab=VSS}
C {devices/lab_pin.sym} 400 60 2 0 {name=l_RBOT_400_30 lab=VSS}
T {Rbottom = 50 kohm rsil, same unit as R1: FBN = FB/2 = 0.5 V at FB 1.0 V} 340 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=R3
w=0.5e-6
l=96.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 -30 800 -60 {lab=FB}
C {devices/lab_pin.sym} 800 -60 2 0 {name=l_R3_800_-30 lab=FB}
N 800 30 800 60 {lab=N3}
C {devices/lab_pin.sym} 800 60 2 0 {name=l_R3_800_30 lab=N3}
T {R3 = 1.34 kohm: pole R3*C3 at 6.5 MHz} 740 95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3
model=cap_cmim
w=78e-6
l=78e-6
m=2
spiceprefix=X
}
N 1200 -30 1200 -60 {lab=N3}
C {devices/lab_pin.sym} 1200 -60 2 0 {name=l_C3_1200_-30 lab=N3}
N 1200 30 1200 60 {lab=FBN}
C {devices/lab_pin.sym} 1200 60 2 0 {name=l_C3_1200_30 lab=FBN}
T {C3 = 18.3 pF (2 x 78 um square): zero (R1+R3)*C3 at 170 kHz} 1140 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=R2
w=0.5e-6
l=1766e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 1600 -30 1600 -60 {lab=FBN}
C {devices/lab_pin.sym} 1600 -60 2 0 {name=l_R2_1600_-30 lab=FBN}
N 1600 30 1600 60 {lab=N2}
C {devices/lab_pin.sym} 1600 60 2 0 {name=l_R2_1600_30 lab=N2}
T {R2 = 24.3 kohm: mid-band gain, crossover about 1.1 MHz at modulator gain 6.7} 1540 95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1
model=cap_cmim
w=85.3e-6
l=85.3e-6
m=2
spiceprefix=X
}
N 2000 -30 2000 -60 {lab=N2}
C {devices/lab_pin.sym} 2000 -60 2 0 {name=l_C1_2000_-30 lab=N2}
N 2000 30 2000 60 {lab=VC}
C {devices/lab_pin.sym} 2000 60 2 0 {name=l_C1_2000_30 lab=VC}
T {C1 = 21.9 pF (2 x 85.3 um square): zero R2*C1 at 300 kHz} 1940 95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2
model=cap_cmim
w=16.5e-6
l=16.5e-6
m=1
spiceprefix=X
}
N 0 270 0 240 {lab=FBN}
C {devices/lab_pin.sym} 0 240 2 0 {name=l_C2_0_270 lab=FBN}
N 0 330 0 360 {lab=VC}
C {devices/lab_pin.sym} 0 360 2 0 {name=l_C2_0_330 lab=VC}
T {C2 = 0.41 pF: pole R2*C2 at 16 MHz} -60 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 0 0 0 {name=Cw_FBN
value=3.5f
m=1
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l_Cw_FBN_t lab=FBN}
C {devices/lab_pin.sym} 620 30 2 0 {name=l_Cw_FBN_b lab=VSS}
T {wire load
estimate} 635 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 1020 0 0 0 {name=Cw_N3
value=2f
m=1
}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l_Cw_N3_t lab=N3}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l_Cw_N3_b lab=VSS}
T {wire load
estimate} 1035 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 1820 0 0 0 {name=Cw_N2
value=2f
m=1
}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l_Cw_N2_t lab=N2}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l_Cw_N2_b lab=VSS}
T {wire load
estimate} 1835 -20 0 0 0.12 0.12 {}
T {Wire load estimates (Cw_NET) on the network's own nodes: 1 fF a net plus 0.5 fF a device pin on it, to VSS.} -420 350 0 0 0.25 0.25 {}
