// Trim decode testbench

`timescale 1ns / 1ps

module tb_trim;

  localparam int CODES = 32;
  localparam real HALF_PERIOD = 833.333;

  logic        clk = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  trim = 5'd0;
  logic        cmp = 1'b0;
  `include "dut.svh"
  `include "watch_outputs.svh"

  // normal words first, then the shifted words
  logic [11:0] expected [0:2 * CODES - 1];
  string       table_file;
  int          checked = 0;

  // Compare one table against the decoded words
  task automatic sweep(input string state, input int first);
    int previous;
    logic [11:0] want;
    previous = -1;
    for (int code = 0; code < CODES; code++) begin
      trim = code[4:0];
      #10;
      want = expected[first + code];
      $display("  %-7s trim %2d  word %3d  expected %3d", state, code, trim_word, want);
      if ($isunknown(trim_word)) fail($sformatf("%s word unknown at code %0d", state, code));
      if ($isunknown(want)) fail($sformatf("no expected %s word for code %0d", state, code));
      else if ({3'b0, trim_word} !== want)
        fail($sformatf("%s code %0d decodes to %0d, table says %0d", state, code, trim_word, want));
      if (int'(trim_word) <= previous)
        fail($sformatf("%s words not monotone at code %0d: %0d after %0d", state, code, trim_word, previous));
      previous = trim_word;
      checked++;
    end
  endtask

  initial begin
    // Load the expected words written from the Python tables
    for (int index = 0; index < 2 * CODES; index++) expected[index] = 12'hxxx;
    if (!$value$plusargs("table=%s", table_file)) begin
      fail("no +table=FILE with the expected words");
    end else begin
      $readmemh(table_file, expected);
      $display("tb_trim: expected words from %s", table_file);
    end

    // Sweep the pin code in a normal frame
    #1 rst_n = 1'b0;
    #(HALF_PERIOD) rst_n = 1'b1;
    sweep("normal", 0);

    // Enter the tester state and sweep again
    sample = 1'b1;
    repeat (2) begin
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
    end
    if (track !== 1'b1 || mode !== 1'b1) fail("tester state not entered");
    sweep("shifted", CODES);

    // Each shifted word lies between its code and the next
    for (int code = 0; code < CODES; code++) begin
      if (!(expected[CODES + code] > expected[code]))
        fail($sformatf("shifted word of code %0d not above its normal word", code));
      if (code + 1 < CODES && !(expected[CODES + code] < expected[code + 1]))
        fail($sformatf("shifted word of code %0d not below the next normal word", code));
    end

    $display("trim_codes = %0d", checked / 2);
    $display("trim_words_checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  end

endmodule
