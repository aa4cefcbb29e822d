module strobe_ctrl(clk, rst_n, reg_addr, reg_we, early, reg_rdata);
  input clk;
  input rst_n;
  input [3:0] reg_addr;
  input reg_we;
  input early;
  output [7:0] reg_rdata;
  wire _0_;
endmodule
