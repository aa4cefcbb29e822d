`timescale 1ps/1fs

module strobe_loop #(
  parameter logic [2:0] BAND = 3'd0,
  parameter logic [4:0] TRIM = 5'd16,
  parameter logic [5:0] LOCK_COUNT = 6'd8,
  parameter logic [6:0] CODE = 7'd0,
  parameter int START_PS = 0,
  parameter bit PRESET_BAND = 1'b0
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
  logic       enabled = 1'b0;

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

  // reset from time zero, released on the first falling edge of clk, which icarus sees at time zero when the
  // bridge takes clk from unknown to low
  initial begin
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'h0;
    reg_wdata = 8'h00;
  end

  always @(negedge clk)
    rst_n <= 1'b1;

  // LOCK_COUNT, TRIM_OVERRIDE, CODE and then MODE (track start, band, enable) are preset, as the pump's control
  // is, and the reset synchroniser is passed once the reset has cleared every flop; the register port and the
  // synchroniser have their own benches. clk comes out of the divider with a glitch or two while the line starts,
  // so enable waits for START_PS and one more rising edge: the sequencer then releases the pump on the next, and
  // its first sample is one that the early and late synchronisers took after START_PS
  initial begin
    force logic_top.registers.lock_count = LOCK_COUNT;
    force logic_top.registers.trim_override_value = TRIM;
    force logic_top.registers.code = CODE;
    force logic_top.registers.mode = 8'd0;
    #1 force logic_top.rst_sync_n = 1'b1;
    #(START_PS);
    @(posedge clk);
    force logic_top.registers.mode = {1'b1, 2'b00, BAND, 1'b0, 1'b1};
    enabled = 1'b1;
  end

  // a run that starts at the lock control holds the line in its band and the pump at its trim from time zero, as
  // in lock, so that release changes nothing but the force lines; track start otherwise holds band 0 until release
  if (PRESET_BAND) begin : preset_band
    initial begin
      force logic_top.sequencer.band = BAND;
      force logic_top.sequencer.band_therm = strobe_ctrl_pkg::thermometer(BAND);
      force logic_top.sequencer.trim = TRIM;
      wait (enabled);
      release logic_top.sequencer.band;
      release logic_top.sequencer.band_therm;
      release logic_top.sequencer.trim;
    end
  end

  // a code other than 0 is also preset in the code path until the falling edge after release, because the
  // logic walks one code a cycle and would take 72 cycles to reach the middle of the range; from then on the
  // logic holds it, since the code and the applied code agree
  if (CODE != 7'd0) begin : preset
    logic [2:0] odd_sel_preset;
    logic [2:0] even_sel_preset;
    logic [7:0] weight_preset;

    code_map preset_map (
      .code(CODE),
      .odd_sel(odd_sel_preset),
      .even_sel(even_sel_preset),
      .weight(weight_preset)
    );

    initial begin
      force logic_top.code_step.applied = CODE;
      force logic_top.code_step.odd_sel = odd_sel_preset;
      force logic_top.code_step.even_sel = even_sel_preset;
      force logic_top.code_step.weight = weight_preset;
      wait (enabled);
      @(posedge clk);
      @(negedge clk);
      release logic_top.code_step.applied;
      release logic_top.code_step.odd_sel;
      release logic_top.code_step.even_sel;
      release logic_top.code_step.weight;
    end
  end

  // port activity, with +activity+FILE only
  localparam int WATCHED = 56;

  logic [WATCHED-1:0] watched;
  string              activity_file;
  bit                 recording;
  int unsigned        cycles = 0;
  int                 written;
  logic               level [WATCHED];
  int unsigned        toggles [WATCHED];
  realtime            high_time [WATCHED];
  realtime            rise_time [WATCHED];

  assign watched = {clk, rst_n, reg_addr, reg_wdata, reg_we, reg_rdata, early, late, rc_done, band_therm, trim,
                    force_slow, force_fast, rc_start, odd_sel, even_sel, weight, lock, lock_lost, cal_fail};

  // the plusarg takes a plus because ngspice reads an equals sign in sim_args as a parameter expression
  initial
    recording = $value$plusargs("activity+%s", activity_file);

  // only changes between known levels count, and each watcher runs once at time zero because a level set by a
  // declaration raises no event
  for (genvar i = 0; i < WATCHED; i++) begin : watch
    always begin
      if (level[i] === 1'b0 && watched[i] === 1'b1 || level[i] === 1'b1 && watched[i] === 1'b0)
        toggles[i]++;
      if (watched[i] === 1'b1 && level[i] !== 1'b1)
        rise_time[i] = $realtime;
      else if (watched[i] !== 1'b1 && level[i] === 1'b1)
        high_time[i] += $realtime - rise_time[i];
      level[i] = watched[i];
      @(watched[i]);
    end
  end

  // the table is rewritten on every rising edge of clk, because no final block runs when ngspice ends a
  // d_cosim run
  always @(posedge clk)
    if (recording) begin
      cycles++;
      write_activity();
    end

  function automatic void write_activity();
    int file;

    file = $fopen(activity_file, "w");
    if (file == 0) begin
      $display("strobe_loop: cannot open %s", activity_file);
      return;
    end
    $fdisplay(file, "cycles %0d", cycles);
    $fdisplay(file, "time_ps %0.3f", $realtime);
    $fdisplay(file, "port toggles high_ps");
    written = WATCHED;
    write_port(file, "clk", 1);
    write_port(file, "rst_n", 1);
    write_port(file, "reg_addr", 4);
    write_port(file, "reg_wdata", 8);
    write_port(file, "reg_we", 1);
    write_port(file, "reg_rdata", 8);
    write_port(file, "early", 1);
    write_port(file, "late", 1);
    write_port(file, "rc_done", 1);
    write_port(file, "band_therm", 5);
    write_port(file, "trim", 5);
    write_port(file, "force_slow", 1);
    write_port(file, "force_fast", 1);
    write_port(file, "rc_start", 1);
    write_port(file, "odd_sel", 3);
    write_port(file, "even_sel", 3);
    write_port(file, "weight", 8);
    write_port(file, "lock", 1);
    write_port(file, "lock_lost", 1);
    write_port(file, "cal_fail", 1);

    // no end line on a short table
    if (written == 0)
      $fdisplay(file, "end");
    else
      $display("strobe_loop: %0d watched bits left out of %s", written, activity_file);
    $fclose(file);
  endfunction

  function automatic void write_port(input int file, input string name, input int width);
    realtime high;

    for (int bit_index = width - 1; bit_index >= 0; bit_index--) begin
      written--;
      high = high_time[written];
      if (level[written] === 1'b1)
        high += $realtime - rise_time[written];
      if (width == 1)
        $fdisplay(file, "%s %0d %0.3f", name, toggles[written], high);
      else
        $fdisplay(file, "%s[%0d] %0d %0.3f", name, bit_index, toggles[written], high);
    end
  endfunction

endmodule
