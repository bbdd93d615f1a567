orpin drift: run-mode offset at zero input with a trim code held
* ============================================================================
* drift.sp  Run-mode offset from power-up with the trim code held
* ============================================================================
.include spice/orpin_analog.spice

* The held code, bit5 to bit0 as 0 or 1, is set by orpin.drift_bench.

* Norton current through the search and the windows, for the case of a
* large offset; orpin.drift_bench sets it.
.param ical = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

.csparam vddl_corner = {vddl}

* VDD ramps up so that the bias and the class-AB loop start as at power-up,
* rather than from an operating point that gmin stepping may have found.
* good rises up to 65 us after VDD passes 4.2 V, and its edge kicks Z for a
* few microseconds, so the windows start at 80 us and good is checked high
* over them.
vddl vddl 0 {vddl}
vdd  vdd  0 pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Y, sense-FET and Z load
* ----------------------------------------------------------------------------

vy      yset  0 pwl(0 2.1 90u 2.1 90.001u 1.8 100u 1.8 100.001u 2.4)
ry      yset  y 1k
vswitch yhold 0 pwl(0 2.1 90u 2.1 90.001u 1.8 100u 1.8 100.001u 2.4)
rsense  x yhold 20k
vsense  x xsense 0
isense  xsense yhold {ical}
cx      x 0 1p

vzmeas z zload 0
rz     zload zref 2k
cz     zload zref 1p
vzref  zref 0 2.5

* ----------------------------------------------------------------------------
* Held code, run mode
* ----------------------------------------------------------------------------

vbit5   line5 0 {bit5 * vddl}
vbit4   line4 0 {bit4 * vddl}
vbit3   line3 0 {bit3 * vddl}
vbit2   line2 0 {bit2 * vddl}
vbit1   line1 0 {bit1 * vddl}
vbit0   line0 0 {bit0 * vddl}
rcode5  line5 code5 1k
rcode4  line4 code4 1k
rcode3  line3 code3 1k
rcode2  line2 code2 1k
rcode1  line1 code1 1k
rcode0  line0 code0 1k
rcal    0 cal 1k
rreset  0 rst_cap 1k
rclk    0 cmp_clk 1k

xdut y x x z vdd vddl 0 code5 code4 code3 code2 code1 code0 cal rst_cap cmp_clk cmp good
+    orpin_analog

* next stage of the logic outputs
xloadcmp  cmp  0 0 vddl vddl cmp_in  sky130_fd_sc_hd__buf_1
xloadgood good 0 0 vddl vddl good_in sky130_fd_sc_hd__buf_1

.tran 10n 110u 0 100n

.control
save i(vzmeas) i(vsense) good
run

* good up from before the first window to the end
meas tran good_low min v(good) from=80u to=110u
let good_ratio = good_low / vddl_corner
print good_ratio

* each Y level settled, with an earlier window to show it
meas tran iz_y21 avg i(vzmeas) from=86u to=90u
meas tran ix_y21 avg i(vsense) from=86u to=90u
meas tran iz_y18 avg i(vzmeas) from=96u to=100u
meas tran ix_y18 avg i(vsense) from=96u to=100u
meas tran iz_y24 avg i(vzmeas) from=106u to=110u
meas tran ix_y24 avg i(vsense) from=106u to=110u
meas tran iz_y21_early avg i(vzmeas) from=82u to=84u
meas tran iz_y18_early avg i(vzmeas) from=92u to=94u
meas tran iz_y24_early avg i(vzmeas) from=102u to=104u
print iz_y21 ix_y21 iz_y18 ix_y18 iz_y24 ix_y24
print iz_y21_early iz_y18_early iz_y24_early
.endc
.end
