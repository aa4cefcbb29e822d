`timescale 1ps/1fs

module selector_codes
  import strobe_ctrl_pkg::*;
#(
  parameter logic [2:0] BAND = 3'd0,
  parameter logic [4:0] TRIM = 5'd16,
  parameter int SETTLE = 8,
  parameter int TARGETS = 1,
  parameter logic [6:0] TARGET0 = 7'd0,
  parameter logic [6:0] TARGET1 = 7'd0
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
  logic [7:0] edges;
  int         written;
  logic [6:0] targets [2];

  assign {clk, early, late, rc_done} = sense;
  assign targets = '{TARGET0, TARGET1};

  // every output reaches the strobe through an inverter, so the bridges carry complements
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

  initial begin
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = ADDR_APPLIED_CODE;
    reg_wdata = 8'h00;
    edges = 8'd0;
    written = 0;
  end

  // writes on falling edges as in the loop run, then SETTLE logic cycles of track start before the first
  // code target; each later target is written once APPLIED_CODE has reached the one before
  always @(negedge clk) begin
    if (edges != 8'hff)
      edges <= edges + 8'd1;
    reg_we <= 1'b0;
    reg_addr <= ADDR_APPLIED_CODE;
    if (edges == 8'd0)
      rst_n <= 1'b1;
    else if (edges == 8'd2)
      write(ADDR_LOCK_COUNT, 8'd8);
    else if (edges == 8'd3)
      write(ADDR_TRIM_OVERRIDE, {3'd0, TRIM});
    else if (edges == 8'd4)
      write(ADDR_MODE, {1'b1, 2'b00, BAND, 1'b0, 1'b1});  // track start, band, enable
    else if (written == 0 && edges == 8'(4 + SETTLE)) begin
      write(ADDR_CODE, {1'b0, targets[0]});
      written <= 1;
    end else if (written > 0 && written < TARGETS && !reg_we && reg_addr == ADDR_APPLIED_CODE
                 && reg_rdata[6:0] == targets[written - 1]) begin
      write(ADDR_CODE, {1'b0, targets[written]});
      written <= written + 1;
    end
  end

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    reg_addr <= address;
    reg_wdata <= data;
    reg_we <= 1'b1;
  endtask

endmodule
