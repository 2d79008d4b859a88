// Sequencer output edges for the bench breakpoints

`timescale 1ns/1ns

module sequencer_edges;

  // Bench inputs, in ns, as the slice decks drive them
  integer reset_ns, gain, stop_ns;
  integer columns0, columns1, columns2, switch1_ns, switch2_ns;
  logic [12:0] pins_in;
  logic [31:0] pins_out;

  sequencer_cosim wrapper (.pins_in(pins_in), .pins_out(pins_out));

  // Take COLUMNS from t = 0 and up to two changes of it
  initial begin
    if (!$value$plusargs("reset_ns=%d", reset_ns)) reset_ns = 3001;
    if (!$value$plusargs("gain=%d", gain)) gain = 3;
    if (!$value$plusargs("stop_ns=%d", stop_ns)) stop_ns = 100000;
    if (!$value$plusargs("columns0=%d", columns0)) columns0 = 16;
    if (!$value$plusargs("columns1=%d", columns1)) columns1 = columns0;
    if (!$value$plusargs("columns2=%d", columns2)) columns2 = columns1;
    if (!$value$plusargs("switch1_ns=%d", switch1_ns)) switch1_ns = stop_ns;
    if (!$value$plusargs("switch2_ns=%d", switch2_ns)) switch2_ns = stop_ns;

    pins_in = {1'b0, 2'(gain), 10'(columns0)};
    fork
      #(reset_ns) pins_in[12] = 1'b1;
      #(switch1_ns) pins_in[9:0] = 10'(columns1);
      #(switch2_ns) pins_in[9:0] = 10'(columns2);
    join_none
    #(stop_ns) $finish;
  end

  // Print every change of the outputs
  always @(pins_out) $display("%0d %b", $time, pins_out);

endmodule
