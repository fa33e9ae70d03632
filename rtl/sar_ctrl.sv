`timescale 1ns / 100ps
// The d_cosim shim reports any step back in time larger than one Verilog tick,
// and ngspice steps back a few tens of ps whenever it rejects a time point, so
// the precision is 100 ps, ample for a 20 ns clock.
`default_nettype none

// Sequencer of the charge-sharing SAR. A START taken while idle runs one
// conversion of nine cycles: precharge and window, hold, transfer, then six
// comparator decisions, of which the first five steer the DAC capacitors b4 to
// b0 and all six form CODE. A switch that must open first changes on the
// rising edge and the one that follows it on the falling edge, so every
// handover has half a cycle of margin. We count the cycles with a 5-bit
// Johnson counter behind one clock gate, and every rising-edge control is a
// single gate of two counter bits, so it cannot glitch. The decision and code
// flops are clocked once a conversion, by counter edges.
module sar_ctrl (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       START,
    input  wire       CMPP,
    output wire       PRE_N,
    output wire       RDEN,
    output wire       TRK,
    output wire       TRKB,
    output wire       XFER,
    output wire       RSTS,
    output wire       CLKC,
    output wire [4:0] DP,
    output wire [4:0] DN,
    output wire [5:0] CODE,
    output wire       DONE,
    output wire       BUSY
);

  // Cycle counter, 00001 after the START edge, 11111 after cycle 4's rising
  // edge, back to 00000 on cycle 9's
  logic [4:0] count;

  // Falling-edge followers
  logic       busy_fall;
  logic       hold_fall;

  logic       converted;
  logic [4:0] decision;
  logic [5:0] code;

  // Decoded controls, each the output of one gate
  wire       busy_rise;
  wire       precharge_n;
  wire       hold_rise;
  wire       transfer;
  wire       done;
  wire       read_window;
  wire [4:0] enable;

  wire idle  = ~(busy_rise | busy_fall);
  wire taken = START & idle;

  // The gate stays open while hold_fall is set, so after RST_N the next
  // falling edge still reaches hold_fall.
  wire count_gate = taken | busy_rise | hold_fall;
  wire count_clk;

`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__dlclkp_1 count_icg (.CLK(CLK), .GATE(count_gate), .GCLK(count_clk));
`else
  logic count_enabled;
  always_latch if (!CLK) count_enabled = count_gate;
  assign count_clk = CLK & count_enabled;
`endif

  // The counter shifts on every gated edge, with no hold term. Bit 0 is set
  // by a START taken while idle and stays set until count[4] is, so the
  // counter stays at 00000 when the gate opens for hold_fall alone.
  always_ff @(posedge count_clk or negedge RST_N) begin
    if (!RST_N) begin
      count <= 5'b0;
    end else begin
      count[4:1] <= count[3:0];
      if (taken) count[0] <= 1'b1;
      else count[0] <= count[0] & ~count[4];
    end
  end

  // Half-cycle followers on the falling edge of the gated clock
  always_ff @(negedge count_clk or negedge RST_N) begin
    if (!RST_N) busy_fall <= 1'b0;
    else busy_fall <= busy_rise;
  end

  // hold_fall has no reset: after RST_N clears hold_rise, the first falling
  // edge closes TRK, TRKB and RSTS, half a cycle after the transfer and DAC
  // switches opened.
  always_ff @(negedge count_clk) hold_fall <= hold_rise;

  // DONE waits for the first conversion after a reset
  always_ff @(posedge count[4] or negedge RST_N) begin
    if (!RST_N) converted <= 1'b0;
    else converted <= 1'b1;
  end

  // Counter decode
  //   busy_rise    cycles 0 to 8     count[0] | count[4]
  //   precharge_n  low in cycle 0    count[1] | ~count[0]
  //   hold_rise    cycles 2 to 8     count[2] | count[4]
  //   transfer     cycles 3 to 8     count[3] | count[4]
  //   enable[4]    cycles 4 to 8     count[4]
  //   enable[b]    cycles 8 - b to 8 count[4] & ~count[3 - b]
  //   read_window  cycle 0 falling edge to cycle 5 rising edge
`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__or2_1 busy_or (.A(count[0]), .B(count[4]), .X(busy_rise));
  (* keep *) sky130_fd_sc_hd__or2b_1 precharge_or (.A(count[1]), .B_N(count[0]), .X(precharge_n));
  (* keep *) sky130_fd_sc_hd__or2_1 hold_or (.A(count[2]), .B(count[4]), .X(hold_rise));
  (* keep *) sky130_fd_sc_hd__or2_1 transfer_or (.A(count[3]), .B(count[4]), .X(transfer));
  (* keep *) sky130_fd_sc_hd__and2b_1 done_and (.A_N(busy_rise), .B(converted), .X(done));
  (* keep *) sky130_fd_sc_hd__and2_1 read_and (.A(busy_fall), .B(count[0]), .X(read_window));
  assign enable[4] = count[4];
  for (genvar b = 0; b < 4; b++) begin : g_enable
    (* keep *) sky130_fd_sc_hd__and2b_1 enable_and (.A_N(count[3-b]), .B(count[4]), .X(enable[b]));
  end
