.subckt tripler_core LOD_P LOD_N LOS_P LOS_N OUT_P OUT_N SW_GATE_P SW_GATE_N SW_BIAS IB_SW IB_TUNE IB_CASC VDD VSS

* DOUBLER GATE BIAS
* The doubler idles well below its peak gm' (about 20 uA/um at L = 0.3 um),
* where its r = I2/I0 moves least over temperature. Its sources sit on VSS, so
* no tail device takes headroom from the stack.
XMDR IB_SW IB_SW VSS VSS sg13_lv_nmos w=2u l=0.3u ng=4 $ 5 uA/um idle, so the pair runs near class B under drive

* DOUBLER PAIR
* The series arms pass about 0.9 of the LO to the gates. The pair's current peak
* coincides with the switching pair's crossing, where the drain sits highest.
XCD1 LOD_P dbl_gate_p cap_cmim w=14u l=14u $ 300 fF series arm, 10x the gate
XCD2 LOD_N dbl_gate_n cap_cmim w=14u l=14u $ 300 fF series arm, 10x the gate
XRD1 dbl_gate_p IB_SW VSS rppd w=0.5u l=15u $ 8 kohm, 3 ns with the arms
XRD2 dbl_gate_n IB_SW VSS rppd w=0.5u l=15u $ 8 kohm, 3 ns with the arms
XM1 dbl_drain dbl_gate_p VSS VSS sg13_lv_nmos w=8u l=0.3u ng=16 $ 40 uA idle
XM2 dbl_drain dbl_gate_n VSS VSS sg13_lv_nmos w=8u l=0.3u ng=16 $ 40 uA idle

* TUNER REFERENCE
* A scaled copy of the doubler on the same gates carries its mean current, so
* the tuner's unit follows the doubler's current and conduction angle. The
* reference must settle within a few LO periods of the LO's start, because the
* doubler's mean current rises with the LO and the tuner's unit with it. So the
* mirror has no filter capacitor, and its 2fo ripple (about 2 mV on the tail
* gate) only turns the tuner's vector, which the trim absorbs.
XMR1 rep dbl_gate_p VSS VSS sg13_lv_nmos w=1u l=0.3u ng=2 $ two doubler fingers
XMR2 rep dbl_gate_n VSS VSS sg13_lv_nmos w=1u l=0.3u ng=2 $ two doubler fingers
XRP rep rep VDD VDD sg13_lv_pmos w=6u l=1u ng=3 $ about 35 uA at tt, long against Vds error
XRO IB_TUNE rep VDD VDD sg13_lv_pmos w=16u l=1u ng=8 $ 8/3 of the replica current, for a fast tail gate in the tuner
XRV IB_CASC rep VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ half of XRO, for the tuner's cascode bias

* SWITCH GATE BIAS
* The switching pair's gate bias follows the output common mode, which the
* folded buffer holds one Vdsat below VDD. The small drop keeps the on device
* saturated at its LO peak where Vt is low.
XRX1 OUT_P SW_BIAS VSS rppd w=0.5u l=11.5u $ 6 kohm, 30 mV drop at the sink current
XRX2 OUT_N SW_BIAS VSS rppd w=0.5u l=11.5u $ 6 kohm, 30 mV drop at the sink current
XMSH SW_BIAS IB_SW VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ copy of the gate bias replica, 10 uA

* SWITCHING PAIR
XCS1 LOS_P SW_GATE_P cap_cmim w=20u l=20u $ 600 fF, 6x the gate
XCS2 LOS_N SW_GATE_N cap_cmim w=20u l=20u $ 600 fF, 6x the gate
XRS1 SW_GATE_P SW_BIAS VSS rppd w=0.5u l=19u $ 10 kohm, 13 ns in common mode with the divider
XRS2 SW_GATE_N SW_BIAS VSS rppd w=0.5u l=19u $ 10 kohm, 13 ns in common mode with the divider
XM3 OUT_P SW_GATE_P dbl_drain VSS sg13_lv_nmos w=96u l=0.13u ng=24 $ wide to keep the doubler drain high at each crossing
XM4 OUT_N SW_GATE_N dbl_drain VSS sg13_lv_nmos w=96u l=0.13u ng=24 $ wide to keep the doubler drain high at each crossing

.ends tripler_core
