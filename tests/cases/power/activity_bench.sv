`timescale 1ps/1fs

module activity_bench;

  logic        clk = 1'b0;
  logic        early = 1'b0;
  logic        late = 1'b1;
  logic [29:0] drive;
  int          falling = 0;

  strobe_loop #(.BAND(3'd2)) bench (.sense({clk, early, late, 1'b0}), .drive(drive));

  always #625 clk = ~clk;

  // early is high for one cycle in four, late stays high from its declaration
  always @(negedge clk) begin
    falling <= falling + 1;
    early <= (falling + 1) % 4 == 0;
  end

  initial begin
    repeat (40) @(posedge clk);
    #10;
    $finish;
  end

endmodule
