// Converter model testbench

`timescale 1ns / 1ps

module sar_model_tb;

  localparam real CLOCK_HZ = 600.0e3;
  localparam real HALF_PERIOD = 1.0e9 / CLOCK_HZ / 2.0;
  localparam int  FRAME = 12;
  localparam real FRAME_NS = FRAME * 2.0 * HALF_PERIOD;
  localparam real COMMON_MODE = 0.5;
  // The plates solve their equation exactly between input steps, so the step only sets how finely
  // a sine or a ramp is followed. 20 ns is a quarter of the tracking time constant, and leaves a
  // fixed delay of half a step; the run time grows with 1 / step.
  localparam real INPUT_STEP = 20.0;
  localparam real PI = 3.141592653589793;

  logic       clk = 1'b0;
  logic       sample = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim = 5'd16;
  real        vip = COMMON_MODE;
  real        vin = COMMON_MODE;
  logic [9:0] d;
  logic       done;
  logic       cmp_out;
  logic       track;

  sar_model converter (
      .clk(clk), .sample(sample), .rst_n(rst_n), .trim(trim), .vip(vip), .vin(vin),
      .d(d), .done(done), .cmp_out(cmp_out), .track(track)
  );

  // Place every edge at its own rounded time
  // Delays are rounded to 1 ps, and a free-running #833.333 would drift by 0.3 ps an edge, enough to
  // spoil the coherence of a long sine record.
  longint edges = 0;

  initial forever begin
    edges++;
    #(edges * HALF_PERIOD - $realtime);
    clk = !clk;
  end

  // Input settings
  string   kind;
  string   codes_name;
  string   dc_name;
  real     amplitude;
  real     frequency;
  real     start_v;
  real     stop_v;
  int      conversions = 0;
  real     dc_values [$];
  realtime first_sample;

  function automatic real vid_at(input realtime t);
    if (kind == "sine") return amplitude * $sin(2.0 * PI * frequency * (t - first_sample) * 1.0e-9);
    return start_v + (stop_v - start_v) * (t - first_sample) / (conversions * FRAME_NS);
  endfunction

  task automatic drive(input real vid);
    vip = COMMON_MODE + vid / 2.0;
    vin = COMMON_MODE - vid / 2.0;
  endtask

  // Read the DC inputs, one Vid a line
  task automatic read_dc(input string name);
    int    descriptor;
    int    number;
    string line;
    string text;
    string extra;
    descriptor = $fopen(name, "r");
    if (descriptor == 0) $fatal(1, "sar_model_tb: cannot open %s", name);
    number = 0;
    while ($fgets(line, descriptor)) begin
      number++;
      case ($sscanf(line, "%s %s", text, extra))
        -1, 0: continue;
        1: if (!model_params::is_real(text)) $fatal(1, "sar_model_tb: %s line %0d: %s", name, number, line);
        default: $fatal(1, "sar_model_tb: %s line %0d: %s", name, number, line);
      endcase
      dc_values.push_back(model_params::to_real(text));
    end
    $fclose(descriptor);
    conversions = dc_values.size();
  endtask

  // Take the settings from the plusargs
  task automatic settings();
    int kinds;
    kinds = 0;
    if (!$value$plusargs("codes=%s", codes_name)) $fatal(1, "sar_model_tb: give +codes=FILE");
    if ($value$plusargs("dc=%s", dc_name)) begin
      kind = "dc";
      kinds++;
      read_dc(dc_name);
    end
    if ($test$plusargs("sine")) begin
      kind = "sine";
      kinds++;
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency))
        $fatal(1, "sar_model_tb: a sine needs +amplitude=V and +frequency=HZ");
    end
    if ($test$plusargs("ramp")) begin
      kind = "ramp";
      kinds++;
      if (!$value$plusargs("start=%f", start_v) || !$value$plusargs("stop=%f", stop_v))
        $fatal(1, "sar_model_tb: a ramp needs +start=V and +stop=V");
    end
    if (kinds != 1) $fatal(1, "sar_model_tb: give exactly one of +dc=FILE, +sine and +ramp");
    if (kind != "dc" && !$value$plusargs("conversions=%d", conversions))
      $fatal(1, "sar_model_tb: give +conversions=N");
    if (conversions < 1) $fatal(1, "sar_model_tb: no conversions to run");
  endtask

  // Step the input while the switches track
  always @(posedge track)
    if (kind == "sine" || kind == "ramp")
      while (track) begin
        drive(vid_at($realtime));
        #(INPUT_STEP);
      end

  // Write each code
  int codes_file;
  int codes = 0;

  always @(posedge done) begin
    #1;
    $fdisplay(codes_file, "%0d", d);
    codes++;
    if (codes % 1024 == 0) $display("  %0d codes", codes);
  end

  // Stop a run that hangs on a missing edge
  longint periods = 0;

  always @(posedge clk) begin
    periods++;
    if (conversions > 0 && periods > (conversions + 4) * FRAME)
      $fatal(1, "sar_model_tb: %0d codes after %0d periods", codes, periods);
  end

  initial begin
    settings();
    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0) $fatal(1, "sar_model_tb: cannot write %s", codes_name);
    $display("sar_model_tb: %s input, %0d conversions", kind, conversions);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Run the frames back to back, SAMPLE straddling r0 of each
    for (int n = 0; n < conversions; n++) begin
      @(negedge clk);
      if (n == 0) first_sample = $realtime + 3.0 * HALF_PERIOD;
      if (kind == "dc") drive(dc_values[n]);
      sample = 1'b1;
      @(negedge clk);
      sample = 1'b0;
      repeat (FRAME - 2) @(negedge clk);
    end

    wait (codes == conversions);
    $fclose(codes_file);
    $display("conversions = %0d", codes);
    $finish;
  end

endmodule
