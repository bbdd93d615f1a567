// ============================================================================
// orpin_sar_cosim.sv  orpin_sar wrapped for ngspice d_cosim
// ============================================================================

// The port order of the generated model is not the declared one, so every
// port is packed into one vector.
// The d_cosim node lists run from the most significant bit down.

module orpin_sar_cosim (
  input  logic [3:0] din,   // {cmp, good, rst_n, clk}
  output logic [9:0] dout   // {done, cmp_clk, rst_cap, cal, code[5:0]}
);

  orpin_sar sar (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .good    (din[2]),
    .cmp     (din[3]),
    .code    (dout[5:0]),
    .cal     (dout[6]),
    .rst_cap (dout[7]),
    .cmp_clk (dout[8]),
    .done    (dout[9])
  );

endmodule
