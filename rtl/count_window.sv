// Count window

module count_window
  import controller_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  run,
  input  logic [COUNT_BITS-1:0] fdiv_count,
  output logic                  clear,
  output logic                  window,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  localparam int OPEN_FIRST = 1;
  localparam int OPEN_LAST = WINDOW;
  localparam int READ = WINDOW + READ_DELAY + 1;

  logic [PHASE_BITS-1:0] phase;

  // Clear for a cycle, open for WINDOW cycles, then read the held count
  // READ_DELAY cycles after closing. The count is not synchronised, because
  // it stops changing one fdiv period after the window closes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      clear <= 1'b1;
      window <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else if (!run) begin
      phase <= '0;
      clear <= 1'b1;
      window <= 1'b0;
      done <= 1'b0;
    end else begin
      phase <= (phase == READ) ? '0 : phase + 1'b1;
      clear <= (phase == READ);
      window <= (phase >= OPEN_FIRST && phase <= OPEN_LAST);
      done <= (phase == READ);
      if (phase == READ)
        count <= fdiv_count;
    end
  end

endmodule
