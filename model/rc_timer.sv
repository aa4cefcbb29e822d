`timescale 1ps/1fs

module rc_timer (
  input  logic start,
  output logic done
);

  real t_rc_ps;

  initial begin
    t_rc_ps = parameters::value("rc.t_rc_ps");
    done = 1'b0;
    forever begin
      @(posedge start);
      fork
        #(t_rc_ps) done = 1'b1;
        @(negedge start);
      join_any
      disable fork;
      wait (!start);
      done = 1'b0;
    end
  end

endmodule
