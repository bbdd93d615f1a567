orpin model: ratio of each cascode mirror alone against its input current
* ============================================================================
* mirror.sp  Ratio and input level of both mirrors alone
* ============================================================================
.include benches/bias_loads.spice

* supplies and bias
vdd     vdd  0 {vdd}
vddl    vddl 0 {vddl}
xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias
xloads  vdd nbias pbias ncas pcas pcas2 ndac pdac good bias_loads

* Inputs fed as the followers feed them, outputs held at Z's run-mode level.
* The input sources itop and ibot are staircases held 5 us a step, written
* into stimulus.spice by the model bench. A DC sweep took a gmin-stepped
* operating point at every step, a minute a mirror, and a ramp fast enough
* to beat that lost 30 nA to the input gates' charge.
.include stimulus.spice
vtopin  top_in top_sink 0
xtop    top_in top_out vdd pcas pcas2 orpin_mirror_p
vtopout top_out 0  2.5

vbotin  bot_feed bot_in 0
xbot    bot_in bot_out 0 ncas orpin_mirror_n
vbotout bot_out 0  2.5

.control
tran 50n $&stop_time 0 100n
let iin  = i(vtopin)
let iout = i(vtopout)
let vin  = v(vdd) - v(top_in)
wrdata mirror_p.txt iin iout vin
let iin  = i(vbotin)
let iout = -i(vbotout)
let vin  = v(bot_in)
wrdata mirror_n.txt iin iout vin
.endc
.end
