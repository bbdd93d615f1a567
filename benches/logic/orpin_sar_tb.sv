// ============================================================================
// orpin_sar_tb.sv  Self-checking testbench of the orpin offset search
// ============================================================================

`timescale 1ns / 1ps

module orpin_sar_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam int      LSB_NA        = 250;
  localparam int      HALF_UNIT_NA  = 125;
  localparam int      MID_CODE      = 32;
  localparam int      TOP_CODE      = 63;
  localparam int      START_EDGE    = 3;     // cycle 0 is this rising edge after rst_n and good
  localparam int      DONE_CYCLE    = 25;
  localparam int      SEARCH_LIMIT  = 40;    // rising edges after rst_n and good
  localparam int      STEP_NS       = 10;
  localparam realtime DECIDE_DELAY  = 330ns;
  localparam realtime STIMULUS_LAG  = 200ns; // inputs change this long after a rising edge
  localparam int      LISTED        = 30;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       good  = 1'b0;
  logic       cmp   = 1'b0;
  logic [5:0] code;
  logic       cal;
  logic       rst_cap;
  logic       cmp_clk;
  logic       done;

  orpin_sar dut (.*);

  always #500ns clk = ~clk;

  // ---------------------------------------------------------------------------
  // Trim path model
  // ---------------------------------------------------------------------------
  // Currents are integers in nA, out of ZI, so that a half-LSB tie is exact.

  int     offset_na = 0;   // core offset out of ZI
  longint charge    = 0;   // on CAP above VREF, nA x ns

  function automatic int dac_na(input logic [5:0] value, input logic half_unit);
    return (MID_CODE - int'(value)) * LSB_NA + (half_unit === 1'b1 ? HALF_UNIT_NA : 0);
  endfunction

  // CAP, reset to VREF by rst_cap and on ZI while cal
  always #(STEP_NS * 1ns) begin
    if (rst_cap === 1'b1)
      charge = 0;
    else if (cal === 1'b1)
      charge += longint'(offset_na + dac_na(code, cal)) * STEP_NS;
  end

  // StrongARM and SR latch: decides on the rising clock and holds through precharge
  always @(posedge cmp_clk)
    cmp <= #(DECIDE_DELAY) (charge > 0);

  // ---------------------------------------------------------------------------
  // Rounding rule
  // ---------------------------------------------------------------------------
  // The search keeps the largest code c with
  // offset + (32 - c + 1/2) x LSB > 0, which is 250 c < offset + 8125 in nA.
  // An exact tie puts no charge on CAP, so CAP is not above VREF and the bit
  // is dropped: the lower code wins and the run-mode residual is +LSB/2.

  function automatic int floor_div(input int numerator, input int denominator);
    int quotient;
    quotient = numerator / denominator;
    if (numerator % denominator != 0 && numerator < 0)
      quotient -= 1;
    return quotient;
  endfunction

  function automatic int unclamped_code(input int offset);
    return floor_div(offset + MID_CODE * LSB_NA + HALF_UNIT_NA - 1, LSB_NA);
  endfunction

  function automatic int rounded_code(input int offset);
    int value;
    value = unclamped_code(offset);
    if (value < 0)        value = 0;
    if (value > TOP_CODE) value = TOP_CODE;
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Failure count
  // ---------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= LISTED)
      $display("FAIL at %t: %s", $realtime, message);
    else if (failures == LISTED + 1)
      $display("FAIL at %t: further failures are counted but not listed", $realtime);
  endtask

  task automatic expect_bit(input string name, input logic value, input logic wanted, input string where);
    checks++;
    if (value !== wanted)
      fail($sformatf("%s is %b %s, expected %b (offset %0d nA)",
                     name, value, where, wanted, offset_na));
  endtask

  task automatic expect_code(input logic [5:0] value, input int wanted, input string where);
    checks++;
    if (value !== 6'(wanted))
      fail($sformatf("code is %0d %s, expected %0d (offset %0d nA)",
                     value, where, wanted, offset_na));
  endtask

  // ---------------------------------------------------------------------------
  // Timing table
  // ---------------------------------------------------------------------------
  // Outputs are sampled on every falling edge, half a cycle after the rising
  // edge that moves them. Cycle k is rising edge k + 3 with rst_n and good
  // both high. Intermediate codes come from the expected final code, whose
  // upper bits are the decisions already taken.

  bit checking       = 1'b0;
  int edges_up       = 0;     // rising edges with rst_n and good both high
  int edges_down     = 0;     // rising edges since they were last both high
  int expected_final = MID_CODE;

  always @(posedge clk) begin
    if (rst_n === 1'b1 && good === 1'b1) begin
      edges_up++;
      edges_down = 0;
    end else begin
      edges_up = 0;
      edges_down++;
    end
  end

  task automatic expect_outputs(input string where, input logic want_cal, input logic want_rst_cap,
                                input logic want_cmp_clk, input logic want_done, input int want_code);
    expect_bit("cal", cal, want_cal, where);
    expect_bit("rst_cap", rst_cap, want_rst_cap, where);
    expect_bit("cmp_clk", cmp_clk, want_cmp_clk, where);
    expect_bit("done", done, want_done, where);
    expect_code(code, want_code, where);
  endtask

  task automatic expect_cycle(input int cycle);
    int bit_index;
    int phase;
    int trial;
    int decided;
    string where;

    where = $sformatf("at cycle %0d", cycle);
    if (cycle < 0) begin
      expect_outputs(where, 0, 0, 0, 0, MID_CODE);
    end else if (cycle == 0) begin
      expect_outputs(where, 1, 1, 0, 0, MID_CODE);
    end else if (cycle < DONE_CYCLE) begin
      bit_index = (cycle - 1) / 4;
      phase     = (cycle - 1) % 4;
      trial     = 1 << (5 - bit_index);
      decided   = expected_final & ~((trial << 1) - 1) & TOP_CODE;
      expect_outputs(where, 1, phase == 0, phase == 3, 0, decided | trial);
    end else begin
      expect_outputs(where, 0, 0, 0, 1, expected_final);
    end
  endtask

  always @(negedge clk) begin
    if (checking) begin
      if (rst_n !== 1'b1)
        expect_outputs("with rst_n low", 0, 0, 0, 0, MID_CODE);
      else if (good === 1'b1)
        expect_cycle(edges_up - START_EDGE);
      else if (edges_down >= 2)
        expect_outputs("with good low", 0, 0, 0, 0, MID_CODE);
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  int searches = 0;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(STIMULUS_LAG);
  endtask

  task automatic set_offset(input int offset);
    offset_na      = offset;
    expected_final = rounded_code(offset);
  endtask

  // Waits for done and checks the final code and the run-mode residual.
  task automatic finish_search();
    int residual;
    int unclamped;

    do begin
      @(posedge clk);
      #1ns;
    end while (done !== 1'b1 && edges_up < SEARCH_LIMIT);

    checks++;
    if (done !== 1'b1)
      fail($sformatf("no done within %0d cycles of rst_n and good (offset %0d nA)",
                     SEARCH_LIMIT, offset_na));

    cycles(6);

    residual  = offset_na + dac_na(code, 1'b0);
    unclamped = unclamped_code(offset_na);
    checks++;
    if (code !== 6'(expected_final))
      fail($sformatf("final code %0d, expected %0d (offset %0d nA)",
                     code, expected_final, offset_na));
    if (unclamped >= 0 && unclamped <= TOP_CODE) begin
      checks++;
      if (residual <= -HALF_UNIT_NA || residual > HALF_UNIT_NA)
        fail($sformatf("residual %0d nA at code %0d is outside half an LSB (offset %0d nA)",
                       residual, code, offset_na));
    end

    searches++;
    $display("search %3d  offset %6d nA  code %2d  expected %2d  residual %6d nA",
             searches, offset_na, code, expected_final, residual);
  endtask

  // Power-up from reset, with good rising after rst_n or before it
  task automatic power_up(input int offset, input bit good_last);
    rst_n = 1'b0;
    good  = 1'b0;
    cycles(2);
    set_offset(offset);
    if (good_last) begin
      rst_n = 1'b1;
      cycles(3);
      good = 1'b1;
    end else begin
      good = 1'b1;
      cycles(3);
      rst_n = 1'b1;
    end
    finish_search();
  endtask

  // good falls during a given search cycle, the offset moves while it is
  // low, and the search starts again from code 32 when it returns
  task automatic good_drop(input int offset, input int fall_cycle, input int new_offset);
    rst_n = 1'b0;
    good  = 1'b0;
    cycles(2);
    set_offset(offset);
    rst_n = 1'b1;
    good  = 1'b1;
    cycles(START_EDGE + fall_cycle);
    good = 1'b0;
    cycles(4);
    set_offset(new_offset);
    cycles(1);
    good = 1'b1;
    finish_search();
  endtask

  // An rst_n pulse after done starts a second search
  task automatic recalibrate(input int offset, input int new_offset);
    power_up(offset, 1'b1);
    set_offset(new_offset);
    rst_n = 1'b0;
    #50ns;
    checks++;
    if (done !== 1'b0 || cal !== 1'b0 || code !== 6'(MID_CODE))
      fail($sformatf("rst_n low left done %b, cal %b, code %0d", done, cal, code));
    cycles(2);
    rst_n = 1'b1;
    finish_search();
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-6, 2, " us", 10);

    #10ns rst_n = 1'b0;
    #100ns checking = 1'b1;

    // every code at its centre
    for (int target = 0; target <= TOP_CODE; target++)
      power_up((target - MID_CODE) * LSB_NA, target % 2);

    // half-LSB ties and their neighbours
    power_up( HALF_UNIT_NA,     1'b1);
    power_up(-HALF_UNIT_NA,     1'b0);
    power_up( HALF_UNIT_NA - 1, 1'b1);
    power_up( HALF_UNIT_NA + 1, 1'b0);
    power_up(-HALF_UNIT_NA - 1, 1'b1);
    power_up(-HALF_UNIT_NA + 1, 1'b0);
    power_up( 3 * LSB_NA + HALF_UNIT_NA, 1'b1);
    power_up(-2 * LSB_NA - HALF_UNIT_NA, 1'b0);

    // offsets off the grid
    power_up(   77, 1'b1);
    power_up(   -7, 1'b0);
    power_up( 1234, 1'b1);
    power_up(-3333, 1'b0);
    power_up( 5555, 1'b1);
    power_up(-6789, 1'b0);

    // ends of the span and beyond
    power_up( 7874, 1'b1);
    power_up( 7875, 1'b0);
    power_up( 7876, 1'b1);
    power_up( 8000, 1'b0);
    power_up(20000, 1'b1);
    power_up(-7875, 1'b0);
    power_up(-7876, 1'b1);
    power_up(-8125, 1'b0);
    power_up(-8126, 1'b1);
    power_up(-20000, 1'b0);

    // good falls during the search and after done
    good_drop( 1234, 0,  -2100);
    good_drop( 1234, 1,  -2100);
    good_drop(-3000, 10,  4321);
    good_drop( 6000, 24, -6000);
    good_drop( 2500, 30,   -60);

    // rst_n pulse after done
    recalibrate( 2000, -3000);
    recalibrate(-7000,  7000);

    $display("%0d searches, %0d checks", searches, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog, so that a search that never ends prints no figure
  initial begin
    #100ms;
    $fatal(1, "testbench did not finish in 100 ms of simulated time");
  end

endmodule
