orpin top: power-up calibration and conveying, whole circuit with its search logic
* ============================================================================
* top.sp  Whole circuit with orpin_sar in d_cosim
* ============================================================================
.include spice/orpin_analog.spice
.include spice/orpin.spice
.include benches/orpin_logic.spice

* Norton current during calibration and the offset windows, for the case of
* a large offset; zero for every specification row.
.param ical = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDL first; VDD ramps after rst_n is released, so that good must hold the
* search until the bias runs.
vddl vddl 0 pwl(0 0 1u {vddl})
vdd  vdd  0 pwl(0 0 3u 0 13u {vdd})

* ----------------------------------------------------------------------------
* Y, sense-FET and Z load
* ----------------------------------------------------------------------------

vy      yset  0 pwl(0 2.1 108u 2.1 108.001u 1.8 112u 1.8 112.001u 2.4 116u 2.4 116.001u 2.1)
ry      yset  y 1k
vswitch yhold 0 pwl(0 2.1 108u 2.1 108.001u 1.8 112u 1.8 112.001u 2.4 116u 2.4 116.001u 2.1)
rsense  x yhold 20k
vsense  x xsense 0
isense  xsense yhold pwl(0 {ical} 116u {ical} 116.001u -100u 120u -100u 120.001u -50u 124u -50u
+                   124.001u 0 128u 0 128.001u 50u 132u 50u 132.001u 100u)
cx      x 0 1p

vzmeas z zload 0
rz     zload zref 2k
cz     zload zref 1p
vzref  zref 0 2.5

* ----------------------------------------------------------------------------
* Clock and reset of the search logic
* ----------------------------------------------------------------------------

vclk  clk_a   0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
vrst  rst_n_a 0 pwl(0 0 2.2u 0 2.201u {vddl})

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xdut y x z vdd vddl clk_a rst_n_a good_a cal_a done_a
+    code5_a code4_a code3_a code2_a code1_a code0_a orpin_logic

.tran 10n 136u 0 10n

.control
save i(vzmeas) i(vsense) i(vdd) i(vddl) good_a cal_a done_a code5_a code4_a code3_a code2_a code1_a code0_a
save xdut.xdut.xanalog.cap xdut.xdut.xanalog.vref
run

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Edges are counted on the sampled vectors rather than with meas, because a
* failed meas keeps its old value and a missing edge must show as a count.
* A search undone before the windows (good falling after done) leaves the
* untrimmed offset at Z, so no figure is printed unless the one search has
* ended before 104 us and done stays high and cal low to the end of the run.
let last     = length(time) - 1
let before   = last - 1
let done_hi  = v(done_a) gt 0.9
let cal_hi   = v(cal_a) gt 0.9
let searches = floor(mean(done_hi[1,$&last] gt done_hi[0,$&before]) * last + 0.5)
let starts   = floor(mean(cal_hi[1,$&last] gt cal_hi[0,$&before]) * last + 0.5)
print searches starts

* cal falls on the clock edge that raises done, and at 1.89 V it can still
* read high just after done does, so cal is read from 10 ns after that edge.
let done_at    = vecmax(time * (1 - done_hi))
let done_holds = (done_hi[$&last] gt 0) * (done_at lt 104u)
let cal_idle   = vecmax(cal_hi * (time gt done_at + 10n)) lt 1
let sequence   = (searches eq 1) * (starts eq 1) * done_holds * cal_idle
print sequence

* good follows VDDL up while VDDL is under a threshold, so it is timed only
* after VDDL has settled
meas tran good_s when v(good_a)=0.9 rise=1 td=2u
meas tran cal_s  when v(cal_a)=0.9 rise=1
meas tran done_s when v(done_a)=0.9 rise=1
let precal_from = cal_s - 4u
let precal_to = cal_s - 0.5u

