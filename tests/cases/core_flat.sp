* core_path, extracted
.subckt core_path A_P A_N S_P VDD VSS
X0 VSS A_P xcore_tail VSS sg13_lv_nmos w=0.5u l=0.3u
X1 xcore_tail A_P VSS VSS sg13_lv_nmos w=0.5u l=0.3u
X2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.3u
C0 x_p VSS 1f
.ends
