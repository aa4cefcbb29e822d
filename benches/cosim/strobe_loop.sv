`timescale 1ps/1fs

module strobe_loop
  import strobe_ctrl_pkg::*;
#(
  parameter logic [2:0] BAND = 3'd0,
  parameter logic [4:0] TRIM = 5'd16,
  parameter logic [5:0] LOCK_COUNT = 6'd8
) (
  input  logic [3:0]  sense,
  output logic [29:0] drive
);

  logic       clk;
  logic       early;
  logic       late;
  logic       rc_done;
  logic       rst_n;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [4:0] band_therm;
  logic [4:0] trim;
  logic       force_slow;
  logic       force_fast;
  logic       rc_start;
  logic [2:0] odd_sel;
  logic [2:0] even_sel;
  logic [7:0] weight;
  logic       lock;
  logic       lock_lost;
  logic       cal_fail;
  logic [3:0] edges;

  assign {clk, early, late, rc_done} = sense;

  // every output reaches the strobe through an inverter, so the bridges carry complements, and their low
  // state before the logic's first event holds the pump
  assign drive = ~{band_therm, trim, force_slow, force_fast, rc_start, odd_sel, even_sel, weight,
                   lock, lock_lost, cal_fail};

  strobe_ctrl logic_top (
    .clk(clk),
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

  // reset from time zero, released on the first falling edge of clk
  initial begin
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'h0;
    reg_wdata = 8'h00;
    edges = 4'd0;
  end

  // the port changes on falling edges, half a cycle clear of the rising edge that takes it, and the writes
  // start once the reset synchroniser has let go; the code stays at its reset value, 0
  always @(negedge clk) begin
    if (edges != 4'hf)
      edges <= edges + 4'd1;
    reg_we <= 1'b0;
    case (edges)
      4'd0: rst_n <= 1'b1;
      4'd2: write(ADDR_LOCK_COUNT, {2'd0, LOCK_COUNT});
      4'd3: write(ADDR_TRIM_OVERRIDE, {3'd0, TRIM});
      4'd4: write(ADDR_MODE, {1'b1, 2'b00, BAND, 1'b0, 1'b1});  // track start, band, enable
      default: ;
    endcase
  end

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    reg_addr <= address;
    reg_wdata <= data;
    reg_we <= 1'b1;
  endtask

endmodule
