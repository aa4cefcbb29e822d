`timescale 1ps/1fs

module trim_calc (
  input  logic [6:0] rc_count,
  input  logic [5:0] band_scale,
  output logic [4:0] trim
);

  logic [12:0] product;
  logic [7:0]  scaled;

  assign product = {6'd0, rc_count} * {7'd0, band_scale};
  assign scaled = 8'((product + 13'd16) >> 5);

  always_comb
    if (scaled < 8'd8)
      trim = 5'd0;
    else if (scaled > 8'd39)
      trim = 5'd31;
    else
      trim = 5'(scaled - 8'd8);

endmodule
