`timescale 1ps/1fs

module strobe_sequencer
  import strobe_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       band_override,
  input  logic [2:0] mode_band,
  input  logic       trim_override,
  input  logic       relock,
  input  logic       track_start,
  input  logic [4:0] trim_override_value,
  input  logic [5:0] lock_count,
  input  logic [3:0] loss_count,

  input  logic       early,
  input  logic       late,
  input  logic       rc_ok,
  input  logic       rc_failed,
  input  logic [4:0] rc_trim,
  output logic       rc_begin,
  output logic [2:0] scale_band,

  output logic [2:0] band,
  output logic [4:0] band_therm,
  output logic [4:0] trim,
  output logic       force_slow,
  output logic       force_fast,
  output logic       rc_start,
  output logic       lock,
  output logic       lock_lost,
  output logic       cal_fail,
  output logic       busy
);

  typedef enum logic [2:0] {
    IDLE,
    LATE_TEST,
    EARLY_TEST,
    NEXT_TEST,
    RC_WAIT,
    RELEASED,
    FAILED
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [3:0] votes;
  logic [5:0] window_count;
  logic       armed;
  logic       rc_pending;

  state_t     state_next;
  logic [2:0] band_next;
  logic [4:0] trim_next;
  logic       force_slow_next;
  logic       force_fast_next;
  logic       rc_start_next;
  logic       lock_next;
  logic       lock_lost_next;
  logic       cal_fail_next;
  logic       busy_next;
  logic [6:0] count_next;
  logic [3:0] votes_next;
  logic [5:0] window_count_next;
  logic       armed_next;
  logic       rc_pending_next;

  logic       start_search;
  logic       keep_band;
  logic       release_loop;
  logic       fail;

  logic [2:0] chosen_band;
  logic [2:0] kept_band;
  logic [6:0] lock_target;
  logic [6:0] loss_target;
  logic       sample;
  logic       majority;
  logic       in_window;

  // mode bands 6 and 7 act as the slowest band
  assign chosen_band = mode_band > SLOWEST_BAND ? SLOWEST_BAND : mode_band;

  // a count of 0 acts as 1
  assign lock_target = lock_count == 6'd0 ? 7'd1 : {1'b0, lock_count};
  assign loss_target = loss_count == 4'd0 ? 7'd1 : {3'd0, loss_count};

  assign sample = state == LATE_TEST ? late : early;
  assign majority = votes + {3'd0, sample} >= 4'd5;
  assign in_window = !early && !late;

  // the slower band's test keeps the candidate unless the line is early there
  assign kept_band = state == NEXT_TEST && !majority ? band - 3'd1 : band;
  assign scale_band = kept_band;

  always_comb begin
    state_next = state;
    band_next = band;
    trim_next = trim;
    force_slow_next = force_slow;
    force_fast_next = force_fast;
    rc_start_next = rc_start;
    lock_next = lock;
    lock_lost_next = lock_lost;
    cal_fail_next = cal_fail;
    busy_next = busy;
    count_next = count;
    votes_next = votes;
    window_count_next = window_count;
    armed_next = armed;
    rc_pending_next = rc_pending;
    start_search = 1'b0;
    keep_band = 1'b0;
    release_loop = 1'b0;
    fail = 1'b0;

    case (state)
      IDLE:
        if (enable) begin
          if (track_start) begin
            band_next = chosen_band;
            trim_next = trim_override_value;
            release_loop = 1'b1;
          end else begin
            start_search = 1'b1;
          end
        end

      // 8 cycles of force, then 8 samples under the same force
      LATE_TEST, EARLY_TEST, NEXT_TEST: begin
        count_next = count + 7'd1;
        if (count >= 7'd8)
          votes_next = votes + {3'd0, sample};

        // the rc count starts one test into the search, so the capacitor has been
        // emptied for at least 16 cycles whatever came before
        if (rc_pending && count == 7'd15) begin
          rc_start_next = 1'b1;
          rc_pending_next = 1'b0;
        end
        if (rc_failed) begin
          fail = 1'b1;
        end else if (count == 7'd15) begin
          count_next = 7'd0;
          votes_next = 4'd0;
          case (state)
            LATE_TEST:
              if (majority) begin
                state_next = EARLY_TEST;
                force_slow_next = 1'b0;
                force_fast_next = 1'b1;
              end else if (band_override || band == SLOWEST_BAND) begin
                fail = 1'b1;
              end else begin
                band_next = band + 3'd1;
              end
            EARLY_TEST:
              if (!majority) begin
                fail = 1'b1;
              end else if (band_override || band == SLOWEST_BAND) begin
                keep_band = 1'b1;
              end else begin
                band_next = band + 3'd1;
                state_next = NEXT_TEST;
              end
            default: begin
              keep_band = 1'b1;
              band_next = kept_band;
            end
          endcase
        end
      end

      RC_WAIT:
        if (rc_failed)
          fail = 1'b1;
        else
          keep_band = 1'b1;

      RELEASED:
        if (!lock) begin
          if (!in_window) begin
            window_count_next = 6'd0;
          end else if ({1'b0, window_count} + 7'd1 >= lock_target) begin
            lock_next = 1'b1;
            window_count_next = 6'd0;
            armed_next = 1'b0;
          end else begin
            window_count_next = window_count + 6'd1;
          end
          if (armed) begin
            count_next = count + 7'd1;
            if (!lock_next && count + 7'd1 >= lock_target + 7'd32)
              fail = 1'b1;
          end
        end else begin
          if (in_window) begin
            window_count_next = 6'd0;
          end else if ({1'b0, window_count} + 7'd1 >= loss_target) begin
            lock_next = 1'b0;
            lock_lost_next = 1'b1;
            window_count_next = 6'd0;
            start_search = relock;
          end else begin
            window_count_next = window_count + 6'd1;
          end
        end

      default: ;
    endcase

    // release as soon as a band is kept and the rc count is done
    if (keep_band) begin
      if (rc_ok) begin
        trim_next = trim_override ? trim_override_value : rc_trim;
        release_loop = 1'b1;
      end else begin
        state_next = RC_WAIT;
      end
    end

    if (start_search) begin
      state_next = LATE_TEST;
      band_next = band_override ? chosen_band : 3'd0;
      force_slow_next = 1'b1;
      force_fast_next = 1'b0;
      rc_start_next = 1'b0;
      rc_pending_next = 1'b1;
      busy_next = 1'b1;
      count_next = 7'd0;
      votes_next = 4'd0;
    end

    if (release_loop) begin
      state_next = RELEASED;
      force_slow_next = 1'b0;
      force_fast_next = 1'b0;
      rc_start_next = 1'b0;
      rc_pending_next = 1'b0;
      busy_next = 1'b0;
      count_next = 7'd0;
      window_count_next = 6'd0;
      armed_next = 1'b1;
    end

    if (fail) begin
      state_next = FAILED;
      force_slow_next = 1'b1;
      force_fast_next = 1'b1;
      rc_start_next = 1'b0;
      rc_pending_next = 1'b0;
      busy_next = 1'b0;
      lock_next = 1'b0;
      cal_fail_next = 1'b1;
    end

    if (!enable) begin
      state_next = IDLE;
      force_slow_next = 1'b1;
      force_fast_next = 1'b1;
      rc_start_next = 1'b0;
      rc_pending_next = 1'b0;
      busy_next = 1'b0;
      lock_next = 1'b0;
      lock_lost_next = 1'b0;
      cal_fail_next = 1'b0;
    end
  end

  assign rc_begin = rc_start_next && !rc_start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      band <= 3'd0;
      band_therm <= 5'd0;
      trim <= TRIM_RESET;
      force_slow <= 1'b1;
      force_fast <= 1'b1;
      rc_start <= 1'b0;
      lock <= 1'b0;
      lock_lost <= 1'b0;
      cal_fail <= 1'b0;
      busy <= 1'b0;
      count <= 7'd0;
      votes <= 4'd0;
      window_count <= 6'd0;
      armed <= 1'b0;
      rc_pending <= 1'b0;
    end else begin
      state <= state_next;
      band <= band_next;
      band_therm <= thermometer(band_next);
      trim <= trim_next;
      force_slow <= force_slow_next;
      force_fast <= force_fast_next;
      rc_start <= rc_start_next;
      lock <= lock_next;
      lock_lost <= lock_lost_next;
      cal_fail <= cal_fail_next;
      busy <= busy_next;
      count <= count_next;
      votes <= votes_next;
      window_count <= window_count_next;
      armed <= armed_next;
      rc_pending <= rc_pending_next;
    end

endmodule
