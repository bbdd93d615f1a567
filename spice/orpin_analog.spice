* ============================================================================
* orpin_analog.spice  Analog wiring of the conveyor and its trim path
* ============================================================================
.subckt orpin_analog y x xfb z vdd vddl vss code5 code4 code3 code2 code1 code0
+ cal rst_cap cmp_clk cmp good

* conveyor
xcore  y x xfb zi vdd vss nbias pbias ncas pcas pcas2 orpin_core
xbias  vdd vddl vss nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias

* trim DAC
xdac   zi code5 code4 code3 code2 code1 code0 calh calhb vdd vddl vss ndac pdac pcas
+      orpin_dac

* mode switches
xshift_cal   cal     calh calhb vddl vdd vss orpin_level_shifter
xshift_reset rst_cap rsth rsthb vddl vdd vss orpin_level_shifter
xtg_load     zi  z    calhb calh  vdd vss orpin_tgate
xtg_cap      zi  cap  calh  calhb vdd vss orpin_tgate
xtg_reset    cap vref rsth  rsthb vdd vss orpin_tgate

* integrator and comparator
xcap  cap vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pF, 50 mV for 0.1 uA over 2 us
xvref vref vddl vss orpin_vref
xcmp  cap vref cmp_clk cmp vddl vss orpin_comparator

* wire loads, estimated
cw_zi   zi   vss 20f
cw_cap  cap  vss 10f
cw_vref vref vss 10f
cw_calh calh vss 20f
cw_rsth rsth vss 10f
.ends orpin_analog
