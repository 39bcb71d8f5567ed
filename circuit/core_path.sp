.subckt core_path LOSW_P LOSW_N LODB_P LODB_N S_P S_N
+ C_M6 C_M5 C_M4 C_M3 C_M2 C_M1 C_M0 C_S6 C_S5 C_S4 C_S3 C_S2 C_S1 C_S0
+ IB_SW IB_FOLD IB_CAS VDD VSS

* CORE AND CANCELLATION VECTOR
Xcore LODB_P LODB_N LOSW_P LOSW_N x_p x_n sw_gate_p sw_gate_n sw_bias IB_SW ib_tune ib_casc VDD VSS tripler_core
Xtune sw_gate_p sw_gate_n LODB_P LODB_N sw_bias x_p x_n
+ C_M6 C_M5 C_M4 C_M3 C_M2 C_M1 C_M0 C_S6 C_S5 C_S4 C_S3 C_S2 C_S1 C_S0 ib_tune ib_casc VDD VSS vec_tuner

* BUFFER
Xbuf x_p x_n S_P S_N IB_FOLD IB_CAS VDD cur_buf
.ends core_path
