// Conversion frame testbench

`timescale 1ns / 1ps

module tb_frame;

  localparam real HALF_PERIOD = 833.333;
  localparam real PERIOD = 2 * HALF_PERIOD;
  localparam real LSB = 2.0 / 1024;
  localparam real DECISION_DELAY = 120.0;
  localparam int FRAME = 12;
  localparam int DECISIONS = 11;
  localparam int FIRST_HA_DECISION = 6;
  localparam int RANDOM_FRAMES = 300;
  localparam int IDLE_FRAMES = 4;
  localparam int PERIOD_LIMIT = 5000;

  logic        clk = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  trim = 5'd16;
  logic        cmp = 1'b0;
  `include "dut.svh"
  `include "watch_outputs.svh"
  `include "capacitors.svh"

  always #(HALF_PERIOD) clk = !clk;

  // Model the DAC and comparator
  // The top plates hold Vid from the falling edge of track. Capacitor k moves the P side down by
  // c_k LSB when sw_p[k] is set, and the N side when sw_n[k] is set.
  real vid = 0.0;
  real held = 0.0;

  function automatic real residue();
    residue = held;
    for (int k = 1; k < DECISIONS; k++) begin
      if (sw_p[k]) residue = residue - capacitor(k) * LSB;
      if (sw_n[k]) residue = residue + capacitor(k) * LSB;
    end
  endfunction

  always @(posedge clkc) begin
    #(DECISION_DELAY);
    cmp = residue() > 0.0;
  end

  // Compute the ideal code
  function automatic int ideal_code(input real v);
    ideal_code = $rtoi($floor(v / LSB)) + 512;
    if (ideal_code < 0) ideal_code = 0;
    if (ideal_code > 1023) ideal_code = 1023;
  endfunction

  // Queue expected codes by frame
  int   expected [0:1023];
  real  inputs [0:1023];
  int   frames_started = 0;
  int   frames_done = 0;
  int   codes_checked = 0;

  always @(negedge track)
    if (rst_n) begin
      held = vid;
      expected[frames_started % 1024] = ideal_code(held);
      inputs[frames_started % 1024] = held;
      frames_started++;
    end

  always @(posedge done) begin
    #1;
    if (frames_done >= frames_started)
      fail("DONE without a frame");
    else if (d !== expected[frames_done % 1024])
      fail($sformatf("Vid %0.4f mV gave code %0d, expected %0d",
                     inputs[frames_done % 1024] * 1e3, d, expected[frames_done % 1024]));
    codes_checked++;
    frames_done++;
  end

  // Check the comparator clock
  realtime last_clk_rise = 0;
  realtime last_clk_fall = 0;
  realtime last_track_fall = -1e9;
  int      pulses = 0;
  int      fewest_pulses = 1000;
  int      most_pulses = 0;
  logic    converting = 1'b0;

  always @(posedge clk) last_clk_rise = $realtime;
  always @(negedge clk) last_clk_fall = $realtime;

  always @(negedge track)
    if (rst_n) begin
      last_track_fall = $realtime;
      pulses = 0;
      converting = 1'b1;
    end

  always @(posedge clkc) begin
    pulses++;
    if (!converting) fail("clkc rose outside a conversion");
    if (track) fail("clkc rose while track is high");
    if ($realtime == last_track_fall) fail("clkc rose at the edge where track falls");
    if ($realtime != last_clk_fall) fail("clkc rose away from a falling CLK edge");
    if (mode !== (pulses >= FIRST_HA_DECISION))
      fail($sformatf("mode %b at decision %0d", mode, pulses));
    if ((sw_p | sw_n) !== 10'((1 << (pulses - 1)) - 1))
      fail($sformatf("switch words %b %b at decision %0d", sw_p, sw_n, pulses));
  end

  always @(negedge clkc)
    if ($realtime != last_clk_rise) fail("clkc fell away from a rising CLK edge");

  always @(posedge done) begin
    if (pulses != DECISIONS) fail($sformatf("%0d comparator clocks in a frame", pulses));
    if (pulses < fewest_pulses) fewest_pulses = pulses;
    if (pulses > most_pulses) most_pulses = pulses;
    converting = 1'b0;
  end

  // Check that mode only moves in comparator reset
  int mode_changes = 0;

  always @(mode) begin
    if (rst_n) mode_changes++;
    if (clkc !== 1'b0) fail("mode changed while clkc is high");
  end

  // Check the DONE width and that D only moves with DONE
  realtime done_rise = -1e9;

  always @(posedge done) done_rise = $realtime;

  always @(negedge done)
    if (rst_n && $realtime - done_rise > PERIOD + 0.01 || $realtime - done_rise < PERIOD - 0.01) fail($sformatf("DONE high for %0.3f ns", $realtime - done_rise));

  realtime d_change = 0;

  always @(d) begin
    d_change = $realtime;
    #1;
    if (rst_n && d_change != done_rise) fail("D changed without DONE");
  end

  // Check switch words and pass-through
  always @(sw_p or sw_n)
    if ((sw_p & sw_n) !== '0) fail($sformatf("both sides switched: %b %b", sw_p, sw_n));

  always @(posedge clk) begin
    #1;
    if (track && (sw_p !== '0 || sw_n !== '0)) fail("switch words set while tracking");
    if (track_n !== !track) fail("track_n is not the complement of track");
    if (cmp_out !== cmp) fail("cmp_out does not follow cmp");
  end

  always @(cmp) begin
    #1;
    if (cmp_out !== cmp) fail("cmp_out does not follow cmp");
  end

  task automatic report();
    $display("frames = %0d", frames_done);
    $display("codes_checked = %0d", codes_checked);
    $display("clkc_pulses_min = %0d", fewest_pulses);
    $display("clkc_pulses_max = %0d", most_pulses);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  endtask

  // Start one frame, rising SAMPLE at the falling edge before r0
  task automatic frame(input real v, input int periods);
    @(negedge clk);
    vid = v;
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (periods - 2) @(negedge clk);
  endtask

  // Inputs and their ideal codes
  real listed_vid [0:7] = '{-0.8994, -0.4502, -0.2510, 0.0005, 0.1006, 0.1646, 0.4502, 0.8994};
  int  listed_code [0:7] = '{51, 281, 383, 512, 563, 596, 742, 972};

  integer seed = 20240601;
  int     random_microvolts;

  initial begin
    $display("tb_frame: %0d listed inputs, %0d random frames", 8, RANDOM_FRAMES);
    #(3 * PERIOD + 100);
    rst_n = 1'b1;

    // Check the listed inputs
    for (int i = 0; i < 8; i++)
      if (ideal_code(listed_vid[i]) != listed_code[i])
        fail($sformatf("ideal code of %0.1f mV is %0d, listed %0d",
                       listed_vid[i] * 1e3, ideal_code(listed_vid[i]), listed_code[i]));
    for (int i = 0; i < 8; i++) begin
      frame(listed_vid[i], FRAME);
      @(posedge done);
      #2;
      $display("  Vid %8.1f mV  code %4d  listed %4d  %s", listed_vid[i] * 1e3, d, listed_code[i],
               d == listed_code[i] ? "ok" : "WRONG");
      if (d !== listed_code[i]) fail("listed input converted wrong");
    end

    // Convert back to back with random inputs
    // Code edges fall on multiples of an eighth of a microvolt, so the inputs are
    // placed a sixteenth off them to keep the ideal code unambiguous.
    for (int i = 0; i < RANDOM_FRAMES; i++) begin
      random_microvolts = $random(seed) % 1050000;
      frame((random_microvolts + 0.0625) * 1e-6, FRAME);
      if ((i + 1) % 100 == 0) $display("  %0d random frames started", i + 1);
    end

    // Leave idle periods between frames
    for (int i = 0; i < IDLE_FRAMES; i++) frame(-0.99 + 0.6 * i, FRAME + 3 + i);
    repeat (2 * FRAME) @(negedge clk);

    if (frames_done != frames_started) fail($sformatf("%0d frames started, %0d done", frames_started, frames_done));
    if (mode_changes != 2 * frames_started - 1) fail($sformatf("%0d mode changes in %0d frames", mode_changes, frames_started));

    report();
  end

  // Stop a bench that hangs on a missing edge
  initial begin
    repeat (PERIOD_LIMIT) @(posedge clk);
    fail($sformatf("still running after %0d periods", PERIOD_LIMIT));
    report();
  end

endmodule
