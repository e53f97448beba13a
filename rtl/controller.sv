// PLL controller

module controller
  import controller_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fdiv,
  input  logic       pflag,

  input  logic       sel,
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic [3:0] band,
  output logic [2:0] p,
  output logic [1:0] s,
  output logic [1:0] icp,
  output logic       stby,
  output logic       preset,
  output logic       div_rst,
  output logic       settle
);

  logic                  rst_sync_n;
  logic                  standby;
  logic                  auto_band;
  logic                  start;
  logic                  divider_written;
  logic                  busy;
  logic                  band_load;
  logic [3:0]            band_next;
  logic                  lost_set;
  logic                  lock;
  logic                  cal_fail;
  logic [2:0]            state_code;
  logic                  window_run;
  logic                  restart;
  logic                  count_clear;
  logic                  window_open;
  logic                  window_done;
  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] fdiv_count;
  logic                  lock_ready;
  logic                  lock_loss;

  reset_sync reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  registers bus (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .sel             (sel),
    .we              (we),
    .addr            (addr),
    .wdata           (wdata),
    .rdata           (rdata),
    .busy            (busy),
    .band_load       (band_load),
    .band_next       (band_next),
    .lost_set        (lost_set),
    .lock            (lock),
    .cal_fail        (cal_fail),
    .state_code      (state_code),
    .last_count      (window_count),
    .divider_written (divider_written),
    .standby         (standby),
    .auto_band       (auto_band),
    .start           (start),
    .program_count   (p),
    .swallow_count   (s),
    .band            (band),
    .icp             (icp)
  );

  sequencer control (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .start           (start),
    .auto_band       (auto_band),
    .standby_request (standby),
    .divider_written (divider_written),
    .band            (band),
    .window_done     (window_done),
    .window_count    (window_count),
    .lock_ready      (lock_ready),
    .lock_loss       (lock_loss),
    .window_run      (window_run),
    .restart         (restart),
    .band_load       (band_load),
    .band_next       (band_next),
    .lost_set        (lost_set),
    .busy            (busy),
    .lock            (lock),
    .cal_fail        (cal_fail),
    .state_code      (state_code),
    .stby            (stby),
    .preset          (preset),
    .div_rst         (div_rst),
    .settle          (settle)
  );

  count_window window (
    .clk        (ref_clk),
    .rst_n      (rst_sync_n),
    .run        (window_run),
    .fdiv_count (fdiv_count),
    .clear      (count_clear),
    .window     (window_open),
    .done       (window_done),
    .count      (window_count)
  );

  fdiv_counter counter (
    .fdiv   (fdiv),
    .clear  (count_clear),
    .window (window_open),
    .count  (fdiv_count)
  );

  lock_detector detector (
    .clk          (ref_clk),
    .rst_n        (rst_sync_n),
    .pflag        (pflag),
    .restart      (restart),
    .window_done  (window_done),
    .window_count (window_count),
    .ready        (lock_ready),
    .loss         (lock_loss)
  );

endmodule
