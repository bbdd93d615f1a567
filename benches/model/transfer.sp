orpin model: transistor transfer of the whole circuit at code 32, core extracted
* ============================================================================
* transfer.sp  Iz against Ix in steps, the model's comparison
* ============================================================================
.include spice/orpin_analog.spice

* supplies
vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}

* Y drive, and the sense-FET as a Norton source from a node held at Y. The
* source isense, a staircase held 5 us a step, is in stimulus.spice.
.include stimulus.spice
vy      yset 0 2.1
ry      yset y 1k
vswitch yhold 0 2.1
rsense  x yhold 20k
cx      x 0 1p

* Z load
vzmeas z zload 0
rz     zload zref 2k
cz     zload zref 1p
vzref  zref 0 2.5

* code 32, run mode
vhigh   high 0 {vddl}
rcode5  high code5 1k
rcode4  0 code4 1k
rcode3  0 code3 1k
rcode2  0 code2 1k
rcode1  0 code1 1k
rcode0  0 code0 1k
rcal    0 cal 1k
rreset  0 rst_cap 1k
rclk    0 cmp_clk 1k

xdut y x x z vdd vddl 0 code5 code4 code3 code2 code1 code0 cal rst_cap cmp_clk cmp good
+    orpin_analog

* next stage of the logic outputs
xloadcmp  cmp  0 0 vddl vddl cmp_in  sky130_fd_sc_hd__buf_1
xloadgood good 0 0 vddl vddl good_in sky130_fd_sc_hd__buf_1

.control
save i(vzmeas) i(visense)
foreach level 1.8 2.1 2.4
  alter vy dc=$level
  alter vswitch dc=$level
  tran 50n $&stop_time 0 100n
  let ix = i(visense)
  let iz = i(vzmeas)
  wrdata transfer_{$level}.txt ix iz
  destroy
end
.endc
.end
