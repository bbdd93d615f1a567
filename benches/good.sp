orpin_bias power-good thresholds from a DC sweep of VDD up and down
* ============================================================================
* good.sp  Power-good rising and falling VDD thresholds
* ============================================================================
.csparam vddl_corner = {vddl}

* supplies
vsupply vdd  0 0
vlogic  vddl 0 {vddl}

xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias

* nbias copy, drain held at vddl
xcopy   drain nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9
vmeter  vddl drain 0

.save v(vdd) v(good) i(vmeter)

.control
let half = vddl_corner / 2

* Each point starts from the one before, so the two sweeps part where the
* comparator has two states. Both ends lie outside that band.
dc vsupply 0 5.5 5m
let rise_v  = vecmax(v(vdd) * (v(good) lt half))
let bias_ua = i(vmeter)[length(v(vdd)) - 1] * 1e6
set rise = "$&rise_v"
set bias = "$&bias_ua"

dc vsupply 5.5 0 -5m
let fall_v  = vecmax(v(vdd) * (v(good) lt half))
let rise_v  = $rise
let bias_ua = $bias
let hysteresis_mv = (rise_v - fall_v) * 1e3

* good low at the top of the sweep prints nothing
if rise_v < 5.4
  echo "rise_v = $&rise_v"
  echo "fall_v = $&fall_v"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "bias_ua = $&bias_ua"
end
.endc
.end
