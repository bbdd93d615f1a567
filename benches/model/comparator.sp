orpin model: input offset of the comparator by bisection of its decision
* ============================================================================
* comparator.sp  Comparator input offset by bisection
* ============================================================================

* supplies
vvdd    vdd  0 {vdd}
vvddl   vddl 0 {vddl}

* Both inputs sit near VREF behind 1 kOhm and 4 pF, as CAP and VREF do,
* so that kickback lands alike on both.
vinm    inm_drive 0 1.0
vinp    inp_drive 0 1.0
rinm    inm_drive inm 1k
rinp    inp_drive inp 1k
xcapm   inm 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
xcapp   inp 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* one rising clock edge through the logic's buffer
vclk    clock_source 0 pulse(0 {vddl} 1u 1n 1n 1u 4u)
rclk    clock_source clock_in 100
xclk    clock_in 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* device under test, loaded by a buffer
xdut    inp inm clk out vddl 0 orpin_comparator
xload   out 0 0 vddl vddl load sky130_fd_sc_hd__buf_1

* The offset is the input difference at which the decision flips; a
* positive offset needs CAP that much above VREF to read high.
.control
save v(out) v(vddl)
let low  = -0.04
let high = 0.04
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alter vinp dc = 1.0 + middle
  tran 1n 1.5u 0 2n
  let decision = v(out)[length(v(out)) - 1] gt v(vddl)[0] / 2
  if decision
    let high = middle
  else
    let low = middle
  end
  destroy
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1000
let width_mv  = (high - low) * 1000
echo "comparator_offset_mv $&offset_mv $&width_mv" > comparator.txt
.endc
.end
