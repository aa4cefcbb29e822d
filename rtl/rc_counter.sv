`timescale 1ps/1fs

module rc_counter
  import strobe_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       rc_start,
  input  logic       rc_done,
  output logic       ok,
  output logic       failed,
  output logic [6:0] count
);

  logic       running;
  logic [7:0] cycles;
  logic [6:0] result;

  // at the edge that takes the synchronised rc_done, cycles is one less than
  // the edges since rc_start rose, and the synchroniser's two come off
  // (an rc_done already high at the start reads as 0)
  assign result = cycles == 8'd0 ? 7'd0 : 7'(cycles - 8'd1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      cycles <= 8'd0;
      ok <= 1'b0;
      failed <= 1'b0;
      count <= 7'd0;
    end else if (start) begin
      running <= 1'b1;
      cycles <= 8'd0;
      ok <= 1'b0;
      failed <= 1'b0;
    end else if (!rc_start) begin
      // clear the flags while rc_start is low, because the next search runs
      // 16 cycles before its own count starts and must not see an old failure
      running <= 1'b0;
      ok <= 1'b0;
      failed <= 1'b0;
    end else if (running) begin
      if (rc_done || cycles == 8'd128) begin
        running <= 1'b0;
        count <= result;
        ok <= result >= RC_COUNT_MIN && result != 7'd127;
        failed <= result < RC_COUNT_MIN || result == 7'd127;
      end else begin
        cycles <= cycles + 8'd1;
      end
    end

endmodule
