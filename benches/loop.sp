orpin loop: unity-gain loop of the op-amp opened between X and its feedback input
* ============================================================================
* loop.sp  Phase margin of the X follower loop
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
rz     z zref 2k
cz     z zref 1p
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

* The feedback input is a gate, so a series voltage injection opens the loop
* without loading it.
vinject xfb x dc 0 ac 1

xdut y x xfb z vdd vddl 0 code5 code4 code3 code2 code1 code0 cal rst_cap cmp_clk cmp good
+    orpin_analog

* next stage of the logic outputs
xloadcmp  cmp  0 0 vddl vddl cmp_in  sky130_fd_sc_hd__buf_1
xloadgood good 0 0 vddl vddl good_in sky130_fd_sc_hd__buf_1

.control
save x xfb
foreach yvolts 1.8 2.4 2.5
  alter vy dc=$yvolts
  alter vswitch dc=$yvolts
  foreach ix -100u 0 100u
    alter isense dc=$ix
    ac dec 40 1k 1g
    let loop_gain = -v(x) / v(xfb)
    let loop_db = db(loop_gain)
    let loop_deg = 180 / pi * cph(loop_gain)
    meas ac unity_hz when loop_db=0 fall=1
    meas ac unity_deg find loop_deg at=unity_hz
    let phase_margin_deg = 180 + unity_deg
    print phase_margin_deg
  end
end
.endc
.end
