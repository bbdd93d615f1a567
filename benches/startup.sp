* orpin_bias start-up from 1 us and 100 us VDD ramps
* ============================================================================
* startup.sp  Bias start-up and power good from two VDD ramps
* ============================================================================
.include benches/bias_loads.spice

.csparam vdd_corner  = {vdd}
.csparam vddl_corner = {vddl}

* supplies
vfast   vdd_fast 0 pwl(0 0 1u {vdd})
vslow   vdd_slow 0 pwl(0 0 100u {vdd})
vlogic  vddl     0 {vddl}

* ----------------------------------------------------------------------------
* Bias on a 1 us ramp
* ----------------------------------------------------------------------------
xfast   vdd_fast vddl 0 nbias_fast pbias_fast ncas_fast pcas_fast pcas2_fast ndac_fast
+       pdac_fast good_fast orpin_bias

* consumer gates
xloads_fast vdd_fast nbias_fast pbias_fast ncas_fast pcas_fast pcas2_fast ndac_fast
+       pdac_fast good_fast bias_loads

* nbias copy, drain held at vddl
xcopy_fast  drain_fast nbias_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9
vmeter_fast vddl drain_fast 0

* ----------------------------------------------------------------------------
* Bias on a 100 us ramp
* ----------------------------------------------------------------------------
xslow   vdd_slow vddl 0 nbias_slow pbias_slow ncas_slow pcas_slow pcas2_slow ndac_slow
+       pdac_slow good_slow orpin_bias

* consumer gates
xloads_slow vdd_slow nbias_slow pbias_slow ncas_slow pcas_slow pcas2_slow ndac_slow
+       pdac_slow good_slow bias_loads

* nbias copy, drain held at vddl
xcopy_slow  drain_slow nbias_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9
vmeter_slow vddl drain_slow 0

.save v(vdd_fast) v(vdd_slow) v(good_fast) v(good_slow) i(vmeter_fast) i(vmeter_slow)

.control
tran 50n 160u 0 50n

* ramp ends at 4.5 V where the corner's vdd is 4.5 V
let reach = 4.5 / vdd_corner
if reach > 1
  let reach = 1
end
let half = vddl_corner / 2

* settling, last sample outside 1% of the final current
let t45     = 1u * reach
let current = i(vmeter_fast)
let final   = current[length(current) - 1]
let outside = abs(current - final) gt 0.01 * abs(final)
let settle  = vecmax(time * outside) - t45
let settle_us = (settle + abs(settle)) * 0.5e6
let bias_ua   = final * 1e6
echo "settle_us = $&settle_us"
echo "bias_ua = $&bias_ua"

let t45     = 100u * reach
let current = i(vmeter_slow)
let final   = current[length(current) - 1]
let outside = abs(current - final) gt 0.01 * abs(final)
let settle  = vecmax(time * outside) - t45
let settle_us = (settle + abs(settle)) * 0.5e6
let bias_ua   = final * 1e6
echo "settle_us = $&settle_us"
echo "bias_ua = $&bias_ua"

* power good delay from vdd passing 4.2 V, first samples past each level
let never      = time[length(time) - 1] + 1
let pass_fast  = vecmin(time + never * (v(vdd_fast) lt 4.2))
let rise_fast  = vecmin(time + never * (v(good_fast) lt half))
let pass_slow  = vecmin(time + never * (v(vdd_slow) lt 4.2))
let rise_slow  = vecmin(time + never * (v(good_slow) lt half))
let delay_fast = (rise_fast - pass_fast) * 1e6
let delay_slow = (rise_slow - pass_slow) * 1e6
if rise_fast < never
  echo "good_delay_us = $&delay_fast"
end
if rise_slow < never
  echo "good_delay_us = $&delay_slow"
end
.endc
.end
