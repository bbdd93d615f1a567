// ============================================================================
// orpin_sar_reset_tb.sv  Unknown-output test of orpin_sar through reset
// ============================================================================

`timescale 1ns / 1ps

module orpin_sar_reset_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam int      SEED          = 32'h0e1f_5a17;
  localparam int      RUN_CYCLES    = 4000;
  localparam realtime DECIDE_DELAY  = 330ns;
  localparam int      LISTED        = 20;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       good  = 1'bx;
  logic       cmp   = 1'bx;
  logic [5:0] code;
  logic       cal;
  logic       rst_cap;
  logic       cmp_clk;
  logic       done;

  orpin_sar dut (.*);

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------
  // While rst_n is first held low, the clock, good and cmp are unknown, as
  // before the supplies and the bench clock are up, and then they toggle.
  // After release good and cmp are always 0 or 1, because cmp comes from an
  // SR latch and good from the power-good comparator, and both hold a logic
  // level once VDDL is up. good moves at random times against clk, since its
  // comparator is not clocked. cmp takes a new random value 330 ns after each
  // rising cmp_clk and holds it, as the latched comparator does.

  int seed     = SEED;
  bit released = 1'b0;

  function automatic int draw(input int range);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return value % range;
  endfunction

  initial begin
    #10ns rst_n = 1'b0;
    #3us  clk   = 1'b0;
    forever #500ns clk = ~clk;
  end

  // good: mostly high, so that most searches end
  initial begin
    #6us;
    forever begin
      #(10ns * (1 + 2 * draw(50)));
      if (good === 1'b1)
        good = draw(64) != 0;
      else
        good = draw(4) == 0;
    end
  end

  // cmp: toggles in reset, then follows the comparator clock
  initial begin
    #6us;
    while (!released) begin
      cmp = draw(2);
      #(10ns * (1 + 2 * draw(50)));
    end
  end

  always @(posedge cmp_clk)
    if (released)
      cmp <= #(DECIDE_DELAY) draw(2);

  // rst_n: released with the inputs toggling, then pulsed now and again
  initial begin
    #20.2us;
    rst_n    = 1'b1;
    released = 1'b1;
    repeat (RUN_CYCLES) begin
      #1us;
      if (draw(300) == 0) begin
        rst_n = 1'b0;
        #(1us * (1 + draw(3)));
        rst_n = 1'b1;
      end
    end
    finish();
  end

  // ---------------------------------------------------------------------------
  // Samples
  // ---------------------------------------------------------------------------
  // Samples fall 50 ns off every 100 ns, so never on a clock edge or on a
  // change of rst_n.

  int unknown_outputs = 0;
  int samples         = 0;
  int searches_ended  = 0;
  int restarts        = 0;

  initial begin
    #50ns;
    forever begin
      samples++;
      foreach (code[index])
        count_unknown($sformatf("code[%0d]", index), code[index]);
      count_unknown("cal",     cal);
      count_unknown("rst_cap", rst_cap);
      count_unknown("cmp_clk", cmp_clk);
      count_unknown("done",    done);
      #100ns;
    end
  end

  task automatic count_unknown(input string name, input logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= LISTED)
        $display("UNKNOWN at %t: %s is %b", $realtime, name, value);
    end
  endtask

  always @(posedge done)
    if (released) searches_ended++;

  always @(negedge good)
    if (released) restarts++;

  // ---------------------------------------------------------------------------
  // Summary
  // ---------------------------------------------------------------------------
  // A clean run that ended no search did not exercise the logic after
  // reset, so it gives no figure rather than a zero.

  task automatic finish();
    $display("%0d samples, %0d searches ended, %0d falls of good after release",
             samples, searches_ended, restarts);
    if (unknown_outputs == 0 && (samples == 0 || searches_ended == 0))
      $fatal(1, "no search ended after reset, so the outputs were not exercised");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  initial $timeformat(-6, 2, " us", 10);

endmodule
