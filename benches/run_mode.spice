* ============================================================================
* run_mode.spice  orpin_analog in run mode at code 32
* ============================================================================
* Decks that hold the conveyor in run mode include this after their supplies,
* Y drive, sense-FET and Z load.

* code lines, run mode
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
