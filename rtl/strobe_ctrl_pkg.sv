`timescale 1ps/1fs

package strobe_ctrl_pkg;

  // characterised scale of the rc count, band 0 in the low byte
  // kept flat because Icarus has no packed array parameters
  localparam logic [47:0] TRIM_BAND_RESET = {8'd78, 8'd56, 8'd44, 8'd35, 8'd27, 8'd22};

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam logic [5:0] LOCK_COUNT_RESET = 6'd32;
  localparam logic [3:0] LOSS_COUNT_RESET = 4'd8;
  localparam logic [2:0] SLOWEST_BAND = 3'd5;

  // the shortest real count is about 15, so a count below 8 means a capacitor left charged
  localparam logic [6:0] RC_COUNT_MIN = 7'd8;

  localparam logic [3:0] ADDR_CODE = 4'h0;
  localparam logic [3:0] ADDR_MODE = 4'h1;
  localparam logic [3:0] ADDR_TRIM_OVERRIDE = 4'h2;
  localparam logic [3:0] ADDR_TRIM_BAND0 = 4'h3;
  localparam logic [3:0] ADDR_TRIM_BAND1 = 4'h4;
  localparam logic [3:0] ADDR_TRIM_BAND2 = 4'h5;
  localparam logic [3:0] ADDR_TRIM_BAND3 = 4'h6;
  localparam logic [3:0] ADDR_TRIM_BAND4 = 4'h7;
  localparam logic [3:0] ADDR_TRIM_BAND5 = 4'h8;
  localparam logic [3:0] ADDR_LOCK_COUNT = 4'h9;
  localparam logic [3:0] ADDR_LOSS_COUNT = 4'hA;
  localparam logic [3:0] ADDR_STATUS = 4'hB;
  localparam logic [3:0] ADDR_APPLIED_CODE = 4'hC;
  localparam logic [3:0] ADDR_RC_COUNT = 4'hD;

  function automatic logic [4:0] thermometer(input logic [2:0] band);
    return ~(5'h1f << band);
  endfunction

endpackage
