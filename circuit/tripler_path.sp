.subckt tripler_path LOSW_P LOSW_N LODB_P LODB_N OUT_P OUT_N
+ C_M6 C_M5 C_M4 C_M3 C_M2 C_M1 C_M0 C_S6 C_S5 C_S4 C_S3 C_S2 C_S1 C_S0
+ IB_SW IB_FOLD IB_CAS IB_OUT VDD VSS G2P G2N G3P G3N Q2P Q2N Q3P Q3N

* CORE, CANCELLATION VECTOR AND BUFFER
* Drawn as one cell, so its wiring comes from the extraction.
Xcp LOSW_P LOSW_N LODB_P LODB_N s_p s_n
+ C_M6 C_M5 C_M4 C_M3 C_M2 C_M1 C_M0 C_S6 C_S5 C_S4 C_S3 C_S2 C_S1 C_S0
+ IB_SW IB_FOLD IB_CAS VDD VSS core_path

* SUMMING NODE AND OUTPUT
Xout s_p s_n OUT_P OUT_N IB_OUT VDD VSS G2P G2N G3P G3N Q2P Q2N Q3P Q3N out_stage

* WIRE LOADS
* Route from the drawn core to the output stage, estimated at 20 um.
Xws_p s_p VSS cparasitic c=4f
Xws_n s_n VSS cparasitic c=4f
.ends tripler_path
