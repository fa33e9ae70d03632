// Reset and ordering testbench of sar_ctrl (Icarus)
`timescale 1ns / 1ps
`default_nettype none

module sar_ctrl_reset_tb;

  localparam real Period = 20.0;

  logic       CLK = 1'b0;
  logic       RST_N = 1'bx;
  logic       START = 1'bx;
  logic       CMPP = 1'bx;
  wire        PRE_N, RDEN, TRK, TRKB, XFER, RSTS, CLKC, DONE, BUSY;
  wire  [4:0] DP, DN;
  wire  [5:0] CODE;

  sar_ctrl dut (.*);

  always #(Period / 2) CLK = ~CLK;

  int failures = 0;
  int unknown_outputs = 0;

  wire [24:0] outputs = {PRE_N, RDEN, TRK, TRKB, XFER, RSTS, CLKC, DP, DN, CODE, DONE, BUSY};

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic expect_bit(input string name, input logic value, input logic expected);
    if (value !== expected) fail($sformatf("%s = %b, expected %b", name, value, expected));
  endtask

  task automatic count_unknowns(input string where);
    for (int i = 0; i < 25; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.3f ns (%s): output bit %0d = %b", $realtime, where, i, outputs[i]);
      end
  endtask

  // Comparator model: answers the next bit of the pattern on each CLKC edge
  logic [5:0] pattern;
  int         fired;
  always @(posedge CLKC) begin
    #1 CMPP = pattern[5-fired];
    fired++;
  end

  // Edge times of the switch controls
  realtime trk_fall, rden_fall, trkb_fall, rsts_fall, xfer_rise;
  realtime xfer_fall, trk_rise, trkb_rise, rsts_rise, steer_fall;
  always @(negedge TRK) trk_fall = $realtime;
  always @(negedge RDEN) rden_fall = $realtime;
  always @(negedge TRKB) trkb_fall = $realtime;
  always @(negedge RSTS) rsts_fall = $realtime;
  always @(posedge XFER) xfer_rise = $realtime;
  always @(negedge XFER) xfer_fall = $realtime;
  always @(posedge TRK) trk_rise = $realtime;
  always @(posedge TRKB) trkb_rise = $realtime;
  always @(posedge RSTS) rsts_rise = $realtime;
  always @(DP or DN) if ((DP | DN) == 5'b0) steer_fall = $realtime;

  // Rising edge number k counted from the START edge (k = 0)
  task automatic to_rise(input int k);
    repeat (k) @(posedge CLK);
    #2;
  endtask

  function automatic logic [5:0] expected_code(input logic [5:0] d);
    return {~d[5], d[4:0]};
  endfunction

  task automatic start_conversion(input logic [5:0] decisions);
    pattern = decisions;
    fired   = 0;
    CMPP    = 1'b0;
    @(negedge CLK);
    START = 1'b1;
    @(posedge CLK);
    #2 START = 1'b0;
  endtask

  // One full conversion with the sequence checked at every edge
  task automatic convert(input logic [5:0] decisions, input bit start_while_busy);
    start_conversion(decisions);
    expect_bit("BUSY cycle 0", BUSY, 1);
    expect_bit("PRE_N cycle 0", PRE_N, 0);
    expect_bit("DONE cycle 0", DONE, 0);
    @(negedge CLK) #1 expect_bit("RDEN cycle 0 fall", RDEN, 1);
    @(posedge CLK) #1 expect_bit("PRE_N cycle 1", PRE_N, 1);
    @(posedge CLK) #2 begin
      expect_bit("TRK cycle 2", TRK, 0);
      expect_bit("RDEN cycle 2", RDEN, 0);
      expect_bit("TRKB cycle 2", TRKB, 1);
    end
    @(negedge CLK) #1 begin
      expect_bit("TRKB cycle 2 fall", TRKB, 0);
      expect_bit("RSTS cycle 2 fall", RSTS, 0);
    end
    @(posedge CLK) #1 begin
      expect_bit("XFER cycle 3", XFER, 1);
      expect_bit("CLKC cycle 3", CLKC, 0);
    end
    @(negedge CLK) #1 expect_bit("CLKC cycle 3 fall", CLKC, 1);
    for (int i = 0; i < 5; i++) begin
      @(posedge CLK) #2 begin
        expect_bit($sformatf("CLKC cycle %0d", 4 + i), CLKC, 0);
        expect_bit($sformatf("DN%0d cycle %0d", 4 - i, 4 + i), DN[4-i], decisions[5-i]);
        expect_bit($sformatf("DP%0d cycle %0d", 4 - i, 4 + i), DP[4-i], ~decisions[5-i]);
        if (start_while_busy && i == 1) START = 1'b1;
        if (start_while_busy && i == 2) START = 1'b0;
      end
      @(negedge CLK) #1 expect_bit($sformatf("CLKC cycle %0d fall", 4 + i), CLKC, 1);
    end
    if (start_while_busy) START = 1'b1;
    @(posedge CLK) #1 begin
      expect_bit("DONE cycle 9", DONE, 1);
      expect_bit("XFER cycle 9", XFER, 0);
      expect_bit("steering open cycle 9", |(DP | DN), 0);
      expect_bit("BUSY cycle 9", BUSY, 1);
      expect_bit("TRK cycle 9", TRK, 0);
      if (CODE !== expected_code(decisions))
        fail($sformatf("CODE = %b, expected %b", CODE, expected_code(decisions)));
    end
    @(negedge CLK) #1 begin
      expect_bit("BUSY cycle 9 fall", BUSY, 0);
      expect_bit("TRK cycle 9 fall", TRK, 1);
      expect_bit("TRKB cycle 9 fall", TRKB, 1);
      expect_bit("RSTS cycle 9 fall", RSTS, 1);
    end
    START = 1'b0;
    if (fired != 6) fail($sformatf("%0d comparator clocks, expected 6", fired));

    // Handover order
    if (!(trk_fall > rden_fall)) fail("TRK fell before RDEN");
    if (!(trkb_fall > rden_fall && rsts_fall > rden_fall)) fail("TRKB or RSTS fell before RDEN");
    if (!(xfer_rise > trkb_fall && xfer_rise > rsts_fall)) fail("XFER rose before TRKB and RSTS fell");
    if (!(trk_rise > xfer_fall && trkb_rise > xfer_fall && rsts_rise > xfer_fall))
      fail("TRK, TRKB or RSTS closed before XFER opened");
    if (!(trk_rise > steer_fall)) fail("TRK closed before DP and DN opened");
    count_unknowns("after conversion");
  endtask

  // RST_N pulled low, switches checked 2 ns later and at the next falling edge
  task automatic reset_at(input string where);
    RST_N = 1'b0;
    #2;
    expect_bit({where, ": XFER"}, XFER, 0);
    expect_bit({where, ": CLKC"}, CLKC, 0);
    expect_bit({where, ": RDEN"}, RDEN, 0);
    expect_bit({where, ": PRE_N"}, PRE_N, 1);
    expect_bit({where, ": BUSY"}, BUSY, 0);
    if ((DP | DN) !== 5'b0) fail({where, ": DP or DN still closed"});
    @(negedge CLK) #1 begin
      expect_bit({where, ": TRK"}, TRK, 1);
      expect_bit({where, ": TRKB"}, TRKB, 1);
      expect_bit({where, ": RSTS"}, RSTS, 1);
    end
    #3 RST_N = 1'b1;
    @(posedge CLK) #1 count_unknowns(where);
    expect_bit({where, ": BUSY after release"}, BUSY, 0);
  endtask

  initial begin
    // Power-up with every input unknown
    #33;
    reset_at("power-up");
    START = 1'b0;
    CMPP  = 1'b0;
    repeat (2) @(posedge CLK);
    count_unknowns("idle after power-up");

    // Plain conversions, one with START held while busy and at cycle 9
    convert(6'b101101, 0);
    convert(6'b010010, 1);
    @(posedge CLK) #1 expect_bit("START at cycle 9 ignored", BUSY, 0);
    convert(6'b111111, 0);
    convert(6'b000000, 0);

    // Reset in cycle 1 (clock high), cycle 3 (clock low, CLKC high) and cycle 6
    start_conversion(6'b110011);
    to_rise(1);
    reset_at("cycle 1");
    convert(6'b110011, 0);

    start_conversion(6'b011001);
    to_rise(3);
    #9;
    expect_bit("CLKC before cycle 3 reset", CLKC, 1);
    reset_at("cycle 3");
    convert(6'b011001, 0);

    start_conversion(6'b100110);
    to_rise(6);
    #9;
    reset_at("cycle 6");
    convert(6'b100110, 0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL: time-out");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

`default_nettype wire
