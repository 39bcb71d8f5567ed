.subckt core_path A_P A_N S_P VDD VSS
Xcore A_P A_N x_p VSS pair
Xtune x_p ib_tune VSS leg n=4
.ends core_path

.subckt pair GATE_P GATE_N OUT VSS
XM1 tail GATE_P VSS VSS sg13_lv_nmos w=8u l=0.3u ng=16 $ doubler
XM2 OUT GATE_N tail VSS sg13_lv_nmos w=2u l=0.13u
.ends pair

.subckt leg OUT NB VSS n=1
XT TAIL NB VSS VSS sg13_lv_nmos w={n*1u} l=0.5u ng={n}
XP OUT NB
+ TAIL VSS sg13_lv_pmos w=1u l=0.13u
.ends leg
