// Reset testbench

`timescale 1ns / 1ps

module tb_reset;

  localparam real HALF_PERIOD = 833.333;
  localparam real PERIOD = 2 * HALF_PERIOD;
  localparam int FRAME = 12;
  localparam int PERIOD_LIMIT = 200;

  logic        clk = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  trim = 5'd9;
  logic        cmp = 1'b1;
  `include "dut.svh"
  `include "watch_outputs.svh"

  int unknown_outputs = 0;
  logic clock_running = 1'b0;

  always begin
    #(HALF_PERIOD);
    if (clock_running) clk = !clk;
  end

  // Gather every output bit
  function automatic logic [44:0] outputs();
    outputs = {d, done, cmp_out, track, track_n, sw_p, sw_n, clkc, mode, trim_word};
  endfunction

  function automatic int count_unknown(input logic [44:0] bits);
    count_unknown = 0;
    for (int i = 0; i < $bits(bits); i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz) count_unknown++;
  endfunction

  // Check the reset state
  task automatic check_reset_state(input string when);
    int unknown;
    unknown = count_unknown(outputs());
    unknown_outputs += unknown;
    if (unknown != 0) fail($sformatf("%0d unknown output bits %s: %b", unknown, when, outputs()));
    if (d !== '0 || done !== 1'b0) fail($sformatf("D %b DONE %b %s", d, done, when));
    if (track !== 1'b0 || track_n !== 1'b1) fail($sformatf("track %b track_n %b %s", track, track_n, when));
    if (sw_p !== '0 || sw_n !== '0) fail($sformatf("switch words %b %b %s", sw_p, sw_n, when));
    if (clkc !== 1'b0 || mode !== 1'b0) fail($sformatf("clkc %b mode %b %s", clkc, mode, when));
    if (cmp_out !== cmp) fail($sformatf("cmp_out %b %s", cmp_out, when));
    $display("  %-34s unknown bits %0d", when, unknown);
  endtask

  // Count unknowns on every edge once reset has been applied
  logic reset_seen = 1'b0;
  int   edges_checked = 0;
  int   edge_unknown;

  always @(clk) begin
    #1;
    if (reset_seen) begin
      edge_unknown = count_unknown(outputs());
      edges_checked++;
      unknown_outputs += edge_unknown;
      if (edge_unknown != 0) fail($sformatf("%0d unknown output bits after reset: %b", edge_unknown, outputs()));
    end
  end

  task automatic report();
    $display("edges_checked = %0d", edges_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  endtask

  task automatic frame();
    @(negedge clk);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (FRAME - 2) @(negedge clk);
  endtask

  initial begin
    $display("tb_reset: asynchronous reset from power-up and during a conversion");

    // Reset from power-up with the clock stopped
    #100;
    if (count_unknown(outputs()) == 0) $display("  note: outputs known before reset");
    rst_n = 1'b0;
    #100;
    reset_seen = 1'b1;
    check_reset_state("after reset, clock stopped");

    // Run frames out of reset
    #(PERIOD);
    clock_running = 1'b1;
    repeat (3) @(negedge clk);
    check_reset_state("reset held, clock running");
    rst_n = 1'b1;
    repeat (2) frame();
    cmp = 1'b0;
    frame();

    // Reset halfway through a conversion, away from any clock edge
    @(negedge clk);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (6) @(posedge clk);
    #(HALF_PERIOD / 2);
    if (sw_p === '0 && sw_n === '0) fail("no switch set before the mid-frame reset");
    if (mode !== 1'b1) fail("mode not HA before the mid-frame reset");
    rst_n = 1'b0;
    #1;
    check_reset_state("reset during a conversion");
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;

    // Convert again after the mid-frame reset
    cmp = 1'b1;
    repeat (2) frame();
    repeat (FRAME) @(negedge clk);

    report();
  end

  // Stop a bench that hangs on a missing edge
  initial begin
    #(PERIOD_LIMIT * PERIOD);
    fail($sformatf("still running after %0d periods", PERIOD_LIMIT));
    report();
  end

endmodule
