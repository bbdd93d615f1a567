orpin_bias power-good thresholds from a slow VDD ramp up and down
* ============================================================================
* good.sp  Power-good rising and falling VDD thresholds
* ============================================================================
.include benches/bias_loads.spice

.csparam vdd_corner  = {vdd}
.csparam vddl_corner = {vddl}

* VDD sweeps from 0 to the corner's supply and back at 10 mV/us, with
* 100 us at the top. A .dc sweep cannot show the hysteresis because every
* point of it falls back to gmin or source stepping, which starts from zero
* and finds the rising branch again.
vsupply vdd  0 pwl(0 0 {vdd*100u} {vdd} {vdd*100u+100u} {vdd} {vdd*200u+100u} 0)
vlogic  vddl 0 {vddl}

xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias

* consumer gates
xloads  vdd nbias pbias ncas pcas pcas2 ndac pdac good bias_loads

.save v(vdd) v(good) v(xbias.lowb)

.control
tran 100n 1200u 0 100n

* comparator output, last sample under half of VDD each way
let half   = v(vdd) / 2
let never  = 10
let up     = time lt (vdd_corner * 100u + 50u)
let rise_v = vecmax(v(vdd) * (v(xbias.lowb) lt half) * up)
let fall_v = vecmax(v(vdd) * (v(xbias.lowb) lt half) * (1 - up))
let hysteresis_mv = (rise_v - fall_v) * 1e3

* good itself, low below 2 V on the way up, high over the last 10 us at
* the top (its delay runs up to about 65 us after the rising threshold), and
* low again 0.1 V under the falling threshold
let t_down  = vdd_corner * 100u + 100u
let top     = (time gt t_down - 10u) * (time lt t_down)
let below   = (1 - up) * (v(vdd) lt fall_v - 0.1) * (v(vdd) gt fall_v - 0.2)
let good_lo = vecmax(v(good) * up * (v(vdd) lt 2))
let good_hi = vecmin(v(good) + never * (1 - top))
let good_dn = vecmax(v(good) * below)

* a comparator that never trips, or a good that does not follow it, prints
* nothing
let ok = (rise_v lt vdd_corner - 0.1) * (rise_v gt 2) * (fall_v gt 2)
let ok = ok * (good_lo lt vddl_corner / 2) * (good_hi gt vddl_corner / 2)
let ok = ok * (good_dn lt vddl_corner / 2)
if ok > 0.5
  echo "rise_v = $&rise_v"
  echo "fall_v = $&fall_v"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc
.end
