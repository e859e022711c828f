* Known-answer input of tools/merge_fingers.py, written for its test: a
* three-finger NMOS (one finger drawn the other way round), two PMOS that
* differ in l, a capacitor and a resistor.
.subckt fingers A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 A G VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X4 A G VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X5 A VSS cap_cmim l=10u w=10u
X6 A B VSS rppd l=20u w=1u b=0
Cw0 A B 1.5e-15
.ends fingers
