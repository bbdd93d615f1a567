* drawn comparator decisions with 5 mV about the reference
* ============================================================================
* decision.sp  Decision time of the extracted comparator alone
* ============================================================================

* supply
vvddl   vddl 0 {vddl}

* reference into inm
* The divider is replaced by its Thevenin source, vddl x 5/9 behind 14 kOhm,
* with its own 4 pF.
vref    ref_source 0 {vddl*5/9}
rref    ref_source vref 14k
xcref1  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcref2  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* integration capacitor on inp
* 5 kOhm stands for tg_cap at its on-resistance limit. The source steps
* between vddl x 5/9 - 5 mV and + 5 mV with 1 ns edges.
vinp    drive 0 pwl(0 {vddl*5/9-0.005} 2u {vddl*5/9-0.005} 2.001u {vddl*5/9+0.005}
+                   4u {vddl*5/9+0.005} 4.001u {vddl*5/9-0.005})
rcap    drive cap 5k
xcap1   cap 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcap2   cap 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* clock through the logic's buffer
vclk    clock_source 0 pulse(0 {vddl} 1u 1n 1n 499n 2u)
rclk    clock_source clock_in 100
xclk    clock_in 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* device under test, loaded by a buffer
xdut    cap vref clk out vddl 0 orpin_comparator
xload   out 0 0 vddl vddl load sky130_fd_sc_hd__buf_1

.control
save v(vddl) v(vref) v(cap) v(clk) v(out)
tran 0.1n 5.6u 0 1n

meas tran vddl_v   find v(vddl)  at=0.45u
let half = vddl_v/2
let input = v(cap) - v(vref)

* first decision sets out low, the next two must flip it
meas tran clk_pos  when v(clk)=$&half rise=2
meas tran clk_neg  when v(clk)=$&half rise=3
meas tran in_pos   find input    at=2.99u
meas tran in_neg   find input    at=4.99u
meas tran out_pos0 find v(out)   at=2.99u
meas tran out_pos1 find v(out)   at=3.45u
meas tran out_neg0 find v(out)   at=4.99u
meas tran out_neg1 find v(out)   at=5.45u

* A wrong or missing flip prints nothing for that sign.
if (in_pos gt 0.004) & (in_pos lt 0.006) & (out_pos0 lt half) & (out_pos1 gt half)
  meas tran out_rise when v(out)=$&half rise=1 td=2.99u
  let decide_ns = (out_rise - clk_pos)*1e9
  print decide_ns
end
if (in_neg lt -0.004) & (in_neg gt -0.006) & (out_neg0 gt half) & (out_neg1 lt half)
  meas tran out_fall when v(out)=$&half fall=1 td=4.99u
  let decide_ns = (out_fall - clk_neg)*1e9
  print decide_ns
end
.endc
.end
