// Sequencer wrapper for d_cosim

`timescale 1ns/1ns

module sequencer_cosim (
  input  logic [12:0] pins_in,
  output logic [31:0] pins_out
);

  // Run MCLK inside Icarus
  // An analog clock source would make every edge a time point of the whole circuit. The wrapper
  // keeps a 1 ns precision because the d_cosim shim reports an error whenever ngspice steps back
  // by more than one precision unit, and its steps back reach a few hundred ps at every output
  // edge. Periods of 12 and 13 ns alternate, so MCLK averages exactly 80 MHz with 0.5 ns of jitter.
  logic mclk = 1'b0;
  always begin
    #6 mclk = 1'b1;
    #6 mclk = 1'b0;
    #6 mclk = 1'b1;
    #7 mclk = 1'b0;
  end

  logic [3:0] rst, row;
  logic       shs, shr, shb, cbias, col_clk, col_clr, sel_in, p1, p2, strobe;
  logic [1:0] gain_q, row_id;
  logic [9:0] col_id;

  sequencer core (
    .MCLK    (mclk),
    .RST_N   (pins_in[12]),
    .GAIN    (pins_in[11:10]),
    .COLUMNS (pins_in[9:0]),
    .RST     (rst),
    .ROW     (row),
    .SHS     (shs),
    .SHR     (shr),
    .SHB     (shb),
    .CBIAS   (cbias),
    .COL_CLK (col_clk),
    .COL_CLR (col_clr),
    .SEL_IN  (sel_in),
    .P1      (p1),
    .P2      (p2),
    .GAIN_Q  (gain_q),
    .STROBE  (strobe),
    .ROW_ID  (row_id),
    .COL_ID  (col_id)
  );

  // Pack in the order of the sequencer_io ports
  assign pins_out = {rst, row, shs, shr, shb, cbias, col_clk, col_clr, sel_in, p1, p2,
                     gain_q, strobe, row_id, col_id};

endmodule
