* merge_extracted test: a flat extraction as Magic writes it (one finger a line)
.subckt inv2 A Y VDD VSS
X0 y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 VDD A y VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X3 y A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p
+ ps=6u w=1u l=0.13u pre_layout=0
X4 VSS A y VSS sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
C0 A y 1.5f
C1 y A 0.5f
C2 y VSS 2f
C3 VSS y 1e-15
C4 A VDD 0.25f
C5 y y 3f
.ends inv2
