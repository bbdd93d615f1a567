* ============================================================================
* orpin_logic.spice  orpin with its search logic in d_cosim and output loads
* ============================================================================
* The whole-circuit benches drive clk_a and rst_n_a and read the logic's
* outputs at 1.8 V levels.
.subckt orpin_logic y x z vdd vddl clk_a rst_n_a good_a cal_a done_a
+ code5_a code4_a code3_a code2_a code1_a code0_a

.model bridge_in  adc_bridge (in_low=0.5 in_high=1.2 rise_delay=1n fall_delay=1n)
.model bridge_out dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)
.model sar_model  d_cosim    (simulation="$ROOT/build/cosim/orpin_sar_cosim.so" delay=1n)

a_in  [clk_a rst_n_a good_a cmp_a] [clk rst_n good cmp] bridge_in
a_sar [cmp good rst_n clk] [done cmp_clk rst_cap cal code5 code4 code3 code2 code1 code0]
+     sar_model
a_out [done cmp_clk rst_cap cal code5 code4 code3 code2 code1 code0]
+     [done_a cmp_clk_a rst_cap_a cal_a code5_a code4_a code3_a code2_a code1_a code0_a]
+     bridge_out

* next stage of the circuit's outputs
xloadcmp  cmp_a  0 0 vddl vddl cmp_in  sky130_fd_sc_hd__buf_1
xloadgood good_a 0 0 vddl vddl good_in sky130_fd_sc_hd__buf_1

xdut y x z vdd vddl 0 code5_a code4_a code3_a code2_a code1_a code0_a cal_a rst_cap_a
+    cmp_clk_a cmp_a good_a orpin
.ends orpin_logic
