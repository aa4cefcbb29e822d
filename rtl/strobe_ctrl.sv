`timescale 1ps/1fs

module strobe_ctrl (
  input  logic       clk,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       early,
  input  logic       late,
  input  logic       rc_done,

  output logic [4:0] band_therm,
  output logic [4:0] trim,
  output logic       force_slow,
  output logic       force_fast,
  output logic       rc_start,

  output logic [2:0] odd_sel,
  output logic [2:0] even_sel,
  output logic [7:0] weight,

  output logic       lock,
  output logic       lock_lost,
  output logic       cal_fail
);

  logic       rst_sync_n;
  logic       early_sync;
  logic       late_sync;
  logic       rc_done_sync;

  logic [6:0] code;
  logic [6:0] applied_code;
  logic       enable;
  logic       band_override;
  logic [2:0] mode_band;
  logic       trim_override;
  logic       relock;
  logic       track_start;
  logic [4:0] trim_override_value;
  logic [5:0] lock_count;
  logic [3:0] loss_count;
  logic [7:0] band_scale;

  logic [2:0] band;
  logic [2:0] scale_band;
  logic       busy;
  logic       rc_begin;
  logic       rc_ok;
  logic       rc_failed;
  logic [6:0] rc_count;
  logic [4:0] rc_trim;

  reset_synchroniser reset_sync (
    .clk(clk),
    .rst_n(rst_n),
    .rst_sync_n(rst_sync_n)
  );

  synchroniser early_synchroniser (
    .clk(clk),
    .rst_n(rst_sync_n),
    .d(early),
    .q(early_sync)
  );

  synchroniser late_synchroniser (
    .clk(clk),
    .rst_n(rst_sync_n),
    .d(late),
    .q(late_sync)
  );

  synchroniser rc_done_synchroniser (
    .clk(clk),
    .rst_n(rst_sync_n),
    .d(rc_done),
    .q(rc_done_sync)
  );

  strobe_registers registers (
    .clk(clk),
    .rst_n(rst_sync_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .code(code),
    .enable(enable),
    .band_override(band_override),
    .mode_band(mode_band),
    .trim_override(trim_override),
    .relock(relock),
    .track_start(track_start),
    .trim_override_value(trim_override_value),
    .lock_count(lock_count),
    .loss_count(loss_count),
    .scale_band(scale_band),
    .band_scale(band_scale),
    .lock(lock),
    .lock_lost(lock_lost),
    .cal_fail(cal_fail),
    .band(band),
    .busy(busy),
    .applied_code(applied_code),
    .rc_count(rc_count)
  );

  strobe_sequencer sequencer (
    .clk(clk),
    .rst_n(rst_sync_n),
    .enable(enable),
    .band_override(band_override),
    .mode_band(mode_band),
    .trim_override(trim_override),
    .relock(relock),
    .track_start(track_start),
    .trim_override_value(trim_override_value),
    .lock_count(lock_count),
    .loss_count(loss_count),
    .early(early_sync),
    .late(late_sync),
    .rc_ok(rc_ok),
    .rc_failed(rc_failed),
    .rc_trim(rc_trim),
    .rc_begin(rc_begin),
    .scale_band(scale_band),
    .band(band),
    .band_therm(band_therm),
    .trim(trim),
    .force_slow(force_slow),
    .force_fast(force_fast),
    .rc_start(rc_start),
    .lock(lock),
    .lock_lost(lock_lost),
    .cal_fail(cal_fail),
    .busy(busy)
  );

  rc_counter rc_measure (
    .clk(clk),
    .rst_n(rst_sync_n),
    .start(rc_begin),
    .rc_start(rc_start),
    .rc_done(rc_done_sync),
    .ok(rc_ok),
    .failed(rc_failed),
    .count(rc_count)
  );

  trim_calc trim_compute (
    .rc_count(rc_count),
    .band_scale(band_scale),
    .trim(rc_trim)
  );

  code_update code_step (
    .clk(clk),
    .rst_n(rst_sync_n),
    .target(code),
    .applied(applied_code),
    .odd_sel(odd_sel),
    .even_sel(even_sel),
    .weight(weight)
  );

endmodule