if sequence > 0.5
  let search_us = (done_s - good_s) * 1e6
  print search_us

  * settled currents, Ix as the Norton source's own
  meas tran iz_precal avg i(vzmeas) from=$&precal_from to=$&precal_to
  meas tran ix_precal avg i(vsense) from=$&precal_from to=$&precal_to
  meas tran iz_y21  avg i(vzmeas) from=106u to=108u
  meas tran ix_y21  avg i(vsense) from=106u to=108u
  meas tran iz_y18  avg i(vzmeas) from=110u to=112u
  meas tran ix_y18  avg i(vsense) from=110u to=112u
  meas tran iz_y24  avg i(vzmeas) from=114u to=116u
  meas tran ix_y24  avg i(vsense) from=114u to=116u
  meas tran iz_m100 avg i(vzmeas) from=118u to=120u
  meas tran ix_m100 avg i(vsense) from=118u to=120u
  meas tran iz_m50  avg i(vzmeas) from=122u to=124u
  meas tran ix_m50  avg i(vsense) from=122u to=124u
  meas tran iz_zero avg i(vzmeas) from=126u to=128u
  meas tran ix_zero avg i(vsense) from=126u to=128u
  meas tran iz_p50  avg i(vzmeas) from=130u to=132u
  meas tran ix_p50  avg i(vsense) from=130u to=132u
  meas tran iz_p100 avg i(vzmeas) from=134u to=136u
  meas tran ix_p100 avg i(vsense) from=134u to=136u

  * idle supply current, both rails
  meas tran idd_idle  avg i(vdd)  from=126u to=128u
  meas tran iddl_idle avg i(vddl) from=126u to=128u
  let supply_ua = -(idd_idle + iddl_idle) * 1e6
  print supply_ua

  * trim code found
  meas tran bit5 find v(code5_a) at=108u
  meas tran bit4 find v(code4_a) at=108u
  meas tran bit3 find v(code3_a) at=108u
  meas tran bit2 find v(code2_a) at=108u
  meas tran bit1 find v(code1_a) at=108u
  meas tran bit0 find v(code0_a) at=108u
  let trim_code = 32 * (bit5 gt 0.9) + 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
  print trim_code

  * table for orpin.measure; the offset is taken against the source current
  * that the search saw, which the trim removes with the conveyor's own
  echo "precal $&ix_precal $&iz_precal" > settled.txt
  let ix_trim_y21 = ix_y21 - ix_precal
  let ix_trim_y18 = ix_y18 - ix_precal
  let ix_trim_y24 = ix_y24 - ix_precal
  echo "offset $&ix_trim_y21 $&iz_y21" >> settled.txt
  echo "offset $&ix_trim_y18 $&iz_y18" >> settled.txt
  echo "offset $&ix_trim_y24 $&iz_y24" >> settled.txt
  echo "step $&ix_m100 $&iz_m100" >> settled.txt
  echo "step $&ix_m50 $&iz_m50" >> settled.txt
  echo "step $&ix_zero $&iz_zero" >> settled.txt
  echo "step $&ix_p50 $&iz_p50" >> settled.txt
  echo "step $&ix_p100 $&iz_p100" >> settled.txt

  * One calibration for the datasheet, from cal rising to 1 us after done.
  * The last decision reaches the code lines on the edge that raises done,
  * so the final code shows only past done.
  let cal_to = done_s + 1u
  let cal_first = floor(mean(time lt cal_s) * length(time) + 0.5)
  let cal_last = floor(mean(time le cal_to) * length(time) + 0.5) - 1
  let cal_time = time[$&cal_first,$&cal_last]
  let cal_cap = v(xdut.xdut.xanalog.cap)[$&cal_first,$&cal_last]
  let cal_vref = v(xdut.xdut.xanalog.vref)[$&cal_first,$&cal_last]
  let code_line = 32 * (v(code5_a) gt 0.9) + 16 * (v(code4_a) gt 0.9) + 8 * (v(code3_a) gt 0.9) + 4 * (v(code2_a) gt 0.9) + 2 * (v(code1_a) gt 0.9) + (v(code0_a) gt 0.9)
  let cal_code = code_line[$&cal_first,$&cal_last]
  let cal_done = v(done_a)[$&cal_first,$&cal_last]
  setscale cal_cap cal_time
  setscale cal_vref cal_time
  setscale cal_code cal_time
  setscale cal_done cal_time
  wrdata calibration.txt cal_cap cal_vref cal_code cal_done
else
  echo "the search did not end once before the windows, or was undone after it"
end
.endc
.end
