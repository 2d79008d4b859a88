// Readout slice real-number model

`timescale 1ns/1ps

module readout_slice_model
  import readout_model_pkg::*;
#(
  parameter int STAGES = 512
) (
  input  logic [3:0]        RST,
  input  logic [3:0]        ROW,
  input  logic              SHS,
  input  logic              SHR,
  input  logic              P1,
  input  logic              P2,
  input  logic [1:0]        GAIN_Q,
  input  logic [STAGES-1:0] SEL,
  output real               OUT,
  output logic [11:0]       CODE
);

  localparam int PIXELS = 4 * STAGES;

  // Light on each pixel (W/cm^2), index 4 * column + row, set by the testbench
  real light [PIXELS];

  // Charge collected since each pixel's reset, brought up to date at every event
  real    charge  [PIXELS];
  real    updated [PIXELS];

  // Column hold capacitors and the transfer state of each column
  real    held_signal    [STAGES];
  real    held_reference [STAGES];
  bit     transferred    [STAGES];

  // PGA, SHA and ADC state
  real               v_pga, v_sha_in;
  realtime           p1_rose, p2_rose;
  logic [STAGES-1:0] selected;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // Bring a pixel's charge up to the present
  function automatic void integrate(int index);
    real t;
    t = now_s();
    charge[index]  += (responsivity * light[index] + i_dark) * (t - updated[index]);
    updated[index]  = t;
  endfunction

  // Change a pixel's light from now on
  task automatic set_light(int column, int row, real value);
    integrate(4 * column + row);
    light[4 * column + row] = value;
  endtask

  // Column level now: the follower of the selected row, one column time constant behind it
  function automatic real column_level(int column);
    int  index;
    real lagged;
    index = -1;
    for (int row = 0; row < 4; row++) if (ROW[row]) index = 4 * column + row;
    if (index < 0) return follower(v_reset);
    integrate(index);
    lagged = charge[index] - (responsivity * light[index] + i_dark) * tau_col;
    return follower(pixel_node(lagged));
  endfunction

  initial begin
    load();
    foreach (light[i]) begin
      light[i]   = 0.0;
      charge[i]  = 0.0;
      updated[i] = 0.0;
    end
    foreach (transferred[i]) begin
      held_signal[i]    = follower(v_reset);
      held_reference[i] = follower(v_reset);
      transferred[i]    = 1'b1;
    end
    v_pga    = 0.0;
    v_sha_in = 0.0;
    OUT      = 0.0;
    CODE     = 12'(adc_code(0.0));
    selected = '0;
  end

  // Hold a pixel in reset while its row's reset line is high. As the reset opens, the node starts
  // below the dark reset level by the photocurrent's drop across the reset device.
  logic [3:0] rst_last = '0;

  always @(RST) begin
    for (int row = 0; row < 4; row++)
      if (RST[row] || rst_last[row])
        for (int column = 0; column < STAGES; column++) begin
          charge[4 * column + row]  = RST[row] ? 0.0
                                    : reset_charge(responsivity * light[4 * column + row]);
          updated[4 * column + row] = now_s();
        end
    rst_last = RST;
  end

  // Sample every column when its sample line opens
  always @(negedge SHS)
    for (int column = 0; column < STAGES; column++) begin
      held_signal[column] = column_level(column);
      transferred[column] = 1'b0;
    end

  always @(negedge SHR)
    for (int column = 0; column < STAGES; column++) begin
      held_reference[column] = reference_level(column_level(column));
      transferred[column]    = 1'b0;
    end

  // Collect every column that reaches the bus during P2
  always @(posedge P2) begin
    p2_rose  = $realtime;
    selected = SEL;
  end

  always @(SEL) if (P2) selected |= SEL;

  // Transfer at the end of P2: the charges of all selected columns add on the bus. A column's
  // plates are shorted by its transfer, so a second transfer in the same line brings nothing.
  always @(negedge P2) begin
    real v_held;
    v_held = 0.0;
    for (int column = 0; column < STAGES; column++)
      if (selected[column] && !transferred[column]) begin
        v_held             += held_difference(held_reference[column], held_signal[column]);
        transferred[column] = 1'b1;
      end
    v_pga    = pga_output(v_held, GAIN_Q, ($realtime - p2_rose) * 1e-9);
    v_sha_in = v_pga;
    selected = '0;
  end

  // SHA amplifies in P1 and the ADC samples at its end
  always @(posedge P1) p1_rose = $realtime;

  always @(negedge P1) begin
    OUT  = sha_output(v_sha_in, ($realtime - p1_rose) * 1e-9);
    CODE = 12'(adc_code(OUT));
  end

endmodule
