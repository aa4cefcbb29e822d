`timescale 1ps/1fs

module pump (
  input  logic       clk,
  input  real        steer,
  input  real        ibias_ua,
  input  logic [4:0] band_therm,
  input  logic [4:0] trim,
  input  logic       force_slow,
  input  logic       force_fast,
  input  real        period_ps,
  input  logic       preset,
  input  real        preset_vd,
  output real        vd,
  output real        seen
);

  real capacitance;
  real steer_periods[$];
  real steer_gains[$];
  real zero_ps;
  real sense;
  real hold_v_per_ns;
  real slew_slow;
  real slew_fast;
  real rail_slow;
  real rail_fast;
  real icp_ua;
  real current_ua;
  real period_ns;
  real trims[$];
  real ratios[$];
  real lag_periods[$];
  real lag_cycles[$];
  real lag_scale;
  real history[4];
  real lag_now;
  int whole;

  initial begin
    capacitance = parameters::value("pump.c_farad");
    for (int i = 0; i < parameters::count("pump.steer_gain"); i++) begin
      steer_periods.push_back(parameters::value("pump.steer_period_ps", i));
      steer_gains.push_back(parameters::value("pump.steer_gain", i));
    end
    zero_ps = parameters::value("pump.zero_ps");
    sense = parameters::value("pump.sign");
    hold_v_per_ns = parameters::value("pump.hold_v_per_ns");
    slew_slow = parameters::value("pump.force_v_per_ns", 0);
    slew_fast = parameters::value("pump.force_v_per_ns", 1);
    rail_slow = parameters::value("pump.rails", 0);
    rail_fast = parameters::value("pump.rails", 1);
    if (slew_slow < 0.0) slew_slow = -slew_slow;
    if (slew_fast < 0.0) slew_fast = -slew_fast;
    for (int i = 0; i < parameters::count("pump.trims"); i++)
      trims.push_back(parameters::value("pump.trims", i));
    for (int b = 0; b < 6; b++)
      for (int i = 0; i < trims.size(); i++)
        ratios.push_back(parameters::value($sformatf("pump.ratio.%0d", b), i));
    for (int i = 0; i < parameters::count("pump.lag_cycles"); i++) begin
      lag_periods.push_back(parameters::value("pump.lag_period_ps", i));
      lag_cycles.push_back(parameters::value("pump.lag_cycles", i));
    end
    lag_scale = parameters::present("pump.lag_scale") ? parameters::value("pump.lag_scale") : 1.0;
    vd = 0.0;
    for (int i = 0; i < 4; i++) history[i] = 0.0;
  end

  // icp over ibias for each band, straight between the characterised trims
  function automatic real ratio(int band, int code);
    int i = 0;
    int first = band * trims.size();
    if (ratios.size() < 6 * trims.size()) return 0.0;
    while (i < trims.size() - 2 && code > trims[i + 1]) i++;
    return ratios[first + i]
         + (code - trims[i]) / (trims[i + 1] - trims[i]) * (ratios[first + i + 1] - ratios[first + i]);
  endfunction

  // steering gain straight between the characterised periods, held beyond them
  function automatic real steering(real period);
    int i = 0;
    int last = steer_gains.size() - 1;
    if (last < 0) return 0.0;
    if (last == 0 || period <= steer_periods[0]) return steer_gains[0];
    if (period >= steer_periods[last]) return steer_gains[last];
    while (i < last - 1 && period > steer_periods[i + 1]) i++;
    return steer_gains[i]
         + (period - steer_periods[i]) / (steer_periods[i + 1] - steer_periods[i]) * (steer_gains[i + 1] - steer_gains[i]);
  endfunction

  // the lag straight between the characterised periods, held beyond them
  function automatic real lag(real period);
    int i = 0;
    int last = lag_cycles.size() - 1;
    if (last < 0) return 0.0;
    if (last == 0 || period <= lag_periods[0]) return lag_cycles[0];
    if (period >= lag_periods[last]) return lag_cycles[last];
    while (i < last - 1 && period > lag_periods[i + 1]) i++;
    return lag_cycles[i]
         + (period - lag_periods[i]) / (lag_periods[i + 1] - lag_periods[i]) * (lag_cycles[i + 1] - lag_cycles[i]);
  endfunction

  function automatic real past(int cycles);
    return cycles == 0 ? vd : history[cycles - 1];
  endfunction

  function automatic real toward(real from, real rail, real step);
    if (from < rail) return from + step < rail ? from + step : rail;
    return from - step > rail ? from - step : rail;
  endfunction

  function automatic real clamp(real value);
    real low = rail_slow < rail_fast ? rail_slow : rail_fast;
    real high = rail_slow < rail_fast ? rail_fast : rail_slow;
    return value < low ? low : value > high ? high : value;
  endfunction

  // each detector steers one tail, so the pair gives 4 icp (D - T/2 - zero) / T near lock
  assign icp_ua = ibias_ua * ratio($countones(band_therm), int'(trim));
  assign current_ua = steering(period_ps) * icp_ua * (steer - 4.0 * zero_ps / period_ps);
  assign period_ns = period_ps * 1e-3;

  // the line and bias see the control through the lag: whole cycles of the history and a share of the next
  always_comb begin
    lag_now = lag_scale * lag(period_ps);
    lag_now = lag_now < 0.0 ? 0.0 : lag_now > 3.0 ? 3.0 : lag_now;
    whole = int'($floor(lag_now));
    if (whole > 2) whole = 2;
    seen = (1.0 - (lag_now - whole)) * past(whole) + (lag_now - whole) * past(whole + 1);
  end

  // a preset leaves the control at rest at its value, so the history takes it too
  always @(posedge clk)
    if (preset)
      for (int i = 0; i < 4; i++) history[i] <= preset_vd;
    else
      history <= '{vd, history[0], history[1], history[2]};

  always @(posedge clk)
    if (preset)
      vd <= preset_vd;
    else if (force_slow && force_fast)
      vd <= vd + hold_v_per_ns * period_ns;
    else if (force_slow)
      vd <= toward(vd, rail_slow, slew_slow * period_ns);
    else if (force_fast)
      vd <= toward(vd, rail_fast, slew_fast * period_ns);
    else
      vd <= clamp(vd + sense * current_ua * 1e-6 * period_ps * 1e-12 / capacitance);

endmodule
