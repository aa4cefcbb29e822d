`timescale 1ps/1fs

module strobe_loop_tb;

  parameter bit PRESET_BAND = 1'b0;

  logic        clk = 1'b0;
  logic [3:0]  sense;
  logic [29:0] drive;
  logic [29:0] outputs;
  int          rising = 0;

  assign sense = {clk, 1'b0, 1'b0, 1'b0};
  assign outputs = ~drive;

  strobe_loop #(.BAND(3'd3), .TRIM(5'd21), .LOCK_COUNT(6'd8), .PRESET_BAND(PRESET_BAND)) bench (.sense(sense),
                                                                                              .drive(drive));

  always #625 clk = ~clk;
  always @(posedge clk) rising <= rising + 1;

  // early and late stay low, so every sample is in the window
  always @(negedge clk)
    if (rising < 24)
      $display("edge %0d band_therm %b trim %0d force %b%b weight %b lock %b", rising, outputs[29:25],
               outputs[24:20], outputs[19], outputs[18], outputs[10:3], outputs[2]);

  initial begin
    #1;
    $display("start band_therm %b trim %0d force %b%b", outputs[29:25], outputs[24:20], outputs[19], outputs[18]);
    #(24 * 1250);
    $display("end");
    $finish;
  end

endmodule
