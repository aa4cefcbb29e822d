`timescale 1ps/1fs

module line (
  input  logic [4:0] band_therm,
  input  real        vd,
  input  real        drift,
  output real        delay_ps
);

  parameters::curve own[6];
  parameters::curve drifted[6];
  logic [2:0] band;

  // a fit for one reference may leave out the slow bands that its search never reaches
  initial
    for (int b = 0; b < 6; b++)
      if (b == 0 || parameters::present($sformatf("line.%0d.x", b))) begin
        own[b] = new($sformatf("line.%0d", b));
        drifted[b] = new($sformatf("line_drift.%0d", b));
      end

  assign band = 3'($countones(band_therm));

  // the line moves from its own table to the drift table as drift goes from 0 to 1
  always_comb
    if (own[band] != null && drifted[band] != null)
      delay_ps = (1.0 - drift) * own[band].at(vd) + drift * drifted[band].at(vd);
    else
      delay_ps = 0.0;

  always @(band_therm) begin
    assert ((band_therm & (band_therm + 5'd1)) == 5'd0)
      else $error("band_therm %b is not a thermometer code", band_therm);
    if (own[band] == null)
      $fatal(1, "band %0d has no line table", band);
  end

endmodule
