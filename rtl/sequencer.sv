// Readout sequencer

`timescale 1ns/1ns

module sequencer (
  input  logic       MCLK,
  input  logic       RST_N,
  input  logic [1:0] GAIN,
  input  logic [9:0] COLUMNS,
  output logic [3:0] RST,
  output logic [3:0] ROW,
  output logic       SHS,
  output logic       SHR,
  output logic       SHB,
  output logic       CBIAS,
  output logic       COL_CLK,
  output logic       COL_CLR,
  output logic       SEL_IN,
  output logic       P1,
  output logic       P2,
  output logic [1:0] GAIN_Q,
  output logic       STROBE,
  output logic [1:0] ROW_ID,
  output logic [9:0] COL_ID
);

  // Dump windows, in ticks from the start of a row
  localparam int DUMP_TICKS   = 485;
  localparam int SIGNAL_START = 2;
  localparam int SIGNAL_END   = 202;
  localparam int RESET_START  = 203;
  localparam int RESET_END    = 283;
  localparam int REF_START    = 284;
  localparam int REF_END      = 484;

  // Pixel period, in ticks from its start
  localparam int PERIOD_TICKS = 20;
  localparam int P1_END       = 6;
  localparam int P2_START     = 7;
  localparam int P2_END       = 19;
  localparam int CLK_START    = 1;
  localparam int CLK_END      = 3;
  localparam int SEL_END      = 4;
  localparam int CLR_START    = 3;
  localparam int CLR_END      = 5;

  // Synchronise the reset release
  // RST_N clears the whole design at once, but it is released two MCLK edges later so that no
  // counter leaves reset on an edge that RST_N could be rising into.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge MCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Position in the frame
  logic       dumping, next_dumping;
  logic [8:0] tick, next_tick;
  logic [4:0] phase, next_phase;
  logic [9:0] period, next_period;
  logic [9:0] columns;
  logic [1:0] row, next_row;
  logic       row_start;

  // The first line after reset is idle: no column is selected and no sample is strobed, because the
  // common-mode loops of the PGA and SHA refresh only in P2 and settle during that line.
  logic       idle_line, next_idle_line, first_row_started;

  always_comb begin
    next_dumping = dumping;
    next_tick    = tick;
    next_phase   = phase;
    next_period  = period;
    next_row     = row;
    row_start    = 1'b0;

    if (dumping) begin
      if (tick == 9'(DUMP_TICKS - 1)) begin
        next_dumping = 1'b0;
        next_phase   = '0;
        next_period  = '0;
      end else begin
        next_tick = tick + 9'd1;
      end
    end else if (phase == 5'(PERIOD_TICKS - 1)) begin
      next_phase = '0;
      if (period == columns) begin
        row_start    = 1'b1;
        next_dumping = 1'b1;
        next_tick    = '0;
        next_row     = row + 2'd1;
      end else begin
        next_period = period + 10'd1;
      end
    end else begin
      next_phase = phase + 5'd1;
    end
  end

  // Reset lands on the last tick of row 3, so the first edge after it starts row 0.
  // COLUMNS = 0 gives rows of a dump and one empty period, with no select and no STROBE.
  always_ff @(posedge MCLK or negedge reset_n)
    if (!reset_n) begin
      dumping <= 1'b0;
      tick    <= '0;
      phase   <= 5'(PERIOD_TICKS - 1);
      period  <= '0;
      columns <= '0;
      row     <= 2'd3;
      idle_line         <= 1'b1;
      first_row_started <= 1'b0;
    end else begin
      dumping <= next_dumping;
      tick    <= next_tick;
      phase   <= next_phase;
      period  <= next_period;
      row     <= next_row;
      idle_line <= next_idle_line;
      if (row_start) begin
        columns           <= COLUMNS;
        first_row_started <= 1'b1;
      end
    end

  // Decode the tick that starts on this edge
  logic       in_line, last_period;
  logic [3:0] row_line;
  logic       rst_on, row_on;
  logic       shs_d, shr_d, cbias_d, col_clk_d, col_clr_d, sel_in_d, p1_d, p2_d, strobe_d;

  assign next_idle_line = idle_line && !(row_start && first_row_started);

  always_comb begin
    in_line     = !next_dumping;
    last_period = next_period == columns;
    row_line    = 4'b0001 << next_row;

    shs_d   = next_dumping && next_tick >= 9'(SIGNAL_START) && next_tick < 9'(SIGNAL_END);
    rst_on  = next_dumping && next_tick >= 9'(RESET_START) && next_tick < 9'(RESET_END);
    shr_d   = next_dumping && next_tick >= 9'(REF_START) && next_tick < 9'(REF_END);
    cbias_d = next_dumping && next_tick != 9'd0;

    // ROW rises one tick into the dump and falls on the last tick of the row
    row_on = next_dumping ? next_tick != 9'd0
                          : !(last_period && next_phase == 5'(PERIOD_TICKS - 1));

    // P1 is held high through the dump and runs into the P1 of period 0
    p1_d = next_dumping || next_phase < 5'(P1_END);
    p2_d = in_line && next_phase >= 5'(P2_START) && next_phase < 5'(P2_END);

    col_clk_d = in_line && next_phase >= 5'(CLK_START) && next_phase < 5'(CLK_END);
    sel_in_d  = in_line && next_period == 10'd0 && next_phase < 5'(SEL_END) && !next_idle_line;

    // Clear the pointer before each dump, and again after the clock of period N so that a chain
    // longer than COLUMNS leaves no stage set for the P2 of period N
    col_clr_d = next_dumping ? next_tick < 9'd2
                             : last_period && next_phase >= 5'(CLR_START) && next_phase < 5'(CLR_END);

    strobe_d = in_line && next_period != 10'd0 && next_phase == 5'(P1_END - 1) && !next_idle_line;
  end

  // Register every output
  // Reset holds every pixel row in reset, so that each row's first read integrates from a reset
  // and not from the level that the pixels reach while VDDA rises.
  always_ff @(posedge MCLK or negedge reset_n)
    if (!reset_n) begin
      RST     <= '1;
      ROW     <= '0;
      SHS     <= 1'b0;
      SHR     <= 1'b0;
      SHB     <= 1'b0;
      CBIAS   <= 1'b0;
      COL_CLK <= 1'b0;
      COL_CLR <= 1'b0;
      SEL_IN  <= 1'b0;
      P1      <= 1'b0;
      P2      <= 1'b0;
      GAIN_Q  <= '0;
      STROBE  <= 1'b0;
      ROW_ID  <= '0;
      COL_ID  <= '0;
    end else begin
      RST     <= rst_on ? row_line : 4'b0000;
      ROW     <= row_on ? row_line : 4'b0000;
      SHS     <= shs_d;
      SHR     <= shr_d;
      SHB     <= shs_d || shr_d;
      CBIAS   <= cbias_d;
      COL_CLK <= col_clk_d;
      COL_CLR <= col_clr_d;
      SEL_IN  <= sel_in_d;
      P1      <= p1_d;
      P2      <= p2_d;
      STROBE  <= strobe_d;
      if (row_start) GAIN_Q <= GAIN;
      if (strobe_d) begin
        ROW_ID <= next_row;
        COL_ID <= next_period - 10'd1;
      end
    end

endmodule
