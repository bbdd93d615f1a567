// ============================================================================
// orpin_sar.sv  Power-up offset search of the orpin conveyor
// ============================================================================

module orpin_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       good,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       cal,
  output logic       rst_cap,
  output logic       cmp_clk,
  output logic       done
);

  // ---------------------------------------------------------------------------
  // Bias-good synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] good_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) good_sync <= 2'b00;
    else        good_sync <= {good_sync[0], good};
  end

  // good low holds the search in reset, and no code is found without bias.
  // Release always comes from good_sync and is synchronous to clk.
  logic search_rst_n;
  assign search_rst_n = rst_n & good_sync[1];

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  logic       busy;
  logic [1:0] phase;
  logic [5:0] trial;
  logic [5:0] kept;
  logic [5:0] next_trial;

  // Bit under trial, kept when CAP > VREF
  assign kept       = cmp ? code : (code & ~trial);
  assign next_trial = (trial == 6'd0) ? 6'b100000 : (trial >> 1);

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      busy    <= 1'b0;
      phase   <= 2'd0;
      trial   <= 6'd0;
      code    <= 6'd32;
      cal     <= 1'b0;
      rst_cap <= 1'b0;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else if (!busy) begin
      // start, held once done
      if (!done) begin
        busy    <= 1'b1;
        cal     <= 1'b1;
        rst_cap <= 1'b1;
      end
    end else begin
      phase <= phase + 2'd1;
      case (phase)
        // decision and next trial
        2'd0: begin
          cmp_clk <= 1'b0;
          trial   <= next_trial;
          code    <= kept | next_trial;
          if (next_trial == 6'd0) begin
            busy <= 1'b0;
            cal  <= 1'b0;
            done <= 1'b1;
          end else begin
            rst_cap <= 1'b1;
          end
        end

        // integration
        2'd1:    rst_cap <= 1'b0;

        // comparator clock
        2'd3:    cmp_clk <= 1'b1;
        default: ;
      endcase
    end
  end

endmodule
