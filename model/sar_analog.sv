// Converter analog model

`timescale 1ns / 1ps

module sar_analog (
    input  real         vip,
    input  real         vin,
    input  logic        track,
    input  logic [10:1] sw_p,
    input  logic [10:1] sw_n,
    input  logic        clkc,
    input  logic        mode,
    output logic        cmp
);

  top_plate #(.SIDE("p"), .STREAM(1)) plate_p (.track(track), .vin(vip), .switches(sw_p));
  top_plate #(.SIDE("n"), .STREAM(2)) plate_n (.track(track), .vin(vin), .switches(sw_n));
  comparator_model #(.STREAM(3)) comparator ();

  initial cmp = 1'b0;

  // Decide when the comparator clock rises
  // The SR latch holds the decision through reset, so the logic registers it at the next rising CLK.
  always @(posedge clkc) cmp = comparator.decide(plate_p.voltage(), plate_n.voltage(), mode === 1'b1);

endmodule
