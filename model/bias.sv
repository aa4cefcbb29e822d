`timescale 1ps/1fs

module bias (
  input  real vd,
  input  real drift,
  output real ibias_ua
);

  parameters::curve own;
  parameters::curve drifted;

  initial begin
    own = new("bias");
    drifted = new("bias_drift");
  end

  always_comb
    if (own != null && drifted != null)
      ibias_ua = (1.0 - drift) * own.at(vd) + drift * drifted.at(vd);
    else
      ibias_ua = 0.0;

endmodule