`else
  assign busy_rise   = count[0] | count[4];
  assign precharge_n = count[1] | ~count[0];
  assign hold_rise   = count[2] | count[4];
  assign transfer    = count[3] | count[4];
  assign done        = converted & ~busy_rise;
  assign read_window = busy_fall & count[0];
  for (genvar b = 0; b < 4; b++) begin : g_enable
    assign enable[b] = count[4] & ~count[3-b];
  end
  assign enable[4] = count[4];
`endif

  // Decisions d0 to d4
  // Decision i is taken on the rising edge of enable[4 - i], just after cycle
  // 4 + i's rising edge. The comparator's output latch holds the decision of
  // the falling edge before until the next falling edge, so CMPP is settled
  // there.
  for (genvar i = 0; i < 5; i++) begin : g_decision
    always_ff @(posedge enable[4-i] or negedge RST_N) begin
      if (!RST_N) decision[i] <= 1'b0;
      else decision[i] <= CMPP;
    end
  end

  // Code register, taken as the counter leaves cycle 8, d5 straight from the
  // comparator
  always_ff @(negedge count[4] or negedge RST_N) begin
    if (!RST_N) code <= 6'b0;
    else code <= {~decision[0], decision[1], decision[2], decision[3], decision[4], CMPP};
  end

  // DAC capacitor b takes the decision held in decision[4 - b], which loads on
  // the rising edge of its enable, so we delay the enable through two delay
  // cells, well beyond a clock-to-output time (one cell alone is shorter than
  // the flop at ss_cold). The AND gates then see the settled decision first,
  // and DP and DN never close the wrong way round.
  logic [4:0] steer;
  logic [4:0] steer_enable;
  always_comb
    for (int b = 0; b < 5; b++) steer[b] = decision[4-b];

`ifdef SYNTHESIS
  for (genvar b = 0; b < 5; b++) begin : g_enable_delay
    wire enable_mid;
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 delay_1 (.A(enable[b]), .X(enable_mid));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 delay_2 (.A(enable_mid), .X(steer_enable[b]));
  end
`else
  assign steer_enable = enable;
`endif

  // CLKC is the low phase of CLK from cycle 3 to cycle 8. transfer changes
  // only just after a rising edge, when CLK is already high, so CLKC cannot
  // glitch.
  wire comparator_clock = transfer & ~CLK;

  // Output drivers, buf_4 on PRE_N, TRK, TRKB and RDEN and buf_2 on the rest.
  // The four strong ones load every precharge device, bottom-plate switch and
  // row driver, and their edges set the window. The others drive a few
  // switch gates each, for which a buf_2 is enough.
  // The window closes when RDEN takes the wordlines down on cycle 2's rising
  // edge. TRK opens the top plates only after RDEN has passed two delay cells,
  // because a bitline whose plates float has lost most of its capacitance and
  // would collapse under a wordline still on.
  localparam int Outputs = 24;
  wire [Outputs-1:0] drive_in;
  wire [Outputs-1:0] drive_out;
  wire track = ~(hold_rise | hold_fall);
  wire read_late;

  assign drive_in = {
    precharge_n,
    track | read_late,
    ~hold_fall,
    transfer,
    ~hold_fall,
    comparator_clock,
    ~steer & steer_enable,
    steer & steer_enable,
    code,
    done,
    busy_rise | busy_fall
  };
  assign {PRE_N, TRK, TRKB, XFER, RSTS, CLKC, DP, DN, CODE, DONE, BUSY} = drive_out;

`ifdef SYNTHESIS
  wire read_gate_out;
  for (genvar i = 0; i < Outputs; i++) begin : g_drive
    if (i < Outputs - 3) begin : g_light
      (* keep *) sky130_fd_sc_hd__buf_2 driver (.A(drive_in[i]), .X(drive_out[i]));
    end else begin : g_strong
      (* keep *) sky130_fd_sc_hd__buf_4 driver (.A(drive_in[i]), .X(drive_out[i]));
    end
  end
  wire read_delay_mid;
  (* keep *) sky130_fd_sc_hd__and2_1 read_gate (.A(read_window), .B(track), .X(read_gate_out));
  (* keep *) sky130_fd_sc_hd__buf_4 read_driver (.A(read_gate_out), .X(RDEN));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 read_delay_1 (.A(read_gate_out), .X(read_delay_mid));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 read_delay_2 (.A(read_delay_mid), .X(read_late));
`else
  // The cosimulation keeps the netlist's order: RDEN first, TRK about a
  // nanosecond later
  assign drive_out = drive_in;
  assign RDEN = read_window & track;
  assign #1 read_late = RDEN;
`endif

endmodule

`default_nettype wire
