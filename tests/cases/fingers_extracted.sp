* Written for tests/test_fingers.py: a piece of an extraction with fingers apart
.subckt core_path A_P A_N S_P S_N VDD VSS
X0 S_P A_P tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X1 tail A_P S_P VSS sg13_lv_nmos ad=60f pd=0.7u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 S_P A_P tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X3 S_P A_P tail VSS sg13_lv_nmos ad=57f pd=0.68u as=114f ps=1.2u w=0.3u l=0.13u pre_layout=0
X4 S_N A_N tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X5 S_N A_N tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u
+ l=0.13u pre_layout=0
X6 S_N A_N tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.5u pre_layout=0
X7 VDD A_P S_P VDD sg13_lv_pmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X8 tail VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=2
X9 S_P VSS rppd w=0.5u l=2u
X10 S_N A_N tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u $ a schematic comment
Cw0 S_P VSS 1.5f
.ends core_path
.subckt other A_P S_P VSS
X0 S_P A_P tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X1 S_P A_P tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
.ends other
