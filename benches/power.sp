orpin power: supply orders, VDD ramps and recalibration, whole circuit with its search logic
* ============================================================================
* power.sp  Power-up orders and recalibration of the whole circuit
* ============================================================================
.include spice/orpin_analog.spice
.include spice/orpin.spice
.include benches/orpin_logic.spice

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------

* vddl_first = 1 brings VDDL up first and releases rst_n before VDD ramps.
* vddl_first = 0 ramps VDD first, then VDDL 10 us after VDD is up, then rst_n.
* recal = 1 pulses rst_n low once the first search is over, and the first
* search sees ical_first through the source, so the offset holds only if the
* second search finds a new code.
.param vddl_first = 1
.param ramp       = 1u
.param recal      = 0
.param ical_first = 2u

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The windows open 101.2 us after VDD has ramped, time for good's delay at
* the slow corners and a whole search, and the rst_n pulse comes then too.
.param t_vdd   = {vddl_first ? 4u : 1u}
.param t_vddl  = {vddl_first ? 1u : t_vdd + ramp + 10u}
.param t_rst   = {t_vddl + 2.2u}
.param t_pulse = {t_vdd + ramp + 101.2u}
.param t_meas  = {recal ? t_pulse + 36u : t_pulse}
.param t_stop  = {t_meas + 12u}

.csparam recal_on   = {recal}
.csparam vddl_ready = {t_vddl + 1u}
.csparam rst_at     = {t_rst}
.csparam pulse_at   = {t_pulse}
.csparam meas_at    = {t_meas}
.csparam stop_at    = {t_stop}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vddl vddl 0 pwl(0 0 {t_vddl} 0 {t_vddl + 1u} {vddl})
vdd  vdd  0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd})

* ----------------------------------------------------------------------------
* Y, sense-FET and Z load
* ----------------------------------------------------------------------------

vy      yset  0 pwl(0 2.1 {t_meas + 4u} 2.1 {t_meas + 4.001u} 1.8 {t_meas + 8u} 1.8
+                   {t_meas + 8.001u} 2.4)
ry      yset  y 1k
vswitch yhold 0 pwl(0 2.1 {t_meas + 4u} 2.1 {t_meas + 4.001u} 1.8 {t_meas + 8u} 1.8
+                   {t_meas + 8.001u} 2.4)
rsense  x yhold 20k
vsense  x xsense 0
isense  xsense yhold pwl(0 {recal * ical_first} {t_pulse - 2u} {recal * ical_first}
+                        {t_pulse - 1.999u} 0)
cx      x 0 1p

vzmeas z zload 0
rz     zload zref 2k
cz     zload zref 1p
vzref  zref 0 2.5

* ----------------------------------------------------------------------------
* Clock and reset of the search logic
* ----------------------------------------------------------------------------

vclk  clk_a   0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
vrst  rst_n_a 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vddl} {t_pulse} {vddl} {t_pulse + 1n} {vddl - recal * vddl}
+                   {t_pulse + 1u} {vddl - recal * vddl} {t_pulse + 1.001u} {vddl})

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xdut y x z vdd vddl clk_a rst_n_a good_a cal_a done_a
+    code5_a code4_a code3_a code2_a code1_a code0_a orpin_logic

.tran 10n {t_stop} 0 10n

.control
save i(vzmeas) i(vsense) good_a cal_a done_a code5_a code4_a code3_a code2_a code1_a code0_a
run

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Edges are counted on the sampled vectors rather than with meas, because a
* failed meas keeps its old value and a missing edge must show as a count.
let last    = length(time) - 1
let before  = last - 1
let done_hi = v(done_a) gt 0.9
let cal_hi  = v(cal_a) gt 0.9
let searches = floor(mean(done_hi[1,$&last] gt done_hi[0,$&before]) * last + 0.5)
let starts   = floor(mean(cal_hi[1,$&last] gt cal_hi[0,$&before]) * last + 0.5)
print searches starts

