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
// handover has half a cycle of margin.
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

  // Rising-edge state
  logic [3:0] step;
  logic       busy_rise;
  logic       hold_rise;
  logic       precharge_n;
  logic       transfer;
  logic       fire;
  logic       done;
  logic [4:0] enable;
  logic [4:0] decision;
  logic [5:0] code;

  // Falling-edge state
  logic       busy_fall;
  logic       hold_fall;
  logic       read_enable;

  wire idle  = ~(busy_rise | busy_fall);
  wire taken = START & idle;

  // Sequence counter and switch controls
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      step        <= 4'd0;
      busy_rise   <= 1'b0;
      hold_rise   <= 1'b0;
      precharge_n <= 1'b1;
      transfer    <= 1'b0;
      fire        <= 1'b0;
      done        <= 1'b0;
    end else if (taken) begin
      step        <= 4'd0;
      busy_rise   <= 1'b1;
      precharge_n <= 1'b0;
      done        <= 1'b0;
    end else if (busy_rise) begin
      step <= step + 4'd1;
      case (step)
        4'd0: precharge_n <= 1'b1;
        4'd1: hold_rise <= 1'b1;
        4'd2: begin
          transfer <= 1'b1;
          fire     <= 1'b1;
        end
        4'd8: begin
          busy_rise <= 1'b0;
          hold_rise <= 1'b0;
          transfer  <= 1'b0;
          fire      <= 1'b0;
          done      <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // Half-cycle followers
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy_fall   <= 1'b0;
      read_enable <= 1'b0;
    end else begin
      busy_fall <= busy_rise;
      if (busy_rise && step == 4'd0) read_enable <= 1'b1;
      else if (hold_rise) read_enable <= 1'b0;
    end
  end

  // hold_fall has no reset: after RST_N clears hold_rise, the first falling
  // edge closes TRK, TRKB and RSTS, half a cycle after the transfer and DAC
  // switches opened.
  always_ff @(negedge CLK) hold_fall <= hold_rise;

  // Gated clocks for the decision and code registers
  wire decision_gate = busy_rise & (step >= 4'd3) & (step <= 4'd8);
  wire code_gate     = busy_rise & (step == 4'd8);
  wire decision_clk;
  wire code_clk;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 decision_icg (.CLK(CLK), .GATE(decision_gate), .GCLK(decision_clk));
  sky130_fd_sc_hd__dlclkp_1 code_icg (.CLK(CLK), .GATE(code_gate), .GCLK(code_clk));
`else
  logic decision_gate_latch;
  logic code_gate_latch;
  always_latch begin
    if (!CLK) begin
      decision_gate_latch = decision_gate;
      code_gate_latch     = code_gate;
    end
  end
  assign decision_clk = CLK & decision_gate_latch;
  assign code_clk     = CLK & code_gate_latch;
`endif

  // Decisions d0 to d4, one flop each, and the DAC enables on the same clock
  always_ff @(posedge decision_clk or negedge RST_N) begin
    if (!RST_N) begin
      decision <= 5'b0;
      enable   <= 5'b0;
    end else if (step == 4'd8) begin
      enable <= 5'b0;
    end else begin
      decision[step - 4'd3] <= CMPP;
      enable[4'd7 - step]   <= 1'b1;
    end
  end

  // Code register, d5 taken straight from the comparator
  always_ff @(posedge code_clk or negedge RST_N) begin
    if (!RST_N) code <= 6'b0;
    else code <= {~decision[0], decision[1], decision[2], decision[3], decision[4], CMPP};
  end

  // DAC capacitor b takes the decision held in decision[4 - b]. Its enable rises
  // on the same gated edge as that flop loads, so we delay the enable by more
  // than a clock-to-output time. The AND gates then see the settled decision
  // first, and DP and DN never close the wrong way round.
  logic [4:0] steer;
  logic [4:0] steer_enable;
  always_comb
    for (int b = 0; b < 5; b++) steer[b] = decision[4-b];

`ifdef SYNTHESIS
  for (genvar b = 0; b < 5; b++) begin : g_enable_delay
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 delay (.A(enable[b]), .X(steer_enable[b]));
  end
`else
  assign steer_enable = enable;
`endif

  // CLKC is the low phase of CLK while fire is set. fire changes only just
  // after a rising edge, when CLK is already high, so CLKC cannot glitch.
  wire comparator_clock = fire & ~CLK;

  // Output drivers, buf_4 on the switch controls and buf_2 on CODE, DONE and
  // BUSY.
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
    if (i < 8) begin : g_digital
      (* keep *) sky130_fd_sc_hd__buf_2 driver (.A(drive_in[i]), .X(drive_out[i]));
    end else begin : g_switch
      (* keep *) sky130_fd_sc_hd__buf_4 driver (.A(drive_in[i]), .X(drive_out[i]));
    end
  end
  wire read_delay_mid;
  (* keep *) sky130_fd_sc_hd__and2_1 read_gate (.A(read_enable), .B(track), .X(read_gate_out));
  (* keep *) sky130_fd_sc_hd__buf_4 read_driver (.A(read_gate_out), .X(RDEN));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 read_delay_1 (.A(read_gate_out), .X(read_delay_mid));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 read_delay_2 (.A(read_delay_mid), .X(read_late));
`else
  // The cosimulation keeps the netlist's order: RDEN first, TRK about a
  // nanosecond later
  assign drive_out = drive_in;
  assign RDEN = read_enable & track;
  assign #1 read_late = RDEN;
`endif

endmodule

`default_nettype wire
