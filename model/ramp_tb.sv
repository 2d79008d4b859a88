// Model bench ramp

`timescale 1ns/1ps

module ramp_tb;

  // Lines of the schedule
  logic [3:0] RST = '0, ROW = '0;
  logic       SHS = 1'b0, SHR = 1'b0, P1 = 1'b1, P2 = 1'b0;
  logic       COL_CLK = 1'b0, COL_CLR = 1'b0, SEL_IN = 1'b0;
  logic [1:0] GAIN_Q = 2'd3;
  logic [0:0] SEL;
  real        OUT;
  logic [11:0] CODE;

  // Pointer stage of the one column
  logic pointer = 1'b0;

  always @(posedge COL_CLK or posedge COL_CLR)
    if (COL_CLR) pointer <= 1'b0;
    else         pointer <= SEL_IN;

  assign SEL = P2 & pointer;

  readout_slice_model #(.STAGES(1)) slice (.*);

  // Apply one change of a line
  task automatic apply(string line, int level);
    if      (line == "rst0")    RST[0]  = level[0];
    else if (line == "rst1")    RST[1]  = level[0];
    else if (line == "rst2")    RST[2]  = level[0];
    else if (line == "rst3")    RST[3]  = level[0];
    else if (line == "row0")    ROW[0]  = level[0];
    else if (line == "row1")    ROW[1]  = level[0];
    else if (line == "row2")    ROW[2]  = level[0];
    else if (line == "row3")    ROW[3]  = level[0];
    else if (line == "shs")     SHS     = level[0];
    else if (line == "shr")     SHR     = level[0];
    else if (line == "p1")      P1      = level[0];
    else if (line == "p2")      P2      = level[0];
    else if (line == "col_clk") COL_CLK = level[0];
    else if (line == "col_clr") COL_CLR = level[0];
    else if (line == "sel_in")  SEL_IN  = level[0];
    else if (line != "shb" && line != "cbias") $fatal(1, "ramp: unknown line %s", line);
  endtask

  // Report each held pair and each ADC sample
  always @(negedge SHR)
    #0.001 $display("held %0.3f %0.9f", $realtime, slice.held_reference[0] - slice.held_signal[0]);

  always @(negedge P1)
    #0.001 $display("sample %0.3f %0.9f %0d", $realtime, OUT, CODE);

  // Play the schedule and the light
  initial begin
    string events_file, light_file, line;
    int    events, lights, level, count, light_row;
    real   time_ns, value, next_light;
    bit    light_left;

    if (!$value$plusargs("events=%s", events_file)) $fatal(1, "ramp: +events= is missing");
    if (!$value$plusargs("light=%s", light_file)) $fatal(1, "ramp: +light= is missing");
    events = $fopen(events_file, "r");
    lights = $fopen(light_file, "r");
    if (events == 0) $fatal(1, "ramp: cannot open %s", events_file);
    if (lights == 0) $fatal(1, "ramp: cannot open %s", light_file);

    light_left = $fscanf(lights, "%f %d %f\n", next_light, light_row, value) == 3;
    while ($fscanf(events, "%f %s %d\n", time_ns, line, level) == 3) begin
      while (light_left && next_light <= time_ns) begin
        #(next_light - $realtime);
        slice.set_light(0, light_row, value);
        light_left = $fscanf(lights, "%f %d %f\n", next_light, light_row, value) == 3;
      end
      #(time_ns - $realtime);
      apply(line, level);
      count++;
    end
    if (count == 0) $fatal(1, "ramp: no events in %s", events_file);
    #100;
    $display("ramp: %0d events played", count);
    $finish;
  end

endmodule
