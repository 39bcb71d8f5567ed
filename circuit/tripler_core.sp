.subckt tripler_core LOD_P LOD_N LOS_P LOS_N OUT_P OUT_N IB_TAIL IB_SW VSS

* TAIL SOURCE
XMTR IB_TAIL IB_TAIL VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ one finger of the tail, long for matching at low tail Vds
XMT tail IB_TAIL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=40 $ 40 fingers, I0 near 0.37 mA at a Vdsat near 0.1 V
XCT tail VSS cap_cmim w=40u l=40u $ 2.4 pF, 40 ohm at 2fo against 1/2gm of about 150 ohm

* DOUBLER GATE BIAS
* IB_SW feeds this stack, and the switching pair takes no bias current of its
* own. The replica sits at the doubler's idle current density and body bias,
* so the tail node idles at the drop across the resistor below it (0.13 V),
* which keeps IB_SW under 0.75 V at ss_cold.
XMDR IB_SW IB_SW dbl_ref VSS sg13_lv_nmos w=0.8u l=0.3u ng=1 $ 10 uA at the idle density of a doubler device
XRDR dbl_ref VSS VSS rppd w=0.5u l=24u $ 12.5 kohm, sets the tail node at idle

* DOUBLER PAIR
XCD1 LOD_P dbl_gate_p cap_cmim w=14u l=14u $ 294 fF, 6x the gate
XCD2 LOD_N dbl_gate_n cap_cmim w=14u l=14u $ 294 fF, 6x the gate
XRD1 dbl_gate_p IB_SW VSS rppd w=0.5u l=15u $ 8 kohm, 14 ns in common mode with the replica
XRD2 dbl_gate_n IB_SW VSS rppd w=0.5u l=15u $ 8 kohm, 14 ns in common mode with the replica
XM1 dbl_drain dbl_gate_p tail VSS sg13_lv_nmos w=16u l=0.3u ng=4 $ I0/2 at peak gm' (about 12 uA/um at tt), long for a low gate bias
XM2 dbl_drain dbl_gate_n tail VSS sg13_lv_nmos w=16u l=0.3u ng=4 $ I0/2 at peak gm' (about 12 uA/um at tt), long for a low gate bias

* SWITCH GATE BIAS
* The switching pair's gate bias follows the output common mode, which the
* folded buffer holds one Vdsat below VDD. A bias made from IB_SW could not
* rise above VDD - 0.3 V, which starves the doubler at ss_cold. The small drop
* keeps the on device saturated at its LO peak where Vt is low.
XRX1 OUT_P sw_bias VSS rppd w=0.5u l=16u $ 8.4 kohm, 60 mV drop at the sink current
XRX2 OUT_N sw_bias VSS rppd w=0.5u l=16u $ 8.4 kohm, 60 mV drop at the sink current
XMSH sw_bias IB_TAIL VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ copy of the tail reference, about 14 uA at its high Vds

* SWITCHING PAIR
XCS1 LOS_P sw_gate_p cap_cmim w=20u l=20u $ 600 fF, 6x the gate
XCS2 LOS_N sw_gate_n cap_cmim w=20u l=20u $ 600 fF, 6x the gate
XRS1 sw_gate_p sw_bias VSS rppd w=0.5u l=19u $ 10 kohm, 13 ns in common mode with the divider
XRS2 sw_gate_n sw_bias VSS rppd w=0.5u l=19u $ 10 kohm, 13 ns in common mode with the divider
XM3 OUT_P sw_gate_p dbl_drain VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ wide to keep the doubler drain high at each crossing
XM4 OUT_N sw_gate_n dbl_drain VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ wide to keep the doubler drain high at each crossing

.ends tripler_core
