.subckt out_stage IN_P IN_N OUT_P OUT_N IB_OUT VDD VSS G2P G2N G3P G3N Q2P Q2N Q3P Q3N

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
XES RTOP ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ a few mV at 0.17 mA

* TAIL REFERENCE
* The tails follow (VDD - Vgs) over rppd rather than IB_OUT, so every load drop
* is a fixed share of the headroom. This holds the gain at ss_cold and the
* tail margin at ff_hot_lv, which a constant-gm current cannot do at once.
* Every tail of the path mirrors XNT, so its mismatch moves the phase of all
* six stages at once. XNT and every tail therefore use two fingers per cell,
* which also lowers the tails' Vdsat at 85 C and 1.08 V.
XRR RTOP NREF VSS rppd w=2u l=38.13u $ 5.1 kohm, 0.17 mA at tt
XNT NREF NREF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=24 $ 12 tail cells of two fingers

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
XRGP BIASP G0P VSS rppd w=2u l=9.73u $ 1.3 kohm, wide for matching
XRGN BIASP G0N VSS rppd w=2u l=9.73u $ 1.3 kohm, wide for matching

* GAIN STAGES
* The first three stages have split tails joined by a capacitor, a high pass near
* gm/(4 pi C) (2 to 3 GHz at tt, lower at ss where gm falls). The last two have one
* tail a pair, since the couplers at G2 and G3 reject the fundamental from there on
* and a split tail would swing with 3fo under the tails' headroom at 85 C and
* 1.08 V. The loads are capacitive at 3fo, so the pairs run dense and narrow to keep
* the next gate light. The load drops are set so that every tail keeps its Vdsat
* at 85 C and 1.08 V with the signal on. The fifth stage holds the gain at ss,
* 85 C, 1.08 V, where the core's 3fo is lowest. Each stage drives the opposite
* side's load, so the five stages and the output pair keep OUT_P in phase with IN_P.
X0P G1N G0P S0P VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 25 uA/um at tt, narrow for bandwidth
X0N G1P G0N S0N VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 25 uA/um at tt, narrow for bandwidth
X0TP S0P NREF VSS VSS sg13_lv_nmos w=120u l=0.5u ng=30 $ 15 cells, 0.2 mA
X0TN S0N NREF VSS VSS sg13_lv_nmos w=120u l=0.5u ng=30 $ 15 cells, 0.2 mA
X0C S0P S0N cap_cmim w=6.25u l=6.25u $ 60 fF, corner above fo at ss
X0KP G0P G1P cap_cmim w=1.41u l=1.41u $ 3 fF, cancels Cgd
X0KN G0N G1N cap_cmim w=1.41u l=1.41u $ 3 fF, cancels Cgd
X0RP VDD G1N VSS rppd w=2u l=14.55u $ 1.93 kohm, 0.39 V drop at tt, wide for matching
X0RN VDD G1P VSS rppd w=2u l=14.55u $ 1.93 kohm, 0.39 V drop at tt, wide for matching

X1P G2N G1P S1P VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 22 uA/um at tt, narrow for bandwidth
X1N G2P G1N S1N VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 22 uA/um at tt, narrow for bandwidth
X1TP S1P NREF VSS VSS sg13_lv_nmos w=112u l=0.5u ng=28 $ 14 cells, 0.17 mA, G2's coupler gives four more a side
X1TN S1N NREF VSS VSS sg13_lv_nmos w=112u l=0.5u ng=28 $ 14 cells, 0.17 mA, G2's coupler gives four more a side
X1C S1P S1N cap_cmim w=6.9u l=6.9u $ 70 fF, corner above fo at ss
X1KP G1P G2P cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X1KN G1N G2N cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X1RP VDD G2N VSS rppd w=2u l=12.27u $ 1.61 kohm, 0.36 V drop at tt, wide for matching
X1RN VDD G2P VSS rppd w=2u l=12.27u $ 1.61 kohm, 0.36 V drop at tt, wide for matching

