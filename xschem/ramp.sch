v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp: 20 MHz sawtooth for the PWM comparator. RAMP rises with a constant current I from the valley VV = 5/12 VCTL; RST, about 5 ns from each CLK rise, returns it to VV.} -560 -960 0 0 0.30 0.30 {}
T {Swing = I*T/CR with I = 2*CS2*f*VA (MPC takes twice MPV's current) and VA = VMID*k/(1+k), k = RA*CS1*f: the swing follows VIN through VMID
and about the 0.8th power of rsil times cap_cmim, as the Type-III network's time constants do, so the loop's crossover stays near 1.1 MHz over corners
and temperature. About 0.33 V at tt, 0.21 V at ff, -20 C, VIN 2.0 V and 0.48 V at ss, 85 C, VIN 2.4 V.} -560 -925 0 0 0.30 0.30 {}
T {All of I returns to VV (through CR at each reset, or through MSW while held); MNS sinks a matched copy, so VV carries no net current whether CLK runs or not. The buffer MB1-MB4 only trims the mismatch: the valley is at its level from the first cycle.} -560 -855 0 0 0.30 0.30 {}
T {No RST for about 110 ns (T2): MSW stays on, RAMP waits at VV, and VS sees RH in place of CS2. No RST for about 200 ns (T): CLKOK low.
The timers run on IB through A2, so they keep time with CLK stopped. About 37 uA from VCTL at 1.2 V, the 4.4 uA of IB included.} -560 -820 0 0 0.30 0.30 {}
C {devices/iopin.sym} -560 -460 0 0 {name=p1 lab=VCTL}
C {devices/iopin.sym} -560 460 0 0 {name=p2 lab=VSS}
T {valley reference VV} -520 -445 0 0 0.30 0.30 {}
T {ramp current from VMID, CS1 and CS2} 900 -445 0 0 0.30 0.30 {}
T {ramp and matched sink} 3650 -445 0 0 0.30 0.30 {}
C {sg13g2_pr/rhigh.sym} -300 -270 0 0 {name=RD1
w=0.5e-6
l=236.6e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} -300 100 0 0 {name=RD2
w=0.5e-6
l=169e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
T {RD1, RD2 rhigh 0.5u, 7:5 units
of 33.8u: 1 uA, VV0 = 5/12 VCTL} -540 -400 0 0 0.20 0.20 {}
N -300 -300 -300 -460 {lab=VCTL}
N -300 -240 -300 -170 {lab=}
N -300 -170 -300 70 {lab=}
N -300 130 -300 460 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -60 -280 0 0 {name=CV0T
model=cap_cmim
w=10.5e-6
l=10.5e-6
m=5
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -60 -100 0 0 {name=CV0B
model=cap_cmim
w=10.5e-6
l=10.5e-6
m=7
spiceprefix=X
}
T {CV0T 5 and CV0B 7 x 10.5u^2: 2 pF split
5:7 like the divider, VV0 follows VCTL} -45 -425 0 0 0.20 0.20 {}
N -60 -310 -60 -460 {lab=VCTL}
N -60 -250 -60 -170 {lab=}
N -60 -130 -60 -170 {lab=}
N -60 -70 -60 460 {lab=VSS}
N -300 -170 -160 -170 {lab=VV0}
N -160 -170 -60 -170 {lab=VV0}
N -60 -170 40 -170 {lab=VV0}
C {devices/lab_wire.sym} -300 -170 0 0 {name=l3 sig_type=std_logic lab=VV0}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -270 0 1 {name=MB3
l=8u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 160 -270 160 -300 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -270 0 0 {name=MB4
l=8u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 -270 440 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=MB1
l=4u
w=32u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -60 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -60 0 1 {name=MB2
l=4u
w=32u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {MB3/MB4 4u/8u: mirror,
IB/2 each} 230 -390 0 0 0.20 0.20 {}
T {MB1/MB2 32u/4u: weak inversion and long L
(low Vth): TN keeps 0.2 V at ss_cold;
gm 60 uS: 1 % mismatch of MNS = 0.4 mV} 330 160 0 0 0.20 0.20 {}
N 160 -300 160 -460 {lab=VCTL}
N 440 -300 440 -460 {lab=VCTL}
N 200 -270 300 -270 {lab=A2}
N 300 -270 400 -270 {lab=A2}
N 160 -240 160 -200 {lab=A2}
N 160 -200 160 -90 {lab=A2}
N 160 -200 300 -200 {lab=A2}
N 300 -200 300 -270 {lab=A2}
C {devices/lab_wire.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=A2}
N 40 -170 40 -60 {lab=VV0}
N 40 -60 120 -60 {lab=VV0}
N 440 -240 440 -170 {lab=VV}
N 440 -170 440 -90 {lab=VV}
N 440 -170 520 -170 {lab=VV}
N 520 -170 520 -60 {lab=VV}
N 520 -60 480 -60 {lab=VV}
N 160 -30 160 10 {lab=TN}
N 160 10 300 10 {lab=TN}
N 300 10 440 10 {lab=TN}
N 440 10 440 -30 {lab=TN}
N 300 10 300 330 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 620 -270 0 0 {name=CVT
model=cap_cmim
w=33.3e-6
l=33.3e-6
m=5
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 -80 0 0 {name=CVB
model=cap_cmim
w=33.3e-6
l=33.3e-6
m=7
spiceprefix=X
}
T {CVT 5 and CVB 7 x 33.3u^2: 20 pF, 5:7 so VV
follows VCTL at once; the 0.1 pC of
each reset moves VV by 5 mV} 560 30 0 0 0.20 0.20 {}
N 620 -300 620 -460 {lab=VCTL}
N 620 -240 620 -170 {lab=}
N 720 -110 720 -170 {lab=}
N 720 -50 720 460 {lab=VSS}
N 520 -170 620 -170 {lab=VV}
N 620 -170 720 -170 {lab=VV}
N 720 -170 820 -170 {lab=VV}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l9 sig_type=std_logic lab=VV}
C {devices/iopin.sym} 920 -400 0 0 {name=p_vmid lab=VMID}
N 920 -400 1000 -400 {lab=VMID}
N 1000 -400 1000 -380 {lab=VMID}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -350 0 0 {name=MSA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 -350 1000 -380 {lab=VMID}
C {devices/lab_pin.sym} 960 -350 0 0 {name=l103 sig_type=std_logic lab=RSTB}
T {MSA 4u: charges CS1 to VMID
during RST in 0.5 ns; its well at
VMID keeps VMID off VCTL when
VCTL is absent} 1080 -425 0 0 0.20 0.20 {}
N 1000 -320 1000 -280 {lab=P}
N 1000 -280 1000 -180 {lab=P}
N 1000 -280 1070 -280 {lab=P}
N 1070 -280 1140 -280 {lab=P}
N 1140 -280 1140 -260 {lab=P}
C {devices/lab_wire.sym} 1070 -280 0 0 {name=l104 sig_type=std_logic lab=P}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=CS1
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
N 1000 -120 1000 460 {lab=VSS}
T {CS1 11.5u^2 = 0.2 pF:
3.6 uA from VMID} 1015 -100 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -230 0 0 {name=MSB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l105 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1140 -230 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {MSB 2u: shares CS1
onto VA while CLK is low} 1215 -275 0 0 0.20 0.20 {}
N 1140 -200 1140 -190 {lab=VA}
N 1140 -190 1220 -190 {lab=VA}
N 1220 -190 1310 -190 {lab=VA}
N 1310 -190 1400 -190 {lab=VA}
N 1400 -190 1500 -190 {lab=VA}
C {devices/lab_wire.sym} 1310 -190 0 0 {name=l107 sig_type=std_logic lab=VA}
N 1220 -190 1220 -30 {lab=VA}
C {sg13g2_pr/cap_cmim.sym} 1220 0 0 0 {name=CA
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
N 1220 30 1220 460 {lab=VSS}
T {CA 44.7u^2 = 3 pF: 55 mV
ripple, settles in 0.2 us} 1235 45 0 0 0.20 0.20 {}
N 1400 -190 1400 350 {lab=VA}
C {sg13g2_pr/rsil.sym} 1400 380 0 0 {name=RA
w=0.5e-6
l=4042e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 1400 410 1400 460 {lab=VSS}
T {RA rsil 0.5u x 4042u =
55.5 kohm: k = 0.22,
VA = 0.21 V at tt} 1245 250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -330 0 0 {name=MA0
l=8u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1640 -330 1640 -360 {lab=}
T {MA0 2 x 4u/8u: tail 2 IB from MBI (6.8 uA
at ss_cold, TL 0.84 V), there as soon as IB is:
the ramp has its swing about 0.2 us after EN} 1670 -440 0 0 0.20 0.20 {}
N 1640 -360 1640 -460 {lab=VCTL}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l10 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -190 0 0 {name=MA1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -190 2 0 {name=l11 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -190 0 1 {name=MA2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -190 0 0 {name=l12 sig_type=std_logic lab=VCTL}
N 1640 -300 1640 -250 {lab=TL}
N 1540 -220 1540 -250 {lab=TL}
N 1540 -250 1640 -250 {lab=TL}
N 1640 -250 1740 -250 {lab=TL}
N 1740 -250 1740 -220 {lab=TL}
C {devices/lab_wire.sym} 1640 -250 2 0 {name=l13 sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 90 0 1 {name=MA3
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1540 90 1540 120 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 90 0 0 {name=MA4
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1740 90 1740 120 {lab=}
T {MA3/MA4 3u/8u: mirror load,
A1 near GI: small systematic offset} 1560 170 0 0 0.20 0.20 {}
N 1540 120 1540 460 {lab=VSS}
N 1740 120 1740 460 {lab=VSS}
N 1540 -160 1540 20 {lab=A1}
N 1540 20 1540 60 {lab=A1}
N 1580 90 1640 90 {lab=A1}
N 1640 90 1700 90 {lab=A1}
N 1540 20 1640 20 {lab=A1}
N 1640 20 1640 90 {lab=A1}
C {devices/lab_wire.sym} 1640 20 2 0 {name=l15 sig_type=std_logic lab=A1}
N 1740 -160 1740 -60 {lab=GI}
N 1740 -60 1740 60 {lab=GI}
T {MA1/MA2 8u/4u: VA against VS
at 0.13-0.30 V} 1300 -355 0 0 0.20 0.20 {}
N 1740 -60 1800 -60 {lab=GI}
N 1800 -60 1880 -60 {lab=GI}
N 1880 -60 2080 -60 {lab=GI}
C {devices/lab_wire.sym} 1800 -60 0 0 {name=l108 sig_type=std_logic lab=GI}
N 1880 -60 1880 200 {lab=GI}
C {sg13g2_pr/rppd.sym} 1880 230 0 0 {name=RC
w=0.5e-6
l=385e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1880 260 1880 290 {lab=GC}
N 1880 290 1880 320 {lab=GC}
C {devices/lab_wire.sym} 1880 290 0 0 {name=l109 sig_type=std_logic lab=GC}
C {sg13g2_pr/cap_cmim.sym} 1880 350 0 0 {name=CC
model=cap_cmim
w=28.2e-6
l=28.2e-6
m=1
spiceprefix=X
}
N 1880 380 1880 460 {lab=VSS}
T {RC rppd 200 kohm, CC 1.2 pF:
zero at 0.7 MHz; rppd holds
it over corners} 1895 80 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -60 0 0 {name=MNI
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -60 2120 -30 {lab=VSS}
N 2120 -30 2120 460 {lab=VSS}
T {MNI 2u/2u: GI 0.2-0.4 V
keeps MA2 saturated} 2135 0 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -330 0 1 {name=MPM
l=4u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -330 2120 -360 {lab=VCTL}
N 2120 -360 2120 -460 {lab=VCTL}
T {MPM 4 x 2u/4u: diode,
unit of the PMOS mirror} 1960 -425 0 0 0.20 0.20 {}
N 2120 -300 2120 -220 {lab=PM}
N 2120 -220 2120 -90 {lab=PM}
N 2120 -220 2170 -220 {lab=PM}
N 2170 -220 2220 -220 {lab=PM}
N 2220 -220 2220 -250 {lab=PM}
N 2220 -250 2220 -330 {lab=PM}
N 2160 -330 2220 -330 {lab=PM}
N 2220 -330 2340 -330 {lab=PM}
C {devices/lab_wire.sym} 2170 -220 0 0 {name=l110 sig_type=std_logic lab=PM}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -330 0 0 {name=MPV
l=4u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -330 2380 -360 {lab=VCTL}
N 2380 -360 2380 -460 {lab=VCTL}
T {MPV 2 x 2u/4u: I/2 into VS} 2395 -425 0 0 0.20 0.20 {}
N 2380 -300 2380 -190 {lab=VS}
N 2380 -190 2380 60 {lab=VS}
N 1780 -190 1900 -190 {lab=VS}
N 1900 -190 2380 -190 {lab=VS}
C {devices/lab_wire.sym} 1900 -190 0 0 {name=l111 sig_type=std_logic lab=VS}
N 2380 60 2480 60 {lab=VS}
N 2480 60 2700 60 {lab=VS}
N 2700 60 2840 60 {lab=VS}
N 2480 60 2480 120 {lab=VS}
C {sg13g2_pr/cap_cmim.sym} 2480 150 0 0 {name=CH
model=cap_cmim
w=57.6e-6
l=57.6e-6
m=1
spiceprefix=X
}
N 2480 180 2480 460 {lab=VSS}
T {CH 57.6u^2 = 5 pF:
VS ripple 22 mV} 2495 190 0 0 0.20 0.20 {}
N 2700 60 2700 120 {lab=VS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 150 0 0 {name=MVR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 150 0 0 {name=l112 sig_type=std_logic lab=T2Q}
C {devices/lab_pin.sym} 2700 150 2 0 {name=l113 sig_type=std_logic lab=VSS}
N 2700 180 2700 205 {lab=RH}
N 2700 205 2700 230 {lab=RH}
C {devices/lab_wire.sym} 2700 205 0 0 {name=l114 sig_type=std_logic lab=RH}
C {sg13g2_pr/rhigh.sym} 2700 260 0 0 {name=RH
w=0.5e-6
l=59e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 2700 290 2700 460 {lab=VSS}
T {MVR, RH rhigh 80 kohm:
DC path for VS at power-up
and while CLK stops} 2715 320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -10 0 0 {name=MSD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -10 0 0 {name=l115 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2840 -10 2 0 {name=l116 sig_type=std_logic lab=VSS}
N 2840 20 2840 60 {lab=VS}
T {MSD 4u: settles CS2 within
the 4.2 ns RST at ff} 2600 -75 0 0 0.20 0.20 {}
N 2840 -40 2840 -120 {lab=Q}
N 2840 -120 2900 -120 {lab=Q}
N 2900 -120 2980 -120 {lab=Q}
N 2980 -120 3140 -120 {lab=Q}
C {devices/lab_wire.sym} 2900 -120 0 0 {name=l117 sig_type=std_logic lab=Q}
N 2980 -120 2980 -80 {lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -50 0 0 {name=MSC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 -50 0 0 {name=l118 sig_type=std_logic lab=CLKB}
N 2980 -50 2980 -20 {lab=VSS}
N 2980 -20 2980 460 {lab=VSS}
N 3140 -120 3140 -80 {lab=Q}
C {sg13g2_pr/cap_cmim.sym} 3140 -50 0 0 {name=CS2
model=cap_cmim
w=14.4e-6
l=14.4e-6
m=1
spiceprefix=X
}
N 3140 -20 3140 460 {lab=VSS}
T {CS2 14.4u^2 = 0.31 pF:
discharged while CLK is low,
shared with VS during RST:
VS sinks CS2*f*VS} 3155 0 0 0 0.20 0.20 {}
N 2220 -250 3280 -250 {lab=PM}
N 3280 -250 3280 -220 {lab=PM}
C {sg13g2_pr/rhigh.sym} 3280 -190 0 1 {name=RF
w=0.5e-6
l=36.8e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 3280 -160 3280 -100 {lab=PMF}
C {sg13g2_pr/cap_cmim.sym} 3400 -330 0 0 {name=CF
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X
}
N 3400 -360 3400 -460 {lab=VCTL}
N 3400 -300 3400 -100 {lab=PMF}
N 3280 -100 3400 -100 {lab=PMF}
N 3400 -100 3460 -100 {lab=PMF}
N 3460 -100 3540 -100 {lab=PMF}
N 3540 -100 3540 -330 {lab=PMF}
N 3540 -330 3580 -330 {lab=PMF}
C {devices/lab_wire.sym} 3460 -100 0 0 {name=l119 sig_type=std_logic lab=PMF}
T {RF rhigh 100 kohm, CF 0.5 pF:
PMF filtered (80 ns), so CS2's
ripple on PM stays out of
the ramp's slope} 3080 -345 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -330 0 0 {name=MPC
l=4u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 3620 -330 3620 -360 {lab=}
T {MPC 4 x 2u/4u from PMF: I into RAMP;
L=4u, weak inversion: saturated up to
1.0 V at VCTL 1.3 V (slope within 2.5 %)} 3650 -420 0 0 0.20 0.20 {}
N 3620 -360 3620 -460 {lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 60 0 0 {name=MSW
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 60 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {MSW 8u: reset switch, 2 kohm at
ss_cold, settles in 3 ns; RSTH falls
slowly, its charge goes to VV} 3400 150 0 0 0.20 0.20 {}
C {devices/lab_pin.sym} 3580 60 0 0 {name=l21 sig_type=std_logic lab=RSTH}
N 3620 -300 3620 -150 {lab=RAMP}
N 3620 -150 3620 30 {lab=RAMP}
C {devices/lab_pin.sym} 3620 90 2 0 {name=l22 sig_type=std_logic lab=VV}
C {sg13g2_pr/cap_cmim.sym} 3740 -60 0 0 {name=CR
model=cap_cmim
w=14.75e-6
l=14.75e-6
m=1
spiceprefix=X
}
T {CR 14.75u^2 = 0.33 pF: 0.38 pF
with the comparator and wire} 3700 30 0 0 0.20 0.20 {}
N 3740 -30 3740 460 {lab=VSS}
C {devices/capa.sym} 3860 -60 0 0 {name=Cw_RAMP
value=20f
m=1
}
T {wire load
estimate} 3880 -130 0 0 0.20 0.20 {}
N 3860 -30 3860 460 {lab=VSS}
N 3620 -150 3740 -150 {lab=RAMP}
N 3740 -150 3860 -150 {lab=RAMP}
N 3860 -150 3980 -150 {lab=RAMP}
N 3740 -90 3740 -150 {lab=RAMP}
N 3860 -90 3860 -150 {lab=RAMP}
C {devices/opin.sym} 3980 -150 2 0 {name=p23 lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -330 0 0 {name=MPS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4200 -330 4200 -360 {lab=}
T {MPS 1 unit: I/4 to MNSD} 4230 -420 0 0 0.20 0.20 {}
N 4200 -360 4200 -460 {lab=VCTL}
C {devices/lab_pin.sym} 4160 -330 0 0 {name=l24 sig_type=std_logic lab=PMF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 120 0 1 {name=MNSD
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4200 120 4200 150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 120 0 0 {name=MNS
l=16u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 4400 120 4400 150 {lab=}
T {MNSD 1u/16u, MNS 4 x: MNS sinks I from VV,
the charge each reset brings (1.4 % sigma)} 4140 240 0 0 0.20 0.20 {}
N 4200 150 4200 460 {lab=VSS}
N 4400 150 4400 460 {lab=VSS}
N 4200 -300 4200 40 {lab=NSD}
N 4200 40 4200 90 {lab=NSD}
N 4200 40 4300 40 {lab=NSD}
N 4300 40 4300 120 {lab=NSD}
N 4240 120 4300 120 {lab=NSD}
N 4300 120 4360 120 {lab=NSD}
C {devices/lab_wire.sym} 4300 40 2 0 {name=l25 sig_type=std_logic lab=NSD}
N 4400 90 4400 -20 {lab=VV}
C {devices/lab_pin.sym} 4400 -20 2 0 {name=l26 sig_type=std_logic lab=VV}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -330 0 0 {name=MPSS
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4600 -330 4600 -360 {lab=}
N 4600 -360 4600 -460 {lab=VCTL}
C {devices/lab_pin.sym} 4560 -330 0 0 {name=l_mpss_g sig_type=std_logic lab=PMF}
N 4600 -300 4600 -200 {lab=ISS}
N 4600 -200 4700 -200 {lab=ISS}
C {devices/opin.sym} 4700 -200 2 0 {name=p_iss lab=ISS}
T {MPSS half a unit of PMF: the soft
start's gap current follows the
ramp's current} 4630 -420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -330 0 0 {name=MPS2
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4900 -330 4900 -360 {lab=VCTL}
N 4900 -360 4900 -460 {lab=VCTL}
C {devices/lab_pin.sym} 4860 -330 0 0 {name=l120 sig_type=std_logic lab=A2}
T {MPS2, MTP 1u/8u on A2:
IB/8 each} 4930 -425 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 120 0 1 {name=MNSD2
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4900 120 4900 150 {lab=VSS}
N 4900 150 4900 460 {lab=VSS}
N 4900 -300 4900 40 {lab=NSD2}
N 4900 40 4900 90 {lab=NSD2}
N 4900 40 5000 40 {lab=NSD2}
N 5000 40 5000 120 {lab=NSD2}
N 4940 120 5000 120 {lab=NSD2}
N 5000 40 5060 40 {lab=NSD2}
C {devices/lab_pin.sym} 5060 40 2 0 {name=l121 sig_type=std_logic lab=NSD2}
T {MNSD2 1u/16u: NSD2
biases MXN and MHN} 4915 200 0 0 0.20 0.20 {}
N -560 -460 -300 -460 {lab=VCTL}
N -300 -460 -60 -460 {lab=VCTL}
N -60 -460 160 -460 {lab=VCTL}
N 160 -460 440 -460 {lab=VCTL}
N 440 -460 620 -460 {lab=VCTL}
N 620 -460 1640 -460 {lab=VCTL}
N 1640 -460 2120 -460 {lab=VCTL}
N 2120 -460 2380 -460 {lab=VCTL}
N 2380 -460 3400 -460 {lab=VCTL}
N 3400 -460 3620 -460 {lab=VCTL}
N 3620 -460 4200 -460 {lab=VCTL}
N 4200 -460 4600 -460 {lab=VCTL}
N 4600 -460 4900 -460 {lab=VCTL}
N 4900 -460 5100 -460 {lab=VCTL}
N -560 460 -300 460 {lab=VSS}
N -300 460 -60 460 {lab=VSS}
N -60 460 720 460 {lab=VSS}
N 720 460 1000 460 {lab=VSS}
N 1000 460 1220 460 {lab=VSS}
N 1220 460 1400 460 {lab=VSS}
N 1400 460 1540 460 {lab=VSS}
N 1540 460 1740 460 {lab=VSS}
N 1740 460 1880 460 {lab=VSS}
N 1880 460 2120 460 {lab=VSS}
N 2120 460 2480 460 {lab=VSS}
N 2480 460 2700 460 {lab=VSS}
N 2700 460 2980 460 {lab=VSS}
N 2980 460 3140 460 {lab=VSS}
N 3140 460 3740 460 {lab=VSS}
N 3740 460 3860 460 {lab=VSS}
N 3860 460 4200 460 {lab=VSS}
N 4200 460 4400 460 {lab=VSS}
N 4400 460 4900 460 {lab=VSS}
N 4900 460 5100 460 {lab=VSS}
T {RST: CLK and not (X discharged below VCTL/2)} -520 775 0 0 0.30 0.30 {}
T {hold and CLKOK} 1850 775 0 0 0.30 0.30 {}
C {devices/ipin.sym} -460 1120 0 0 {name=p27 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 1030 0 0 {name=MCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -240 1030 -240 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1210 0 0 {name=MCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -240 1210 -240 1240 {lab=}
N -240 1000 -240 760 {lab=VCTL}
N -240 1240 -240 1480 {lab=VSS}
N -240 1060 -240 1120 {lab=}
N -240 1120 -240 1180 {lab=}
N -280 1030 -280 1120 {lab=}
N -280 1120 -280 1210 {lab=}
T {CLK inverter
1u/0.5u} -330 1330 0 0 0.20 0.20 {}
N -460 1120 -280 1120 {lab=CLK}
N -240 1120 -120 1120 {lab=CLKB}
C {devices/lab_pin.sym} -120 1120 2 0 {name=l28 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1030 0 0 {name=MXP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 60 1030 60 1000 {lab=}
T {MXP 0.5u: precharges
X while CLK is low} 80 830 0 0 0.20 0.20 {}
N 60 1000 60 760 {lab=VCTL}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1210 0 0 {name=MXS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1210 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1370 0 0 {name=MXN
l=16u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 60 1370 60 1400 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1210 0 0 {name=MXV
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1210 2 0 {name=l31 sig_type=std_logic lab=VSS}
T {MXN 2 x 1u/16u: 1.1 uA; MXS/MXV 0.5u steer it
into X during RST, else to VCTL: MXN stays saturated} -250 1390 0 0 0.20 0.20 {}
N 60 1400 60 1480 {lab=VSS}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l32 sig_type=std_logic lab=RSTI}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 sig_type=std_logic lab=NSD2}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l34 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 260 1180 2 0 {name=l35 sig_type=std_logic lab=VCTL}
N 60 1240 60 1280 {lab=DN}
N 60 1280 60 1340 {lab=DN}
N 60 1280 260 1280 {lab=DN}
N 260 1280 260 1240 {lab=DN}
C {devices/lab_wire.sym} 60 1280 0 0 {name=l36 sig_type=std_logic lab=DN}
N 60 1060 60 1120 {lab=X}
N 60 1120 60 1180 {lab=X}
C {sg13g2_pr/cap_cmim.sym} 380 1160 0 0 {name=CX
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
T {CX 3.4 fF, with 6 fF of
gates and wire: X crosses
VCTL/2 5 ns after CLK} 400 1200 0 0 0.20 0.20 {}
N 380 1190 380 1480 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1230 0 0 {name=MXK
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 1230 540 1260 {lab=}
T {MXK 0.3u/1u: weak keeper,
holds X low once crossed} 420 840 0 0 0.20 0.20 {}
N 540 1260 540 1480 {lab=VSS}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l37 sig_type=std_logic lab=XB}
N 60 1120 380 1120 {lab=X}
N 380 1120 540 1120 {lab=X}
N 540 1120 640 1120 {lab=X}
N 380 1130 380 1120 {lab=X}
N 540 1200 540 1120 {lab=X}
C {devices/lab_wire.sym} 380 1120 0 0 {name=l38 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1030 0 0 {name=MXIP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 1030 680 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1210 0 0 {name=MXIN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 1210 680 1240 {lab=}
N 680 1000 680 760 {lab=VCTL}
N 680 1240 680 1480 {lab=VSS}
N 680 1060 680 1120 {lab=}
N 680 1120 680 1180 {lab=}
N 640 1030 640 1120 {lab=}
N 640 1120 640 1210 {lab=}
T {X inverter
0.6u/0.3u} 620 1330 0 0 0.20 0.20 {}
N 680 1120 780 1120 {lab=XB}
C {devices/lab_pin.sym} 780 1120 2 0 {name=l39 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 920 0 0 {name=MOP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 920 1000 890 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1030 0 0 {name=MOP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1030 2 0 {name=l40 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1210 0 0 {name=MON1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 1210 1000 1240 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1210 0 0 {name=MON2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1210 1180 1240 {lab=}
T {NOR, P 2u in series, N 0.5u:
RSTI = CLK and not XB} 960 1330 0 0 0.20 0.20 {}
N 1000 890 1000 760 {lab=VCTL}
N 1000 1240 1000 1480 {lab=VSS}
N 1180 1240 1180 1480 {lab=VSS}
C {devices/lab_pin.sym} 960 920 0 0 {name=l41 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 960 1210 0 0 {name=l43 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1140 1210 0 0 {name=l44 sig_type=std_logic lab=XB}
N 1000 950 1000 1000 {lab=NR1}
C {devices/lab_wire.sym} 1000 950 0 0 {name=l45 sig_type=std_logic lab=NR1}
N 1000 1060 1000 1120 {lab=RSTI}
N 1000 1120 1000 1180 {lab=RSTI}
N 1000 1120 1180 1120 {lab=RSTI}
N 1180 1120 1180 1180 {lab=RSTI}
N 1180 1120 1360 1120 {lab=RSTI}
C {devices/lab_wire.sym} 1180 1120 2 0 {name=l46 sig_type=std_logic lab=RSTI}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1030 0 0 {name=MBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1400 1030 1400 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1210 0 0 {name=MBN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1400 1210 1400 1240 {lab=}
N 1400 1000 1400 760 {lab=VCTL}
N 1400 1240 1400 1480 {lab=VSS}
N 1400 1060 1400 1120 {lab=}
N 1400 1120 1400 1180 {lab=}
N 1360 1030 1360 1120 {lab=}
N 1360 1120 1360 1210 {lab=}
N 1400 1120 1540 1120 {lab=RSTB}
C {devices/lab_wire.sym} 1400 1120 2 0 {name=l47 sig_type=std_logic lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1030 0 0 {name=MRP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 1030 1580 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1210 0 0 {name=MRN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 1210 1580 1240 {lab=}
N 1580 1000 1580 760 {lab=VCTL}
N 1580 1240 1580 1480 {lab=VSS}
N 1580 1060 1580 1120 {lab=}
N 1580 1120 1580 1180 {lab=}
N 1540 1030 1540 1120 {lab=}
N 1540 1120 1540 1210 {lab=}
T {RSTB and RST
drivers 2u/1u} 1340 1330 0 0 0.20 0.20 {}
N 1580 1120 1700 1120 {lab=RST}
C {devices/opin.sym} 1700 1120 2 0 {name=p48 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1030 0 0 {name=MHP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 1030 1920 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1210 0 0 {name=MHN
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 1210 1920 1240 {lab=}
T {MHP 1u precharges T2 during RST;
MHN 1u/16u (0.55 uA) and CT2 90 fF:
T2 falls to VCTL/2 110 ns after
the last RST} 1780 1330 0 0 0.20 0.20 {}
N 1920 1000 1920 760 {lab=VCTL}
N 1920 1240 1920 1480 {lab=VSS}
C {devices/lab_pin.sym} 1880 1030 0 0 {name=l49 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1880 1210 0 0 {name=l50 sig_type=std_logic lab=NSD2}
N 1920 1060 1920 1120 {lab=T2}
N 1920 1120 1920 1180 {lab=T2}
C {sg13g2_pr/cap_cmim.sym} 2040 1160 0 0 {name=CT2
model=cap_cmim
w=7.75e-6
l=7.75e-6
m=1
spiceprefix=X
}
N 2040 1190 2040 1480 {lab=VSS}
N 1920 1120 2040 1120 {lab=T2}
N 2040 1120 2180 1120 {lab=T2}
N 2040 1130 2040 1120 {lab=T2}
C {devices/lab_wire.sym} 2040 1120 2 0 {name=l51 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1030 0 0 {name=MQP
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2220 1030 2220 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1210 0 0 {name=MQN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2220 1210 2220 1240 {lab=}
N 2220 1000 2220 760 {lab=VCTL}
N 2220 1240 2220 1480 {lab=VSS}
N 2220 1060 2220 1120 {lab=}
N 2220 1120 2220 1180 {lab=}
N 2180 1030 2180 1120 {lab=}
N 2180 1120 2180 1210 {lab=}
N 2220 1120 2320 1120 {lab=T2Q}
C {devices/lab_wire.sym} 2320 1120 0 0 {name=l52 sig_type=std_logic lab=T2Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1030 0 0 {name=MAP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 1030 2360 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1210 0 0 {name=MAN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 1210 2360 1240 {lab=}
N 2360 1000 2360 760 {lab=VCTL}
N 2360 1240 2360 1480 {lab=VSS}
N 2360 1060 2360 1120 {lab=}
N 2360 1120 2360 1180 {lab=}
N 2320 1030 2320 1120 {lab=}
N 2320 1120 2320 1210 {lab=}
T {T2 inverters: 0.6u/0.3u
L=1u (slow input), 1u/0.5u} 2130 1330 0 0 0.20 0.20 {}
N 2360 1120 2460 1120 {lab=T2A}
C {devices/lab_pin.sym} 2460 1120 2 0 {name=l53 sig_type=std_logic lab=T2A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1030 0 0 {name=MGP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2640 1030 2640 1000 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1030 0 0 {name=MGP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2800 1030 2800 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1210 0 0 {name=MGN1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 1210 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1340 0 0 {name=MGN2
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2640 1340 2640 1370 {lab=}
T {NAND: P 1u, N 0.3u/1u:
RSTH = RST or T2 low;
its slow fall turns MSW
off gently (valley 3-6 mV
below VV0)} 2680 1260 0 0 0.20 0.20 {}
N 2640 1000 2640 760 {lab=VCTL}
N 2800 1000 2800 760 {lab=VCTL}
N 2640 1370 2640 1480 {lab=VSS}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l55 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2600 1210 0 0 {name=l56 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2760 1030 0 0 {name=l57 sig_type=std_logic lab=T2A}
C {devices/lab_pin.sym} 2600 1340 0 0 {name=l58 sig_type=std_logic lab=T2A}
N 2640 1240 2640 1310 {lab=NH1}
C {devices/lab_wire.sym} 2640 1240 2 0 {name=l59 sig_type=std_logic lab=NH1}
N 2640 1060 2640 1120 {lab=RSTH}
N 2640 1120 2640 1180 {lab=RSTH}
N 2640 1120 2800 1120 {lab=RSTH}
N 2800 1120 2800 1060 {lab=RSTH}
N 2800 1120 2880 1120 {lab=RSTH}
C {devices/lab_pin.sym} 2880 1120 2 0 {name=l60 sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1030 0 0 {name=MTP
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3100 1030 3100 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1210 0 0 {name=MTN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3100 1210 3100 1240 {lab=}
T {MTP 1u/8u (0.55 uA)
charges T; MTN 1u
resets it at each RST} 2980 830 0 0 0.20 0.20 {}
N 3100 1000 3100 760 {lab=VCTL}
N 3100 1240 3100 1480 {lab=VSS}
C {devices/lab_pin.sym} 3060 1030 0 0 {name=l61 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 3060 1210 0 0 {name=l62 sig_type=std_logic lab=RST}
N 3100 1060 3100 1120 {lab=T}
N 3100 1120 3100 1180 {lab=T}
C {sg13g2_pr/cap_cmim.sym} 3220 1160 0 0 {name=CT
model=cap_cmim
w=12.2e-6
l=12.2e-6
m=1
spiceprefix=X
}
T {CT 12.2u^2 = 0.22 pF: T
reaches VCTL/2 200 ns
after the last RST} 3180 1230 0 0 0.20 0.20 {}
N 3220 1190 3220 1480 {lab=VSS}
N 3100 1120 3220 1120 {lab=T}
N 3220 1120 3340 1120 {lab=T}
N 3220 1130 3220 1120 {lab=T}
C {devices/lab_wire.sym} 3220 1120 2 0 {name=l63 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1030 0 0 {name=MK1P
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3380 1030 3380 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1210 0 0 {name=MK1N
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3380 1210 3380 1240 {lab=}
N 3380 1000 3380 760 {lab=VCTL}
N 3380 1240 3380 1480 {lab=VSS}
N 3380 1060 3380 1120 {lab=}
N 3380 1120 3380 1180 {lab=}
N 3340 1030 3340 1120 {lab=}
N 3340 1120 3340 1210 {lab=}
N 3380 1120 3480 1120 {lab=K1}
C {devices/lab_wire.sym} 3480 1120 0 0 {name=l64 sig_type=std_logic lab=K1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1030 0 0 {name=MK2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3520 1030 3520 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1210 0 0 {name=MK2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3520 1210 3520 1240 {lab=}
N 3520 1000 3520 760 {lab=VCTL}
N 3520 1240 3520 1480 {lab=VSS}
N 3520 1060 3520 1120 {lab=}
N 3520 1120 3520 1180 {lab=}
N 3480 1030 3480 1120 {lab=}
N 3480 1120 3480 1210 {lab=}
N 3520 1120 3620 1120 {lab=K2}
C {devices/lab_wire.sym} 3620 1120 0 0 {name=l65 sig_type=std_logic lab=K2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1030 0 0 {name=MK3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3660 1030 3660 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1210 0 0 {name=MK3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3660 1210 3660 1240 {lab=}
N 3660 1000 3660 760 {lab=VCTL}
N 3660 1240 3660 1480 {lab=VSS}
N 3660 1060 3660 1120 {lab=}
N 3660 1120 3660 1180 {lab=}
N 3620 1030 3620 1120 {lab=}
N 3620 1120 3620 1210 {lab=}
T {CLKOK = not T: 0.6u/0.3u L=1u,
then 1u/0.5u twice} 3360 1330 0 0 0.20 0.20 {}
N 3660 1120 3780 1120 {lab=CLKOK}
C {devices/opin.sym} 3780 1120 2 0 {name=p66 lab=CLKOK}
T {wire-load estimates: 2 fF on each logic net, 10 fF on RST (to ctrl), 2-3.5 fF on the analog nodes} -560 1530 0 0 0.25 0.25 {}
C {devices/capa.sym} -500 1620 0 0 {name=Cw_CLKB
value=2f
m=1
}
C {devices/lab_pin.sym} -500 1590 2 0 {name=l67 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -500 1650 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -350 1620 0 0 {name=Cw_X
value=2f
m=1
}
C {devices/lab_pin.sym} -350 1590 2 0 {name=l69 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -350 1650 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -200 1620 0 0 {name=Cw_XB
value=2f
m=1
}
C {devices/lab_pin.sym} -200 1590 2 0 {name=l71 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -200 1650 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -50 1620 0 0 {name=Cw_RSTI
value=2f
m=1
}
C {devices/lab_pin.sym} -50 1590 2 0 {name=l73 sig_type=std_logic lab=RSTI}
C {devices/lab_pin.sym} -50 1650 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 100 1620 0 0 {name=Cw_RSTB
value=2f
m=1
}
C {devices/lab_pin.sym} 100 1590 2 0 {name=l75 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 100 1650 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 250 1620 0 0 {name=Cw_NR1
value=2f
m=1
}
C {devices/lab_pin.sym} 250 1590 2 0 {name=l77 sig_type=std_logic lab=NR1}
C {devices/lab_pin.sym} 250 1650 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1620 0 0 {name=Cw_DN
value=2f
m=1
}
C {devices/lab_pin.sym} 400 1590 2 0 {name=l79 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 400 1650 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 550 1620 0 0 {name=Cw_T2
value=2f
m=1
}
C {devices/lab_pin.sym} 550 1590 2 0 {name=l81 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 550 1650 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 1620 0 0 {name=Cw_T2Q
value=2f
m=1
}
C {devices/lab_pin.sym} 700 1590 2 0 {name=l83 sig_type=std_logic lab=T2Q}
C {devices/lab_pin.sym} 700 1650 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 850 1620 0 0 {name=Cw_T2A
value=2f
m=1
}
C {devices/lab_pin.sym} 850 1590 2 0 {name=l85 sig_type=std_logic lab=T2A}
C {devices/lab_pin.sym} 850 1650 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 1620 0 0 {name=Cw_RSTH
value=2f
m=1
}
C {devices/lab_pin.sym} 1000 1590 2 0 {name=l87 sig_type=std_logic lab=RSTH}
C {devices/lab_pin.sym} 1000 1650 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1150 1620 0 0 {name=Cw_NH1
value=2f
m=1
}
C {devices/lab_pin.sym} 1150 1590 2 0 {name=l89 sig_type=std_logic lab=NH1}
C {devices/lab_pin.sym} 1150 1650 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 1620 0 0 {name=Cw_T
value=2f
m=1
}
C {devices/lab_pin.sym} 1300 1590 2 0 {name=l91 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1300 1650 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1450 1620 0 0 {name=Cw_K1
value=2f
m=1
}
C {devices/lab_pin.sym} 1450 1590 2 0 {name=l93 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1450 1650 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 1620 0 0 {name=Cw_K2
value=2f
m=1
}
C {devices/lab_pin.sym} 1600 1590 2 0 {name=l95 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1600 1650 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1750 1620 0 0 {name=Cw_CLKOK
value=2f
m=1
}
C {devices/lab_pin.sym} 1750 1590 2 0 {name=l97 sig_type=std_logic lab=CLKOK}
C {devices/lab_pin.sym} 1750 1650 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1900 1620 0 0 {name=Cw_RST
value=10f
m=1
}
C {devices/lab_pin.sym} 1900 1590 2 0 {name=l99 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1900 1650 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2050 1620 0 0 {name=Cw_P
value=2.5f
m=1
}
C {devices/lab_pin.sym} 2050 1590 2 0 {name=l122 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2050 1650 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 1620 0 0 {name=Cw_VA
value=3f
m=1
}
C {devices/lab_pin.sym} 2200 1590 2 0 {name=l124 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 2200 1650 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2350 1620 0 0 {name=Cw_GI
value=2.5f
m=1
}
C {devices/lab_pin.sym} 2350 1590 2 0 {name=l126 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 2350 1650 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2500 1620 0 0 {name=Cw_GC
value=2f
m=1
}
C {devices/lab_pin.sym} 2500 1590 2 0 {name=l128 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 2500 1650 2 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2650 1620 0 0 {name=Cw_VS
value=3.5f
m=1
}
C {devices/lab_pin.sym} 2650 1590 2 0 {name=l130 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 2650 1650 2 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2800 1620 0 0 {name=Cw_Q
value=2.5f
m=1
}
C {devices/lab_pin.sym} 2800 1590 2 0 {name=l132 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2800 1650 2 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2950 1620 0 0 {name=Cw_RH
value=2f
m=1
}
C {devices/lab_pin.sym} 2950 1590 2 0 {name=l134 sig_type=std_logic lab=RH}
C {devices/lab_pin.sym} 2950 1650 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3100 1620 0 0 {name=Cw_PMF
value=3.5f
m=1
}
C {devices/lab_pin.sym} 3100 1590 2 0 {name=l136 sig_type=std_logic lab=PMF}
C {devices/lab_pin.sym} 3100 1650 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3250 1620 0 0 {name=Cw_NSD2
value=3.5f
m=1
}
C {devices/lab_pin.sym} 3250 1590 2 0 {name=l138 sig_type=std_logic lab=NSD2}
C {devices/lab_pin.sym} 3250 1650 2 0 {name=l139 sig_type=std_logic lab=VSS}
N -560 760 -240 760 {lab=VCTL}
N -240 760 60 760 {lab=VCTL}
N 60 760 680 760 {lab=VCTL}
N 680 760 1000 760 {lab=VCTL}
N 1000 760 1400 760 {lab=VCTL}
N 1400 760 1580 760 {lab=VCTL}
N 1580 760 1920 760 {lab=VCTL}
N 1920 760 2220 760 {lab=VCTL}
N 2220 760 2360 760 {lab=VCTL}
N 2360 760 2640 760 {lab=VCTL}
N 2640 760 2800 760 {lab=VCTL}
N 2800 760 3100 760 {lab=VCTL}
N 3100 760 3380 760 {lab=VCTL}
N 3380 760 3520 760 {lab=VCTL}
N 3520 760 3660 760 {lab=VCTL}
N 3660 760 3900 760 {lab=VCTL}
C {devices/lab_pin.sym} -560 760 0 0 {name=l101 sig_type=std_logic lab=VCTL}
N -560 1480 -240 1480 {lab=VSS}
N -240 1480 60 1480 {lab=VSS}
N 60 1480 380 1480 {lab=VSS}
N 380 1480 540 1480 {lab=VSS}
N 540 1480 680 1480 {lab=VSS}
N 680 1480 1000 1480 {lab=VSS}
N 1000 1480 1180 1480 {lab=VSS}
N 1180 1480 1400 1480 {lab=VSS}
N 1400 1480 1580 1480 {lab=VSS}
N 1580 1480 1920 1480 {lab=VSS}
N 1920 1480 2040 1480 {lab=VSS}
N 2040 1480 2220 1480 {lab=VSS}
N 2220 1480 2360 1480 {lab=VSS}
N 2360 1480 2640 1480 {lab=VSS}
N 2640 1480 3100 1480 {lab=VSS}
N 3100 1480 3220 1480 {lab=VSS}
N 3220 1480 3380 1480 {lab=VSS}
N 3380 1480 3520 1480 {lab=VSS}
N 3520 1480 3660 1480 {lab=VSS}
N 3660 1480 3900 1480 {lab=VSS}
C {devices/lab_pin.sym} -560 1480 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 1 {name=MBI
l=8u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=MBPC
l=8u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 1 {name=MBND
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=MBT
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 210 0 0 {name=l_bi1 sig_type=std_logic lab=VCTL}
N 60 210 180 210 {lab=VCTL}
N 60 210 60 230 {lab=VCTL}
N 180 210 180 230 {lab=VCTL}
C {devices/lab_pin.sym} 60 260 0 0 {name=l_bi3 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 180 260 2 0 {name=l_bi4 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 180 360 0 0 {name=l_bi5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 360 2 0 {name=l_bi6 sig_type=std_logic lab=VSS}
N 100 260 120 260 {lab=IB}
N 120 260 140 260 {lab=IB}
N 60 290 60 310 {lab=IB}
N 60 310 120 310 {lab=IB}
N 120 310 120 260 {lab=IB}
N 60 310 60 380 {lab=IB}
C {devices/iopin.sym} 60 380 1 0 {name=p8 lab=IB}
T {IB: 4.4 uA sunk by the bias cell} 80 400 0 0 0.20 0.20 {}
N 180 290 180 310 {lab=NB}
N 180 310 180 330 {lab=NB}
N 180 310 220 310 {lab=NB}
N 220 310 220 360 {lab=NB}
N 220 360 260 360 {lab=NB}
N 180 390 180 460 {lab=VSS}
N 300 390 300 460 {lab=VSS}
C {devices/lab_wire.sym} 300 150 0 0 {name=l_tn sig_type=std_logic lab=TN}
C {devices/lab_wire.sym} 240 360 0 0 {name=l_nb sig_type=std_logic lab=NB}
T {MBI, MBPC, MBND, MBT 4u/8u: IB into
the pair's tail TN and, through MBI,
to MA0} 330 230 0 0 0.20 0.20 {}
