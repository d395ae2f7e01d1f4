// Tester state testbench

`timescale 1ns / 1ps

module tb_tester;

  localparam real HALF_PERIOD = 833.333;
  localparam int HELD_PERIODS = 10;
  localparam int FRAME = 12;

  logic        clk = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  trim = 5'd16;
  logic        cmp = 1'b0;
  `include "dut.svh"
  `include "watch_outputs.svh"

  int evaluations = 0;
  int mode_while_clkc = 0;
  int shifted_checked = 0;
  int normal_checked = 0;

  // normal words first, then the shifted words
  logic [11:0] expected [0:2 * 32 - 1];
  string       table_file;

  // Check the word against one of the tables
  task automatic check_word(input bit shifted, input string when);
    logic [11:0] word;
    word = expected[(shifted ? 32 : 0) + trim];
    if ($isunknown(word)) fail($sformatf("no expected word for code %0d", trim));
    else if ({3'b0, trim_word} !== word)
      fail($sformatf("trim word %0d at code %0d %s, the %s table says %0d", trim_word, trim, when,
                     shifted ? "shifted" : "normal", word));
    if (shifted) shifted_checked++;
    else normal_checked++;
  endtask

  always #(HALF_PERIOD) clk = !clk;

  // Count evaluations and mode changes
  always @(posedge clkc) evaluations++;
  always @(mode) if (rst_n && clkc) mode_while_clkc++;

  initial begin
    $display("tb_tester: SAMPLE held high clocks the comparator in HA with the switches closed");
    for (int index = 0; index < 64; index++) expected[index] = 12'hxxx;
    if (!$value$plusargs("table=%s", table_file)) fail("no +table=FILE with the expected words");
    else $readmemh(table_file, expected);
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;
    #1;
    check_word(0, "after reset");

    // Hold SAMPLE for several periods
    @(negedge clk);
    sample = 1'b1;
    repeat (2) @(negedge clk);
    evaluations = 0;
    for (int period = 0; period < HELD_PERIODS; period++) begin
      cmp = period[0];
      if (period == HELD_PERIODS / 2) trim = 5'd5;
      #1;
      check_word(1, "in the tester state");
      if (track !== 1'b1 || track_n !== 1'b0) fail($sformatf("switches not closed: track %b", track));
      if (mode !== 1'b1) fail("comparator not in HA");
      if (sw_p !== '0 || sw_n !== '0) fail($sformatf("plates not at VREF: %b %b", sw_p, sw_n));
      if (clkc !== 1'b1) fail("comparator not evaluating while CLK is low");
      if (cmp_out !== cmp) fail("CMP pin does not follow the comparator");
      @(negedge clk);
    end
    if (evaluations != HELD_PERIODS) fail($sformatf("%0d evaluations in %0d periods", evaluations, HELD_PERIODS));
    $display("  tester_evaluations = %0d in %0d periods", evaluations, HELD_PERIODS);

    // Release SAMPLE; the next frame converts as usual with the normal word
    sample = 1'b0;
    @(posedge clk);
    #1;
    evaluations = 0;
    repeat (FRAME + 1) begin
      @(posedge clk);
      #1;
      check_word(0, "in the frame after the tester state");
    end
    if (evaluations != 11) fail($sformatf("%0d evaluations in the frame after the tester state", evaluations));
    if (mode_while_clkc != 0) fail($sformatf("mode changed %0d times while clkc was high", mode_while_clkc));
    $display("  frame_evaluations = %0d", evaluations);
    $display("  shifted_words_checked = %0d, normal_words_checked = %0d", shifted_checked, normal_checked);
    if (shifted_checked != HELD_PERIODS || normal_checked != FRAME + 2)
      fail("trim word not checked in every period");

    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  end

endmodule
