`timescale 1ps/1fs

module strobe_ctrl_tb;

  localparam int PERIOD = 1250;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       rc_done;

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

  always #(PERIOD / 2) clk = !clk;

  int cycle = 0;
  always @(posedge clk) cycle++;

  // line late under force_slow from late_band on and early under force_fast
  // up to early_band, or fixed levels
  logic use_line = 1'b0;
  int   late_band = 0;
  int   early_band = 0;
  logic fixed_early = 1'b0;
  logic fixed_late = 1'b0;
  int   band;

  always @* begin
    band = 0;
    for (int i = 0; i < 5; i++)
      band += int'(band_therm[i] === 1'b1);
    if (!use_line) begin
      early = fixed_early;
      late = fixed_late;
    end else if (force_slow === 1'b1 && force_fast === 1'b0) begin
      early = 1'b0;
      late = band >= late_band;
    end else if (force_fast === 1'b1 && force_slow === 1'b0) begin
      early = band <= early_band;
      late = 1'b0;
    end else begin
      early = 1'b0;
      late = 1'b0;
    end
  end

  // rc_done follows each rise of rc_start by rc_delay picoseconds, never if
  // negative, or is held high like a timer whose capacitor stays charged
  int   rc_delay = -1;
  int   rise = 0;
  int   due = 0;
  logic fired = 1'b0;
  logic held = 1'b0;

  // a rise that a fall has cancelled must not fire, so each rise is numbered
  always @(posedge rc_start) begin
    rise++;
    if (rc_delay >= 0) due <= #(rc_delay) rise;
  end

  always @(due) if (due == rise && rc_start === 1'b1) fired = 1'b1;
  always @(negedge rc_start) fired = 1'b0;

  assign rc_done = fired || held;

  logic       tracing = 1'b0;
  logic [7:0] status;
  logic [7:0] applied;
  logic [7:0] rc_count;

  always @(negedge clk)
    if (tracing) begin
      #1 reg_addr = 4'hB;
      #1 status = reg_rdata;
      reg_addr = 4'hC;
      #1 applied = reg_rdata;
      reg_addr = 4'hD;
      #1 rc_count = reg_rdata;
      reg_addr = 4'h0;
      $display("trace %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
               cycle, rc_start, force_slow, force_fast, band_therm, trim, lock, lock_lost, cal_fail,
               odd_sel, even_sel, weight, status, applied, rc_count, early, late, rc_done);
    end

  int         script;
  int         found;
  int         first;
  int         second;
  logic [8 * 16 - 1:0] command;
  string      path;

  initial begin
    if (!$value$plusargs("script=%s", path)) begin
      $display("error no +script");
      $finish;
    end
    script = $fopen(path, "r");
    if (script == 0) begin
      $display("error cannot open %s", path);
      $finish;
    end
    forever begin
      found = $fscanf(script, "%s", command);
      if (found != 1 || command == "end") begin
        // let the trace of this cycle print
        #10;
        $display("script end");
        $finish;
      end else if (command == "reset") begin
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        tracing = 1'b1;
        // the reset synchroniser ignores writes for two edges
        repeat (2) @(posedge clk);
      end else if (command == "write") begin
        found = $fscanf(script, "%d %d", first, second);
        @(negedge clk);
        #100;
        reg_addr = 4'(first);
        reg_wdata = 8'(second);
        reg_we = 1'b1;
        @(posedge clk);
        #1;
        reg_we = 1'b0;
        reg_addr = 4'd0;
      end else if (command == "read") begin
        found = $fscanf(script, "%d", first);
        #10;
        reg_addr = 4'(first);
        #1;
        $display("read %0d %0d", first, reg_rdata);
        reg_addr = 4'd0;
        #1;
      end else if (command == "run") begin
        found = $fscanf(script, "%d", first);
        repeat (first) @(negedge clk);
      end else if (command == "fixed") begin
        found = $fscanf(script, "%d %d", first, second);
        use_line = 1'b0;
        fixed_early = first[0];
        fixed_late = second[0];
      end else if (command == "line") begin
        found = $fscanf(script, "%d %d", first, second);
        use_line = 1'b1;
        late_band = first;
        early_band = second;
      end else if (command == "rc") begin
        found = $fscanf(script, "%d", first);
        rc_delay = first;
      end else if (command == "held") begin
        found = $fscanf(script, "%d", first);
        held = first[0];
      end else begin
        $display("error unknown command %0s", command);
        $finish;
      end
    end
  end

endmodule