* good follows VDDL up during its ramp, so it is read once VDDL has settled,
* and a good already high then is given the time VDDL settled
let settled    = time ge vddl_ready
let windows    = time ge meas_at
let good_hi    = v(good_a) gt 0.9
let good_holds = vecmin(good_hi + (1 - windows)) gt 0
let good_at    = vecmax(time * settled * (1 - good_hi) * (1 - windows))
if good_at lt vddl_ready
  let good_at = vddl_ready
end
if good_holds
  let good_us = good_at * 1e6
  print good_us
else
  echo "good was low in the measurement windows"
end

* done and cal in the windows, and the one expected search of each rst_n
let expected   = 1 + recal_on
let done_holds = vecmin(done_hi + (1 - windows)) gt 0
let cal_idle   = vecmax(cal_hi * windows) lt 1
let calibrated = (searches eq expected) * (starts eq expected) * done_holds * cal_idle
print calibrated

* trim code at the windows, and before the rst_n pulse
meas tran bit5 find v(code5_a) at=$&meas_at
meas tran bit4 find v(code4_a) at=$&meas_at
meas tran bit3 find v(code3_a) at=$&meas_at
meas tran bit2 find v(code2_a) at=$&meas_at
meas tran bit1 find v(code1_a) at=$&meas_at
meas tran bit0 find v(code0_a) at=$&meas_at
let code = 32 * (bit5 gt 0.9) + 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
print code

if recal_on
  let code_at = pulse_at - 1u
  meas tran first5 find v(code5_a) at=$&code_at
  meas tran first4 find v(code4_a) at=$&code_at
  meas tran first3 find v(code3_a) at=$&code_at
  meas tran first2 find v(code2_a) at=$&code_at
  meas tran first1 find v(code1_a) at=$&code_at
  meas tran first0 find v(code0_a) at=$&code_at
  let code_first = 32 * (first5 gt 0.9) + 16 * (first4 gt 0.9) + 8 * (first3 gt 0.9) + 4 * (first2 gt 0.9) + 2 * (first1 gt 0.9) + (first0 gt 0.9)
  print code_first
end

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------

echo "calibrated $&calibrated" > offsets.txt

if calibrated
  let done_at = vecmax(time * (1 - done_hi) * (1 - windows))
  let done_us = done_at * 1e6
  print done_us

  * from the later of good and rst_n, or from the end of the rst_n pulse
  let release_at = good_at
  if release_at lt rst_at
    let release_at = rst_at
  end
  if recal_on
    let release_at = pulse_at + 1u
  end
  let search_us = (done_at - release_at) * 1e6
  print search_us

  * mid-code, up to 3.5 us before the first search starts and after VDDL has
  * settled for 1 us
  let start_at    = vecmin(time + (1 - cal_hi))
  let precal_from = start_at - 4u
  let precal_to   = start_at - 0.5u
  if precal_from lt vddl_ready + 1u
    let precal_from = vddl_ready + 1u
  end
  meas tran iz_precal avg i(vzmeas) from=$&precal_from to=$&precal_to
  meas tran ix_precal avg i(vsense) from=$&precal_from to=$&precal_to

  let y21_from = meas_at + 2u
  let y21_to   = meas_at + 4u
  let y18_from = meas_at + 6u
  let y18_to   = meas_at + 8u
  let y24_from = meas_at + 10u
  let y24_to   = stop_at
  meas tran iz_y21 avg i(vzmeas) from=$&y21_from to=$&y21_to
  meas tran ix_y21 avg i(vsense) from=$&y21_from to=$&y21_to
  meas tran iz_y18 avg i(vzmeas) from=$&y18_from to=$&y18_to
  meas tran ix_y18 avg i(vsense) from=$&y18_from to=$&y18_to
  meas tran iz_y24 avg i(vzmeas) from=$&y24_from to=$&y24_to
  meas tran ix_y24 avg i(vsense) from=$&y24_from to=$&y24_to

  echo "precal $&ix_precal $&iz_precal" >> offsets.txt
  echo "offset $&ix_y21 $&iz_y21" >> offsets.txt
  echo "offset $&ix_y18 $&iz_y18" >> offsets.txt
  echo "offset $&ix_y24 $&iz_y24" >> offsets.txt
else
  echo "the search did not end as expected before the measurement windows"
end
.endc
.end
