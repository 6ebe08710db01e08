v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VH}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VL}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VCTL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {lsh_up: pulsed hv level shifter into a VL..VH latch. Set and reset pulses from IN edges flip latch A/B fast; outputs OUTP = IN, OUTN = NOT IN. Off state by level (L1, F6): while IN is low (also with VCTL absent) MND is off, MPU raises N to VH, MNX and MNY/MPY turn F high and MNF holds B at VL (off, resets the nol) from either latch state, edges or none; while IN is high MND pulls N to VSS, drawing MPU's few uA. N swings VSS..VH and gates only hv devices. The set and reset pulses also pull the diode nodes P and Q down, whose mirrors raise B (and M, releasing the force) and A, so each flip is driven from both sides. Every thin-oxide gate stays within VL..VH.} -420 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -60 0 {lab=IN}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MNI1_-20_0 lab=IN}
N 20 -30 20 -60 {lab=INB}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l_MNI1_20_-30 lab=INB}
N 20 30 20 60 {lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l_MNI1_20_30 lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MNI1_20_0 lab=VSS}
T {input inverter 1u/2u: INB carries the pulse chain and both NOR inputs (about 12 fF)} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPI1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 0 300 0 {lab=IN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_MPI1_340_0 lab=IN}
N 380 30 380 60 {lab=INB}
C {devices/lab_pin.sym} 380 60 2 0 {name=l_MPI1_380_30 lab=INB}
N 380 -30 380 -60 {lab=VCTL}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l_MPI1_380_-30 lab=VCTL}
N 380 0 420 0 {lab=VCTL}
C {devices/lab_pin.sym} 420 0 2 0 {name=l_MPI1_380_0 lab=VCTL}
T {} 300 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNTG
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 0 660 0 {lab=VCTL}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_MNTG_700_0 lab=VCTL}
N 740 -30 740 -60 {lab=INT}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l_MNTG_740_-30 lab=INT}
N 740 30 740 60 {lab=IN}
C {devices/lab_pin.sym} 740 60 2 0 {name=l_MNTG_740_30 lab=IN}
N 740 0 780 0 {lab=VSS}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_MNTG_740_0 lab=VSS}
T {always-on TG 1u/2u: IN delayed by one inverter, matches INB} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPTG
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 0 1020 0 {lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MPTG_1060_0 lab=VSS}
N 1100 30 1100 60 {lab=INT}
C {devices/lab_pin.sym} 1100 60 2 0 {name=l_MPTG_1100_30 lab=INT}
N 1100 -30 1100 -60 {lab=IN}
C {devices/lab_pin.sym} 1100 -60 2 0 {name=l_MPTG_1100_-30 lab=IN}
N 1100 0 1140 0 {lab=VCTL}
C {devices/lab_pin.sym} 1140 0 2 0 {name=l_MPTG_1100_0 lab=VCTL}
T {} 1020 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MND1
l=0.65u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=INB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MND1_1420_0 lab=INB}
N 1460 -30 1460 -60 {lab=g1}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=l_MND1_1460_-30 lab=g1}
N 1460 30 1460 60 {lab=VSS}
C {devices/lab_pin.sym} 1460 60 2 0 {name=l_MND1_1460_30 lab=VSS}
N 1460 0 1500 0 {lab=VSS}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l_MND1_1460_0 lab=VSS}
T {pulse-width chain, L=0.65u: IN to g3 1.24-1.27 ns with the wire loads, under the shortest IN pulse (1.55 ns at tt, VCTL 1.1 V), so a short pulse is still reset at its fall} 1380 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPD1
l=0.65u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 0 1740 0 {lab=INB}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_MPD1_1780_0 lab=INB}
N 1820 30 1820 60 {lab=g1}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l_MPD1_1820_30 lab=g1}
N 1820 -30 1820 -60 {lab=VCTL}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l_MPD1_1820_-30 lab=VCTL}
N 1820 0 1860 0 {lab=VCTL}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l_MPD1_1820_0 lab=VCTL}
T {} 1740 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MND2
l=0.65u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 260 -60 260 {lab=g1}
C {devices/lab_pin.sym} -60 260 0 0 {name=l_MND2_-20_260 lab=g1}
N 20 230 20 200 {lab=g2}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_MND2_20_230 lab=g2}
N 20 290 20 320 {lab=VSS}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_MND2_20_290 lab=VSS}
N 20 260 60 260 {lab=VSS}
C {devices/lab_pin.sym} 60 260 2 0 {name=l_MND2_20_260 lab=VSS}
T {} -60 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MPD2
l=0.65u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 260 300 260 {lab=g1}
C {devices/lab_pin.sym} 300 260 0 0 {name=l_MPD2_340_260 lab=g1}
N 380 290 380 320 {lab=g2}
C {devices/lab_pin.sym} 380 320 2 0 {name=l_MPD2_380_290 lab=g2}
N 380 230 380 200 {lab=VCTL}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_MPD2_380_230 lab=VCTL}
N 380 260 420 260 {lab=VCTL}
C {devices/lab_pin.sym} 420 260 2 0 {name=l_MPD2_380_260 lab=VCTL}
T {} 300 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MND3
l=0.65u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 260 660 260 {lab=g2}
C {devices/lab_pin.sym} 660 260 0 0 {name=l_MND3_700_260 lab=g2}
N 740 230 740 200 {lab=g3}
C {devices/lab_pin.sym} 740 200 2 0 {name=l_MND3_740_230 lab=g3}
N 740 290 740 320 {lab=VSS}
C {devices/lab_pin.sym} 740 320 2 0 {name=l_MND3_740_290 lab=VSS}
N 740 260 780 260 {lab=VSS}
C {devices/lab_pin.sym} 780 260 2 0 {name=l_MND3_740_260 lab=VSS}
T {g3 = IN delayed} 660 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MPD3
l=0.65u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 260 1020 260 {lab=g2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_MPD3_1060_260 lab=g2}
N 1100 290 1100 320 {lab=g3}
C {devices/lab_pin.sym} 1100 320 2 0 {name=l_MPD3_1100_290 lab=g3}
N 1100 230 1100 200 {lab=VCTL}
C {devices/lab_pin.sym} 1100 200 2 0 {name=l_MPD3_1100_230 lab=VCTL}
N 1100 260 1140 260 {lab=VCTL}
C {devices/lab_pin.sym} 1140 260 2 0 {name=l_MPD3_1100_260 lab=VCTL}
T {} 1020 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MND4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 260 1380 260 {lab=g3}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MND4_1420_260 lab=g3}
N 1460 230 1460 200 {lab=g4}
C {devices/lab_pin.sym} 1460 200 2 0 {name=l_MND4_1460_230 lab=g4}
N 1460 290 1460 320 {lab=VSS}
C {devices/lab_pin.sym} 1460 320 2 0 {name=l_MND4_1460_290 lab=VSS}
N 1460 260 1500 260 {lab=VSS}
C {devices/lab_pin.sym} 1500 260 2 0 {name=l_MND4_1460_260 lab=VSS}
T {g4 = NOT IN delayed} 1380 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPD4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 260 1740 260 {lab=g3}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l_MPD4_1780_260 lab=g3}
N 1820 290 1820 320 {lab=g4}
C {devices/lab_pin.sym} 1820 320 2 0 {name=l_MPD4_1820_290 lab=g4}
N 1820 230 1820 200 {lab=VCTL}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l_MPD4_1820_230 lab=VCTL}
N 1820 260 1860 260 {lab=VCTL}
C {devices/lab_pin.sym} 1860 260 2 0 {name=l_MPD4_1820_260 lab=VCTL}
T {} 1740 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPS0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 520 -60 520 {lab=INB}
C {devices/lab_pin.sym} -60 520 0 0 {name=l_MPS0_-20_520 lab=INB}
N 20 550 20 580 {lab=s_s0}
C {devices/lab_pin.sym} 20 580 2 0 {name=l_MPS0_20_550 lab=s_s0}
N 20 490 20 460 {lab=VCTL}
C {devices/lab_pin.sym} 20 460 2 0 {name=l_MPS0_20_490 lab=VCTL}
N 20 520 60 520 {lab=VCTL}
C {devices/lab_pin.sym} 60 520 2 0 {name=l_MPS0_20_520 lab=VCTL}
T {set pulse = IN AND NOT IN delayed} -60 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MNS0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 520 300 520 {lab=INB}
C {devices/lab_pin.sym} 300 520 0 0 {name=l_MNS0_340_520 lab=INB}
N 380 490 380 460 {lab=SETP}
C {devices/lab_pin.sym} 380 460 2 0 {name=l_MNS0_380_490 lab=SETP}
N 380 550 380 580 {lab=VSS}
C {devices/lab_pin.sym} 380 580 2 0 {name=l_MNS0_380_550 lab=VSS}
N 380 520 420 520 {lab=VSS}
C {devices/lab_pin.sym} 420 520 2 0 {name=l_MNS0_380_520 lab=VSS}
T {} 300 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MPS1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 520 660 520 {lab=g3}
C {devices/lab_pin.sym} 660 520 0 0 {name=l_MPS1_700_520 lab=g3}
N 740 550 740 580 {lab=SETP}
C {devices/lab_pin.sym} 740 580 2 0 {name=l_MPS1_740_550 lab=SETP}
N 740 490 740 460 {lab=s_s0}
C {devices/lab_pin.sym} 740 460 2 0 {name=l_MPS1_740_490 lab=s_s0}
N 740 520 780 520 {lab=VCTL}
C {devices/lab_pin.sym} 780 520 2 0 {name=l_MPS1_740_520 lab=VCTL}
T {} 660 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MNS1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 520 1020 520 {lab=g3}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MNS1_1060_520 lab=g3}
N 1100 490 1100 460 {lab=SETP}
C {devices/lab_pin.sym} 1100 460 2 0 {name=l_MNS1_1100_490 lab=SETP}
N 1100 550 1100 580 {lab=VSS}
C {devices/lab_pin.sym} 1100 580 2 0 {name=l_MNS1_1100_550 lab=VSS}
N 1100 520 1140 520 {lab=VSS}
C {devices/lab_pin.sym} 1140 520 2 0 {name=l_MNS1_1100_520 lab=VSS}
T {} 1020 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MPR0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 520 1380 520 {lab=INT}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l_MPR0_1420_520 lab=INT}
N 1460 550 1460 580 {lab=r_s0}
C {devices/lab_pin.sym} 1460 580 2 0 {name=l_MPR0_1460_550 lab=r_s0}
N 1460 490 1460 460 {lab=VCTL}
C {devices/lab_pin.sym} 1460 460 2 0 {name=l_MPR0_1460_490 lab=VCTL}
N 1460 520 1500 520 {lab=VCTL}
C {devices/lab_pin.sym} 1500 520 2 0 {name=l_MPR0_1460_520 lab=VCTL}
T {reset pulse = NOT IN AND IN delayed} 1380 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MNR0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 520 1740 520 {lab=INT}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l_MNR0_1780_520 lab=INT}
N 1820 490 1820 460 {lab=RSTP}
C {devices/lab_pin.sym} 1820 460 2 0 {name=l_MNR0_1820_490 lab=RSTP}
N 1820 550 1820 580 {lab=VSS}
C {devices/lab_pin.sym} 1820 580 2 0 {name=l_MNR0_1820_550 lab=VSS}
N 1820 520 1860 520 {lab=VSS}
C {devices/lab_pin.sym} 1860 520 2 0 {name=l_MNR0_1820_520 lab=VSS}
T {} 1740 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPR1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 780 -60 780 {lab=g4}
C {devices/lab_pin.sym} -60 780 0 0 {name=l_MPR1_-20_780 lab=g4}
N 20 810 20 840 {lab=RSTP}
C {devices/lab_pin.sym} 20 840 2 0 {name=l_MPR1_20_810 lab=RSTP}
N 20 750 20 720 {lab=r_s0}
C {devices/lab_pin.sym} 20 720 2 0 {name=l_MPR1_20_750 lab=r_s0}
N 20 780 60 780 {lab=VCTL}
C {devices/lab_pin.sym} 60 780 2 0 {name=l_MPR1_20_780 lab=VCTL}
T {} -60 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MNR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 780 300 780 {lab=g4}
C {devices/lab_pin.sym} 300 780 0 0 {name=l_MNR1_340_780 lab=g4}
N 380 750 380 720 {lab=RSTP}
C {devices/lab_pin.sym} 380 720 2 0 {name=l_MNR1_380_750 lab=RSTP}
N 380 810 380 840 {lab=VSS}
C {devices/lab_pin.sym} 380 840 2 0 {name=l_MNR1_380_810 lab=VSS}
N 380 780 420 780 {lab=VSS}
C {devices/lab_pin.sym} 420 780 2 0 {name=l_MNR1_380_780 lab=VSS}
T {} 300 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 780 0 0 {name=MHS
l=0.45u
w=5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 780 660 780 {lab=SETP}
C {devices/lab_pin.sym} 660 780 0 0 {name=l_MHS_700_780 lab=SETP}
N 740 750 740 720 {lab=A}
C {devices/lab_pin.sym} 740 720 2 0 {name=l_MHS_740_750 lab=A}
N 740 810 740 840 {lab=VSS}
C {devices/lab_pin.sym} 740 840 2 0 {name=l_MHS_740_810 lab=VSS}
N 740 780 780 780 {lab=VSS}
C {devices/lab_pin.sym} 780 780 2 0 {name=l_MHS_740_780 lab=VSS}
T {hv 5u: pulls A through VL against MPA (about 3:1 at ss_cold); 5u, not 6u, so A dips at most 0.28 V (ff_hot) below VL in the pulse: VH - A up to 1.49 V at VIN 2.4 V over 8 samples (lsh_up_stress, under 1.65 V)} 660 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 780 0 0 {name=MHR
l=0.45u
w=5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 780 1020 780 {lab=RSTP}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l_MHR_1060_780 lab=RSTP}
N 1100 750 1100 720 {lab=B}
C {devices/lab_pin.sym} 1100 720 2 0 {name=l_MHR_1100_750 lab=B}
N 1100 810 1100 840 {lab=VSS}
C {devices/lab_pin.sym} 1100 840 2 0 {name=l_MHR_1100_810 lab=VSS}
N 1100 780 1140 780 {lab=VSS}
C {devices/lab_pin.sym} 1140 780 2 0 {name=l_MHR_1100_780 lab=VSS}
T {hv 5u: same for B} 1020 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=MPA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 780 1380 780 {lab=B}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l_MPA_1420_780 lab=B}
N 1460 810 1460 840 {lab=A}
C {devices/lab_pin.sym} 1460 840 2 0 {name=l_MPA_1460_810 lab=A}
N 1460 750 1460 720 {lab=VH}
C {devices/lab_pin.sym} 1460 720 2 0 {name=l_MPA_1460_750 lab=VH}
N 1460 780 1500 780 {lab=VH}
C {devices/lab_pin.sym} 1500 780 2 0 {name=l_MPA_1460_780 lab=VH}
T {latch PMOS 0.8u: with 5u pulls the set and reset flips complete as fast as the former 0.6u/6u pair (worst delay 0.74 ns at ss_cold with the mirrors and the wire loads)} 1380 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 780 1740 780 {lab=B}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l_MNA_1780_780 lab=B}
N 1820 750 1820 720 {lab=A}
C {devices/lab_pin.sym} 1820 720 2 0 {name=l_MNA_1820_750 lab=A}
N 1820 810 1820 840 {lab=VL}
C {devices/lab_pin.sym} 1820 840 2 0 {name=l_MNA_1820_810 lab=VL}
N 1820 780 1860 780 {lab=VL}
C {devices/lab_pin.sym} 1860 780 2 0 {name=l_MNA_1820_780 lab=VL}
T {latch NMOS 1u: clamps A at VL after the flip} 1740 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 1040 -60 1040 {lab=A}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l_MPB_-20_1040 lab=A}
N 20 1070 20 1100 {lab=B}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l_MPB_20_1070 lab=B}
N 20 1010 20 980 {lab=VH}
C {devices/lab_pin.sym} 20 980 2 0 {name=l_MPB_20_1010 lab=VH}
N 20 1040 60 1040 {lab=VH}
C {devices/lab_pin.sym} 60 1040 2 0 {name=l_MPB_20_1040 lab=VH}
T {} -60 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1040 300 1040 {lab=A}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l_MNB_340_1040 lab=A}
N 380 1010 380 980 {lab=B}
C {devices/lab_pin.sym} 380 980 2 0 {name=l_MNB_380_1010 lab=B}
N 380 1070 380 1100 {lab=VL}
C {devices/lab_pin.sym} 380 1100 2 0 {name=l_MNB_380_1070 lab=VL}
N 380 1040 420 1040 {lab=VL}
C {devices/lab_pin.sym} 420 1040 2 0 {name=l_MNB_380_1040 lab=VL}
T {} 300 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MCA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 1040 660 1040 {lab=VL}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l_MCA_700_1040 lab=VL}
N 740 1010 740 980 {lab=VL}
C {devices/lab_pin.sym} 740 980 2 0 {name=l_MCA_740_1010 lab=VL}
N 740 1070 740 1100 {lab=A}
C {devices/lab_pin.sym} 740 1100 2 0 {name=l_MCA_740_1070 lab=A}
N 740 1040 780 1040 {lab=VL}
C {devices/lab_pin.sym} 780 1040 2 0 {name=l_MCA_740_1040 lab=VL}
T {clamp 2u: holds A near VL - 0.3 V in the set pulse (stress of MPA)} 660 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MCB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 1040 1020 1040 {lab=VL}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l_MCB_1060_1040 lab=VL}
N 1100 1010 1100 980 {lab=VL}
C {devices/lab_pin.sym} 1100 980 2 0 {name=l_MCB_1100_1010 lab=VL}
N 1100 1070 1100 1100 {lab=B}
C {devices/lab_pin.sym} 1100 1100 2 0 {name=l_MCB_1100_1070 lab=B}
N 1100 1040 1140 1040 {lab=VL}
C {devices/lab_pin.sym} 1140 1040 2 0 {name=l_MCB_1100_1040 lab=VL}
T {} 1020 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1040 0 0 {name=MPU
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 1040 1380 1040 {lab=VL}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l_MPU_1420_1040 lab=VL}
N 1460 1070 1460 1100 {lab=N}
C {devices/lab_pin.sym} 1460 1100 2 0 {name=l_MPU_1460_1070 lab=N}
N 1460 1010 1460 980 {lab=VH}
C {devices/lab_pin.sym} 1460 980 2 0 {name=l_MPU_1460_1010 lab=VH}
N 1460 1040 1500 1040 {lab=VH}
C {devices/lab_pin.sym} 1500 1040 2 0 {name=l_MPU_1460_1040 lab=VH}
T {off-level pull-up, hv 0.6u/0.5u, gate VL: 2 uA ss_cold, 5 uA tt, 10 uA ff_hot; flows only while IN is high; raises N from VSS to VH: F high 7 ns after VCTL is lost at ss_cold (L10)} 1380 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MND
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 1300 -60 1300 {lab=IN}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l_MND_-20_1300 lab=IN}
N 20 1270 20 1240 {lab=N}
C {devices/lab_pin.sym} 20 1240 2 0 {name=l_MND_20_1270 lab=N}
N 20 1330 20 1360 {lab=VSS}
C {devices/lab_pin.sym} 20 1360 2 0 {name=l_MND_20_1330 lab=VSS}
N 20 1300 60 1300 {lab=VSS}
C {devices/lab_pin.sym} 60 1300 2 0 {name=l_MND_20_1300 lab=VSS}
T {off level (L1, F6): hv 1u/0.45u, gate IN: IN high pulls N to VSS in about 0.2 ns; IN low or VCTL absent lets MPU raise N. N reaches VSS, so only hv gates sit on it (MNX, MPX)} -60 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MNF
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1300 300 1300 {lab=F}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l_MNF_340_1300 lab=F}
N 380 1270 380 1240 {lab=B}
C {devices/lab_pin.sym} 380 1240 2 0 {name=l_MNF_380_1270 lab=B}
N 380 1330 380 1360 {lab=VL}
C {devices/lab_pin.sym} 380 1360 2 0 {name=l_MNF_380_1330 lab=VL}
N 380 1300 420 1300 {lab=VL}
C {devices/lab_pin.sym} 420 1300 2 0 {name=l_MNF_380_1300 lab=VL}
T {off force, lv 1.5u, gate F (VL..VH): about 4:1 over MPB 0.8u at B mid-swing, 3.2:1 with B 0.3 V above VL (ss_cold, VIN 2.0 V; hv 6u against 0.6u was 2.3:1 and 2.0:1); while IN is low or VCTL absent B goes to VL: OUTP=VL, OUTN=VH} 300 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MNOP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 1300 660 1300 {lab=A}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l_MNOP_700_1300 lab=A}
N 740 1270 740 1240 {lab=OUTP}
C {devices/lab_pin.sym} 740 1240 2 0 {name=l_MNOP_740_1270 lab=OUTP}
N 740 1330 740 1360 {lab=VL}
C {devices/lab_pin.sym} 740 1360 2 0 {name=l_MNOP_740_1330 lab=VL}
N 740 1300 780 1300 {lab=VL}
C {devices/lab_pin.sym} 780 1300 2 0 {name=l_MNOP_740_1300 lab=VL}
T {OUTP = NOT A = IN} 660 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=MPOP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 1300 1020 1300 {lab=A}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l_MPOP_1060_1300 lab=A}
N 1100 1330 1100 1360 {lab=OUTP}
C {devices/lab_pin.sym} 1100 1360 2 0 {name=l_MPOP_1100_1330 lab=OUTP}
N 1100 1270 1100 1240 {lab=VH}
C {devices/lab_pin.sym} 1100 1240 2 0 {name=l_MPOP_1100_1270 lab=VH}
N 1100 1300 1140 1300 {lab=VH}
C {devices/lab_pin.sym} 1140 1300 2 0 {name=l_MPOP_1100_1300 lab=VH}
T {} 1020 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MNON
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1300 1380 1300 {lab=B}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l_MNON_1420_1300 lab=B}
N 1460 1270 1460 1240 {lab=OUTN}
C {devices/lab_pin.sym} 1460 1240 2 0 {name=l_MNON_1460_1270 lab=OUTN}
N 1460 1330 1460 1360 {lab=VL}
C {devices/lab_pin.sym} 1460 1360 2 0 {name=l_MNON_1460_1330 lab=VL}
N 1460 1300 1500 1300 {lab=VL}
C {devices/lab_pin.sym} 1500 1300 2 0 {name=l_MNON_1460_1300 lab=VL}
T {OUTN = NOT B = NOT IN} 1380 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MPON
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 1300 1740 1300 {lab=B}
C {devices/lab_pin.sym} 1740 1300 0 0 {name=l_MPON_1780_1300 lab=B}
N 1820 1330 1820 1360 {lab=OUTN}
C {devices/lab_pin.sym} 1820 1360 2 0 {name=l_MPON_1820_1330 lab=OUTN}
N 1820 1270 1820 1240 {lab=VH}
C {devices/lab_pin.sym} 1820 1240 2 0 {name=l_MPON_1820_1270 lab=VH}
N 1820 1300 1860 1300 {lab=VH}
C {devices/lab_pin.sym} 1860 1300 2 0 {name=l_MPON_1820_1300 lab=VH}
T {} 1740 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1560 0 0 {name=MNX
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 1560 300 1560 {lab=N}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l_MNX_g lab=N}
N 380 1530 380 1500 {lab=M}
C {devices/lab_pin.sym} 380 1500 2 0 {name=l_MNX_t lab=M}
N 380 1590 380 1620 {lab=VL}
C {devices/lab_pin.sym} 380 1620 2 0 {name=l_MNX_b lab=VL}
N 380 1560 420 1560 {lab=VL}
C {devices/lab_pin.sym} 420 1560 2 0 {name=l_MNX_w lab=VL}
T {N to M, hv 0.5u: on once N is VT above VL, off while N is at VSS} 300 1635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1560 0 0 {name=MPX
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 1560 660 1560 {lab=N}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l_MPX_g lab=N}
N 740 1530 740 1500 {lab=VH}
C {devices/lab_pin.sym} 740 1500 2 0 {name=l_MPX_t lab=VH}
N 740 1590 740 1620 {lab=M}
C {devices/lab_pin.sym} 740 1620 2 0 {name=l_MPX_b lab=M}
N 740 1560 780 1560 {lab=VH}
C {devices/lab_pin.sym} 780 1560 2 0 {name=l_MPX_w lab=VH}
T {keeper, hv 0.3u/0.4u: holds M high while IN is high (VSG up to VIN, beyond a thin oxide); MPE gives the fast edge} 660 1635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MNY
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 1560 1020 1560 {lab=M}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l_MNY_g lab=M}
N 1100 1530 1100 1500 {lab=F}
C {devices/lab_pin.sym} 1100 1500 2 0 {name=l_MNY_t lab=F}
N 1100 1590 1100 1620 {lab=VL}
C {devices/lab_pin.sym} 1100 1620 2 0 {name=l_MNY_b lab=VL}
N 1100 1560 1140 1560 {lab=VL}
C {devices/lab_pin.sym} 1140 1560 2 0 {name=l_MNY_w lab=VL}
T {F = NOT M; 1u, so the force lets go within 0.1 ns of M rising} 1020 1635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=MPY
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 1560 1380 1560 {lab=M}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l_MPY_g lab=M}
N 1460 1530 1460 1500 {lab=VH}
C {devices/lab_pin.sym} 1460 1500 2 0 {name=l_MPY_t lab=VH}
N 1460 1590 1460 1620 {lab=F}
C {devices/lab_pin.sym} 1460 1620 2 0 {name=l_MPY_b lab=F}
N 1460 1560 1500 1560 {lab=VH}
C {devices/lab_pin.sym} 1500 1560 2 0 {name=l_MPY_w lab=VH}
T {} 1380 1635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 1820 -60 1820 {lab=P}
C {devices/lab_pin.sym} -60 1820 0 0 {name=l_MPP_g lab=P}
N 20 1790 20 1760 {lab=VH}
C {devices/lab_pin.sym} 20 1760 2 0 {name=l_MPP_t lab=VH}
N 20 1850 20 1880 {lab=P}
C {devices/lab_pin.sym} 20 1880 2 0 {name=l_MPP_b lab=P}
N 20 1820 60 1820 {lab=VH}
C {devices/lab_pin.sym} 60 1820 2 0 {name=l_MPP_w lab=VH}
T {set diode, lv 1u: P falls one VSG below VH while SETP pulls (about 0.9 V), never further} -60 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1820 0 0 {name=MNE
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 1820 300 1820 {lab=SETP}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l_MNE_g lab=SETP}
N 380 1790 380 1760 {lab=P}
C {devices/lab_pin.sym} 380 1760 2 0 {name=l_MNE_t lab=P}
N 380 1850 380 1880 {lab=VSS}
C {devices/lab_pin.sym} 380 1880 2 0 {name=l_MNE_b lab=VSS}
N 380 1820 420 1820 {lab=VSS}
C {devices/lab_pin.sym} 420 1820 2 0 {name=l_MNE_w lab=VSS}
T {hv 3u, gate SETP: current into MPP only for the set pulse, none while IN rests} 300 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=MPE
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 1820 660 1820 {lab=P}
C {devices/lab_pin.sym} 660 1820 0 0 {name=l_MPE_g lab=P}
N 740 1790 740 1760 {lab=VH}
C {devices/lab_pin.sym} 740 1760 2 0 {name=l_MPE_t lab=VH}
N 740 1850 740 1880 {lab=M}
C {devices/lab_pin.sym} 740 1880 2 0 {name=l_MPE_b lab=M}
N 740 1820 780 1820 {lab=VH}
C {devices/lab_pin.sym} 780 1820 2 0 {name=l_MPE_w lab=VH}
T {mirror 3u: M up within 0.2 ns of SETP (ss_cold), so F releases B while A falls} 660 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=MPEB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 1820 1020 1820 {lab=P}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l_MPEB_g lab=P}
N 1100 1790 1100 1760 {lab=VH}
C {devices/lab_pin.sym} 1100 1760 2 0 {name=l_MPEB_t lab=VH}
N 1100 1850 1100 1880 {lab=B}
C {devices/lab_pin.sym} 1100 1880 2 0 {name=l_MPEB_b lab=B}
N 1100 1820 1140 1820 {lab=VH}
C {devices/lab_pin.sym} 1140 1820 2 0 {name=l_MPEB_w lab=VH}
T {mirror 2u: raises B while MHS pulls A, so the flip is driven from both sides} 1020 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1820 0 0 {name=MPQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 1820 1380 1820 {lab=Q}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l_MPQ_g lab=Q}
N 1460 1790 1460 1760 {lab=VH}
C {devices/lab_pin.sym} 1460 1760 2 0 {name=l_MPQ_t lab=VH}
N 1460 1850 1460 1880 {lab=Q}
C {devices/lab_pin.sym} 1460 1880 2 0 {name=l_MPQ_b lab=Q}
N 1460 1820 1500 1820 {lab=VH}
C {devices/lab_pin.sym} 1500 1820 2 0 {name=l_MPQ_w lab=VH}
T {reset diode, lv 1u, as MPP} 1380 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1820 0 0 {name=MNQ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 1820 1740 1820 {lab=RSTP}
C {devices/lab_pin.sym} 1740 1820 0 0 {name=l_MNQ_g lab=RSTP}
N 1820 1790 1820 1760 {lab=Q}
C {devices/lab_pin.sym} 1820 1760 2 0 {name=l_MNQ_t lab=Q}
N 1820 1850 1820 1880 {lab=VSS}
C {devices/lab_pin.sym} 1820 1880 2 0 {name=l_MNQ_b lab=VSS}
N 1820 1820 1860 1820 {lab=VSS}
C {devices/lab_pin.sym} 1860 1820 2 0 {name=l_MNQ_w lab=VSS}
T {hv 2u, gate RSTP: current into MPQ only for the reset pulse} 1740 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPQA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 2080 -60 2080 {lab=Q}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l_MPQA_g lab=Q}
N 20 2050 20 2020 {lab=VH}
C {devices/lab_pin.sym} 20 2020 2 0 {name=l_MPQA_t lab=VH}
N 20 2110 20 2140 {lab=A}
C {devices/lab_pin.sym} 20 2140 2 0 {name=l_MPQA_b lab=A}
N 20 2080 60 2080 {lab=VH}
C {devices/lab_pin.sym} 60 2080 2 0 {name=l_MPQA_w lab=VH}
T {mirror 2u: raises A while MHR pulls B} -60 2155 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 0 0 0 {name=Cw_INB
value=4f
m=1
}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_Cw_INB_t lab=INB}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_Cw_INB_b lab=VSS}
T {wire load
estimate} 235 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 0 0 0 {name=Cw_INT
value=3f
m=1
}
C {devices/lab_pin.sym} 940 -30 2 0 {name=l_Cw_INT_t lab=INT}
C {devices/lab_pin.sym} 940 30 2 0 {name=l_Cw_INT_b lab=VSS}
T {wire load
estimate} 955 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 0 0 0 {name=Cw_g1
value=3f
m=1
}
C {devices/lab_pin.sym} 1660 -30 2 0 {name=l_Cw_g1_t lab=g1}
C {devices/lab_pin.sym} 1660 30 2 0 {name=l_Cw_g1_b lab=VSS}
T {wire load
estimate} 1675 -20 0 0 0.12 0.12 {}
C {devices/capa.sym} 220 260 0 0 {name=Cw_g2
value=3f
m=1
}
C {devices/lab_pin.sym} 220 230 2 0 {name=l_Cw_g2_t lab=g2}
C {devices/lab_pin.sym} 220 290 2 0 {name=l_Cw_g2_b lab=VSS}
T {wire load
estimate} 235 240 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 260 0 0 {name=Cw_g3
value=4f
m=1
}
C {devices/lab_pin.sym} 940 230 2 0 {name=l_Cw_g3_t lab=g3}
C {devices/lab_pin.sym} 940 290 2 0 {name=l_Cw_g3_b lab=VSS}
T {wire load
estimate} 955 240 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 260 0 0 {name=Cw_g4
value=3f
m=1
}
C {devices/lab_pin.sym} 1660 230 2 0 {name=l_Cw_g4_t lab=g4}
C {devices/lab_pin.sym} 1660 290 2 0 {name=l_Cw_g4_b lab=VSS}
T {wire load
estimate} 1675 240 0 0 0.12 0.12 {}
C {devices/capa.sym} 220 520 0 0 {name=Cw_s_s0
value=2f
m=1
}
C {devices/lab_pin.sym} 220 490 2 0 {name=l_Cw_s_s0_t lab=s_s0}
C {devices/lab_pin.sym} 220 550 2 0 {name=l_Cw_s_s0_b lab=VSS}
T {wire load
estimate} 235 500 0 0 0.12 0.12 {}
C {devices/capa.sym} 580 520 0 0 {name=Cw_SETP
value=3.5f
m=1
}
C {devices/lab_pin.sym} 580 490 2 0 {name=l_Cw_SETP_t lab=SETP}
C {devices/lab_pin.sym} 580 550 2 0 {name=l_Cw_SETP_b lab=VSS}
T {wire load
estimate} 595 500 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 520 0 0 {name=Cw_r_s0
value=2f
m=1
}
C {devices/lab_pin.sym} 1660 490 2 0 {name=l_Cw_r_s0_t lab=r_s0}
C {devices/lab_pin.sym} 1660 550 2 0 {name=l_Cw_r_s0_b lab=VSS}
T {wire load
estimate} 1675 500 0 0 0.12 0.12 {}
C {devices/capa.sym} 2020 520 0 0 {name=Cw_RSTP
value=3.5f
m=1
}
C {devices/lab_pin.sym} 2020 490 2 0 {name=l_Cw_RSTP_t lab=RSTP}
C {devices/lab_pin.sym} 2020 550 2 0 {name=l_Cw_RSTP_b lab=VSS}
T {wire load
estimate} 2035 500 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 780 0 0 {name=Cw_A
value=5.5f
m=1
}
C {devices/lab_pin.sym} 940 750 2 0 {name=l_Cw_A_t lab=A}
C {devices/lab_pin.sym} 940 810 2 0 {name=l_Cw_A_b lab=VSS}
T {wire load
estimate} 955 760 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 780 0 0 {name=Cw_B
value=6f
m=1
}
C {devices/lab_pin.sym} 1300 750 2 0 {name=l_Cw_B_t lab=B}
C {devices/lab_pin.sym} 1300 810 2 0 {name=l_Cw_B_b lab=VSS}
T {wire load
estimate} 1315 760 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 1040 0 0 {name=Cw_N
value=3f
m=1
}
C {devices/lab_pin.sym} 1660 1010 2 0 {name=l_Cw_N_t lab=N}
C {devices/lab_pin.sym} 1660 1070 2 0 {name=l_Cw_N_b lab=VSS}
T {wire load
estimate} 1675 1020 0 0 0.12 0.12 {}
C {devices/capa.sym} 580 1560 0 0 {name=Cw_M
value=3.5f
m=1
}
C {devices/lab_pin.sym} 580 1530 2 0 {name=l_Cw_M_t lab=M}
C {devices/lab_pin.sym} 580 1590 2 0 {name=l_Cw_M_b lab=VSS}
T {wire load
estimate} 595 1540 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 1560 0 0 {name=Cw_F
value=2.5f
m=1
}
C {devices/lab_pin.sym} 1300 1530 2 0 {name=l_Cw_F_t lab=F}
C {devices/lab_pin.sym} 1300 1590 2 0 {name=l_Cw_F_b lab=VSS}
T {wire load
estimate} 1315 1540 0 0 0.12 0.12 {}
C {devices/capa.sym} 220 1820 0 0 {name=Cw_P
value=4f
m=1
}
C {devices/lab_pin.sym} 220 1790 2 0 {name=l_Cw_P_t lab=P}
C {devices/lab_pin.sym} 220 1850 2 0 {name=l_Cw_P_b lab=VSS}
T {wire load
estimate} 235 1800 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 1820 0 0 {name=Cw_Q
value=3.5f
m=1
}
C {devices/lab_pin.sym} 1660 1790 2 0 {name=l_Cw_Q_t lab=Q}
C {devices/lab_pin.sym} 1660 1850 2 0 {name=l_Cw_Q_b lab=VSS}
T {wire load
estimate} 1675 1800 0 0 0.12 0.12 {}
C {devices/capa.sym} 940 1300 0 0 {name=Cw_OUTP
value=2.5f
m=1
}
C {devices/lab_pin.sym} 940 1270 2 0 {name=l_Cw_OUTP_t lab=OUTP}
C {devices/lab_pin.sym} 940 1330 2 0 {name=l_Cw_OUTP_b lab=VSS}
T {wire load
estimate} 955 1280 0 0 0.12 0.12 {}
C {devices/capa.sym} 1660 1300 0 0 {name=Cw_OUTN
value=2.5f
m=1
}
C {devices/lab_pin.sym} 1660 1270 2 0 {name=l_Cw_OUTN_t lab=OUTN}
C {devices/lab_pin.sym} 1660 1330 2 0 {name=l_Cw_OUTN_b lab=VSS}
T {wire load
estimate} 1675 1280 0 0 0.12 0.12 {}
T {Wire load estimates (Cw_NET): 1 fF a net plus 0.5 fF a device pin on it, to VSS.} -420 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2080 0 0 {name=MPPR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 2080 300 2080 {lab=OUTN}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l_MPPR_g lab=OUTN}
N 380 2050 380 2020 {lab=VH}
C {devices/lab_pin.sym} 380 2020 2 0 {name=l_MPPR_t lab=VH}
N 380 2110 380 2140 {lab=P}
C {devices/lab_pin.sym} 380 2140 2 0 {name=l_MPPR_b lab=P}
N 380 2080 420 2080 {lab=VH}
C {devices/lab_pin.sym} 420 2080 2 0 {name=l_MPPR_w lab=VH}
T {restore 0.3u, gate OUTN: P back at VH once the set is done; a diode alone leaves it near VH - VT for tens of ns, the mirrors half on} 300 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPQR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 2080 660 2080 {lab=OUTP}
C {devices/lab_pin.sym} 660 2080 0 0 {name=l_MPQR_g lab=OUTP}
N 740 2050 740 2020 {lab=VH}
C {devices/lab_pin.sym} 740 2020 2 0 {name=l_MPQR_t lab=VH}
N 740 2110 740 2140 {lab=Q}
C {devices/lab_pin.sym} 740 2140 2 0 {name=l_MPQR_b lab=Q}
N 740 2080 780 2080 {lab=VH}
C {devices/lab_pin.sym} 780 2080 2 0 {name=l_MPQR_w lab=VH}
T {restore 0.3u, gate OUTP: Q back at VH once the reset is done} 660 2155 0 0 0.2 0.2 {}
