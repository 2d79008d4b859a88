// Sequencer self-checking testbench

`timescale 1ns/1ps

module sequencer_tb;

  import readout_model_pkg::pixel_code;
  import readout_model_pkg::pixel_node;
  import readout_model_pkg::responsivity;
  import readout_model_pkg::v_clamp;

  localparam int STAGES       = 512;
  localparam int ROWS_PER_RUN = 5;
  localparam int DUMP_TICKS   = 485;
  localparam int PERIOD_TICKS = 20;
  localparam int RESET_END    = 283;
  localparam int REF_END      = 484;
  localparam real TICK        = 12.5e-9;

  // Check groups
  typedef enum int {
    POINTER_SELECT, POINTER_TIMING, STROBE_ID, PHASES, DUMP, ROW_LINES, POINTER_CLEAR, GAIN_TAKEN,
    SAMPLE_CODE, CHECKS
  } check_t;

  string check_names [CHECKS] = '{
    "pointer select", "pointer timing", "strobe and ID", "phases", "dump", "row lines",
    "pointer clear", "gain", "code"
  };

  // Sequencer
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

  // Column pointer, one flip-flop a column as in the slice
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

  // Light pattern
  // Sixteen levels over (column mod 16, row). A column step moves the level by five and a row
  // step by four, so that neighbouring columns and every pair of rows are at least four levels apart.
  localparam int LEVELS    = 16;
  localparam int CODE_TOP  = 3900;
  localparam int MIN_GAP   = 30;
  localparam int TOLERANCE = 2;

  real brightest;

  function automatic real light_of(int column, int row);
    return brightest * real'((5 * column + 4 * row) % LEVELS + 4) / real'(LEVELS + 3);
  endfunction

  // Highest and lowest code of a light over the four gains
  function automatic int code_over_gains(real light, real t_reference, real t_signal, bit highest);
    int code, result;
    result = pixel_code(light, t_reference, t_signal, 0);
    for (int gain = 1; gain < 4; gain++) begin
      code   = pixel_code(light, t_reference, t_signal, gain);
      result = highest ? (code > result ? code : result) : (code < result ? code : result);
    end
    return result;
  endfunction

  // Light below CODE_TOP at every gain and off the pixel clamp
  function automatic bit fits(real light, real t_reference, real t_signal);
    return code_over_gains(light, t_reference, t_signal, 1'b1) <= CODE_TOP
        && pixel_node(responsivity * light * t_signal) > v_clamp;
  endfunction

  // Smallest code step between neighbouring columns, or between two rows, at any gain
  function automatic int smallest_gap(real t_reference, real t_signal);
    int gap, step, here;
    gap = 1 << 30;
    for (int gain = 0; gain < 4; gain++)
      for (int column = 0; column < LEVELS; column++)
        for (int row = 0; row < 4; row++) begin
          here = pixel_code(light_of(column, row), t_reference, t_signal, gain);
          step = here - pixel_code(light_of(column + 1, row), t_reference, t_signal, gain);
          if (step < 0) step = -step;
          if (step < gap) gap = step;
          for (int other = row + 1; other < 4; other++) begin
            step = here - pixel_code(light_of(column, other), t_reference, t_signal, gain);
            if (step < 0) step = -step;
            if (step < gap) gap = step;
          end
        end
    return gap;
  endfunction

  // Scale the pattern to the run and light every pixel of the model
  // The brightest pixel reaches CODE_TOP after the longest integration of the run, one frame of
  // the widest rows. The dimmest must stay above code 0 after one row of the narrowest width,
  // which is shorter than any read, the first read of row 1 after reset included.
  task automatic light_pixels(int narrowest, int widest, output int problems);
    real t_reference, t_short, t_long, low, high, middle;
    int  lowest, highest, gap;

    t_reference = (REF_END - RESET_END) * TICK;
    t_short     = (DUMP_TICKS + PERIOD_TICKS * (narrowest + 1)) * TICK;
    t_long      = 4 * (DUMP_TICKS + PERIOD_TICKS * (widest + 1)) * TICK;

    // Bracket the brightest level, then halve the bracket
    low  = 0.0;
    high = 1e-6;
    for (int i = 0; i < 200 && fits(high, t_reference, t_long); i++) high *= 2.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (fits(middle, t_reference, t_long)) low = middle;
      else                                  high = middle;
    end
    brightest = low;

    // Light the model and check the pattern's spread
    for (int column = 0; column < STAGES; column++)
      for (int row = 0; row < 4; row++) slice.set_light(column, row, light_of(column, row));

    lowest   = code_over_gains(brightest * 4.0 / (LEVELS + 3), t_reference, t_short, 1'b0);
    highest  = code_over_gains(brightest, t_reference, t_long, 1'b1);
    gap      = smallest_gap(t_reference, t_long);
    problems = 0;
    $display("logic: light up to %.4g W/cm^2, codes %0d to %0d, neighbours %0d codes apart or more",
             brightest, lowest, highest, gap);
    if (lowest < 1 || highest > 4094) begin
      $display("  FAIL code: the pattern leaves codes 1 to 4094 with these parameters");
      problems++;
    end
    if (gap < MIN_GAP) begin
      $display("  FAIL code: neighbouring pixels only %0d codes apart, %0d needed", gap, MIN_GAP);
      problems++;
    end
  endtask

  // Integration of each row, timed from the sequencer's own lines
  // The model holds a row's pixels in reset while its RST line is high, so each row integrates
  // from the fall of its RST line, including the fall of all four when the sequencer starts.
  realtime    reset_fell [4];
  bit         reset_seen [4];
  real        signal_time [4], reference_time [4];
  bit         signal_known [4], reference_known [4];
  logic [3:0] rst_before = '0;

  always @(RST) begin
    for (int row = 0; row < 4; row++)
      if (rst_before[row] === 1'b1 && RST[row] !== 1'b1) begin
        reset_fell[row] = $realtime;
        reset_seen[row] = 1'b1;
      end
    rst_before = RST;
  end

  // Take the time from each row's reset to every sample
  always @(negedge SHS)
    for (int row = 0; row < 4; row++) begin
      signal_time[row]  = ($realtime - reset_fell[row]) * 1e-9;
      signal_known[row] = reset_seen[row];
    end

  always @(negedge SHR)
    for (int row = 0; row < 4; row++) begin
      reference_time[row]  = ($realtime - reset_fell[row]) * 1e-9;
      reference_known[row] = reset_seen[row];
    end

  // Forget every reset and sample before a run's reset
  task automatic forget_rows();
    foreach (reset_seen[row]) begin
      reset_seen[row]      = 1'b0;
      signal_known[row]    = 1'b0;
      reference_known[row] = 1'b0;
    end
  endtask

  // Failure bookkeeping
  int  failures = 0;
  int  run_failures;
  bit  failed_in_row [CHECKS];
  int  messages [CHECKS];

  task automatic fail(check_t check, string text);
    if (!failed_in_row[check]) begin
      failed_in_row[check] = 1'b1;
      if (messages[check] < 3) $display("  FAIL %s: %s", check_names[check], text);
      messages[check]++;
    end
  endtask

  task automatic close_row();
    foreach (failed_in_row[i]) begin
      if (failed_in_row[i]) run_failures++;
      failed_in_row[i] = 1'b0;
    end
  endtask

  // Expected timeline of the current row
  bit         started;
  int         tick, row_index, columns_now, row_length;
  logic [1:0] gain_now;
  int         strobes;

  // Code of the last sample strobed
  bit         code_due;
  logic [9:0] due_column;
  logic [1:0] due_row;
  int         codes_read, codes_checked, codes_skipped, largest_difference, largest_overall = 0;

  // Compare the model's code with the pattern, one tick after the strobe, once P1 has fallen
  task automatic check_code();
    int expected, difference;

    codes_read++;
    // Test each on its own, because Icarus can flag a concatenation of known vectors as unknown
    if ($isunknown(due_column) || $isunknown(due_row) || $isunknown(CODE)) begin
      fail(SAMPLE_CODE, $sformatf("code %b of column %b row %b", CODE, due_column, due_row));
      return;
    end
    if (due_column >= STAGES) begin
      fail(SAMPLE_CODE, $sformatf("column %0d is beyond the %0d of the slice", due_column, STAGES));
      return;
    end

    // Skip a read whose row this run has not shown reset: its integration time is unknown
    if (!signal_known[due_row] || !reference_known[due_row]) begin
      codes_skipped++;
      return;
    end

    expected   = pixel_code(light_of(due_column, due_row), reference_time[due_row],
                            signal_time[due_row], gain_now);
    difference = int'(CODE) - expected;
    if (difference < 0) difference = -difference;
    codes_checked++;
    if (difference > largest_difference) largest_difference = difference;
    if (difference > TOLERANCE)
      fail(SAMPLE_CODE, $sformatf("code %0d of column %0d row %0d at gain %0d, expected %0d",
                                  CODE, due_column, due_row, gain_now, expected));
  endtask

  // Previous tick
  logic p1_last, p2_last, col_clk_last, sel_in_last, clock_rose_last;
  int   p2_fell, p1_fell;

  function automatic logic window(int value, int first, int after);
    return value >= first && value < after;
  endfunction

  // The first row after reset is idle: no select and no strobe
  bit idle_row;

  // Check one tick, sampled between MCLK edges
  task automatic check_tick();
    int         k, phase;
    bit         line;
    logic [3:0] row_line;
    logic       want_p1, want_p2, want_clk, want_sel_in, want_clr, want_strobe;
    logic       want_shs, want_shr, want_rst, want_cbias, want_row;
    logic [STAGES-1:0] want_select;

    line     = tick >= DUMP_TICKS;
    k        = line ? (tick - DUMP_TICKS) / PERIOD_TICKS : -1;
    phase    = line ? (tick - DUMP_TICKS) % PERIOD_TICKS : -1;
    row_line = 4'b0001 << row_index;

    // Dump and row lines
    want_shs   = window(tick, 2, 202);
    want_rst   = window(tick, 203, 283);
    want_shr   = window(tick, 284, 484);
    want_cbias = window(tick, 1, DUMP_TICKS);
    want_row   = window(tick, 1, row_length - 1);

    if (SHS !== want_shs) fail(DUMP, $sformatf("SHS %b at tick %0d", SHS, tick));
    if (SHR !== want_shr) fail(DUMP, $sformatf("SHR %b at tick %0d", SHR, tick));
    if (SHB !== (want_shs | want_shr)) fail(DUMP, $sformatf("SHB %b at tick %0d", SHB, tick));
    if (RST !== (want_rst ? row_line : 4'b0000)) fail(DUMP, $sformatf("RST %b at tick %0d", RST, tick));
    if (CBIAS !== want_cbias) fail(DUMP, $sformatf("CBIAS %b at tick %0d", CBIAS, tick));
    if (ROW !== (want_row ? row_line : 4'b0000))
      fail(ROW_LINES, $sformatf("ROW %b at tick %0d of %0d, row %0d", ROW, tick, row_length, row_index));

    // Phases
    want_p1 = !line || phase < 6;
    want_p2 = line && window(phase, 7, 19);
    if (P1 && P2) fail(PHASES, $sformatf("P1 and P2 overlap at tick %0d", tick));
    if (P1 !== want_p1) fail(PHASES, $sformatf("P1 %b at tick %0d", P1, tick));
    if (P2 !== want_p2) fail(PHASES, $sformatf("P2 %b at tick %0d", P2, tick));
    if (P2 && !p2_last && p1_fell != 1) fail(PHASES, $sformatf("P2 rises %0d ticks after P1 at tick %0d", p1_fell, tick));
    if (P1 && !p1_last && p2_fell != 1) fail(PHASES, $sformatf("P1 rises %0d ticks after P2 at tick %0d", p2_fell, tick));

    // Pointer clock, input and clear
    want_clk    = line && window(phase, 1, 3);
    want_sel_in = line && k == 0 && window(phase, 0, 4) && !idle_row;
    want_clr    = tick < 2 || line && k == columns_now && window(phase, 3, 5);
    if (COL_CLK !== want_clk) fail(POINTER_TIMING, $sformatf("COL_CLK %b at tick %0d", COL_CLK, tick));
    if (SEL_IN !== want_sel_in) fail(POINTER_TIMING, $sformatf("SEL_IN %b at tick %0d", SEL_IN, tick));
    if (COL_CLK && !col_clk_last && (SEL_IN !== sel_in_last || !P1 || P2))
      fail(POINTER_TIMING, $sformatf("COL_CLK rises at tick %0d with SEL_IN changing or outside P1", tick));
    if (clock_rose_last && SEL_IN !== sel_in_last)
      fail(POINTER_TIMING, $sformatf("SEL_IN changes one tick after the COL_CLK edge, tick %0d", tick));
    if (COL_CLK && COL_CLR) fail(POINTER_TIMING, $sformatf("COL_CLK and COL_CLR together at tick %0d", tick));
    if (COL_CLR !== want_clr) fail(POINTER_CLEAR, $sformatf("COL_CLR %b at tick %0d", COL_CLR, tick));
    if (tick == 2 && pointer !== '0) fail(POINTER_CLEAR, $sformatf("pointer not clear before the dump, row %0d", row_index));

    // Selects: column k in the P2 of period k, none in a dump or in period N
    want_select = '0;
    if (want_p2 && k < columns_now && k < STAGES && !idle_row) want_select[k] = 1'b1;
    if (SEL !== want_select) begin
      if ($countones(SEL) > 1)
        fail(POINTER_SELECT, $sformatf("%0d selects at tick %0d, period %0d", $countones(SEL), tick, k));
      else if (!line)
        fail(POINTER_SELECT, $sformatf("a select in the dump at tick %0d", tick));
      else
        fail(POINTER_SELECT, $sformatf("select %b of column %0d wrong at tick %0d, period %0d of %0d",
                                        SEL[k < 0 || k >= STAGES ? 0 : k], k, tick, k, columns_now));
    end

    // Strobe and sample identity
    want_strobe = line && k >= 1 && phase == 5 && !idle_row;
    if (STROBE !== want_strobe) fail(STROBE_ID, $sformatf("STROBE %b at tick %0d", STROBE, tick));
    if (STROBE === 1'b1) begin
      strobes++;
      if (COL_ID !== 10'(k - 1) || ROW_ID !== 2'(row_index))
        fail(STROBE_ID, $sformatf("COL_ID %0d ROW_ID %0d at the strobe of period %0d, row %0d",
                                  COL_ID, ROW_ID, k, row_index));
    end

    // Gain taken at the row start
    if (GAIN_Q !== gain_now) fail(GAIN_TAKEN, $sformatf("GAIN_Q %b, taken %b, at tick %0d", GAIN_Q, gain_now, tick));

    // Code of the sample strobed on the tick before
    if (code_due) check_code();
    code_due   = STROBE === 1'b1;
    due_column = COL_ID;
    due_row    = ROW_ID;
  endtask

  // Inputs as the MCLK edge took them
  logic [1:0] gain_at_edge;
  logic [9:0] columns_at_edge;

  always @(posedge MCLK) begin
    gain_at_edge    <= GAIN;
    columns_at_edge <= COLUMNS;
  end

  // Draw from a fixed seed
  int seed = 20240611;

  function automatic int draw(int low, int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Start a row of the expected timeline
  task automatic open_row(int index);
    tick        = 0;
    row_index   = index;
    columns_now = columns_at_edge;
    gain_now    = gain_at_edge;
    row_length  = DUMP_TICKS + PERIOD_TICKS * (columns_now + 1);
    strobes     = 0;
  endtask

  // Follow the expected timeline between MCLK edges
  bit armed;
  int armed_ticks, rows_closed;

  always @(negedge MCLK) begin
    if (started) begin
      tick++;
      if (tick == row_length) begin
        if (strobes != (idle_row ? 0 : columns_now))
          fail(STROBE_ID, $sformatf("%0d strobes in row %0d, expected %0d", strobes, row_index,
                                    idle_row ? 0 : columns_now));
        close_row();
        rows_closed++;
        idle_row = 1'b0;
        open_row((row_index + 1) % 4);
      end
      check_tick();
    end else if (armed) begin
      // The first row starts where P1 first rises after the release
      armed_ticks++;
      if (P1 === 1'b1) begin
        armed   = 1'b0;
        started = 1'b1;
        open_row(0);
        p2_fell = 1;
        check_tick();
      end else if (armed_ticks > 8) begin
        armed = 1'b0;
        fail(PHASES, "no P1 after reset");
        close_row();
        rows_closed = ROWS_PER_RUN;
      end
    end

    // Track phase edges for the gap checks
    p1_fell         = P1 ? 0 : (p1_last ? 1 : p1_fell + 1);
    p2_fell         = P2 ? 0 : (p2_last ? 1 : p2_fell + 1);
    clock_rose_last = COL_CLK && !col_clk_last;
    p1_last         = P1;
    p2_last         = P2;
    col_clk_last    = COL_CLK;
    sel_in_last     = SEL_IN;
  end

  // One run: reset, then rows at a column count
  task automatic run(int columns, bit vary_columns);
    int longest, problems;

    run_failures       = 0;
    rows_closed        = 0;
    idle_row           = 1'b1;
    started            = 1'b0;
    code_due           = 1'b0;
    codes_read         = 0;
    codes_checked      = 0;
    codes_skipped      = 0;
    largest_difference = 0;
    foreach (failed_in_row[i]) failed_in_row[i] = 1'b0;

    // Reset off the clock edge
    #3.1 RST_N = 1'b0;
    forget_rows();
    COLUMNS = 10'(columns);
    GAIN    = 2'(draw(0, 3));

    // Light the pixels while every row is held in reset
    light_pixels(vary_columns ? 1 : columns, vary_columns ? 16 : columns, problems);
    run_failures += problems;
    repeat (4) @(posedge MCLK);
    #4.7 RST_N = 1'b1;
    armed       = 1'b1;
    armed_ticks = 0;

    // Change GAIN, and COLUMNS if asked, at random points inside rows
    longest = (ROWS_PER_RUN + 1) * (DUMP_TICKS + PERIOD_TICKS * ((vary_columns ? 16 : columns) + 1));
    fork
      forever begin
        repeat (draw(40, 400)) @(posedge MCLK);
        #2.0 GAIN = 2'(draw(0, 3));
        if (vary_columns) COLUMNS = 10'(draw(1, 16));
      end
      wait (rows_closed >= ROWS_PER_RUN);
      begin
        repeat (longest) @(posedge MCLK);
        $display("  FAIL rows: %0d of %0d rows ended in %0d ticks", rows_closed, ROWS_PER_RUN, longest);
        run_failures++;
      end
    join_any
    disable fork;

    started   = 1'b0;

    // A run with strobes must have had codes to compare
    if (codes_read > 0 && codes_checked == 0) begin
      $display("  FAIL code: no strobed code could be compared in this run");
      run_failures++;
    end
    if (largest_difference > largest_overall) largest_overall = largest_difference;

    failures += run_failures;
    $display("logic: %0d codes compared, %0d skipped, largest difference %0d", codes_checked,
             codes_skipped, largest_difference);
    if (vary_columns)
      $display("logic: COLUMNS varied from 1 to 16, %0d rows, %0d failed checks", rows_closed, run_failures);
    else
      $display("logic: COLUMNS %0d, %0d rows, %0d failed checks", columns, rows_closed, run_failures);
  endtask

  initial begin
    RST_N    = 1'b1;
    GAIN     = 2'b00;
    COLUMNS  = 10'd1;
    foreach (messages[i]) messages[i] = 0;

    run(1, 1'b0);
    run(2, 1'b0);
    run(511, 1'b0);
    run(512, 1'b0);
    run(3, 1'b1);

    $display("logic: largest code difference %0d, %0d allowed", largest_overall, TOLERANCE);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
