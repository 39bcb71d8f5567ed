.subckt tripler_path LOSW_P LOSW_N LODB_P LODB_N LOI_P LOI_N LOQ_P LOQ_N OUT_P OUT_N
+ C_I6 C_I5 C_I4 C_I3 C_I2 C_I1 C_I0 C_Q6 C_Q5 C_Q4 C_Q3 C_Q2 C_Q1 C_Q0
+ IB_TAIL IB_SW IB_FOLD IB_CAS IB_TUNE IB_OUT VDD VSS

* CORE AND BUFFER
Xcore LODB_P LODB_N LOSW_P LOSW_N x_p x_n IB_TAIL IB_SW VSS tripler_core
Xbuf x_p x_n s_p s_n IB_FOLD IB_CAS VDD cur_buf

* CANCELLATION VECTOR
Xtune LOI_P LOI_N LOQ_P LOQ_N s_p s_n
+ C_I6 C_I5 C_I4 C_I3 C_I2 C_I1 C_I0 C_Q6 C_Q5 C_Q4 C_Q3 C_Q2 C_Q1 C_Q0 IB_TUNE VDD VSS vec_tuner

* SUMMING NODE AND OUTPUT
Xout s_p s_n OUT_P OUT_N IB_OUT VDD VSS out_stage

* WIRE LOADS
* Estimated for the core, buffer and tuner placed within 30 um of the summing node.
Xwx_p x_p VSS cparasitic c=4f
Xwx_n x_n VSS cparasitic c=4f
Xws_p s_p VSS cparasitic c=8f
Xws_n s_n VSS cparasitic c=8f
.ends tripler_path
