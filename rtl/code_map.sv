`timescale 1ps/1fs

module code_map (
  input  logic [6:0] code,
  output logic [2:0] odd_sel,
  output logic [2:0] even_sel,
  output logic [7:0] weight
);

  logic [3:0] phase;
  logic [3:0] next_phase;
  logic [3:0] even_phase;
  logic [3:0] odd_phase;
  logic [3:0] step;
  logic [3:0] units;

  assign phase = code[6:3];
  assign next_phase = phase + 4'd1;
  assign step = {1'b0, code[2:0]};

  assign even_phase = phase[0] ? next_phase : phase;
  assign odd_phase = phase[0] ? phase : next_phase;

  // a tree select is its phase halved, with the inversion in bit 2
  assign even_sel = 3'(even_phase >> 1);
  assign odd_sel = 3'(odd_phase >> 1);

  // units on the odd input
  assign units = phase[0] ? 4'd8 - step : step;
  assign weight = ~(8'hff << units);

endmodule
