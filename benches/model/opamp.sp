orpin model: follower split of orpin_opamp alone, ammeters on sup_hi and sup_lo
* ============================================================================
* opamp.sp  Follower split and offset of the op-amp alone
* ============================================================================

.include benches/bias_loads.spice
.include mirror_inputs.spice

* supplies and bias
vdd     vdd  0 {vdd}
vddl    vddl 0 {vddl}
xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias
xloads  vdd nbias pbias ncas pcas pcas2 ndac pdac good bias_loads

* Y drive, and the sense-FET as a Norton source from a node held at Y. The
* source isense, a staircase held 5 us a step, is in stimulus.spice.
.include stimulus.spice
vy      yset  0 2.1
ry      yset  y 1k
vswitch yhold 0 2.1
rsense  x yhold 20k

* Ammeters, then each mirror's input as the voltage-current law of its own
* run at this corner (btop and bbot in mirror_inputs.spice), so that the
* followers' drains sit where the core holds them.
vtop    vdd    top_in 0
vbot    bot_in 0      0

* unity gain, as in the core
xamp    y x x sup_hi sup_lo vdd 0 nbias pbias pcas2 orpin_opamp

.control
foreach level 1.8 2.1 2.4 2.5
  alter vy dc=$level
  alter vswitch dc=$level
  tran 50n $&stop_time 0 100n
  let itop = i(vtop)
  let ibot = i(vbot)
  let ix   = i(visense)
  let vos  = v(x) - v(y)
  wrdata opamp_{$level}.txt ix itop ibot vos
  destroy
end
.endc
.end
