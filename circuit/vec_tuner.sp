* CODE LOGIC
.subckt vec_tuner_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static level, minimum
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static level, minimum
.ends vec_tuner_inv

.subckt vec_tuner_nand A B Y VDD VSS
XNA Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked pair, doubled
XNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked pair, doubled
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static level, minimum
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static level, minimum
.ends vec_tuner_nand

* BINARY LEG
* One series switch per state (straight, crossed, dump) keeps the tail's
* headroom the same in every code. The straight and crossed pairs share both
* gate nodes and both outputs, so their Cgd feedthrough of the LO cancels.
.subckt vec_tuner_leg OUT_P OUT_N GATE_P GATE_N PB MAG SIGN SIGN_B VDD VSS n=1
XIM MAG MAG_B VDD VSS vec_tuner_inv
XBM MAG_B MAG_T VDD VSS vec_tuner_inv
XGS MAG_T SIGN_B SEL_S VDD VSS vec_tuner_nand
XGX MAG_T SIGN SEL_X VDD VSS vec_tuner_nand

XT TAIL PB VDD VDD sg13_lv_pmos w={7*n*1u} l=0.5u ng={7*n} $ 7 cells a unit, weak inversion for low Vsdsat
XSS SRC_S SEL_S TAIL VDD sg13_lv_pmos w={n*0.6u} l=0.13u ng={n} $ about 30 mV drop at ss_cold
XSX SRC_X SEL_X TAIL VDD sg13_lv_pmos w={n*0.6u} l=0.13u ng={n} $ about 30 mV drop at ss_cold
XSD SRC_D MAG_T TAIL VDD sg13_lv_pmos w={n*0.6u} l=0.13u ng={n} $ dump, same as the others

XPS1 OUT_P GATE_N SRC_S VDD sg13_lv_pmos w={n*0.35u} l=0.13u ng={n} $ 25 uA/um at tt, drain cap against headroom
XPS2 OUT_N GATE_P SRC_S VDD sg13_lv_pmos w={n*0.35u} l=0.13u ng={n} $ 25 uA/um at tt, drain cap against headroom
XPX1 OUT_N GATE_N SRC_X VDD sg13_lv_pmos w={n*0.35u} l=0.13u ng={n} $ 25 uA/um at tt, drain cap against headroom
XPX2 OUT_P GATE_P SRC_X VDD sg13_lv_pmos w={n*0.35u} l=0.13u ng={n} $ 25 uA/um at tt, drain cap against headroom

* DUMP PAIR
* The dump current passes through a third copy of the pair, so the tail drain
* sits at the pair's source level in every state and a code step does not kick
* the shared tail gate.
XPD1 VSS GATE_N SRC_D VDD sg13_lv_pmos w={n*0.35u} l=0.13u ng={n} $ copy of the pair
XPD2 VSS GATE_P SRC_D VDD sg13_lv_pmos w={n*0.35u} l=0.13u ng={n} $ copy of the pair
.ends vec_tuner_leg

* AXIS
* The LO is divided to about 0.15 V per pin at the gates. The full pin swing
* would push the conducting pair device into triode near each LO peak.
.subckt vec_tuner_axis LO_P LO_N OUT_P OUT_N C6 C5 C4 C3 C2 C1 C0 PB VG VDD VSS
XCSP LO_P GATE_P cap_cmim w=8u l=8u $ 96 fF series arm
XCSN LO_N GATE_N cap_cmim w=8u l=8u $ 96 fF series arm
XCHP GATE_P VDD cap_cmim w=4.4u l=4.4u $ 29 fF shunt arm, with the pair gates sets 0.155 V
XCHN GATE_N VDD cap_cmim w=4.4u l=4.4u $ 29 fF shunt arm, with the pair gates sets 0.155 V
XRP VG GATE_P VSS rppd w=0.5u l=96u $ 50 kohm, 9 ns with the divider
XRN VG GATE_N VSS rppd w=0.5u l=96u $ 50 kohm, 9 ns with the divider

XIS C6 SIGN_B VDD VSS vec_tuner_inv
XBS SIGN_B SIGN VDD VSS vec_tuner_inv

XL5 OUT_P OUT_N GATE_P GATE_N PB C5 SIGN SIGN_B VDD VSS vec_tuner_leg n=32
XL4 OUT_P OUT_N GATE_P GATE_N PB C4 SIGN SIGN_B VDD VSS vec_tuner_leg n=16
XL3 OUT_P OUT_N GATE_P GATE_N PB C3 SIGN SIGN_B VDD VSS vec_tuner_leg n=8
XL2 OUT_P OUT_N GATE_P GATE_N PB C2 SIGN SIGN_B VDD VSS vec_tuner_leg n=4
XL1 OUT_P OUT_N GATE_P GATE_N PB C1 SIGN SIGN_B VDD VSS vec_tuner_leg n=2
XL0 OUT_P OUT_N GATE_P GATE_N PB C0 SIGN SIGN_B VDD VSS vec_tuner_leg n=1
.ends vec_tuner_axis

.subckt vec_tuner LOI_P LOI_N LOQ_P LOQ_N OUT_P OUT_N C_I6 C_I5 C_I4 C_I3 C_I2 C_I1 C_I0
+ C_Q6 C_Q5 C_Q4 C_Q3 C_Q2 C_Q1 C_Q0 IB_TUNE VDD VSS

* TAIL REFERENCE
XREF IB_TUNE IB_TUNE VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 $ 8 cells for 10 uA, unit is 8.75 uA

* GATE BIAS REPLICA
* The replica runs at the pair's balanced density under a 0.25 V drop, so the
* pair sources rest about that far below VDD. The drop is a constant-gm current
* in rppd and follows the tails' own overdrive over corners. The replica
* current is 20 uA because it alone slews the four gate dividers at start-up.
XMB NBIAS IB_TUNE VDD VDD sg13_lv_pmos w=1u l=0.5u $ one cell
XND NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=1u $ one cell
XNS VG NBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=16 $ 16 cells, 20 uA replica current
XRR VDD RTOP VSS rppd w=0.5u l=24.3u $ 12.6 kohm, 0.25 V at 20 uA
XMR VG VG RTOP VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 $ pair density at balance

* AXES
XAI LOI_P LOI_N OUT_P OUT_N C_I6 C_I5 C_I4 C_I3 C_I2 C_I1 C_I0 IB_TUNE VG VDD VSS vec_tuner_axis
XAQ LOQ_P LOQ_N OUT_P OUT_N C_Q6 C_Q5 C_Q4 C_Q3 C_Q2 C_Q1 C_Q0 IB_TUNE VG VDD VSS vec_tuner_axis
.ends vec_tuner
