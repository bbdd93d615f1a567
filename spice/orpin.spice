* ============================================================================
* orpin.spice  Top level with the logic's output buffers
* ============================================================================
.subckt orpin y x z vdd vddl vss code5 code4 code3 code2 code1 code0
+ cal rst_cap cmp_clk cmp good

* logic output drivers
xbuf5   code5   vss vss vddl vddl dcode5   sky130_fd_sc_hd__buf_2
xbuf4   code4   vss vss vddl vddl dcode4   sky130_fd_sc_hd__buf_2
xbuf3   code3   vss vss vddl vddl dcode3   sky130_fd_sc_hd__buf_2
xbuf2   code2   vss vss vddl vddl dcode2   sky130_fd_sc_hd__buf_2
xbuf1   code1   vss vss vddl vddl dcode1   sky130_fd_sc_hd__buf_2
xbuf0   code0   vss vss vddl vddl dcode0   sky130_fd_sc_hd__buf_2
xbufcal cal     vss vss vddl vddl dcal     sky130_fd_sc_hd__buf_2
xbufrst rst_cap vss vss vddl vddl drst_cap sky130_fd_sc_hd__buf_2
xbufclk cmp_clk vss vss vddl vddl dcmp_clk sky130_fd_sc_hd__buf_2

* conveyor, unity-gain from X to its feedback input
xanalog y x x z vdd vddl vss dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+       dcal drst_cap dcmp_clk cmp good orpin_analog

* wire loads, estimated
cw_code5 dcode5   vss 20f
cw_code4 dcode4   vss 20f
cw_code3 dcode3   vss 20f
cw_code2 dcode2   vss 20f
cw_code1 dcode1   vss 20f
cw_code0 dcode0   vss 20f
cw_cal   dcal     vss 20f
cw_rst   drst_cap vss 20f
cw_clk   dcmp_clk vss 20f
.ends orpin
