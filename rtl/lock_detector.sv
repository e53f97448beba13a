// Lock detector

module lock_detector
  import controller_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  pflag,
  input  logic                  restart,
  input  logic                  window_done,
  input  logic [COUNT_BITS-1:0] window_count,
  output logic                  ready,
  output logic                  loss
);

  logic                 pflag_meta;
  logic                 pflag_sync;
  logic [$clog2(CLEAN_CYCLES + 1)-1:0] clean;
  logic [LOSS_SPAN-1:0] history;
  logic                 count_good;
  logic [3:0]           highs;
  logic                 window_good;

  // synchronise pflag, which also changes after fdiv edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pflag_meta <= 1'b0;
      pflag_sync <= 1'b0;
    end else begin
      pflag_meta <= pflag;
      pflag_sync <= pflag_meta;
    end
  end

  assign window_good = (window_count >= WINDOW - 1) && (window_count <= WINDOW + 1);

  // count clean cycles, keep the last LOSS_SPAN samples
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean <= '0;
      history <= '0;
    end else if (restart) begin
      clean <= '0;
      history <= '0;
    end else begin
      history <= {history[LOSS_SPAN-2:0], pflag_sync};
      if (pflag_sync)
        clean <= '0;
      else if (clean != CLEAN_CYCLES)
        clean <= clean + 1'b1;
    end
  end

  // judge the last count window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count_good <= 1'b0;
    else if (restart)
      count_good <= 1'b0;
    else if (window_done)
      count_good <= window_good;
  end

  always_comb begin
    highs = '0;
    for (int index = 0; index < LOSS_SPAN; index++)
      highs = highs + {3'b000, history[index]};
  end

  assign ready = (clean == CLEAN_CYCLES) && count_good;
  assign loss = (highs >= LOSS_HIGHS) || (window_done && !window_good);

endmodule
