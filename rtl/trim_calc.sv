`timescale 1ps/1fs

module trim_calc (
  input  logic [6:0] rc_count,
  input  logic [7:0] band_scale,
  output logic [4:0] trim
);

  logic [14:0] product;
  logic [7:0]  scaled;

  assign product = {8'd0, rc_count} * {7'd0, band_scale};
  assign scaled = 8'((product + 15'd64) >> 7);

  always_comb
    if (scaled < 8'd8)
      trim = 5'd0;
    else if (scaled > 8'd39)
      trim = 5'd31;
    else
      trim = 5'(scaled - 8'd8);

endmodule
