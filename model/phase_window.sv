`timescale 1ps/1fs

module phase_window (
  input  logic clk,
  input  real  error_ps,
  input  real  period_ps,
  output logic early,
  output logic late
);

  real edge_early;
  real edge_late;

  initial begin
    edge_early = parameters::value("window.early_ps");
    edge_late = parameters::value("window.late_ps");
    early = 1'b0;
    late = 1'b0;
  end

  function automatic real wrap(real time_ps);
    return time_ps - period_ps * $floor(time_ps / period_ps);
  endfunction

  // each flop holds the other edge's delayed copy, high for the half cycle after it rose
  always @(negedge clk) begin
    early <= wrap(edge_early - error_ps) < period_ps / 2.0;
    late <= wrap(error_ps - edge_late) < period_ps / 2.0;
  end

endmodule
