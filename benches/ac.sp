orpin ac: current transfer and input resistance at X, code 32
* ============================================================================
* ac.sp  Current-transfer bandwidth and input impedance at X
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
isense  x yhold dc 0 ac 1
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
save x i(vzmeas)
set curves = ( )
foreach yvolts 1.8 2.4
  alter vy dc=$yvolts
  alter vswitch dc=$yvolts
  ac dec 40 1k 1g

  * Iz/Ix, referred to its value at 1 kHz
  let gain_db = db(i(vzmeas))
  let corner_db = gain_db[0] - 3
  meas ac bw_hz when gain_db=corner_db fall=1
  if bw_hz > 0
    let bw_mhz = bw_hz / 1e6
    print bw_mhz
  end

  * Zx, with the source's own 20 kOhm taken out
  let zx = 1 / (-1 / v(x) - 1 / 20k)
  let zx_mag = mag(zx)
  meas ac rx_ohm find zx_mag at=100k

  * curves for the datasheet, |Iz/Ix| and |Zx| at each Y
  let gain_mag = mag(i(vzmeas))
  set curves = ( $curves {$curplot}.gain_mag {$curplot}.zx_mag )
end
wrdata ac.txt $curves
.endc
.end
