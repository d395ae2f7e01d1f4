// Logic testbench around the converter model

`timescale 1ns / 1ps

module tb_model;

  localparam real HALF_PERIOD = 833.333;
  localparam real PERIOD = 2 * HALF_PERIOD;
  localparam real LSB = 2.0 / 1024;
  localparam real COMMON_MODE = 0.5;
  localparam real MARGIN = LSB / 4;
  localparam int  FRAME = 12;
  localparam int  BOUNDARY_DECISIONS = 6;
  localparam int  RANDOM_FRAMES = 400;
  localparam int  TESTER_PERIODS = 8;
  localparam int  PERIOD_LIMIT = 20000;

  logic        clk = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  trim = 5'd16;
  logic        cmp;
  `include "dut.svh"
  `include "watch_outputs.svh"
  `include "capacitors.svh"

  real vip = COMMON_MODE;
  real vin = COMMON_MODE;
  real vid = 0.0;

  sar_analog analog (
      .vip(vip), .vin(vin), .track(track), .sw_p(sw_p), .sw_n(sw_n), .clkc(clkc), .mode(mode), .cmp(cmp)
  );

  always #(HALF_PERIOD) clk = !clk;

  task automatic drive(input real value);
    vid = value;
    vip = COMMON_MODE + value / 2;
    vin = COMMON_MODE - value / 2;
  endtask

  // Compute the ideal code
  function automatic int ideal_code(input real v);
    ideal_code = $rtoi($floor(v / LSB)) + 512;
    if (ideal_code < 0) ideal_code = 0;
    if (ideal_code > 1023) ideal_code = 1023;
  endfunction

  // Return the first decisions of an ideal conversion, decision 1 in bit 0
  function automatic int ideal_path(input real v, input int decisions);
    real residue;
    residue = v / LSB;
    ideal_path = 0;
    for (int k = 1; k <= decisions; k++)
      if (residue > 0) begin
        ideal_path |= 1 << (k - 1);
        residue -= capacitor(k);
      end else
        residue += capacitor(k);
  endfunction

  // Queue the expected code of every frame that samples
  int  expected [$];
  real sampled [$];
  int  frames_started = 0;
  int  frames_done = 0;
  int  frames_aborted = 0;

  // Count every sample
  always @(negedge track)
    if (rst_n) begin
      expected.push_back(ideal_code(vid));
      sampled.push_back(vid);
      frames_started++;
    end

  always @(negedge rst_n) begin
    frames_aborted += expected.size();
    expected.delete();
    sampled.delete();
  end

  always @(posedge done) begin
    #1;
    if (expected.size() == 0)
      fail($sformatf("DONE without a frame, D %0d", d));
    else begin
      if (d !== expected[0])
        fail($sformatf("Vid %0.6f mV gave code %0d, expected %0d", sampled[0] * 1e3, d, expected[0]));
      expected.delete(0);
      sampled.delete(0);
    end
    frames_done++;
  end

  // Convert one input, SAMPLE straddling r0
  task automatic frame(input real value);
    @(negedge clk);
    drive(value);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (FRAME - 2) @(negedge clk);
  endtask

  // Convert one input and check its code at once
  task automatic listed(input real value, input string what);
    int failures_before;
    failures_before = failures;
    frame(value);
    @(posedge done);
    #2;
    $display("  %-28s Vid %10.4f mV  code %4d  ideal %4d  %s", what, value * 1e3, d, ideal_code(value),
             failures == failures_before && d == ideal_code(value) ? "ok" : "WRONG");
  endtask

  // Convert just above and below every decision threshold of decisions 1 to 6
  // The threshold of decision k on the path of decisions 1 to k-1 is the sum of the capacitors that
  // those decisions moved. A path counts when the ideal converter takes it on both sides.
  int boundaries = 0;

  task automatic decision_boundaries();
    real threshold;
    for (int k = 1; k <= BOUNDARY_DECISIONS; k++)
      for (int path = 0; path < (1 << (k - 1)); path++) begin
        threshold = 0.0;
        for (int j = 1; j < k; j++) threshold += (path >> (j - 1)) % 2 ? capacitor(j) * LSB : -capacitor(j) * LSB;
        if (threshold - MARGIN < -1.0 || threshold + MARGIN > 1.0) continue;
        if (ideal_path(threshold + MARGIN, k - 1) != path || ideal_path(threshold - MARGIN, k - 1) != path) continue;
        frame(threshold + MARGIN);
        frame(threshold - MARGIN);
        boundaries++;
      end
    $display("  %0d thresholds of decisions 1 to %0d, each a quarter LSB above and below", boundaries,
             BOUNDARY_DECISIONS);
  endtask

  // Hold SAMPLE high, check CMP in the tester state, then convert in the frame that follows
  int tester_checks = 0;

  task automatic tester_state(input real value);
    @(negedge clk);
    drive(value);
    sample = 1'b1;
    repeat (2) @(negedge clk);
    for (int period = 0; period < TESTER_PERIODS; period++) begin
      @(negedge clk);
      #10;
      if (track !== 1'b1 || clkc !== 1'b1 || mode !== 1'b1)
        fail($sformatf("not in the tester state: track %b clkc %b mode %b", track, clkc, mode));
      if (cmp_out !== (value > 0))
        fail($sformatf("CMP %b in the tester state at Vid %0.3f mV", cmp_out, value * 1e3));
      tester_checks++;
    end
    sample = 1'b0;
    repeat (FRAME - 1) @(negedge clk);
    @(posedge done);
    #2;
    $display("  after the tester state       Vid %10.4f mV  code %4d  ideal %4d", value * 1e3, d, ideal_code(value));
  endtask

  task automatic report();
    $display("model_frames = %0d", frames_done);
    $display("model_frames_aborted = %0d", frames_aborted);
    $display("boundary_pairs = %0d", boundaries);
    $display("model_tester_checks = %0d", tester_checks);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  endtask

  integer seed = 20240607;
  int     random_microvolts;

  initial begin
    $display("tb_model: logic around the converter model, ideal parameters");
    #(3 * PERIOD + 100);
    rst_n = 1'b1;

    // Full-scale ends and over range
    listed(-1.5, "over range, negative");
    listed(-1.0, "negative full scale");
    listed(-511 * LSB - MARGIN, "code 0 below its edge");
    listed(-511 * LSB + MARGIN, "code 1 above its edge");
    listed(511 * LSB - MARGIN, "code 1022 below its edge");
    listed(511 * LSB + MARGIN, "code 1023 above its edge");
    listed(1.0, "positive full scale");
    listed(1.5, "over range, positive");

    // Decision thresholds with redundancy
    decision_boundaries();

    // Reset in mid frame, away from any clock edge
    @(negedge clk);
    drive(0.3);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (5) @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    listed(-0.2 - 0.3 * MARGIN, "first frame after the reset");

    // Tester state, both signs
    tester_state(0.25 + 0.3 * MARGIN);
    tester_state(-0.6 - 0.3 * MARGIN);

    // Convert back to back with random inputs
    // Code edges fall on multiples of an eighth of a microvolt, so the inputs are placed a
    // sixteenth off them to keep the ideal code unambiguous.
    for (int i = 0; i < RANDOM_FRAMES; i++) begin
      random_microvolts = $random(seed) % 1050000;
      frame((random_microvolts + 0.0625) * 1e-6);
      if ((i + 1) % 100 == 0) $display("  %0d random frames started", i + 1);
    end
    repeat (2 * FRAME) @(negedge clk);

    if (frames_done != frames_started - frames_aborted)
      fail($sformatf("%0d frames sampled, %0d aborted, %0d done", frames_started, frames_aborted, frames_done));
    if (frames_aborted != 1) fail($sformatf("%0d frames aborted by the reset, expected 1", frames_aborted));
    if (tester_checks != 2 * TESTER_PERIODS) fail($sformatf("%0d tester-state checks", tester_checks));
    report();
  end

  // Stop a bench that hangs on a missing edge
  initial begin
    repeat (PERIOD_LIMIT) @(posedge clk);
    fail($sformatf("still running after %0d periods", PERIOD_LIMIT));
    report();
  end

endmodule
