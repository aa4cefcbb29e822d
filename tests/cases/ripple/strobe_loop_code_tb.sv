`timescale 1ps/1fs

module strobe_loop_code_tb;

  parameter logic [6:0] CODE = 7'd64;

  logic        clk = 1'b0;
  logic [3:0]  sense;
  logic [29:0] drive;
  logic [29:0] outputs;
  int          rising = 0;

  assign sense = {clk, 1'b0, 1'b0, 1'b0};
  assign outputs = ~drive;

  strobe_loop #(.BAND(3'd3), .TRIM(5'd21), .LOCK_COUNT(6'd8), .CODE(CODE)) bench (.sense(sense), .drive(drive));

  always #625 clk = ~clk;
  always @(posedge clk) rising <= rising + 1;

  always @(negedge clk)
    if (rising < 40)
      $display("edge %0d code %0d applied %0d odd_sel %0d even_sel %0d weight %b force %b%b lock %b", rising,
               bench.logic_top.code, bench.logic_top.applied_code, outputs[16:14], outputs[13:11], outputs[10:3],
               outputs[19], outputs[18], outputs[2]);

  initial begin
    #1;
    $display("start odd_sel %0d even_sel %0d weight %b", outputs[16:14], outputs[13:11], outputs[10:3]);
    #(40 * 1250);
    $display("end");
    $finish;
  end

endmodule
