// Outputs, logic instance and failure count shared by the logic testbenches.
// The including testbench declares the inputs clk, sample, rst_n, trim and cmp with their start values.

  logic [9:0]  d;
  logic        done;
  logic        cmp_out;
  logic        track;
  logic        track_n;
  logic [10:1] sw_p;
  logic [10:1] sw_n;
  logic        clkc;
  logic        mode;
  logic [8:0]  trim_word;

  sar_logic dut (
      .clk(clk), .sample(sample), .rst_n(rst_n), .trim(trim), .cmp(cmp),
      .d(d), .done(done), .cmp_out(cmp_out), .track(track), .track_n(track_n),
      .sw_p(sw_p), .sw_n(sw_n), .clkc(clkc), .mode(mode), .trim_word(trim_word)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask
