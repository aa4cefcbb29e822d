`timescale 1ps/1fs

module detector (
  input  real spacing_ps,
  input  real period_ps,
  output real steer
);

  real phase;
  real differ;

  // the inputs differ for a triangle of their spacing: never at 0 and T, always at T/2
  assign phase = spacing_ps / period_ps - $floor(spacing_ps / period_ps);
  assign differ = phase < 0.5 ? 2.0 * phase : 2.0 * (1.0 - phase);
  assign steer = 2.0 * differ - 1.0;

endmodule
