* transmission gate on-resistance and off leakage
* ============================================================================
* tgate.sp  Transmission gate resistance, leakage and enable delay
* ============================================================================

* supplies
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}

* enables through the level shifters
von       on_source  0 {vddl}
ron       on_source  on_in  1k
xshift1   on_in  en_on  enb_on  vddl vdd 0 orpin_level_shifter
voff      off_source 0 0
roff      off_source off_in 1k
xshift2   off_in en_off enb_off vddl vdd 0 orpin_level_shifter

* load switch, 100 uA each way from 2.2 to 3.2 V
vload     load_low 0 2.2
iload1    0 load_a1 100u
xload1    load_a1 load_low en_on enb_on vdd 0 orpin_tgate
vload_up  load_b2 load_low 0.1
iload2    load_a2 0 100u
xload2    load_a2 load_b2 en_on enb_on vdd 0 orpin_tgate

* capacitor switch, 10 uA each way from 0.9 to 1.1 V
vcap      cap_low 0 0.9
icap1     0 cap_a1 10u
xcap1     cap_a1 cap_low en_on enb_on vdd 0 orpin_tgate
vcap_up   cap_b2 cap_low 0.05
icap2     cap_a2 0 10u
xcap2     cap_a2 cap_b2 en_on enb_on vdd 0 orpin_tgate

* off leakage, vdd across each way
vleak1    leak_b1 0 0
xleak1    vdd leak_b1 en_off enb_off vdd 0 orpin_tgate
vleak2    leak_a2 0 0
xleak2    leak_a2 vdd en_off enb_off vdd 0 orpin_tgate

* enable delay into a switch at 1.0 V
vstep     step_source 0 pulse(0 {vddl} 0.2u 1n 1n 0.5u 2u)
rstep     step_source step_in 1k
xshift3   step_in en_step enb_step vddl vdd 0 orpin_level_shifter
vstep_a   step_a 0 1.0
xstep     step_a step_b en_step enb_step vdd 0 orpin_tgate
rstep_b   step_b 0 100k

.control
option gmin=1e-15

* load range
save v(load_a1) v(load_low) v(load_a2) v(load_b2)
dc vload 2.2 3.1 0.01
let load_r1 = (v(load_a1) - v(load_low))/100u
let load_r2 = (v(load_b2) - v(load_a2))/100u
let load_ohm = max(vecmax(load_r1), vecmax(load_r2))
print load_ohm

* capacitor range
save v(cap_a1) v(cap_low) v(cap_a2) v(cap_b2)
dc vcap 0.9 1.05 0.005
let cap_r1 = (v(cap_a1) - v(cap_low))/10u
let cap_r2 = (v(cap_b2) - v(cap_a2))/10u
let cap_ohm = max(vecmax(cap_r1), vecmax(cap_r2))
print cap_ohm

* off leakage
save i(vleak1) i(vleak2)
op
let off_leak_pa = max(abs(i(vleak1)), abs(i(vleak2)))*1e12
print off_leak_pa

* enable delay
save v(step_in) v(en_step) v(enb_step) v(vdd) v(vddl)
tran 0.1n 1u 0 1n
meas tran vdd_v    find v(vdd)  at=0.1u
meas tran vddl_v   find v(vddl) at=0.1u
let half  = vddl_v/2
let halfh = vdd_v/2
meas tran in_rise  when v(step_in)=$&half  rise=1
meas tran in_fall  when v(step_in)=$&half  fall=1
meas tran en_rise  when v(en_step)=$&halfh rise=1
meas tran enb_fall when v(enb_step)=$&halfh fall=1
meas tran en_fall  when v(en_step)=$&halfh fall=1
meas tran enb_rise when v(enb_step)=$&halfh rise=1
let enable_ns  = max(en_rise, enb_fall)*1e9 - in_rise*1e9
let disable_ns = max(en_fall, enb_rise)*1e9 - in_fall*1e9
print enable_ns disable_ns
.endc
.end
