* CODE LOGIC
.subckt vec_tuner_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static level, minimum
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static level, minimum
.ends vec_tuner_inv

.subckt vec_tuner_nor A B Y VDD VSS
XPA MID A VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ stacked pair, doubled
XPB Y B MID VDD sg13_lv_pmos w=1.2u l=0.13u $ stacked pair, doubled
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static level, minimum
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static level, minimum
.ends vec_tuner_nor

* BINARY LEG
* The leg's tail current is steered whole to the straight or the crossed pair, and an
* unselected leg draws nothing. The pairs switch hard on the same gate drive as the core's
* switching pair, so the tuner's fundamental per unit follows the core's feedthrough.
* A cascode on VCAS under each select switch holds the tail's Vds where the reference
* holds its own. Without it the tail's Vds followed VDD through the pair sources, and the
* unit rose 7 to 9% more than the doubler's current from 1.08 to 1.32 V.
* An unselected leg's tail device floats between XTS and XTF. With its drain on TAIL and its
* source on VSS, its triode channel passed the 2fo that the wiring couples in from the
* neighbouring selected tails, and the tail gate's own 2fo ripple through its gate capacitance.
.subckt vec_tuner_leg OUT_P OUT_N GATE_P GATE_N NB VCAS MAG SIGN SIGN_B VDD VSS n=1
XIM MAG MAG_B VDD VSS vec_tuner_inv
XGS MAG_B SIGN SEL_S VDD VSS vec_tuner_nor
XGX MAG_B SIGN_B SEL_X VDD VSS vec_tuner_nor

XTS TAIL MAG SINK VSS sg13_lv_nmos w={n*2u} l=0.13u ng={n} $ a finger as wide as the tail's a unit, about 4 mV drop at ss, -40 C, 1.08 V
XT SINK NB FOOT VSS sg13_lv_nmos w={n*2u} l=0.5u ng={n} $ one unit cell a finger, wide for a low Vdsat under the cascode
XTF FOOT MAG VSS VSS sg13_lv_nmos w={n*2u} l=0.13u ng={n} $ as XTS, about 3 mV drop at ss, -40 C, 1.08 V
XCS CAS_S VCAS TAIL VSS sg13_lv_nmos w={n*1.2u} l=0.13u ng={n} $ as the reference cascode XRC
XCX CAS_X VCAS TAIL VSS sg13_lv_nmos w={n*1.2u} l=0.13u ng={n} $ as the reference cascode XRC
XSS SRC_S SEL_S CAS_S VSS sg13_lv_nmos w={n*1.2u} l=0.13u ng={n} $ about 15 mV drop, left to the cascode
XSX SRC_X SEL_X CAS_X VSS sg13_lv_nmos w={n*1.2u} l=0.13u ng={n} $ about 15 mV drop, left to the cascode

XPS1 OUT_P GATE_P SRC_S VSS sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} $ hard-switched by the LO
XPS2 OUT_N GATE_N SRC_S VSS sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} $ hard-switched by the LO
XPX1 OUT_N GATE_P SRC_X VSS sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} $ hard-switched by the LO
XPX2 OUT_P GATE_N SRC_X VSS sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} $ hard-switched by the LO
.ends vec_tuner_leg

* AXIS
.subckt vec_tuner_axis OUT_P OUT_N GATE_P GATE_N NB VCAS C6 C5 C4 C3 C2 C1 C0 VDD VSS
XIS C6 SIGN_B VDD VSS vec_tuner_inv
XBS SIGN_B SIGN VDD VSS vec_tuner_inv

