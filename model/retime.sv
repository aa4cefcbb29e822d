`timescale 1ps/1fs

module retime (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] odd_sel,
  input  logic [2:0] even_sel,
  input  logic [7:0] weight,
  output logic [2:0] odd_q,
  output logic [2:0] even_q,
  output logic [7:0] weight_q
);

  logic armed;

  initial armed = 1'b0;

  // units on the odd input; the even tree carries the rest
  function automatic int odd_units(logic [7:0] units);
    return $countones(units);
  endfunction

  always @(negedge clk) begin
    if (armed && rst_n) begin
      assert (weight == weight_q || (odd_sel == odd_q && even_sel == even_q))
        else $error("weight %b to %b and a select change on one edge", weight_q, weight);
      assert (odd_sel == odd_q || (odd_units(weight_q) == 0 && odd_units(weight) == 0))
        else $error("odd select %0d to %0d while the odd tree carries %0d units", odd_q, odd_sel, odd_units(weight_q));
      assert (even_sel == even_q || (odd_units(weight_q) == 8 && odd_units(weight) == 8))
        else $error("even select %0d to %0d while the even tree carries %0d units", even_q, even_sel,
                    8 - odd_units(weight_q));
    end
    armed <= rst_n;
    odd_q <= odd_sel;
    even_q <= even_sel;
    weight_q <= weight;
  end

endmodule
