`timescale 1ps/1fs

module strobe_registers
  import strobe_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic [6:0] code,
  output logic       enable,
  output logic       band_override,
  output logic [2:0] mode_band,
  output logic       trim_override,
  output logic       relock,
  output logic       track_start,
  output logic [4:0] trim_override_value,
  output logic [5:0] lock_count,
  output logic [3:0] loss_count,
  input  logic [2:0] scale_band,
  output logic [7:0] band_scale,

  input  logic       lock,
  input  logic       lock_lost,
  input  logic       cal_fail,
  input  logic [2:0] band,
  input  logic       busy,
  input  logic [6:0] applied_code,
  input  logic [6:0] rc_count
);

  logic [7:0]      mode;
  logic [7:0] trim_band [6];

  assign enable = mode[0];
  assign band_override = mode[1];
  assign mode_band = mode[4:2];
  assign trim_override = mode[5];
  assign relock = mode[6];
  assign track_start = mode[7];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= 7'd0;
      mode <= 8'd0;
      trim_override_value <= TRIM_RESET;
      for (int b = 0; b < 6; b++)
        trim_band[b] <= TRIM_BAND_RESET[8 * b +: 8];
      lock_count <= LOCK_COUNT_RESET;
      loss_count <= LOSS_COUNT_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CODE: code <= reg_wdata[6:0];
        ADDR_MODE: mode <= reg_wdata;
        ADDR_TRIM_OVERRIDE: trim_override_value <= reg_wdata[4:0];
        ADDR_TRIM_BAND0: trim_band[0] <= reg_wdata;
        ADDR_TRIM_BAND1: trim_band[1] <= reg_wdata;
        ADDR_TRIM_BAND2: trim_band[2] <= reg_wdata;
        ADDR_TRIM_BAND3: trim_band[3] <= reg_wdata;
        ADDR_TRIM_BAND4: trim_band[4] <= reg_wdata;
        ADDR_TRIM_BAND5: trim_band[5] <= reg_wdata;
        ADDR_LOCK_COUNT: lock_count <= reg_wdata[5:0];
        ADDR_LOSS_COUNT: loss_count <= reg_wdata[3:0];
        default: ;
      endcase
    end

  always_comb
    case (scale_band)
      3'd0: band_scale = trim_band[0];
      3'd1: band_scale = trim_band[1];
      3'd2: band_scale = trim_band[2];
      3'd3: band_scale = trim_band[3];
      3'd4: band_scale = trim_band[4];
      default: band_scale = trim_band[5];
    endcase

  always_comb
    case (reg_addr)
      ADDR_CODE: reg_rdata = {1'b0, code};
      ADDR_MODE: reg_rdata = mode;
      ADDR_TRIM_OVERRIDE: reg_rdata = {3'd0, trim_override_value};
      ADDR_TRIM_BAND0: reg_rdata = trim_band[0];
      ADDR_TRIM_BAND1: reg_rdata = trim_band[1];
      ADDR_TRIM_BAND2: reg_rdata = trim_band[2];
      ADDR_TRIM_BAND3: reg_rdata = trim_band[3];
      ADDR_TRIM_BAND4: reg_rdata = trim_band[4];
      ADDR_TRIM_BAND5: reg_rdata = trim_band[5];
      ADDR_LOCK_COUNT: reg_rdata = {2'd0, lock_count};
      ADDR_LOSS_COUNT: reg_rdata = {4'd0, loss_count};
      ADDR_STATUS: reg_rdata = {1'b0, busy, band, cal_fail, lock_lost, lock};
      ADDR_APPLIED_CODE: reg_rdata = {1'b0, applied_code};
      ADDR_RC_COUNT: reg_rdata = {1'b0, rc_count};
      default: reg_rdata = 8'd0;
    endcase

endmodule
