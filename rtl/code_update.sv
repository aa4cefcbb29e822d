`timescale 1ps/1fs

module code_update (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] target,
  output logic [6:0] applied,
  output logic [2:0] odd_sel,
  output logic [2:0] even_sel,
  output logic [7:0] weight
);

  logic       stepping;
  logic       stepping_up;
  logic [6:0] distance;
  logic       up;
  logic [6:0] next_code;
  logic [2:0] next_odd_sel;
  logic [2:0] next_even_sel;
  logic [7:0] next_weight;
  logic       select_change;

  // shorter way round, up on a tie
  assign distance = target - applied;
  assign up = stepping ? stepping_up : distance <= 7'd64;
  assign next_code = up ? applied + 7'd1 : applied - 7'd1;

  code_map next_map (
    .code(next_code),
    .odd_sel(next_odd_sel),
    .even_sel(next_even_sel),
    .weight(next_weight)
  );

  assign select_change = next_odd_sel != odd_sel || next_even_sel != even_sel;

  // a select moves only while its tree carries no weight, so going up the
  // weight moves first and going down the select moves first
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      applied <= 7'd0;
      odd_sel <= 3'd0;
      even_sel <= 3'd0;
      weight <= 8'd0;
      stepping <= 1'b0;
      stepping_up <= 1'b0;
    end else if (stepping) begin
      applied <= next_code;
      odd_sel <= next_odd_sel;
      even_sel <= next_even_sel;
      weight <= next_weight;
      stepping <= 1'b0;
    end else if (distance != 7'd0) begin
      if (!select_change) begin
        applied <= next_code;
        weight <= next_weight;
      end else begin
        stepping <= 1'b1;
        stepping_up <= up;
        if (up) begin
          weight <= next_weight;
        end else begin
          odd_sel <= next_odd_sel;
          even_sel <= next_even_sel;
        end
      end
    end

endmodule
