`timescale 1ps/1fs

module selector (
  input  logic [2:0] odd_sel,
  input  logic [2:0] even_sel,
  input  logic [7:0] weight,
  input  real        delay_ps,
  input  real        period_ps,
  output real        strobe_ps
);

  real odd_ps;
  real even_ps;
  real apart_ps;

  // tap 2 sel[1:0] (+1 in the odd tree) after tap0, half a period later when sel[2] inverts it
  function automatic real tree_ps(logic [2:0] select, int odd);
    return (2 * select[1:0] + odd) * delay_ps / 8.0 + (select[2] ? period_ps / 2.0 : 0.0);
  endfunction

  function automatic real wrap(real time_ps, real low_ps);
    return time_ps - period_ps * $floor((time_ps - low_ps) / period_ps);
  endfunction

  // the interpolator moves n eighths of the way from the even tree's edge to the odd tree's
  assign odd_ps = tree_ps(odd_sel, 1);
  assign even_ps = tree_ps(even_sel, 0);
  assign apart_ps = wrap(odd_ps - even_ps, -period_ps / 2.0);
  assign strobe_ps = wrap(even_ps + $countones(weight) / 8.0 * apart_ps, 0.0);

endmodule
