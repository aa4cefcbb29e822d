`timescale 1ps/1fs

module reset_tb;

  localparam int PERIOD = 1250;
  localparam int PORT_BITS = 30;
  localparam int READ_BITS = 16 * 8;

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       rc_done = 1'b0;

  wire  [7:0] reg_rdata;
  wire  [4:0] band_therm;
  wire  [4:0] trim;
  wire        force_slow;
  wire        force_fast;
  wire        rc_start;
  wire  [2:0] odd_sel;
  wire  [2:0] even_sel;
  wire  [7:0] weight;
  wire        lock;
  wire        lock_lost;
  wire        cal_fail;

  strobe_ctrl dut (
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

  always #(PERIOD / 2) if (running) clk = !clk;

  // line late under force_slow and early under force_fast
  always @* begin
    late = force_slow === 1'b1 && force_fast === 1'b0;
    early = force_fast === 1'b1 && force_slow === 1'b0;
  end

  // rc_done one time constant of 30.5 clock cycles after rc_start
  always @(posedge rc_start) rc_done <= #(PERIOD * 61 / 2) 1'b1;
  always @(negedge rc_start) rc_done = 1'b0;

  logic [PORT_BITS + READ_BITS - 1:0] flagged = '0;
  int checks = 0;
  string phase;

  task automatic check(input string name, input logic [7:0] value, input int width, input int first);
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1 && !flagged[first + i]) begin
        flagged[first + i] = 1'b1;
        $display("unknown %s[%0d] %s", name, i, phase);
      end
  endtask

  task automatic check_all;
    logic [3:0] address;
    checks++;
    check("band_therm", {3'd0, band_therm}, 5, 0);
    check("trim", {3'd0, trim}, 5, 5);
    check("force_slow", {7'd0, force_slow}, 1, 10);
    check("force_fast", {7'd0, force_fast}, 1, 11);
    check("rc_start", {7'd0, rc_start}, 1, 12);
    check("odd_sel", {5'd0, odd_sel}, 3, 13);
    check("even_sel", {5'd0, even_sel}, 3, 16);
    check("weight", weight, 8, 19);
    check("lock", {7'd0, lock}, 1, 27);
    check("lock_lost", {7'd0, lock_lost}, 1, 28);
    check("cal_fail", {7'd0, cal_fail}, 1, 29);
    address = reg_addr;
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1;
      check($sformatf("reg_rdata@%0d", a), reg_rdata, 8, PORT_BITS + 8 * a);
    end
    reg_addr = address;
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    #100;
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    reg_addr = 4'd0;
  endtask

  int unknown;

  initial begin
    #1000;
    rst_n = 1'b0;
    #100;
    phase = "at reset before any clock edge";
    check_all;

    running = 1'b1;
    phase = "while reset is held";
    repeat (8) begin
      @(negedge clk);
      check_all;
    end

    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    phase = "after reset release";
    repeat (16) begin
      @(negedge clk);
      check_all;
    end

    phase = "after enable";
    write(4'h0, 8'd75);
    write(4'h1, 8'h01);
    repeat (200) begin
      @(negedge clk);
      check_all;
    end

    unknown = 0;
    for (int i = 0; i < PORT_BITS + READ_BITS; i++)
      unknown += int'(flagged[i]);
    $display("checks = %0d", checks);
    $display("lock = %0d", lock);
    $display("unknown_bits = %0d", unknown);
    $display("reset test end");
    $finish;
  end

endmodule
