// Comparator with offset and noise

`timescale 1ns / 1ps

module comparator_model #(
    parameter int STREAM = 3
) ();

  import model_params::*;

  // $dist_normal returns an integer, so the draw is scaled up and back down
  localparam int NORMAL_SCALE = 1_000_000;

  lookup_table #(.LEVEL("offset_la_cm_"), .VALUE("offset_la_"), .POINTS(LA_POINTS)) offset_la ();
  lookup_table #(.LEVEL("offset_ha_cm_"), .VALUE("offset_ha_"), .POINTS(HA_POINTS)) offset_ha ();

  real    noise_la;
  real    noise_ha;
  integer state;

  function real standard_normal();
    return $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
  endfunction

  // Read the parameters
  initial begin
    noise_la = real_value("noise_la");
    noise_ha = real_value("noise_ha");
    if (noise_la < 0.0 || noise_ha < 0.0) $fatal(1, "model: comparator noise must not be negative");
    state = int_value("seed") + STREAM * 104729;
  end

  // Decide one step
  // The offset is taken at the common mode of this decision, from the table of its mode.
  function logic decide(input real vp, input real vn, input logic ha);
    real common_mode;
    real offset;
    real sigma;
    common_mode = (vp + vn) / 2.0;
    offset = ha ? offset_ha.at(common_mode) : offset_la.at(common_mode);
    sigma = ha ? noise_ha : noise_la;
    return (vp - vn) + offset + sigma * standard_normal() > 0.0;
  endfunction

endmodule
