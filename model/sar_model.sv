// Converter model with its logic

`timescale 1ns / 1ps

module sar_model (
    input  logic       clk,
    input  logic       sample,
    input  logic       rst_n,
    input  logic [4:0] trim,
    input  real        vip,
    input  real        vin,
    output logic [9:0] d,
    output logic       done,
    output logic       cmp_out,
    output logic       track
);

  logic        cmp;
  logic        track_n;
  logic [10:1] sw_p;
  logic [10:1] sw_n;
  logic        clkc;
  logic        mode;
  logic [8:0]  trim_word;

  // The offset tables are those after trim, so the trim word is left open
  sar_logic logic_core (
      .clk(clk), .sample(sample), .rst_n(rst_n), .trim(trim), .cmp(cmp),
      .d(d), .done(done), .cmp_out(cmp_out), .track(track), .track_n(track_n),
      .sw_p(sw_p), .sw_n(sw_n), .clkc(clkc), .mode(mode), .trim_word(trim_word)
  );

  sar_analog analog (
      .vip(vip), .vin(vin), .track(track), .sw_p(sw_p), .sw_n(sw_n), .clkc(clkc), .mode(mode), .cmp(cmp)
  );

endmodule
