// Trim decode testbench

`timescale 1ns / 1ps

module tb_trim;

  localparam int CODES = 32;

  logic        clk = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  trim = 5'd0;
  logic        cmp = 1'b0;
  `include "dut.svh"

  logic [7:0] expected [0:CODES - 1];
  string      table_file;
  int         previous;

  initial begin
    // Load the expected words written from the Python table
    if (!$value$plusargs("table=%s", table_file)) begin
      fail("no +table=FILE with the expected words");
    end else begin
      for (int code = 0; code < CODES; code++) expected[code] = 8'hxx;
      $readmemh(table_file, expected);
      $display("tb_trim: expected words from %s", table_file);
    end

    // Sweep the pin code
    previous = -1;
    for (int code = 0; code < CODES; code++) begin
      trim = code[4:0];
      #10;
      $display("  trim %2d  word %3d  expected %3d", code, trim_word, expected[code]);
      if ($isunknown(trim_word)) fail($sformatf("trim word unknown at code %0d", code));
      if ({1'b0, trim_word} !== expected[code])
        fail($sformatf("code %0d decodes to %0d, table says %0d", code, trim_word, expected[code]));
      if (int'(trim_word) <= previous)
        fail($sformatf("not monotone at code %0d: %0d after %0d", code, trim_word, previous));
      previous = trim_word;
    end

    $display("trim_codes = %0d", CODES);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  end

endmodule
