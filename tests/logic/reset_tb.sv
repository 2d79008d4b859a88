// Sequencer reset test

`timescale 1ns/1ps

module reset_tb;

  logic       MCLK = 1'b0;
  logic       RST_N;
  logic [1:0] GAIN;
  logic [9:0] COLUMNS;
  logic [3:0] RST, ROW;
  logic       SHS, SHR, SHB, CBIAS, COL_CLK, COL_CLR, SEL_IN, P1, P2, STROBE;
  logic [1:0] GAIN_Q, ROW_ID;
  logic [9:0] COL_ID;

  always #6.25 MCLK = ~MCLK;

  sequencer dut (.*);

  // Every output bit, in the order of the d_cosim vector
  localparam int BITS = 32;
  wire [BITS-1:0] outputs = {RST, ROW, SHS, SHR, SHB, CBIAS, COL_CLK, COL_CLR, SEL_IN, P1, P2,
                             GAIN_Q, STROBE, ROW_ID, COL_ID};

  bit [BITS-1:0] flagged = '0;
  int            messages = 0;

  // Outputs held in reset: every pixel row in reset, all else low
  localparam bit [BITS-1:0] HELD = {4'b1111, {(BITS - 4){1'b0}}};

  // Flag unknown bits, and in reset also bits that differ from the held value
  task automatic check(string when, bit held);
    bit [BITS-1:0] bad;
    for (int i = 0; i < BITS; i++)
      bad[i] = $isunknown(outputs[i]) || held && outputs[i] !== HELD[i];
    if (bad != '0 && messages < 20) begin
      $display("  FAIL %s: outputs %b", when, outputs);
      messages++;
    end
    flagged |= bad;
  endtask

  // Check every tick until stopped
  bit watching, in_reset;

  always @(negedge MCLK)
    if (watching) check(in_reset ? "held in reset" : "running", in_reset);

  // Assert RST_N at an offset from an MCLK rising edge, check at once, then hold and release
  task automatic reset_at(string where, real offset, int held_ticks);
    #offset RST_N = 1'b0;
    #0.01 check($sformatf("just after RST_N fell %s", where), 1'b1);
    in_reset = 1'b1;
    repeat (held_ticks) @(posedge MCLK);
    #3.3 RST_N = 1'b1;
    in_reset = 1'b0;
    $display("reset: %s", where);
  endtask

  initial begin
    RST_N   = 1'b1;
    GAIN    = 2'bxx;
    COLUMNS = 10'bx;

    // Power-up: registers unknown until RST_N falls off the clock edge, inputs unknown in reset
    repeat (3) @(posedge MCLK);
    #4.9 RST_N = 1'b0;
    #0.01 check("just after RST_N fell at power-up", 1'b1);
    in_reset = 1'b1;
    watching = 1'b1;
    repeat (4) @(posedge MCLK);
    #1.0 GAIN = 2'd2;
    COLUMNS = 10'd3;
    @(posedge MCLK);
    #3.3 RST_N = 1'b1;
    in_reset = 1'b0;
    $display("reset: at power-up, inputs unknown");

    // Run two rows, then reset at points of the row
    repeat (2 * (485 + 20 * 4)) @(posedge MCLK);

    repeat (40) @(posedge MCLK);
    while (SHS !== 1'b1) @(posedge MCLK);
    reset_at("in the signal sample", 0.0, 3);

    repeat (20) @(posedge MCLK);
    while (RST[0] !== 1'b1) @(posedge MCLK);
    reset_at("in the pixel reset", 6.25, 1);

    repeat (150) @(posedge MCLK);
    while (SHR !== 1'b1) @(posedge MCLK);
    reset_at("in the reference sample", 12.0, 2);

    repeat (500) @(posedge MCLK);
    while (P2 !== 1'b1) @(posedge MCLK);
    reset_at("in a P2", 9.0, 5);

    repeat (490) @(posedge MCLK);
    while (COL_CLK !== 1'b1) @(posedge MCLK);
    reset_at("on a COL_CLK pulse", 0.5, 2);

    repeat (490) @(posedge MCLK);
    while (STROBE !== 1'b1) @(posedge MCLK);
    reset_at("on a STROBE", 1.0, 2);

    // Release on a clock edge: the release must still leave known outputs
    @(posedge MCLK);
    #2.0 RST_N = 1'b0;
    #0.01 check("just after RST_N fell", 1'b1);
    in_reset = 1'b1;
    repeat (3) @(posedge MCLK);
    RST_N = 1'b1;
    in_reset = 1'b0;
    $display("reset: released on an MCLK edge");

    // Run on and check every tick
    repeat (3 * (485 + 20 * 4)) @(posedge MCLK);
    watching = 1'b0;

    $display("reset: %0d output bits unknown or away from their held value in reset", $countones(flagged));
    $display("unknown_outputs = %0d", $countones(flagged));
    $finish(0);
  end

endmodule
