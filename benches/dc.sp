orpin dc transfer: Iz against Ix at four Y voltages, code 32
* ============================================================================
* dc.sp  DC transfer of the conveyor at code 32
* ============================================================================
.include spice/orpin_analog.spice

* supplies
vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}

* Y drive, and the sense-FET as a Norton source from a node held at Y
vy      yset 0 2.1
ry      yset y 1k
vswitch yhold 0 2.1
rsense  x yhold 20k
isense  x yhold 0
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
save i(vzmeas)
foreach yvolts 1.8 2.1 2.4 2.5
  alter vy dc=$yvolts
  alter vswitch dc=$yvolts
  dc isense -110u 110u 2.5u
  let iz = i(vzmeas)
end
wrdata transfer.txt dc1.iz dc2.iz dc3.iz dc4.iz
.endc
.end
