core_path third harmonic at the summing node, loaded by the output stage
.include ../circuit/bias_cgm.sp
.include ../circuit/out_stage.sp

.param freq=827e6 amp=0.316 ramp={3/freq}

* DEVICE UNDER TEST
* Path I: the I LO switches and the Q LO doubles. Codes are the typical trim,
* -31 on the main axis and -2 on the second.
Xdut loip loin loqp loqn s_p s_n
+ vdd 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd 0
+ isw fold cas vdd 0 core_path

* BIAS AND LOAD
Xbias vdd 0 vdd isw isw_q out out_q fold fold_q cas cas_q bias_cgm
* The couplers have no second path here. Both inputs of each sit on one node of its own
* stage, so it only adds common-mode current there.
Xload s_p s_n outp outn out vdd 0 g2p g2n g3p g3n g2p g2p g3p g3p out_stage
Coutp outp 0 100f
Coutn outn 0 100f

* SUPPLY AND LO, 25 OHM PER PIN
* The LO amplitude rises over three periods so the coupling capacitors start settled.
Vdd vdd 0 {vdd}
Bloip loip_open 0 V = {vdd/2} + amp * (time < ramp ? 0.5 - 0.5*cos(pi*time/ramp) : 1) * cos(2*pi*freq*time)
Bloin loin_open 0 V = {vdd/2} - amp * (time < ramp ? 0.5 - 0.5*cos(pi*time/ramp) : 1) * cos(2*pi*freq*time)
Bloqp loqp_open 0 V = {vdd/2} + amp * (time < ramp ? 0.5 - 0.5*cos(pi*time/ramp) : 1) * sin(2*pi*freq*time)
Bloqn loqn_open 0 V = {vdd/2} - amp * (time < ramp ? 0.5 - 0.5*cos(pi*time/ramp) : 1) * sin(2*pi*freq*time)
Rloip loip_open loip 25
Rloin loin_open loin 25
Rloqp loqp_open loqp 25
Rloqn loqn_open loqn 25

.options method=gear reltol=1e-4
.save v(s_p) v(s_n) v(g3p) v(g3n)

.control
let period = 1/827e6
tran 20p 39n 0 20p
linearize v(s_p) v(s_n) v(g3p) v(g3n)
let window = (time ge 24 * period) * (time lt 32 * period)
let phase = 2 * pi * 3 * 827e6 * time
let swing = v(s_p) - v(s_n)
let in_phase = 2 * mean(swing * cos(phase) * window) / mean(window)
let quadrature = 2 * mean(swing * sin(phase) * window) / mean(window)
let s_h3_mv = 1000 * sqrt(in_phase^2 + quadrature^2)
echo "s_h3_mv = $&s_h3_mv"
let drive = v(g3p) - v(g3n)
let in_phase = 2 * mean(drive * cos(phase) * window) / mean(window)
let quadrature = 2 * mean(drive * sin(phase) * window) / mean(window)
let g3_h3_mv = 1000 * sqrt(in_phase^2 + quadrature^2)
echo "g3_h3_mv = $&g3_h3_mv"
.endc
.end