XL5 OUT_P OUT_N GATE_P GATE_N NB VCAS C5 SIGN SIGN_B VDD VSS vec_tuner_leg n=32
XL4 OUT_P OUT_N GATE_P GATE_N NB VCAS C4 SIGN SIGN_B VDD VSS vec_tuner_leg n=16
XL3 OUT_P OUT_N GATE_P GATE_N NB VCAS C3 SIGN SIGN_B VDD VSS vec_tuner_leg n=8
XL2 OUT_P OUT_N GATE_P GATE_N NB VCAS C2 SIGN SIGN_B VDD VSS vec_tuner_leg n=4
XL1 OUT_P OUT_N GATE_P GATE_N NB VCAS C1 SIGN SIGN_B VDD VSS vec_tuner_leg n=2
XL0 OUT_P OUT_N GATE_P GATE_N NB VCAS C0 SIGN SIGN_B VDD VSS vec_tuner_leg n=1
.ends vec_tuner_axis

.subckt vec_tuner SWG_P SWG_N LO2_P LO2_N BIAS OUT_P OUT_N C_M6 C_M5 C_M4 C_M3 C_M2 C_M1 C_M0
+ C_S6 C_S5 C_S4 C_S3 C_S2 C_S1 C_S0 IB_TUNE IB_CASC VDD VSS

* TAIL REFERENCE
* XRC copies the leg cascodes, so the reference and every selected tail sit at the same
* Vds whatever the supply. The gate of every tail is taken above the cascode. XRS and XRF
* copy a selected leg's switches at the same current a cell, so the reference and the
* tails lose the same drain and source drops and keep their ratio.
XRS REF_B VDD REF_SINK VSS sg13_lv_nmos w=24u l=0.13u ng=12 $ an XTS cell for each reference cell, always on
XREF REF_SINK IB_TUNE REF_FOOT VSS sg13_lv_nmos w=24u l=0.5u ng=12 $ twelve unit cells, 0.1 mA at tt, so the 126 tail cells on NB settle in about 1 ns
XRF REF_FOOT VDD VSS VSS sg13_lv_nmos w=36u l=0.13u ng=18 $ XTF cells for the twelve units of XREF and the six of XVT
XRC IB_TUNE IB_CASC REF_B VSS sg13_lv_nmos w=14.4u l=0.13u ng=12 $ twelve leg cascode units

* CASCODE BIAS
* The tail copy runs at 3/4 of its saturated current, so it sits in triode near half its
* Vdsat, and the diode at twice the cascodes' density adds a little more. This keeps the
* tails about 0.1 V above VSS and the cascodes saturated at 1.08 V at every corner. The
* branch runs at six unit currents because code steps kick IB_CASC through the cascodes'
* gates, and at 1.5 units it settled too slowly for the FFT windows (0.17 main-axis LSB).
* XVS and the shared foot switch lift VB_MID by a selected leg's switch drops, so the tails
* keep their Vds. Without them the tails lost 11 mV at ss, -40 C, 1.08 V.
XVD IB_CASC IB_CASC VB_MID VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 $ two cascode units at six unit currents
XVS VB_MID VDD VB_SINK VSS sg13_lv_nmos w=12u l=0.13u ng=6 $ XTS cells for six unit currents, always on
XVT VB_SINK IB_TUNE REF_FOOT VSS sg13_lv_nmos w=16u l=0.5u ng=8 $ eight tail cells

* SECOND-AXIS GATES
* The other LO axis reaches these pairs through the same coupling as the core's
* switching pair, so both axes switch alike.
XCSP LO2_P GATE2_P cap_cmim w=12u l=12u $ 216 fF, 6x the pair gates
XCSN LO2_N GATE2_N cap_cmim w=12u l=12u $ 216 fF, 6x the pair gates
XRSP GATE2_P BIAS VSS rppd w=0.5u l=19u $ 10 kohm, as the core's switching gates
XRSN GATE2_N BIAS VSS rppd w=0.5u l=19u $ 10 kohm, as the core's switching gates

* AXES
XAM OUT_P OUT_N SWG_P SWG_N IB_TUNE IB_CASC C_M6 C_M5 C_M4 C_M3 C_M2 C_M1 C_M0 VDD VSS vec_tuner_axis
XAS OUT_P OUT_N GATE2_P GATE2_N IB_TUNE IB_CASC C_S6 C_S5 C_S4 C_S3 C_S2 C_S1 C_S0 VDD VSS vec_tuner_axis
.ends vec_tuner
