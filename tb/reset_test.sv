// Controller reset test

`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUTS = 9;
  localparam real PERIOD = 40.0;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fdiv = 1'b0;
  logic       pflag;
  logic       sel;
  logic       we;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [2:0] p;
  logic [1:0] s;
  logic [1:0] icp;
  logic       stby;
  logic       preset;
  logic       div_rst;
  logic       settle;

  logic [OUTPUTS-1:0] unknown = '0;
  int                 checks = 0;
  bit                 divide = 1'b0;

  controller dut (.*);

  always #(PERIOD / 2) ref_clk = !ref_clk;

  // a divided clock near 26 MHz while the search runs
  always begin
    #19.0;
    if (divide) fdiv = !fdiv;
  end

  // mark every output that holds an unknown bit
  task automatic check(input string when);
    logic [OUTPUTS-1:0] found;
    found = {$isunknown(rdata), $isunknown(band), $isunknown(p), $isunknown(s),
             $isunknown(icp), $isunknown(stby), $isunknown(preset), $isunknown(div_rst),
             $isunknown(settle)};
    checks++;
    if (found != '0 && (found & ~unknown) != '0)
      $display("# unknown output at %0t ns (%s): rdata %b band %b p %b s %b icp %b stby %b preset %b div_rst %b settle %b",
               $time, when, rdata, band, p, s, icp, stby, preset, div_rst, settle);
    unknown |= found;
  endtask

  task automatic run_cycles(input int cycles, input string when);
    repeat (cycles) begin
      @(negedge ref_clk);
      check(when);
    end
  endtask

  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    sel = 1'b1;
    we = 1'b1;
    addr = where;
    wdata = value;
    @(negedge ref_clk);
    sel = 1'b0;
    we = 1'bx;
    addr = 'x;
    wdata = 'x;
  endtask

  initial begin
    // power up in reset, with the idle bus lines and pflag unknown
    $display("# reset at power-up, idle bus and pflag unknown, fdiv stopped");
    rst_n = 1'b0;
    sel = 1'b0;
    we = 1'bx;
    addr = 'x;
    wdata = 'x;
    pflag = 1'bx;
    #1;
    check("power-up reset");
    run_cycles(4, "power-up reset");
    #3 rst_n = 1'b1;
    run_cycles(80, "after power-up reset, through settle");

    // start a search, then reset in the middle of it
    $display("# reset in the middle of a band search");
    pflag = 1'b0;
    divide = 1'b1;
    write(3'd0, 8'b0000_0110);
    run_cycles(100, "band search");
    #7 rst_n = 1'b0;
    #1;
    check("reset during search");
    run_cycles(4, "reset during search");
    #3 rst_n = 1'b1;
    run_cycles(80, "after reset during search, through settle");

    // read every register once
    $display("# register reads after reset");
    for (int where = 0; where < 8; where++) begin
      @(negedge ref_clk);
      sel = 1'b1;
      we = 1'b0;
      addr = where[2:0];
      @(negedge ref_clk);
      sel = 1'b0;
      check("register read");
    end
    run_cycles(4, "after register reads");

    $display("# %0d checks of %0d outputs", checks, OUTPUTS);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
