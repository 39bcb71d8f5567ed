.subckt out_stage IN_P IN_N OUT_P OUT_N IB_OUT VDD VSS

* SUMMING NODE LOAD
* R_S puts the S pole near 2 GHz with about 220 fF per side, so S carries the
* fundamental only 3 dB above 3fo. R_S carries no DC because the sinks take it all.
XRSP IN_P TAP VSS rppd w=2u l=3.22u $ R_S 450 ohm
XRSN IN_N TAP VSS rppd w=2u l=3.22u $ R_S 450 ohm
XKP IN_P TAP VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ S at 0.57 V ss_cold, 0.45 V ff_hot_lv
XKN IN_N TAP VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ S at 0.57 V ss_cold, 0.45 V ff_hot_lv

* ENABLE
* IB_OUT pulls the switch gate low against a weak pull-up, so the tail
* reference below conducts only while IB_OUT flows.
XREF IB_OUT IB_OUT VSS VSS sg13_lv_nmos w=4u l=0.5u $ one cell, sinks IB_OUT
XED ENB IB_OUT VSS VSS sg13_lv_nmos w=4u l=0.5u $ one cell, 10 uA against the pull-up
XEW ENB VSS VDD VDD sg13_lv_pmos w=0.3u l=8u $ about 1 uA pull-up
XES RTOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u $ a few mV at 48 uA

* TAIL REFERENCE
* The tails follow (VDD - Vgs) over rppd rather than IB_OUT, so every load drop
* is a fixed share of the headroom. This holds the gain at ss_cold and the
* tail margin at ff_hot_lv, which a constant-gm current cannot do at once.
XRR RTOP NREF VSS rppd w=0.5u l=27.64u $ 14.5 kohm, 48 uA at tt
XNT NREF NREF VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ four tail cells

* GATE BIAS REPLICA
XMP PBIAS IB_OUT VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ two cells, 20 uA
XPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 $ 20 uA diode
XPM BIASP PBIAS VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 $ 20 uA to the replica
XNR BIASP BIASP BIASR VSS sg13_lv_nmos w=1u l=0.13u $ first pair density
XRB BIASR VSS VSS rppd w=0.5u l=18.98u $ 10 kohm, 0.2 V under the first pair's sources

* INPUT COUPLING
* The gate resistors are low on purpose. With the coupling caps they make a
* high pass near 1.2 GHz that takes 4 dB off the fundamental against 3fo.
XCP IN_P G0P cap_cmim w=7.75u l=7.75u $ 90 fF
XCN IN_N G0N cap_cmim w=7.75u l=7.75u $ 90 fF
XRGP BIASP G0P VSS rppd w=0.5u l=2.25u $ 1.3 kohm
XRGN BIASP G0N VSS rppd w=0.5u l=2.25u $ 1.3 kohm

* GAIN STAGES
* Each stage has split tails joined by a capacitor, a high pass near gm/(4 pi C)
* (1.5 to 2 GHz at tt, lower at ss_cold where the gain is needed). The stages
* invert, so four of them keep OUT_P in phase with IN_P.
X0P G1N G0P S0P VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 20 uA/um at tt
X0N G1P G0N S0N VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 20 uA/um at tt
X0TP S0P NREF VSS VSS sg13_lv_nmos w=60u l=0.5u ng=15 $ 15 cells, 0.2 mA
X0TN S0N NREF VSS VSS sg13_lv_nmos w=60u l=0.5u ng=15 $ 15 cells, 0.2 mA
X0C S0P S0N cap_cmim w=7.75u l=7.75u $ 90 fF
X0KP G0P G1P cap_cmim w=1.41u l=1.41u $ 3 fF, cancels Cgd
X0KN G0N G1N cap_cmim w=1.41u l=1.41u $ 3 fF, cancels Cgd
X0RP VDD G1N VSS rppd w=1u l=8.6u $ 2.3 kohm, 0.45 V drop at tt
X0RN VDD G1P VSS rppd w=1u l=8.6u $ 2.3 kohm, 0.45 V drop at tt

X1P G2N G1P S1P VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ 18 uA/um at tt
X1N G2P G1N S1N VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ 18 uA/um at tt
X1TP S1P NREF VSS VSS sg13_lv_nmos w=72u l=0.5u ng=18 $ 18 cells, 0.22 mA
X1TN S1N NREF VSS VSS sg13_lv_nmos w=72u l=0.5u ng=18 $ 18 cells, 0.22 mA
X1C S1P S1N cap_cmim w=8.56u l=8.56u $ 110 fF
X1KP G1P G2P cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X1KN G1N G2N cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X1RP VDD G2N VSS rppd w=1u l=7.25u $ 1.95 kohm, 0.42 V drop at tt
X1RN VDD G2P VSS rppd w=1u l=7.25u $ 1.95 kohm, 0.42 V drop at tt

X2P G3N G2P S2P VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ 19 uA/um at tt
X2N G3P G2N S2N VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ 19 uA/um at tt
X2TP S2P NREF VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 $ 25 cells, 0.3 mA
X2TN S2N NREF VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 $ 25 cells, 0.3 mA
X2C S2P S2N cap_cmim w=9.83u l=9.83u $ 145 fF
X2KP G2P G3P cap_cmim w=1.83u l=1.83u $ 5 fF, cancels Cgd
X2KN G2N G3N cap_cmim w=1.83u l=1.83u $ 5 fF, cancels Cgd
X2RP VDD G3N VSS rppd w=1u l=5.52u $ 1.5 kohm, 0.46 V drop at tt
X2RN VDD G3P VSS rppd w=1u l=5.52u $ 1.5 kohm, 0.46 V drop at tt

* OUTPUT PAIR
X3P OUT_N G3P S3 VSS sg13_lv_nmos w=28u l=0.13u ng=7 $ switches fully with 0.3 V at tt
X3N OUT_P G3N S3 VSS sg13_lv_nmos w=28u l=0.13u ng=7 $ switches fully with 0.3 V at tt
X3T S3 NREF VSS VSS sg13_lv_nmos w=480u l=0.5u ng=120 $ 120 cells, 1.4 mA
X3KP G3P OUT_P cap_cmim w=2.45u l=2.45u $ 9 fF, cancels Cgd
X3KN G3N OUT_N cap_cmim w=2.45u l=2.45u $ 9 fF, cancels Cgd
X3RP VDD OUT_N VSS rppd w=2u l=4.06u $ R_L 560 ohm, output pole near 3fo with 100 fF
X3RN VDD OUT_P VSS rppd w=2u l=4.06u $ R_L 560 ohm, output pole near 3fo with 100 fF
.ends out_stage
