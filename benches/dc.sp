orpin dc transfer: Iz against Ix at four Y voltages, code 32
* ============================================================================
* dc.sp  Static transfer of the conveyor at code 32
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
* A DC sweep needs gmin stepping at every point of the class-AB loop and took
* 100 s a voltage, so Ix is ramped slowly instead, from -115 uA so that the
* ramp is steady by -110 uA. At 0.2 uA/us the Z node's capacitance takes
* under 3 nA, and the transfer agrees with the DC sweep within that.
isense  x yhold pwl(0 -115u 10u -115u 1135u 110u)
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
set sweeps = ( )
foreach yvolts 1.8 2.1 2.4 2.5
  alter vy dc=$yvolts
  alter vswitch dc=$yvolts
  tran 12.5u 1135u 35u 5u
  linearize i(vzmeas)
  let ix = -110u + (time - 35u) * 0.2
  let iz = i(vzmeas)
  setscale ix
  set sweeps = ( $sweeps {$curplot}.iz )
end
wrdata transfer.txt $sweeps
.endc
.end
