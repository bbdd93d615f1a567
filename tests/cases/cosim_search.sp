* orpin_sar search in d_cosim against a target code
* ============================================================================
* cosim_search.sp  orpin_sar search in d_cosim against a target code
* ============================================================================

* Run from the project root after `make cosim`. The target, the time good
* falls and the time of a second rst_n pulse can be given with -D.

.param vddl   = 1.8
.param target = 17
.param tdrop  = 1
.param trecal = 1

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* clock, rising at 0.5 us and every 1 us after
vclk   clk_a   0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)

* rst_n released between clock edges, pulsed low for 1 us at trecal
vrst   rst_n_a 0 pwl(0 0 2.2u 0 2.201u {vddl}
+                    {trecal} {vddl} {trecal+1n} 0 {trecal+1u} 0 {trecal+1u+1n} {vddl})

* good up before rst_n, down for 2.2 us at tdrop
vgood  good_a  0 pwl(0 0 1.2u 0 1.201u {vddl}
+                    {tdrop} {vddl} {tdrop+1n} 0 {tdrop+2.2u} 0 {tdrop+2.2u+1n} {vddl})

* ----------------------------------------------------------------------------
* Search logic
* ----------------------------------------------------------------------------

.model bridge_in  adc_bridge (in_low=0.5 in_high=1.2 rise_delay=1n fall_delay=1n)
.model bridge_out dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)
.model sar_model  d_cosim    (simulation="build/cosim/orpin_sar_cosim.so" delay=1n)

a_in   [clk_a rst_n_a good_a cmp_a] [clk rst_n good cmp_raw] bridge_in
a_sar  [cmp good rst_n clk] [done cmp_clk rst_cap cal code5 code4 code3 code2 code1 code0] sar_model
a_out  [done cmp_clk rst_cap cal code5 code4 code3 code2 code1 code0]
+      [done_a cmp_clk_a rst_cap_a cal_a code5_a code4_a code3_a code2_a code1_a code0_a] bridge_out

* ----------------------------------------------------------------------------
* Comparator model
* ----------------------------------------------------------------------------

* The half unit during calibration moves the threshold up by half a code,
* so a trial code at or below the target reads CAP > VREF.
bcode  code_a  0 v = (v(code5_a) > {vddl/2})*32 + (v(code4_a) > {vddl/2})*16
+                  + (v(code3_a) > {vddl/2})*8  + (v(code2_a) > {vddl/2})*4
+                  + (v(code1_a) > {vddl/2})*2  + (v(code0_a) > {vddl/2})
bcmp   cmp_a   0 v = {vddl} * (v(code_a) < {target} + 0.5)

* output valid 330 ns after cmp_clk rises, held through precharge
.model latch d_dff (clk_delay=330n set_delay=1n reset_delay=1n ic=0)
a_latch cmp_raw cmp_clk null null cmp null latch

.control
set num_threads=1
if $?target
  alterparam target = $target
end
if $?tdrop
  alterparam tdrop = $tdrop
end
if $?trecal
  alterparam trecal = $trecal
end
reset

tran 10n 70u

meas tran code_final find v(code_a) at=69u
meas tran done_first when v(done_a) = 0.9 rise=1
meas tran done_last  when v(done_a) = 0.9 rise=last
meas tran cal_rise   when v(cal_a) = 0.9 rise=1
meas tran cal_fall   when v(cal_a) = 0.9 fall=1
meas tran reset_fall when v(rst_cap_a) = 0.9 fall=1
meas tran decide     when v(cmp_clk_a) = 0.9 rise=1
meas tran decide_end when v(cmp_clk_a) = 0.9 fall=6
let done_first_us = done_first * 1e6
let done_last_us  = done_last  * 1e6
let cal_rise_us   = cal_rise   * 1e6
let cal_fall_us   = cal_fall   * 1e6
let reset_fall_us = reset_fall * 1e6
let decide_us     = decide     * 1e6
let decide_end_us = decide_end * 1e6
echo "code = $&code_final"
echo "done_first_us = $&done_first_us"
echo "done_last_us = $&done_last_us"
echo "cal_rise_us = $&cal_rise_us"
echo "cal_fall_us = $&cal_fall_us"
echo "rst_cap_fall_us = $&reset_fall_us"
echo "cmp_clk_rise_us = $&decide_us"
echo "cmp_clk_fall6_us = $&decide_end_us"

* done falls as soon as rst_n does
if $?trecal
  meas tran done_fall when v(done_a) = 0.9 fall=1
  let done_fall_us = done_fall * 1e6
  echo "done_fall_us = $&done_fall_us"
end
.endc

.end
