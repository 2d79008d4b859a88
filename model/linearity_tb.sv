// Model linearity ramp

`timescale 1ns/1ps

module linearity_tb;

  import readout_model_pkg::*;

  localparam int  STAGES       = 512;
  localparam int  DUMP_TICKS   = 485;
  localparam int  PERIOD_TICKS = 20;
  localparam int  SIGNAL_END   = 202;
  localparam int  RESET_END    = 283;
  localparam int  REF_END      = 484;
  localparam int  ROW_TICKS    = DUMP_TICKS + PERIOD_TICKS * (STAGES + 1);
  localparam real TICK         = 12.5e-9;

  // Sequencer
  logic       MCLK = 1'b0;
  logic       RST_N = 1'b1;
  logic [1:0] GAIN = 2'd3;
  logic [9:0] COLUMNS = 10'(STAGES);
  logic [3:0] RST, ROW;
  logic       SHS, SHR, SHB, CBIAS, COL_CLK, COL_CLR, SEL_IN, P1, P2, STROBE;
  logic [1:0] GAIN_Q, ROW_ID;
  logic [9:0] COL_ID;

  always #6.25 MCLK = ~MCLK;

  sequencer control (.*);

  // Column pointer, one stage a column
  logic [STAGES-1:0] pointer;
  logic [STAGES-1:0] SEL;

  always_ff @(posedge COL_CLK or posedge COL_CLR)
    if (COL_CLR) pointer <= '0;
    else         pointer <= {pointer[STAGES-2:0], SEL_IN};

  assign SEL = P2 ? pointer : '0;

  // Slice model
  real         OUT;
  logic [11:0] CODE;

  readout_slice_model #(.STAGES(STAGES)) slice (.*);

  // Ramp settings
  int  frames;
  int  steps;
  real top_swing;
  real full_light;

  // Integration of a read: the signal from the reset one frame earlier, the reference from this line's
  real t_signal    = (4 * ROW_TICKS - (RESET_END - SIGNAL_END)) * TICK;
  real t_reference = (REF_END - RESET_END) * TICK;

  // Column swing of a light held over both samples
  function automatic real swing_of(real light);
    real current;
    current = responsivity * light;
    return follower(pixel_node(current * (t_reference - tau_col)))
         - follower(pixel_node(current * (t_signal - tau_col)));
  endfunction

  // Find the light that gives the top swing
  function automatic real light_for(real swing);
    real low, high, middle;
    low  = 0.0;
    high = 1e-9;
    for (int i = 0; swing_of(high) < swing; i++) begin
      if (i == 200 || pixel_node(responsivity * high * t_signal) <= v_clamp)
        $fatal(1, "linearity: no light gives a %.4f V swing before the pixel clamps", swing);
      low  = high;
      high = 2.0 * high;
    end
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (swing_of(middle) < swing) low = middle;
      else                          high = middle;
    end
    return low;
  endfunction

  // Ramp step of a pixel in one exposure
  // A pixel steps down by one step an exposure. The reference sample integrates the next
  // exposure's light, so every read sees the same small offset from it and the dark read none.
  function automatic int step_of(int column, int row, int exposure);
    return (4 * column + row) * frames + frames - 1 - exposure;
  endfunction

  function automatic real light_of(int step);
    return step > 0 ? full_light * real'(step) / real'(steps - 1) : 0.0;
  endfunction

  // Pixel node of a pixel now, read without touching the model's state
  function automatic real node_now(int column, int row);
    int index;
    index = 4 * column + row;
    return pixel_node(slice.charge[index]
                      + responsivity * slice.light[index] * ($realtime * 1e-9 - slice.updated[index]));
  endfunction

  function automatic int row_of(logic [3:0] lines);
    for (int row = 0; row < 4; row++) if (lines == 4'b0001 << row) return row;
    return -1;
  endfunction

  // Exposures started by a line's reset, counted per row
  // The sequencer's own reset holds all four rows at once, so reads from it are not counted.
  int         exposures [4] = '{0, 0, 0, 0};
  logic [3:0] rst_before = '0;

  always @(RST) begin
    int row;
    row = row_of(RST);
    if (row >= 0 && rst_before == 4'b0000) begin
      for (int column = 0; column < STAGES; column++)
        slice.set_light(column, row, light_of(step_of(column, row, exposures[row])));
      exposures[row]++;
    end
    rst_before = RST;
  end

  // Take each column's pixel at the samples of the dump
  int  dump_row;
  int  read_exposure;
  real signal_node    [STAGES];
  real reference_node [STAGES];
  real read_light     [STAGES];

  always @(negedge SHS) begin
    dump_row      = row_of(ROW);
    read_exposure = dump_row >= 0 ? exposures[dump_row] - 1 : -1;
    for (int column = 0; column < STAGES; column++)
      if (dump_row >= 0) begin
        signal_node[column] = node_now(column, dump_row);
        read_light[column]  = slice.light[4 * column + dump_row];
      end
  end

  always @(negedge SHR) begin
    if (row_of(ROW) != dump_row) $fatal(1, "linearity: ROW %b at SHR differs from the row at SHS", ROW);
    for (int column = 0; column < STAGES; column++)
      if (dump_row >= 0) reference_node[column] = node_now(column, dump_row);
  end

  // Print each attributable read once its code is out
  int reads   = 0;
  int skipped = 0;

  always @(posedge STROBE) begin
    int column, row;
    #1;
    column = COL_ID;
    row    = ROW_ID;
    @(negedge P1);
    #1;
    if (row != dump_row) $fatal(1, "linearity: ROW_ID %0d at a read of row %0d", row, dump_row);
    if (GAIN_Q !== GAIN) $fatal(1, "linearity: GAIN_Q %b at a read, gain code %b asked", GAIN_Q, GAIN);
    if (read_exposure < 0 || read_exposure >= frames) begin
      skipped++;
    end else begin
      $display("read %0d %0d %0d %.9e %0d %.9f %.9f %.9f", row, column, step_of(column, row, read_exposure),
               read_light[column], CODE, OUT, slice.held_reference[column] - slice.held_signal[column],
               reference_node[column] - signal_node[column]);
      reads++;
    end
    if (reads == steps) begin
      $display("linearity: %0d reads printed, %0d skipped", reads, skipped);
      $finish(0);
    end
  end

  initial begin
    int code;

    if (!$value$plusargs("frames=%d", frames)) frames = 32;
    if (!$value$plusargs("gain_code=%d", code)) code = 3;
    if (frames < 1) $fatal(1, "linearity: +frames=%0d, at least 1 is needed", frames);
    if (code < 0 || code > 3) $fatal(1, "linearity: +gain_code=%0d is not a code", code);
    GAIN  = 2'(code);
    steps = 4 * STAGES * frames;

    // Light every pixel dark until its row's first reset
    load();
    if (!$value$plusargs("top_swing=%f", top_swing)) top_swing = 0.5;
    full_light = light_for(top_swing);
    $display("linearity: %0d steps up to %.6e W/cm^2 for a %.4f V swing at gain code %0d",
             steps, full_light, top_swing, code);

    // Reset the sequencer off the clock edge
    #3.1 RST_N = 1'b0;
    repeat (4) @(posedge MCLK);
    #4.7 RST_N = 1'b1;

    // Stop a run whose reads do not all arrive
    #((4 * frames + 6) * ROW_TICKS * TICK * 1e9);
    $fatal(1, "linearity: %0d of %0d reads after %0d lines", reads, steps, 4 * frames + 6);
  end

endmodule
