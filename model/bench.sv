`timescale 1ps/1fs

module bench;

  real period_ps = 312.5;
  real drift = 0.0;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic preset = 1'b0;
  real preset_vd = 0.0;
  int trace = 0;
  longint reference_cycles;
  longint logic_cycles;
  string path;
  string command;
  string name;
  int file;
  bit finished;
  int count;
  int address;
  int data;
  real number;
  real start;
  real stop;

  logic clk_div;
  real vd;
  real delay_ps;
  real strobe_ps;
  logic early;
  logic late;
  logic rc_start;
  logic rc_done;
  logic [4:0] band_therm;
  logic [4:0] trim;
  logic force_slow;
  logic force_fast;
  logic [2:0] odd_q;
  logic [2:0] even_q;
  logic [7:0] weight_q;
  logic lock;
  logic lock_lost;
  logic cal_fail;

  strobe_model dut (.*);

  // reference clock
  initial forever #(period_ps / 2.0) clk = ~clk;

  always @(posedge clk) begin
    reference_cycles <= reference_cycles + 1;
    if (trace > 1)
      $display("r %0d %.9e %.9e %.9e %0d %0d %0d %0d %0d %.6f", reference_cycles, vd, delay_ps,
               (delay_ps / period_ps - 0.5) * 360.0, early, late, force_slow, force_fast, lock, drift);
  end

  always @(posedge clk_div) logic_cycles <= logic_cycles + 1;

  always @(negedge clk_div) begin
    #1;
    if (trace > 0)
      $display("l %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f %.6f %.6f", logic_cycles,
               reference_cycles, rst_n, lock, lock_lost, cal_fail, $countones(band_therm), trim, force_slow,
               force_fast, rc_start, rc_done, early, late, odd_q, even_q, $countones(weight_q), strobe_ps, vd,
               (delay_ps / period_ps - 0.5) * 360.0);
  end

  function automatic logic signal(string wanted);
    case (wanted)
      "lock": return lock;
      "lock_lost": return lock_lost;
      "cal_fail": return cal_fail;
      "rc_start": return rc_start;
      "force_slow": return force_slow;
      "force_fast": return force_fast;
      default: $fatal(1, "no signal %s", wanted);
    endcase
    return 1'b0;
  endfunction

  task automatic logic_cycle();
    @(posedge clk_div);
    #1;
  endtask

  task automatic set_control(real value);
    @(negedge clk);
    preset_vd = value;
    preset = 1'b1;
    @(posedge clk);
    #1;
    preset = 1'b0;
  endtask

  // stimulus, one command a line, from the file named by +script=
  initial begin
    reference_cycles = 0;
    logic_cycles = 0;
    finished = 1'b0;
    if (!$value$plusargs("script=%s", path)) $fatal(1, "no +script= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!finished && $fscanf(file, "%s", command) == 1) begin
      case (command)
        "fref": begin
          void'($fscanf(file, "%f", number));
          period_ps = 1e12 / number;
        end
        "preset": begin
          void'($fscanf(file, "%f", number));
          set_control(number);
        end
        "kick": begin
          void'($fscanf(file, "%f", number));
          set_control(vd + number);
        end
        "reset": begin
          void'($fscanf(file, "%d", count));
          #1 rst_n = 1'b0;
          repeat (count) logic_cycle();
          @(negedge clk_div);
          rst_n = 1'b1;
          $display("release %0d %0d", logic_cycles, reference_cycles);
        end
        "write": begin
          void'($fscanf(file, "%d %d", address, data));
          @(negedge clk_div);
          reg_addr = 4'(address);
          reg_wdata = 8'(data);
          reg_we = 1'b1;
          logic_cycle();
          reg_we = 1'b0;
          $display("write %0d %0d %0d %0d", address, data, logic_cycles, reference_cycles);
        end
        "read": begin
          void'($fscanf(file, "%d", address));
          reg_addr = 4'(address);
          #1;
          $display("read %0d %0d %0d %0d", address, reg_rdata, logic_cycles, reference_cycles);
        end
        "run": begin
          void'($fscanf(file, "%d", count));
          repeat (count) logic_cycle();
        end
        "until": begin
          void'($fscanf(file, "%s %d %d", name, data, count));
          while (signal(name) != 1'(data) && count > 0) begin
            logic_cycle();
            count--;
          end
          $display("until %s %0d %s %0d %0d", name, data, signal(name) == 1'(data) ? "met" : "timeout",
                   logic_cycles, reference_cycles);
        end
        "drift": begin
          void'($fscanf(file, "%f %f %d", start, stop, count));
          for (int i = 0; i <= count; i++) begin
            @(posedge clk);
            drift = start + (stop - start) * i / count;
          end
        end
        "trace": void'($fscanf(file, "%d", trace));
        "mark": begin
          void'($fscanf(file, "%s", name));
          $display("mark %s %0d %0d", name, logic_cycles, reference_cycles);
        end
        "finish": begin
          $display("finish %0d %0d", logic_cycles, reference_cycles);
          finished = 1'b1;
        end
        default: $fatal(1, "%s: unknown command %s", path, command);
      endcase
    end
    if (!finished) $fatal(1, "%s: no finish", path);
    $finish;
  end

endmodule
