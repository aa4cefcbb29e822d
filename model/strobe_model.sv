`timescale 1ps/1fs

module strobe_model (
  input  logic       clk,
  input  real        period_ps,
  input  real        drift,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       preset,
  input  real        preset_vd,

  output logic       clk_div,
  output real        vd,
  output real        delay_ps,
  output real        strobe_ps,
  output logic       early,
  output logic       late,
  output logic       rc_start,
  output logic       rc_done,
  output logic [4:0] band_therm,
  output logic [4:0] trim,
  output logic       force_slow,
  output logic       force_fast,
  output logic [2:0] odd_q,
  output logic [2:0] even_q,
  output logic [7:0] weight_q,
  output logic       lock,
  output logic       lock_lost,
  output logic       cal_fail
);

  real ibias_ua;
  real vd_seen;
  real steer_a;
  real steer_b;
  real range_low;
  real range_high;
  logic [2:0] odd_sel;
  logic [2:0] even_sel;
  logic [7:0] weight;

  initial begin
    range_low = parameters::value("pump.vd_range", 0);
    range_high = parameters::value("pump.vd_range", 1);
  end

  // line and bias
  line delay_line (
    .band_therm(band_therm),
    .vd(vd_seen),
    .drift(drift),
    .delay_ps(delay_ps)
  );

  bias bias_vi (
    .vd(vd_seen),
    .drift(drift),
    .ibias_ua(ibias_ua)
  );

  // detector a compares tap0 with tap4, detector b tap4 with tap8 inverted, its outputs swapped at the pump
  detector detector_a (
    .spacing_ps(delay_ps / 2.0),
    .period_ps(period_ps),
    .steer(steer_a)
  );

  detector detector_b (
    .spacing_ps(delay_ps / 2.0 + period_ps / 2.0),
    .period_ps(period_ps),
    .steer(steer_b)
  );

  pump charge_pump (
    .clk(clk),
    .steer(steer_a - steer_b),
    .ibias_ua(ibias_ua),
    .band_therm(band_therm),
    .trim(trim),
    .force_slow(force_slow),
    .force_fast(force_fast),
    .period_ps(period_ps),
    .preset(preset),
    .preset_vd(preset_vd),
    .vd(vd),
    .seen(vd_seen)
  );

  // end edge against the complement of tap0
  phase_window window (
    .clk(clk),
    .error_ps(delay_ps - period_ps / 2.0),
    .period_ps(period_ps),
    .early(early),
    .late(late)
  );

  divider div4 (
    .clk(clk),
    .clk_div(clk_div)
  );

  rc_timer timer (
    .start(rc_start),
    .done(rc_done)
  );

  strobe_ctrl control (
    .clk(clk_div),
    .rst_n(rst_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .early(early),
    .late(late),
    .rc_done(rc_done),
    .band_therm(band_therm),
    .trim(trim),
    .force_slow(force_slow),
    .force_fast(force_fast),
    .rc_start(rc_start),
    .odd_sel(odd_sel),
    .even_sel(even_sel),
    .weight(weight),
    .lock(lock),
    .lock_lost(lock_lost),
    .cal_fail(cal_fail)
  );

  // select flops on the falling edge of clk_div, then trees and interpolator
  retime flops (
    .clk(clk_div),
    .rst_n(rst_n),
    .odd_sel(odd_sel),
    .even_sel(even_sel),
    .weight(weight),
    .odd_q(odd_q),
    .even_q(even_q),
    .weight_q(weight_q)
  );

  selector trees (
    .odd_sel(odd_q),
    .even_sel(even_q),
    .weight(weight_q),
    .delay_ps(delay_ps),
    .period_ps(period_ps),
    .strobe_ps(strobe_ps)
  );

  always @(posedge clk)
    if (lock && !force_slow && !force_fast)
      assert (vd >= range_low && vd <= range_high)
        else $error("control %.4f V outside the pump's range %.4f to %.4f V while locked", vd, range_low, range_high);

endmodule
