// Readout slice model parameters and transfers

`timescale 1ns/1ps

package readout_model_pkg;

  localparam int BITS   = 12;
  localparam int LEVELS = 1 << BITS;

  // Fitted parameters, one value each, from the block runs of one corner
  real responsivity;   // photocurrent per unit of light, A per W/cm^2
  real i_dark;         // dark current of the pixel node, A
  real v_reset;        // pixel node just after the reset opens in the dark, V
  real r_reset;        // reset device's resistance to the photocurrent, which starts the node lower, Ohm
  real pd1, pd2, pd3;  // pixel node against collected charge, V/pC^n
  real v_clamp;        // lowest pixel node, held by the clamp, V
  real v_reference_floor;  // lowest reference sample, held by the column clamp in SHR, V
  real sf0, sf1, sf2, sf3;  // follower: column level against (pixel node - 2.5 V), V/V^n
  real tau_col;        // column lag behind the pixel node while it integrates, s
  real pedestal;       // held reference minus held signal at zero swing, V at the column
  real pedestal_level; // change of the pedestal with the reference level below its dark level, V/V
  real pga_gain0, pga_gain1, pga_gain2, pga_gain3;  // gain of each code, finite loop gain included
  real pga_offset;     // PGA output at zero input, V differential
  real pga_compress;   // shortfall of the PGA output at +1 V, where the OTA nears its swing, V
  real pga_compress_scale;  // output change over which that shortfall grows e-fold, V
  real tau_pga;        // PGA settling time constant within P2, s
  real sha_gain;       // flip-around gain, nominally 2
  real sha_offset;     // SHA output at zero input and zero reference, V differential
  real tau_sha;        // SHA settling time constant within P1, s
  real reft, refb;     // ADC references, V

  // Read one real plusarg or stop
  function automatic real take(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: parameter %s is missing", name);
    return value;
  endfunction

  // Load every parameter from the command line
  function automatic void load();
    responsivity = take("responsivity");
    i_dark       = take("i_dark");
    v_reset      = take("v_reset");
    r_reset      = take("r_reset");
    pd1          = take("pd1");
    pd2          = take("pd2");
    pd3          = take("pd3");
    v_clamp      = take("v_clamp");
    v_reference_floor = take("v_reference_floor");
    sf0          = take("sf0");
    sf1          = take("sf1");
    sf2          = take("sf2");
    sf3          = take("sf3");
    tau_col      = take("tau_col");
    pedestal     = take("pedestal");
    pedestal_level = take("pedestal_level");
    pga_gain0    = take("pga_gain0");
    pga_gain1    = take("pga_gain1");
    pga_gain2    = take("pga_gain2");
    pga_gain3    = take("pga_gain3");
    pga_offset   = take("pga_offset");
    pga_compress = take("pga_compress");
    pga_compress_scale = take("pga_compress_scale");
    if (!(pga_compress_scale > 0)) $fatal(1, "model: pga_compress_scale %f must be positive", pga_compress_scale);
    tau_pga      = take("tau_pga");
    sha_gain     = take("sha_gain");
    sha_offset   = take("sha_offset");
    tau_sha      = take("tau_sha");
    reft         = take("reft");
    refb         = take("refb");
    if (!(reft > refb)) $fatal(1, "model: REFT %f is not above REFB %f", reft, refb);
  endfunction

  // Charge that the reset device's drop stands for, given the photocurrent as the reset opens
  function automatic real reset_charge(real current);
    return r_reset * current / -pd1 * 1e-12;
  endfunction

  // Pixel node after collecting charge since its reset
  function automatic real pixel_node(real charge);
    real q, v;
    q = charge > 0.0 ? charge * 1e12 : 0.0;
    v = v_reset + pd1 * q + pd2 * q * q + pd3 * q * q * q;
    return v < v_clamp ? v_clamp : v;
  endfunction

  // Column level driven by the follower
  function automatic real follower(real v_pixel);
    real x;
    x = v_pixel - 2.5;
    return sf0 + sf1 * x + sf2 * x * x + sf3 * x * x * x;
  endfunction

  // Gain of a code
  function automatic real pga_gain(int code);
    case (code)
      0:       return pga_gain0;
      1:       return pga_gain1;
      2:       return pga_gain2;
      default: return pga_gain3;
    endcase
  endfunction

  // Reference sample: the column clamp holds it at its floor while SHR is high
  function automatic real reference_level(real v_column);
    return v_column < v_reference_floor ? v_reference_floor : v_column;
  endfunction

  // Held difference of a column as its transfer delivers it
  function automatic real held_difference(real v_reference, real v_signal);
    return v_reference - v_signal + pedestal + pedestal_level * (v_reference - follower(v_reset));
  endfunction

  // PGA output for the held difference on the bus, settled over a P2 of the given length
  function automatic real pga_output(real v_held, int code, real t_p2);
    real target;
    real linear;
    linear = pga_gain(code) * v_held + pga_offset;
    target = linear - pga_compress * $exp((linear - 1.0) / pga_compress_scale);
    return target * (1.0 - $exp(-t_p2 / tau_pga));
  endfunction

  // SHA output, 2 (VGAT - VGAC) - (REFT - REFB), settled over a P1 of the given length
  function automatic real sha_output(real v_pga, real t_p1);
    real target;
    target = sha_gain * v_pga - 0.5 * sha_gain * (reft - refb) + sha_offset;
    return target * (1.0 - $exp(-t_p1 / tau_sha));
  endfunction

  // ADC front end: -(REFT - REFB) to +(REFT - REFB) onto 12 bits
  function automatic int adc_code(real v_out);
    real span, raw;
    span = reft - refb;
    raw  = $floor((v_out + span) / (2.0 * span) * LEVELS);
    if (raw < 0) return 0;
    if (raw > LEVELS - 1) return LEVELS - 1;
    return int'(raw);
  endfunction

  // Settled code of a pixel: light, the time from its reset to each sample, the gain code
  function automatic int pixel_code(real light, real t_reference, real t_signal, int code);
    real current, v_ref, v_sig;
    current = responsivity * light;
    v_ref   = reference_level(follower(pixel_node(reset_charge(current) + (current + i_dark) * (t_reference - tau_col))));
    v_sig   = follower(pixel_node(reset_charge(current) + (current + i_dark) * (t_signal - tau_col)));
    return adc_code(sha_output(pga_output(held_difference(v_ref, v_sig), code, 1.0), 1.0));
  endfunction

endpackage
