.subckt tripler VDD VSS EN LOIP LOIN LOQP LOQN OUTIP OUTIN OUTQP OUTQN
+ CII6 CII5 CII4 CII3 CII2 CII1 CII0 CIQ6 CIQ5 CIQ4 CIQ3 CIQ2 CIQ1 CIQ0
+ CQI6 CQI5 CQI4 CQI3 CQI2 CQI1 CQI0 CQQ6 CQQ5 CQQ4 CQQ3 CQQ2 CQQ1 CQQ0

* BIAS
Xbias VDD VSS EN isw_i isw_q iout_i iout_q ifold_i ifold_q icas_i icas_q bias_cgm

* PATH I
* Doubles LO_Q and switches with LO_I, so its main cancellation axis is I.
Xpi LOIP LOIN LOQP LOQN OUTIP OUTIN
+ CII6 CII5 CII4 CII3 CII2 CII1 CII0 CIQ6 CIQ5 CIQ4 CIQ3 CIQ2 CIQ1 CIQ0
+ isw_i ifold_i icas_i iout_i VDD VSS g2p_i g2n_i g3p_i g3n_i g2p_q g2n_q g3p_q g3n_q tripler_path

* PATH Q
* Doubles LO_I and switches with LO_Q, so its main cancellation axis is Q. Each output
* stage's couplers take the other path's G2 and G3, path Q's crossed, so both favour the
* sequence in which Q leads I at 3fo. The LO must keep Q lagging I.
Xpq LOQP LOQN LOIP LOIN OUTQP OUTQN
+ CQQ6 CQQ5 CQQ4 CQQ3 CQQ2 CQQ1 CQQ0 CQI6 CQI5 CQI4 CQI3 CQI2 CQI1 CQI0
+ isw_q ifold_q icas_q iout_q VDD VSS g2p_q g2n_q g3p_q g3n_q g2n_i g2p_i g3n_i g3p_i tripler_path

* WIRE LOADS
* LO routes reach two cores and two tuners; bias routes cross the block.
XwLOIP LOIP VSS cparasitic c=20f
XwLOIN LOIN VSS cparasitic c=20f
XwLOQP LOQP VSS cparasitic c=20f
XwLOQN LOQN VSS cparasitic c=20f
XwOUTIP OUTIP VSS cparasitic c=10f
XwOUTIN OUTIN VSS cparasitic c=10f
XwOUTQP OUTQP VSS cparasitic c=10f
XwOUTQN OUTQN VSS cparasitic c=10f
Xwisw_i isw_i VSS cparasitic c=5f
Xwisw_q isw_q VSS cparasitic c=5f
Xwiout_i iout_i VSS cparasitic c=5f
Xwiout_q iout_q VSS cparasitic c=5f
Xwifold_i ifold_i VSS cparasitic c=5f
Xwifold_q ifold_q VSS cparasitic c=5f
Xwicas_i icas_i VSS cparasitic c=5f
Xwicas_q icas_q VSS cparasitic c=5f
Xwg2p_i g2p_i VSS cparasitic c=10f
Xwg2n_i g2n_i VSS cparasitic c=10f
Xwg3p_i g3p_i VSS cparasitic c=10f
Xwg3n_i g3n_i VSS cparasitic c=10f
Xwg2p_q g2p_q VSS cparasitic c=10f
Xwg2n_q g2n_q VSS cparasitic c=10f
Xwg3p_q g3p_q VSS cparasitic c=10f
Xwg3n_q g3n_q VSS cparasitic c=10f
.ends tripler
