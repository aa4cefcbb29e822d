`timescale 1ps/1fs

module divider (
  input  logic clk,
  output logic clk_div
);

  logic [1:0] state;

  initial state = 2'd0;

  always @(posedge clk) state <= state + 2'd1;

  assign clk_div = state[1];

endmodule