X2P G3N G2P S2P VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ 26 uA/um at tt, narrow for bandwidth
X2N G3P G2N S2N VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ 26 uA/um at tt, narrow for bandwidth
X2TP S2P NREF VSS VSS sg13_lv_nmos w=152u l=0.5u ng=38 $ 19 cells, 0.24 mA, G3's coupler gives six more a side
X2TN S2N NREF VSS VSS sg13_lv_nmos w=152u l=0.5u ng=38 $ 19 cells, 0.24 mA, G3's coupler gives six more a side
X2C S2P S2N cap_cmim w=7.92u l=7.92u $ 95 fF, corner above fo at ss
X2KP G2P G3P cap_cmim w=1.83u l=1.83u $ 5 fF, cancels Cgd
X2KN G2N G3N cap_cmim w=1.83u l=1.83u $ 5 fF, cancels Cgd
X2RP VDD G3N VSS rppd w=2u l=8.64u $ 1.15 kohm, 0.36 V drop at tt, wide for matching
X2RN VDD G3P VSS rppd w=2u l=8.64u $ 1.15 kohm, 0.36 V drop at tt, wide for matching

X3P G4N G3P S3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 23 uA/um at tt, narrow for bandwidth
X3N G4P G3N S3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 23 uA/um at tt, narrow for bandwidth
X3T S3 NREF VSS VSS sg13_lv_nmos w=240u l=0.5u ng=60 $ 30 cells, 0.36 mA
X3KP G3P G4P cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X3KN G3N G4N cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X3RP VDD G4N VSS rppd w=2u l=14.71u $ 1.95 kohm, 0.35 V drop at tt, wide for matching
X3RN VDD G4P VSS rppd w=2u l=14.71u $ 1.95 kohm, 0.35 V drop at tt, wide for matching

X4P G5N G4P S4 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 23 uA/um at tt, narrow for bandwidth
X4N G5P G4N S4 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 23 uA/um at tt, narrow for bandwidth
X4T S4 NREF VSS VSS sg13_lv_nmos w=240u l=0.5u ng=60 $ 30 cells, 0.36 mA
X4KP G4P G5P cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X4KN G4N G5N cap_cmim w=1.63u l=1.63u $ 4 fF, cancels Cgd
X4RP VDD G5N VSS rppd w=2u l=13.6u $ 1.81 kohm, 0.33 V drop at tt, wide for matching
X4RN VDD G5P VSS rppd w=2u l=13.6u $ 1.81 kohm, 0.33 V drop at tt, wide for matching

* QUADRATURE COUPLERS
* Each coupler drives this path's G2 or G3 from the other path's node of the same stage,
* a quarter period apart at 3fo. With the node's RC it moves the load's pole to +j gm/C for
* the output's sequence (Q leads I at 3fo), a complex band-pass near 3fo. The fundamental and
* 5fo come in the opposite sequence and fall on the far side, so the limiting stages see little
* 5fo and make little fundamental from it. The coupler current is taken from the tails of the
* stage that drives the node, so the load's DC is unchanged.
XC2P G2N Q2P SC2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ as the stage 2 pair
XC2N G2P Q2N SC2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ as the stage 2 pair
XC2T SC2 NREF VSS VSS sg13_lv_nmos w=64u l=0.5u ng=16 $ 8 cells, 0.1 mA
XC3P G3N Q3P SC3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ as the stage 3 pair
XC3N G3P Q3N SC3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ as the stage 3 pair
XC3T SC3 NREF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=24 $ 12 cells, 0.15 mA

* OUTPUT PAIR
X5P OUT_N G5P S5 VSS sg13_lv_nmos w=20u l=0.13u ng=5 $ narrow to keep G5 light
X5N OUT_P G5N S5 VSS sg13_lv_nmos w=20u l=0.13u ng=5 $ narrow to keep G5 light
X5T S5 NREF VSS VSS sg13_lv_nmos w=664u l=0.5u ng=166 $ 83 cells, 1.0 mA, sets the output swing
X5KP G5P OUT_P cap_cmim w=2.45u l=2.45u $ 9 fF, cancels Cgd
X5KN G5N OUT_N cap_cmim w=2.45u l=2.45u $ 9 fF, cancels Cgd
X5RP VDD OUT_N VSS rppd w=2u l=5.72u $ R_L 780 ohm, output pole below 3fo with 100 fF, 0.39 V drop
X5RN VDD OUT_P VSS rppd w=2u l=5.72u $ R_L 780 ohm, output pole below 3fo with 100 fF, 0.39 V drop
.ends out_stage
