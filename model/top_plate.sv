// Top plate of one array

`timescale 1ns / 1ps

module top_plate #(
    parameter string SIDE = "p",
    parameter int    STREAM = 1
) (
    input logic                         track,
    input real                          vin,
    input logic [model_params::STEPS:1] switches
);

  import model_params::*;

  localparam real BOLTZMANN = 1.380649e-23;
  // $dist_normal returns an integer, so the draw is scaled up and back down
  localparam int  NORMAL_SCALE = 1_000_000;

  lookup_table #(.LEVEL("ron_v_"), .VALUE("ron_"), .POSITIVE(1'b1)) on_resistance ();
  lookup_table #(.LEVEL("leak_v_"), .VALUE("leak_rate_"), .POINTS(LEAK_POINTS)) leak ();

  real    vref;
  real    r_source;
  real    c_top;
  real    noise_ktc;
  real    step [1:STEPS];
  integer state;

  // Plate state at the last event
  // charge_v is the plate voltage with every bottom plate at VREF, and drop is what the switched
  // capacitors take off it.
  logic    tracking = 1'b0;
  real     charge_v = 0.0;
  real     input_v = 0.0;
  real     tau = 1.0;
  real     drop = 0.0;
  realtime since = 0;

  function real standard_normal();
    return $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
  endfunction

  // Read the parameters
  initial begin
    real temperature;
    vref = real_value("vref");
    r_source = real_value("r_source");
    c_top = real_value("c_top");
    temperature = real_value("temperature_k");
    if (vref <= 0.0) $fatal(1, "model: vref must be positive");
    if (r_source < 0.0) $fatal(1, "model: r_source must not be negative");
    if (c_top <= 0.0) $fatal(1, "model: c_top must be positive");
    if (temperature < 0.0) $fatal(1, "model: temperature_k must not be negative");
    noise_ktc = $sqrt(BOLTZMANN * temperature / c_top);

    for (int k = 1; k <= STEPS; k++) begin
      step[k] = real_value($sformatf("step_%s_%0d", SIDE, k));
      if (step[k] <= 0.0 || step[k] >= vref) $fatal(1, "model: step_%s_%0d must lie between 0 and vref", SIDE, k);
    end

    state = int_value("seed") + STREAM * 104729;
  end

  // Plate voltage at time t, before the switched capacitors
  function real charge_at(input realtime t);
    real seconds;
    seconds = (t - since) * 1.0e-9;
    if (seconds <= 0.0) return charge_v;

    // Track: the exact solution of dV/dt = (Vin - V) / ((R_source + R_on(Vin)) C_top) for the
    // input held since the last event
    if (tracking) return input_v + (charge_v - input_v) * $exp(-seconds / tau);

    // Hold: dV/dt = -leak(V) at the top plate, at the rate of the last event
    return charge_v - leak.at(charge_v - drop) * seconds;
  endfunction

  task advance();
    charge_v = charge_at($realtime);
    since = $realtime;
  endtask

  task follow();
    input_v = vin;
    tau = (r_source + on_resistance.at(input_v)) * c_top;
  endtask

  // Return the top-plate voltage now
  function real voltage();
    return charge_at($realtime) - drop;
  endfunction

  // Follow the input
  always @(vin) begin
    advance();
    follow();
  end

  // Sample with kT/C noise
  always @(negedge track) begin
    advance();
    tracking = 1'b0;
    charge_v = charge_v + noise_ktc * standard_normal();
  end

  // Track again
  always @(posedge track) begin
    advance();
    tracking = 1'b1;
    follow();
  end

  // Switch the bottom plates
  always @(switches) begin
    advance();
    drop = 0.0;
    for (int k = 1; k <= STEPS; k++)
      if (switches[k] === 1'b1) drop = drop + step[k];
  end

endmodule
