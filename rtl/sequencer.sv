// Start-up, band search, lock and standby sequencer

module sequencer
  import controller_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // settings
  input  logic                  start,
  input  logic                  auto_band,
  input  logic                  standby_request,
  input  logic                  divider_written,
  input  logic [3:0]            band,

  // count window and lock detector
  input  logic                  window_done,
  input  logic [COUNT_BITS-1:0] window_count,
  input  logic                  lock_ready,
  input  logic                  lock_loss,
  output logic                  window_run,
  output logic                  restart,

  // register block
  output logic                  band_load,
  output logic [3:0]            band_next,
  output logic                  lost_set,
  output logic                  busy,
  output logic                  lock,
  output logic                  cal_fail,
  output logic [2:0]            state_code,

  // loop controls
  output logic                  stby,
  output logic                  preset,
  output logic                  div_rst,
  output logic                  settle
);

  typedef enum logic [3:0] {
    IDLE,
    PRESET_WAIT,
    TRIAL,
    RELEASE_HOLD,
    RELEASE_DROP,
    ACQUIRE,
    LOCKED,
    STANDBY,
    WAKE,
    FAILED
  } step_t;

  step_t                 step, step_next;
  logic [3:0]            timer, timer_next;
  logic [8:0]            since_release, since_release_next;
  logic                  searching, searching_next;
  logic [3:0]            trial, trial_next;
  logic [3:0]            stride, stride_next;
  logic                  below_valid, below_valid_next;
  logic [3:0]            below_band, below_band_next;
  logic [COUNT_BITS-1:0] below_count, below_count_next;
  logic                  above_valid, above_valid_next;
  logic [3:0]            above_band, above_band_next;
  logic [COUNT_BITS-1:0] above_count, above_count_next;
  logic                  error_high, error_high_next;
  logic                  error_seen, error_seen_next;
  logic                  retried, retried_next;
  logic                  from_standby, from_standby_next;
  logic                  manual, manual_next;
  logic [$clog2(SETTLE_CYCLES)-1:0] settle_timer;

  logic                  above;
  logic                  count_error;
  logic                  timed_out;
  logic                  early;
  logic [COUNT_BITS-1:0] below_distance;
  logic [COUNT_BITS-1:0] above_distance;
  logic                  do_search;
  logic                  do_walk;
  logic                  do_finish;
  logic                  do_failed_try;
  logic [3:0]            chosen;

  assign above = window_count > WINDOW;
  // a count error is a window two or more away from W, as in the loss rule
  assign count_error = (window_count < WINDOW - 1) || (window_count > WINDOW + 1);
  // Both count from the release or standby exit, never from the lock.
  assign timed_out = since_release == LOCK_TIMEOUT;
  assign early = since_release < LOCK_TIMEOUT;
  assign window_run = (step == TRIAL && timer == TRIAL_SETTLE) || step == ACQUIRE
                      || step == LOCKED;

  // distances from W of the two bands that bracket the target after this trial
  assign below_distance = above ? WINDOW - below_count : WINDOW - window_count;
  assign above_distance = above ? window_count - WINDOW : above_count - WINDOW;

  // next step
  always_comb begin
    step_next = step;
    timer_next = timer;
    since_release_next = timed_out ? since_release : since_release + 1'b1;
    searching_next = searching;
    trial_next = trial;
    stride_next = stride;
    below_valid_next = below_valid;
    below_band_next = below_band;
    below_count_next = below_count;
    above_valid_next = above_valid;
    above_band_next = above_band;
    above_count_next = above_count;
    error_high_next = error_high;
    error_seen_next = error_seen;
    retried_next = retried;
    from_standby_next = from_standby;
    manual_next = manual;
    band_load = 1'b0;
    band_next = band;
    lost_set = 1'b0;
    restart = 1'b0;
    do_search = 1'b0;
    do_walk = 1'b0;
    do_finish = 1'b0;
    do_failed_try = 1'b0;
    chosen = band;

    // keep the side of the last count error for the neighbour retry
    if (window_done && count_error) begin
      error_high_next = above;
      error_seen_next = 1'b1;
    end

    case (step)
      // The search waits for settle to fall, so that no trial counts across
      // the step that opening the bypasses gives the filtered bias lines.
      IDLE:
        do_search = start && !settle;

      PRESET_WAIT:
        if (timer != PRESET_SETTLE - 1) begin
          timer_next = timer + 1'b1;
        end else begin
          timer_next = '0;
          if (searching) begin
            step_next = TRIAL;
            band_load = 1'b1;
            band_next = trial;
          end else begin
            step_next = RELEASE_HOLD;
          end
        end

      TRIAL:
        if (timer != TRIAL_SETTLE) begin
          timer_next = timer + 1'b1;
        end else if (window_done) begin
          // bracket the target between the fastest band below it and the slowest above
          if (above) begin
            above_valid_next = 1'b1;
            above_band_next = trial;
            above_count_next = window_count;
          end else begin
            below_valid_next = 1'b1;
            below_band_next = trial;
            below_count_next = window_count;
          end

          if (above && trial == 4'd0) begin
            do_finish = 1'b1;
            chosen = 4'd0;
          end else if (!above && trial == 4'd15) begin
            do_finish = 1'b1;
            chosen = 4'd15;
          end else if (above_valid_next && below_valid_next
                       && above_band_next == below_band_next + 1'b1) begin
            do_finish = 1'b1;
            chosen = (above_distance < below_distance) ? above_band_next : below_band_next;
          end else begin
            trial_next = above ? trial - stride : trial + stride;
            stride_next = (stride == 4'd1) ? 4'd1 : stride >> 1;
            timer_next = '0;
            band_load = 1'b1;
            band_next = trial_next;
          end
        end

      RELEASE_HOLD:
        step_next = RELEASE_DROP;

      RELEASE_DROP: begin
        step_next = ACQUIRE;
        since_release_next = '0;
        restart = 1'b1;
        manual_next = 1'b0;
      end

      // A wait that began without auto band has no timeout of its own, so
      // setting auto band during it searches from the held band at once.
      ACQUIRE: begin
        if (!auto_band)
          manual_next = 1'b1;
        if (divider_written)
          do_search = 1'b1;
        else if (standby_request)
          step_next = STANDBY;
        else if (lock_ready)
          step_next = LOCKED;
        else if (auto_band && manual)
          do_walk = 1'b1;
        else if (auto_band && timed_out)
          do_failed_try = 1'b1;
      end

      LOCKED:
        if (divider_written) begin
          do_search = 1'b1;
        end else if (standby_request) begin
          step_next = STANDBY;
        end else if (lock_loss) begin
          lost_set = 1'b1;
          if (!auto_band) begin
            step_next = ACQUIRE;
            manual_next = 1'b1;
          end else if (early)
            do_failed_try = 1'b1;
          else
            do_walk = 1'b1;
        end

      STANDBY:
        if (!standby_request) begin
          step_next = WAKE;
          timer_next = '0;
        end

      WAKE:
        if (timer != WAKE_CYCLES - 1) begin
          timer_next = timer + 1'b1;
        end else begin
          step_next = ACQUIRE;
          timer_next = '0;
          since_release_next = '0;
          restart = 1'b1;
          retried_next = 1'b0;
          from_standby_next = 1'b1;
          manual_next = 1'b0;
        end

      FAILED:
        do_search = divider_written;

      default:
        step_next = IDLE;
    endcase

    // A failed try after standby searches again from the held band. Otherwise
    // the neighbour on the side of the last count error is tried once, or the
    // held band again when no count has been in error, and a second failure
    // or a neighbour beyond band 0 or 15 parks the controller.
    if (do_failed_try) begin
      if (from_standby)
        do_walk = 1'b1;
      else if (retried || (error_seen && (error_high ? band == 4'd0 : band == 4'd15)))
        step_next = FAILED;
      else begin
        step_next = PRESET_WAIT;
        timer_next = '0;
        searching_next = 1'b0;
        retried_next = 1'b1;
        band_load = 1'b1;
        if (error_seen)
          band_next = error_high ? band - 1'b1 : band + 1'b1;
      end
    end

    // Search from the middle band, or walk from the held band. Without auto
    // band the loop is released in the band it holds.
    if (do_search || do_walk) begin
      step_next = PRESET_WAIT;
      timer_next = '0;
      searching_next = auto_band;
      trial_next = do_walk ? band : 4'd8;
      stride_next = do_walk ? 4'd1 : 4'd4;
      below_valid_next = 1'b0;
      above_valid_next = 1'b0;
      retried_next = 1'b0;
      from_standby_next = 1'b0;
    end

    // The last trial can be the other band of the pair, so the chosen band's
    // own count sets the retry side until the loop reads a count of its own.
    if (do_finish) begin
      step_next = RELEASE_HOLD;
      error_high_next = chosen == above_band_next && above_valid_next;
      error_seen_next = error_high_next ? above_count_next > WINDOW + 1
                                        : below_count_next < WINDOW - 1;
      retried_next = 1'b0;
      from_standby_next = 1'b0;
      band_load = 1'b1;
      band_next = chosen;
    end

    // stopping overrides every step
    if (!start)
      step_next = IDLE;
  end

  // state and registered loop controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      timer <= '0;
      since_release <= '0;
      searching <= 1'b0;
      trial <= 4'd8;
      stride <= 4'd4;
      below_valid <= 1'b0;
      below_band <= '0;
      below_count <= '0;
      above_valid <= 1'b0;
      above_band <= '0;
      above_count <= '0;
      error_high <= 1'b0;
      error_seen <= 1'b0;
      retried <= 1'b0;
      from_standby <= 1'b0;
      manual <= 1'b0;
      stby <= 1'b0;
      preset <= 1'b1;
      div_rst <= 1'b1;
    end else begin
      step <= step_next;
      timer <= timer_next;
      since_release <= since_release_next;
      searching <= searching_next;
      trial <= trial_next;
      stride <= stride_next;
      below_valid <= below_valid_next;
      below_band <= below_band_next;
      below_count <= below_count_next;
      above_valid <= above_valid_next;
      above_band <= above_band_next;
      above_count <= above_count_next;
      error_high <= error_high_next;
      error_seen <= error_seen_next;
      retried <= retried_next;
      from_standby <= from_standby_next;
      manual <= manual_next;
      stby <= step_next == STANDBY;
      preset <= step_next == IDLE || step_next == PRESET_WAIT || step_next == TRIAL
                || step_next == RELEASE_HOLD || step_next == FAILED;
      div_rst <= !(step_next == TRIAL || step_next == ACQUIRE || step_next == LOCKED);
    end
  end

  // filter bypasses, from reset until SETTLE_CYCLES edges after it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle <= 1'b1;
      settle_timer <= '0;
    end else if (settle) begin
      settle <= settle_timer != SETTLE_CYCLES - 1;
      settle_timer <= settle_timer + 1'b1;
    end
  end

  // status
  assign busy = step == PRESET_WAIT || step == TRIAL || step == RELEASE_HOLD || step == RELEASE_DROP
                || step == STANDBY || step == WAKE;
  assign lock = step == LOCKED;
  assign cal_fail = step == FAILED;

  always_comb
    case (step)
      IDLE:                              state_code = CODE_IDLE;
      ACQUIRE:                           state_code = CODE_ACQUIRE;
      LOCKED:                            state_code = CODE_LOCKED;
      STANDBY, WAKE:                     state_code = CODE_STANDBY;
      FAILED:                            state_code = CODE_FAILED;
      default:                           state_code = CODE_SEARCH;
    endcase

endmodule
