.subckt bias_cgm VDD VSS EN ISW_I ISW_Q IOUT_I IOUT_Q IFOLD_I IFOLD_Q ICAS_I ICAS_Q

* ENABLE INVERTER
xinv_p en_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic
xinv_n en_n EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic

* BETA MULTIPLIER CORE
xcore_p1 nbias pbias VDD VDD sg13_lv_pmos w=4u l=1u $ W/L 4, small gate load keeps the loop fast
xcore_p2 pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u $ matches xcore_p1
xcore_n1 nbias nbias VSS VSS sg13_lv_nmos w=1u l=2u $ W/L 0.5, strong inversion for the gm law
xcore_n2 pbias nbias degen VSS sg13_lv_nmos w=4u l=2u ng=4 $ four units of xcore_n1, K = 4
xcore_r degen VSS VSS rsil w=0.5u l=58.7u b=19 $ about 16 kohm, sets 10 uA at tt; its +3100 ppm/K holds the current flat over temperature

* START-UP
* The kick pulls pbias low until the sense copy outruns the weak pull-down. The NOR
* holds the kick off while EN is low, so the disabled block draws no current.
xstart_sense sense pbias VDD VDD sg13_lv_pmos w=2u l=1u $ half a core unit, trips at 2 to 3 uA of core current
xstart_pull sense VDD VSS VSS sg13_lv_nmos w=0.15u l=20u $ weak, about 1 uA static
xstart_nor_p1 nor_mid sense VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic
xstart_nor_p2 kick en_n nor_mid VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic
xstart_nor_n1 kick sense VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic
xstart_nor_n2 kick en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic
xstart_kick pbias kick VSS VSS sg13_lv_nmos w=1u l=0.5u $ pulls pbias down within a few ns

* DISABLE CLAMPS
xoff_core_p pbias EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch
xoff_core_n nbias en_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch
xoff_sink nsink en_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch
xoff_source psource EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch

* SINK MIRROR DIODE
* The mirror diodes run at four times the output current so that their gates slew fast
* and hold still while the output ports swing.
xsink_p nsink pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ four core units
xsink_n1 sink_foot nsink VSS VSS sg13_lv_nmos w=8u l=2u ng=4 $ four sink output units
xsink_n2 nsink nsink sink_foot VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ four sink output units

* SOURCE MIRROR DIODE
xsource_n1 source_foot nsink VSS VSS sg13_lv_nmos w=8u l=2u ng=4 $ four sink output units
xsource_n2 psource nsink source_foot VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ four sink output units
xsource_p1 source_foot_p psource VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ four source output units
xsource_p2 psource psource source_foot_p VDD sg13_lv_pmos w=64u l=0.5u ng=8 $ four source output units

* SOURCE OUTPUTS
* Every output is a self-cascode pair. The wide upper device holds the drain of the
* lower one near 0.1 V, which raises the output resistance several times over a
* single device without costing compliance.
xsw_i1 sw_i_foot psource VDD VDD sg13_lv_pmos w=4u l=1u $ as xcore_i1
xsw_i2 ISW_I psource sw_i_foot VDD sg13_lv_pmos w=16u l=0.5u ng=2 $ as xcore_i2
xsw_q1 sw_q_foot psource VDD VDD sg13_lv_pmos w=4u l=1u $ as xcore_i1
xsw_q2 ISW_Q psource sw_q_foot VDD sg13_lv_pmos w=16u l=0.5u ng=2 $ as xcore_i2
xout_i1 out_i_foot psource VDD VDD sg13_lv_pmos w=4u l=1u $ as xcore_i1
xout_i2 IOUT_I psource out_i_foot VDD sg13_lv_pmos w=16u l=0.5u ng=2 $ as xcore_i2
xout_q1 out_q_foot psource VDD VDD sg13_lv_pmos w=4u l=1u $ as xcore_i1
xout_q2 IOUT_Q psource out_q_foot VDD sg13_lv_pmos w=16u l=0.5u ng=2 $ as xcore_i2

* SINK OUTPUTS
xfold_i1 fold_i_foot nsink VSS VSS sg13_lv_nmos w=8u l=2u ng=4 $ four sink output units, 40 uA to the fold reference
xfold_i2 IFOLD_I nsink fold_i_foot VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ four sink output units
xfold_q1 fold_q_foot nsink VSS VSS sg13_lv_nmos w=8u l=2u ng=4 $ as xfold_i1
xfold_q2 IFOLD_Q nsink fold_q_foot VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ as xfold_i2
xcas_i1 cas_i_foot nsink VSS VSS sg13_lv_nmos w=2u l=2u $ W/L 1 at 10 uA, saturated at 0.2 V
xcas_i2 ICAS_I nsink cas_i_foot VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ W/L 32, upper of the pair
xcas_q1 cas_q_foot nsink VSS VSS sg13_lv_nmos w=2u l=2u $ as xcas_i1
xcas_q2 ICAS_Q nsink cas_q_foot VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ as xcas_i2

.ends bias_cgm
