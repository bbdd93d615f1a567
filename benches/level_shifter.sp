* level shifters for cal and rst_cap into their own switch loads
* ============================================================================
* level_shifter.sp  Level-shifter rail levels and delay under load
* ============================================================================
.csparam vdd_corner  = {vdd}
.csparam vddl_corner = {vddl}

* supplies
vvdd    vdd  0 {vdd}
vvddl   vddl 0 {vddl}

* ----------------------------------------------------------------------------
* Inputs through the logic's buffers
* ----------------------------------------------------------------------------
* cal and rst_cap rise together, as at the start of a search, and rst_cap
* falls first.
vcal    cal_source 0 pulse(0 {vddl} 1u 1n 1n 2999n 10u)
rcal    cal_source cal_in 100
xbufcal cal_in 0 0 vddl vddl cal sky130_fd_sc_hd__buf_2
cw_cal  cal 0 20f

vrst    rst_source 0 pulse(0 {vddl} 1u 1n 1n 1999n 10u)
rrst    rst_source rst_in 100
xbufrst rst_in 0 0 vddl vddl rst_cap sky130_fd_sc_hd__buf_2
cw_rst  rst_cap 0 20f

* ----------------------------------------------------------------------------
* Shifters
* ----------------------------------------------------------------------------
xshift_cal   cal     calh calhb vddl vdd 0 orpin_level_shifter
xshift_reset rst_cap rsth rsthb vddl vdd 0 orpin_level_shifter
cw_calh calh 0 20f
cw_rsth rsth 0 10f

* ----------------------------------------------------------------------------
* Loads as wired in the analog level
* ----------------------------------------------------------------------------
xtg_load  zi  z    calhb calh  vdd 0 orpin_tgate
xtg_cap   zi  cap  calh  calhb vdd 0 orpin_tgate
xtg_reset cap vref rsth  rsthb vdd 0 orpin_tgate

* DAC at code 32 with its half unit on calh and calhb
xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias
xdac    zi d5 0 0 0 0 0 calh calhb vdd vddl 0 ndac pdac pcas orpin_dac
rd5     vddl d5 1k

* ZI is left to the switches and the DAC, as it is without the core's drive.
cw_zi   zi 0 20f
xcap    cap 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
cw_cap  cap 0 10f
xvref   vref vddl 0 orpin_vref
cw_vref vref 0 10f
rz      z zref 2k
cz      z zref 1p
vzref   zref 0 2.5

.control
save v(vdd) v(vddl) v(cal) v(rst_cap) v(calh) v(calhb) v(rsth) v(rsthb)
tran 0.1n 7u 0 1n

meas tran vdd_v  find v(vdd)  at=0.5u
meas tran vddl_v find v(vddl) at=0.5u
let half  = vddl_v/2
let halfh = vdd_v/2

* ----------------------------------------------------------------------------
* Settled levels
* ----------------------------------------------------------------------------
* Each level is taken just before the next edge, and the low levels after a
* full cycle as well as from the start.
meas tran calh_low0   find v(calh)  at=0.95u
meas tran calhb_high0 find v(calhb) at=0.95u
meas tran calh_high   find v(calh)  at=3.95u
meas tran calhb_low   find v(calhb) at=3.95u
meas tran calh_low1   find v(calh)  at=6.95u
meas tran calhb_high1 find v(calhb) at=6.95u
let cal_gaps = vector(6)
let cal_gaps[0] = abs(calh_low0)
let cal_gaps[1] = abs(vdd_v - calhb_high0)
let cal_gaps[2] = abs(vdd_v - calh_high)
let cal_gaps[3] = abs(calhb_low)
let cal_gaps[4] = abs(calh_low1)
let cal_gaps[5] = abs(vdd_v - calhb_high1)
let rail_gap_mv = vecmax(cal_gaps)*1e3
print rail_gap_mv

meas tran rsth_low0   find v(rsth)  at=0.95u
meas tran rsthb_high0 find v(rsthb) at=0.95u
meas tran rsth_high   find v(rsth)  at=2.95u
meas tran rsthb_low   find v(rsthb) at=2.95u
meas tran rsth_low1   find v(rsth)  at=6.95u
meas tran rsthb_high1 find v(rsthb) at=6.95u
let reset_gaps = vector(6)
let reset_gaps[0] = abs(rsth_low0)
let reset_gaps[1] = abs(vdd_v - rsthb_high0)
let reset_gaps[2] = abs(vdd_v - rsth_high)
let reset_gaps[3] = abs(rsthb_low)
let reset_gaps[4] = abs(rsth_low1)
let reset_gaps[5] = abs(vdd_v - rsthb_high1)
let rail_gap_mv = vecmax(reset_gaps)*1e3
print rail_gap_mv

* ----------------------------------------------------------------------------
* Delay, input to the later of the two outputs
* ----------------------------------------------------------------------------
meas tran cal_in_rise    when v(cal)=$&half   rise=1
meas tran cal_in_fall    when v(cal)=$&half   fall=1
meas tran calh_rise      when v(calh)=$&halfh  rise=1
meas tran calhb_fall     when v(calhb)=$&halfh fall=1
meas tran calh_fall      when v(calh)=$&halfh  fall=1
meas tran calhb_rise     when v(calhb)=$&halfh rise=1
let rise_ns = (max(calh_rise, calhb_fall) - cal_in_rise)*1e9
let fall_ns = (max(calh_fall, calhb_rise) - cal_in_fall)*1e9
print rise_ns fall_ns

meas tran rst_in_rise    when v(rst_cap)=$&half  rise=1
meas tran rst_in_fall    when v(rst_cap)=$&half  fall=1
meas tran rsth_rise      when v(rsth)=$&halfh  rise=1
meas tran rsthb_fall     when v(rsthb)=$&halfh fall=1
meas tran rsth_fall      when v(rsth)=$&halfh  fall=1
meas tran rsthb_rise     when v(rsthb)=$&halfh rise=1
let rise_ns = (max(rsth_rise, rsthb_fall) - rst_in_rise)*1e9
let fall_ns = (max(rsth_fall, rsthb_rise) - rst_in_fall)*1e9
print rise_ns fall_ns
.endc
.end
