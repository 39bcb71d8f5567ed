tripler start-up after a supply ramp and an enable step
.include ../circuit/tripler_path.sp
.include ../circuit/tripler.sp

* DEVICE UNDER TEST
Xdut vdd 0 en loip loin loqp loqn outip outin outqp outqn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tripler

* SUPPLY, ENABLE AND IDLE LO
* The DC values give the operating point with start-up forced, the PWL ones the transient.
* EN falls at 1.6 us and rises at 1.8 us, as the control block records.
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Ven en 0 DC {vdd} PWL(0 0 1u {vdd} 1.6u {vdd} 1.6001u 0 1.8u 0 1.8001u {vdd})
Vlo lo_mid 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
Rloip lo_mid loip 25
Rloin lo_mid loin 25
Rloqp lo_mid loqp 25
Rloqn lo_mid loqn 25

* MIXER LO PORT LOAD
Coutip outip 0 100f
Coutin outin 0 100f
Coutqp outqp 0 100f
Coutqn outqn 0 100f

* START-UP FORCED
.nodeset v(xdut.xbias.pbias)=0.61 v(xdut.xbias.nbias)=0.58

.options method=gear reltol=1e-4
.save i(vdd) v(vdd) v(en)

.control
op
let i_forced = -i(vdd)
echo "i_forced $&i_forced" > startup_forced.txt
tran 0.5n 2.4u 0 2n
let supply = -i(vdd)
let supply_voltage = v(vdd)
let enable = v(en)
let enable_low = 0*time + 1.6e-6
let enable_high = 0*time + 1.8e-6
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply supply_voltage enable enable_low enable_high
.endc
.end
