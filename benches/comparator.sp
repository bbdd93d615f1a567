* comparator decisions with 5 mV about the reference
* ============================================================================
* comparator.sp  Comparator decision time and reference source resistance
* ============================================================================

* supplies
vvdd    vdd  0 {vdd}
vvddl   vddl 0 {vddl}

* reference into inm
xvref   vref vddl 0 orpin_vref

* integration capacitor on inp
* The source sits at vddl x 5/9, the divider's own ratio, plus or minus 5 mV,
* and reaches CAP through a switch held on, as tg_cap.
vinp    drive 0 pwl(0 {vddl*5/9-0.005} 2u {vddl*5/9-0.005} 2.001u {vddl*5/9+0.005}
+                   4u {vddl*5/9+0.005} 4.001u {vddl*5/9-0.005})
xswitch drive cap vdd 0 vdd 0 orpin_tgate
xcap1   cap 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcap2   cap 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* clock through the logic's buffer
vclk    clock_source 0 pulse(0 {vddl} 1u 1n 1n 499n 2u)
rclk    clock_source clock_in 100
xclk    clock_in 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* device under test, loaded by a buffer
xdut    cap vref clk out vddl 0 orpin_comparator
xload   out 0 0 vddl vddl load sky130_fd_sc_hd__buf_1

* second reference for its source resistance
vprobe  probe_supply 0 {vddl}
xprobe  vref_probe probe_supply 0 orpin_vref
iprobe  0 vref_probe pwl(0 0 0.5u 0 0.501u 2u)

.control
save v(vddl) v(vref) v(cap) v(clk) v(out) v(vref_probe) i(vprobe)
tran 0.1n 5.6u 0 1n

* reference
meas tran vddl_v   find v(vddl)       at=0.45u
meas tran vref_v   find v(vref)       at=0.45u
meas tran probe_lo find v(vref_probe) at=0.45u
meas tran probe_hi find v(vref_probe) at=0.95u
meas tran probe_i  find i(vprobe)     at=0.45u
let vref_ohm = (probe_hi - probe_lo)/2e-6
let vref_ua  = -probe_i*1e6
print vref_v vref_ohm vref_ua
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
