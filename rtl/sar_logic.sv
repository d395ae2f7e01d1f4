// SAR conversion logic

`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,
    input  logic        sample,
    input  logic        rst_n,
    input  logic [4:0]  trim,
    input  logic        cmp,
    output logic [9:0]  d,
    output logic        done,
    output logic        cmp_out,
    output logic        track,
    output logic        track_n,
    output logic [10:1] sw_p,
    output logic [10:1] sw_n,
    output logic        clkc,
    output logic        mode,
    output logic [8:0]  trim_word
);

  localparam int LAST_DECISION = 11;
  localparam int FIRST_HA_DECISION = 6;

  `include "trim_table.svh"

  function automatic logic [9:0] weight(input int decision);
    case (decision)
      1:       weight = 10'd436;
      2:       weight = 10'd268;
      3:       weight = 10'd144;
      4:       weight = 10'd76;
      5:       weight = 10'd40;
      6:       weight = 10'd28;
      7:       weight = 10'd16;
      8:       weight = 10'd8;
      9:       weight = 10'd4;
      10:      weight = 10'd2;
      default: weight = 10'd1;
    endcase
  endfunction

  logic       enable;
  logic       tester;
  logic [3:0] decision;
  logic [9:0] code;
  logic       frame_end;

  // Sum the weights
  // Decisions 1 to 10 are held in the P switch word, decision 11 is still on cmp.
  always_comb begin
    code = {9'd0, cmp};
    for (int k = 1; k < LAST_DECISION; k++)
      if (sw_p[k]) code = code + weight(k);
  end

  assign frame_end = enable && !track && decision == LAST_DECISION;

  // Sequence the frame
  // Each register is assigned once per edge. A second assignment at the same edge shows in Icarus
  // as a zero-width pulse, which an edge-triggered testbench or model counts as an edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track    <= 1'b0;
      track_n  <= 1'b1;
      enable   <= 1'b0;
      tester   <= 1'b0;
      decision <= 4'd0;
      mode     <= 1'b0;
      sw_p     <= '0;
      sw_n     <= '0;
      d        <= '0;
      done     <= 1'b0;
    end else begin
      // Publish the code, also at the edge that starts the next frame
      done <= frame_end;
      if (frame_end) d <= code;

      // SAMPLE held high past r1 is the tester state: the switches stay closed with the plates at
      // VREF, and the comparator evaluates in HA every period, so the trim can be searched from the
      // pins with both inputs at the last-step common mode.
      tester <= sample && track;

      // Start a frame, which also aborts one in progress
      if (sample) begin
        track    <= 1'b1;
        track_n  <= 1'b0;
        enable   <= track;
        mode     <= track;
        decision <= 4'd0;
        sw_p     <= '0;
        sw_n     <= '0;
      end else if (track) begin
        track    <= 1'b0;
        track_n  <= 1'b1;
        enable   <= 1'b1;
        mode     <= 1'b0;
        decision <= 4'd1;
      end else if (enable) begin
        if (decision == LAST_DECISION) begin
          enable   <= 1'b0;
          decision <= 4'd0;
          sw_p     <= '0;
          sw_n     <= '0;
        end else begin
          for (int k = 1; k < LAST_DECISION; k++)
            if (decision == k) begin
              sw_p[k] <= cmp;
              sw_n[k] <= !cmp;
            end
          if (decision == FIRST_HA_DECISION - 1) mode <= 1'b1;
          decision <= decision + 4'd1;
        end
      end
    end
  end

  // Gate the comparator clock
  // The enable only changes at a rising CLK edge, where the inverted CLK is already low, so the
  // gated clock cannot glitch. It idles low, which holds the comparator in reset. The kit's cell is
  // placed by name so that the constraints can time the enable against CLK at its pins. The kit's
  // latch-based gate is not used because its latch has no reset and could leave clkc high after
  // power-up.
  sg13g2_nor2b_1 comparator_clock_gate (.Y(clkc), .A(clk), .B_N(enable));

  assign cmp_out = cmp;
  // Select the trim word
  // The tester state moves the word half a step toward the next code, so the search, which ends
  // on the lowest code whose majority is 0, ends on the code nearest zero offset. The select is a
  // register of its own, so the word cannot glitch when a frame is aborted.
  assign trim_word = tester ? trim_decode_shifted(trim) : trim_decode(trim);

endmodule
