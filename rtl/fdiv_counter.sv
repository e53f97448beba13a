// Divided-clock counter

module fdiv_counter
  import controller_pkg::*;
(
  input  logic                  fdiv,
  input  logic                  clear,
  input  logic                  window,
  output logic [COUNT_BITS-1:0] count
);

  logic armed;

  // Sample the window on fdiv before counting with it, so that a window edge
  // near an fdiv edge can only move the count by one. The clear comes from a
  // reference flop and is asynchronous here, so a stopped fdiv still empties
  // the count.
  always_ff @(posedge fdiv or posedge clear) begin
    if (clear) begin
      armed <= 1'b0;
      count <= '0;
    end else begin
      armed <= window;
      if (armed && count != {COUNT_BITS{1'b1}})
        count <= count + 1'b1;
    end
  end

endmodule
