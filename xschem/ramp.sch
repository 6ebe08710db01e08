v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp: 20 MHz sawtooth for the PWM comparator. RAMP rises with a constant current I = VI/RI (VI = VCTL/12, RI rsil, 2.5 uA) from the valley VV = 5/12 VCTL to about 3/4 VCTL; RST, about 5 ns from each CLK rise, returns it to VV.} -560 -860 0 0 0.30 0.30 {}
T {Slope = (VCTL/12)/(RI*CR): rsil (+3100 ppm/K) offsets the cold-slow and hot-fast pairing of the corners, so p-p is 0.40 V at tt, 0.35 V at ss_cold and 0.47 V at ff_hot, straight to the peak.} -560 -825 0 0 0.30 0.30 {}
T {All of I returns to VV (through CR at each reset, or through MSW while held); MNS sinks a matched copy, so VV carries no net current whether CLK runs or not. The buffer MB1-MB4 only trims the mismatch: the valley is at its level from the first cycle.} -560 -790 0 0 0.30 0.30 {}
T {No RST for about 110 ns (T2): MSW stays on and RAMP waits at VV. No RST for about 200 ns (T): CLKOK low. About 17 uA from VCTL at 1.2 V, the 4.4 uA of IB included.} -560 -755 0 0 0.30 0.30 {}
C {devices/iopin.sym} -560 -460 0 0 {name=p1 lab=VCTL}
C {devices/iopin.sym} -560 460 0 0 {name=p2 lab=VSS}
T {valley reference VV} -520 -445 0 0 0.30 0.30 {}
T {ramp current I = VI/RI} 950 -445 0 0 0.30 0.30 {}
T {ramp and matched sink} 1850 -445 0 0 0.30 0.30 {}
C {sg13g2_pr/rhigh.sym} -300 -270 0 0 {name=RD1
w=0.5e-6
l=236.6e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} -300 -80 0 0 {name=RD2
w=0.5e-6
l=135.2e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} -300 180 0 0 {name=RD3
w=0.5e-6
l=33.8e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
T {RD1-RD3 rhigh 0.5u wide, 7:4:1
units of 33.8u (100 kohm): 1 uA,
VV0 = 5/12 VCTL, VI = 1/12 VCTL} -540 -400 0 0 0.20 0.20 {}
N -300 -300 -300 -460 {lab=VCTL}
N -300 210 -300 460 {lab=VSS}
N -300 -240 -300 -170 {lab=}
N -300 -170 -300 -110 {lab=}
N -300 -50 -300 60 {lab=}
N -300 60 -300 150 {lab=}
C {sg13g2_pr/cap_cmim.sym} -160 -280 0 0 {name=CV0T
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
5:7 like the divider, VV0 follows VCTL} -170 -380 0 0 0.20 0.20 {}
N -160 -310 -160 -460 {lab=VCTL}
N -160 -250 -160 -170 {lab=}
N -60 -130 -60 -170 {lab=}
N -60 -70 -60 460 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 130 0 0 {name=CVI
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=2
spiceprefix=X
}
T {CVI 2 x 18.3u^2 = 1 pF:
filters VI (92 kohm)} -140 200 0 0 0.20 0.20 {}
N -160 100 -160 60 {lab=}
N -160 160 -160 460 {lab=VSS}
N -300 -170 -160 -170 {lab=VV0}
N -160 -170 -60 -170 {lab=VV0}
N -60 -170 40 -170 {lab=VV0}
C {devices/lab_wire.sym} -300 -170 0 0 {name=l3 sig_type=std_logic lab=VV0}
N -300 60 -160 60 {lab=VI}
N -160 60 -100 60 {lab=VI}
C {devices/lab_pin.sym} -100 60 2 0 {name=l4 sig_type=std_logic lab=VI}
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
IB/2 each; MB3 biases MA0} 230 -390 0 0 0.20 0.20 {}
T {MB1/MB2 32u/4u: weak inversion and long L
(low Vth): the IB node keeps 0.2 V at ss_cold;
gm 60 uS: 1 % mismatch of MNS = 0.4 mV} 120 60 0 0 0.20 0.20 {}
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
N 160 -30 160 10 {lab=IB}
N 160 10 300 10 {lab=IB}
N 300 10 440 10 {lab=IB}
N 440 10 440 -30 {lab=IB}
N 300 10 300 40 {lab=IB}
C {devices/iopin.sym} 300 40 2 0 {name=p8 lab=IB}
T {IB: 4.4 uA sunk by the bias cell} 320 30 0 0 0.20 0.20 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -330 0 0 {name=MA0
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -330 1180 -360 {lab=}
T {MA0 1u/8u: tail, IB/8 from MB3} 1210 -420 0 0 0.20 0.20 {}
N 1180 -360 1180 -460 {lab=VCTL}
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l10 sig_type=std_logic lab=A2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -190 0 0 {name=MA1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -190 2 0 {name=l11 sig_type=std_logic lab=VCTL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -190 0 1 {name=MA2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -190 0 0 {name=l12 sig_type=std_logic lab=VCTL}
T {MA1/MA2 8u/4u: gates at 0.1 V;
with MA3/MA4, offset sigma
about 1 mV = 1 % of VI} 900 -300 0 0 0.20 0.20 {}
N 1180 -300 1180 -250 {lab=TL}
N 1080 -220 1080 -250 {lab=TL}
N 1080 -250 1180 -250 {lab=TL}
N 1180 -250 1280 -250 {lab=TL}
N 1280 -250 1280 -220 {lab=TL}
C {devices/lab_wire.sym} 1180 -250 2 0 {name=l13 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1040 -190 0 0 {name=l14 sig_type=std_logic lab=VI}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 90 0 1 {name=MA3
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 90 1080 120 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 90 0 0 {name=MA4
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 90 1280 120 {lab=}
T {MA3/MA4 3u/8u: mirror load,
A1 near GI: small systematic offset} 960 200 0 0 0.20 0.20 {}
N 1080 120 1080 460 {lab=VSS}
N 1280 120 1280 460 {lab=VSS}
N 1080 -160 1080 20 {lab=A1}
N 1080 20 1080 60 {lab=A1}
N 1120 90 1180 90 {lab=A1}
N 1180 90 1240 90 {lab=A1}
N 1080 20 1180 20 {lab=A1}
N 1180 20 1180 90 {lab=A1}
C {devices/lab_wire.sym} 1180 20 2 0 {name=l15 sig_type=std_logic lab=A1}
N 1280 -160 1280 -60 {lab=GI}
N 1280 -60 1280 60 {lab=GI}
C {sg13g2_pr/cap_cmim.sym} 1400 30 0 0 {name=CC
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X
}
T {CC 0.5 pF: dominant
pole, loop 2 MHz} 1420 80 0 0 0.20 0.20 {}
N 1400 60 1400 460 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -60 0 0 {name=MNI
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -60 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {MNI 10u/1u: follower, gate
0.2-0.4 V keeps MA2 saturated} 1600 20 0 0 0.20 0.20 {}
N 1280 -60 1400 -60 {lab=GI}
N 1400 -60 1540 -60 {lab=GI}
N 1400 0 1400 -60 {lab=GI}
C {devices/lab_wire.sym} 1400 -60 2 0 {name=l17 sig_type=std_logic lab=GI}
C {sg13g2_pr/rsil.sym} 1580 230 0 0 {name=RI
w=0.5e-6
l=2880e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
T {RI rsil 0.5u x 2880u = 39.5 kohm: I = 2.5 uA;
its tempco keeps RI*CR within +/-10 %
over the corners} 1600 310 0 0 0.20 0.20 {}
N 1580 260 1580 460 {lab=VSS}
N 1580 -30 1580 120 {lab=VS}
N 1580 120 1580 200 {lab=VS}
N 1580 120 1460 120 {lab=VS}
N 1460 120 1460 -190 {lab=VS}
N 1460 -190 1320 -190 {lab=VS}
C {devices/lab_wire.sym} 1580 120 2 0 {name=l18 sig_type=std_logic lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -330 0 1 {name=MPM
l=4u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 -330 1580 -360 {lab=}
T {MPM 4 x 2u/4u: diode; the unit
of the PMOS mirror (0.64 uA)} 1640 -420 0 0 0.20 0.20 {}
N 1580 -360 1580 -460 {lab=VCTL}
N 1580 -300 1580 -200 {lab=PM}
N 1580 -200 1580 -90 {lab=PM}
N 1580 -200 1700 -200 {lab=PM}
N 1700 -200 1700 -330 {lab=PM}
N 1620 -330 1700 -330 {lab=PM}
N 1700 -330 1880 -330 {lab=PM}
C {devices/lab_wire.sym} 1700 -200 2 0 {name=l19 sig_type=std_logic lab=PM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -330 0 0 {name=MPC
l=4u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 -330 1920 -360 {lab=}
T {MPC 4 x 2u/4u: I into RAMP; L=4u,
weak inversion: saturated up to 1.0 V
at VCTL 1.3 V (slope within 2.5 %)} 1950 -420 0 0 0.20 0.20 {}
N 1920 -360 1920 -460 {lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=MSW
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 60 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {MSW 8u: reset switch, 2 kohm at
ss_cold, settles in 3 ns; RSTH falls
slowly, its charge goes to VV} 1700 150 0 0 0.20 0.20 {}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l21 sig_type=std_logic lab=RSTH}
N 1920 -300 1920 -150 {lab=RAMP}
N 1920 -150 1920 30 {lab=RAMP}
C {devices/lab_pin.sym} 1920 90 2 0 {name=l22 sig_type=std_logic lab=VV}
C {sg13g2_pr/cap_cmim.sym} 2040 -60 0 0 {name=CR
model=cap_cmim
w=12.25e-6
l=12.25e-6
m=1
spiceprefix=X
}
T {CR 12.25u^2 = 0.225 pF: with
the comparator (25 fF) and
wire, 2.5 uA gives 0.4 V
in 45 ns} 2000 30 0 0 0.20 0.20 {}
N 2040 -30 2040 460 {lab=VSS}
C {devices/capa.sym} 2160 -60 0 0 {name=Cw_RAMP
value=20f
m=1
}
T {wire load
estimate} 2180 -130 0 0 0.20 0.20 {}
N 2160 -30 2160 460 {lab=VSS}
N 1920 -150 2040 -150 {lab=RAMP}
N 2040 -150 2160 -150 {lab=RAMP}
N 2160 -150 2280 -150 {lab=RAMP}
N 2040 -90 2040 -150 {lab=RAMP}
N 2160 -90 2160 -150 {lab=RAMP}
C {devices/opin.sym} 2280 -150 2 0 {name=p23 lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -330 0 0 {name=MPS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2500 -330 2500 -360 {lab=}
T {MPS 1 unit: I/4 to MNSD} 2530 -420 0 0 0.20 0.20 {}
N 2500 -360 2500 -460 {lab=VCTL}
C {devices/lab_pin.sym} 2460 -330 0 0 {name=l24 sig_type=std_logic lab=PM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 1 {name=MNSD
l=16u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2500 120 2500 150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 120 0 0 {name=MNS
l=16u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2700 120 2700 150 {lab=}
T {MNSD 1u/16u, MNS 4 x: MNS sinks I from VV,
the charge each reset brings (1.4 % sigma)} 2440 240 0 0 0.20 0.20 {}
N 2500 150 2500 460 {lab=VSS}
N 2700 150 2700 460 {lab=VSS}
N 2500 -300 2500 40 {lab=NSD}
N 2500 40 2500 90 {lab=NSD}
N 2500 40 2600 40 {lab=NSD}
N 2600 40 2600 120 {lab=NSD}
N 2540 120 2600 120 {lab=NSD}
N 2600 120 2660 120 {lab=NSD}
C {devices/lab_wire.sym} 2600 40 2 0 {name=l25 sig_type=std_logic lab=NSD}
N 2700 90 2700 -20 {lab=VV}
C {devices/lab_pin.sym} 2700 -20 2 0 {name=l26 sig_type=std_logic lab=VV}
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
T {MXN 2 x 1u/16u: I/2 = 1.3 uA; MXS/MXV 0.5u steer it
into X during RST, else to VCTL: MXN stays saturated} -250 1390 0 0 0.20 0.20 {}
N 60 1400 60 1480 {lab=VSS}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l32 sig_type=std_logic lab=RSTI}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 sig_type=std_logic lab=NSD}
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
MHN 1 unit (0.64 uA) and CT2 90 fF:
T2 falls to VCTL/2 110 ns after
the last RST} 1780 1330 0 0 0.20 0.20 {}
N 1920 1000 1920 760 {lab=VCTL}
N 1920 1240 1920 1480 {lab=VSS}
C {devices/lab_pin.sym} 1880 1030 0 0 {name=l49 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1880 1210 0 0 {name=l50 sig_type=std_logic lab=NSD}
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
l=4u
w=2u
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
T {MTP 1 unit (0.64 uA)
charges T; MTN 1u
resets it at each RST} 2980 830 0 0 0.20 0.20 {}
N 3100 1000 3100 760 {lab=VCTL}
N 3100 1240 3100 1480 {lab=VSS}
C {devices/lab_pin.sym} 3060 1030 0 0 {name=l61 sig_type=std_logic lab=PM}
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
T {wire-load estimates: 2 fF on each logic net, 10 fF on RST (to ctrl)} -560 1530 0 0 0.25 0.25 {}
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
N -560 -460 -300 -460 {lab=VCTL}
N -300 -460 -160 -460 {lab=VCTL}
N -160 -460 160 -460 {lab=VCTL}
N 160 -460 440 -460 {lab=VCTL}
N 440 -460 620 -460 {lab=VCTL}
N 620 -460 1180 -460 {lab=VCTL}
N 1180 -460 1580 -460 {lab=VCTL}
N 1580 -460 1920 -460 {lab=VCTL}
N 1920 -460 2500 -460 {lab=VCTL}
N 2500 -460 2900 -460 {lab=VCTL}
N -560 460 -300 460 {lab=VSS}
N -300 460 -160 460 {lab=VSS}
N -160 460 -60 460 {lab=VSS}
N -60 460 720 460 {lab=VSS}
N 720 460 1080 460 {lab=VSS}
N 1080 460 1280 460 {lab=VSS}
N 1280 460 1400 460 {lab=VSS}
N 1400 460 1580 460 {lab=VSS}
N 1580 460 2040 460 {lab=VSS}
N 2040 460 2160 460 {lab=VSS}
N 2160 460 2500 460 {lab=VSS}
N 2500 460 2700 460 {lab=VSS}
N 2700 460 2900 460 {lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -330 0 0 {name=MPSS
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2900 -330 2900 -360 {lab=}
N 2900 -360 2900 -460 {lab=VCTL}
C {devices/lab_pin.sym} 2860 -330 0 0 {name=l_mpss_g sig_type=std_logic lab=PM}
N 2900 -300 2900 -200 {lab=ISS}
N 2900 -200 3000 -200 {lab=ISS}
C {devices/opin.sym} 3000 -200 2 0 {name=p_iss lab=ISS}
T {MPSS half a unit: the soft start's
gap current, with the ramp's spread
(VCTL over rsil) rather than IB's} 2930 -420 0 0 0.20 0.20 {}
