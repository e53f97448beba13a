// Controller constants

package controller_pkg;

  // count window, in reference cycles
  localparam int WINDOW = 32;
  localparam int READ_DELAY = 4;

  // The count saturates below 4 W and must fit the 8-bit count register, so
  // WINDOW can be raised up to 64.
  localparam int COUNT_BITS = $clog2(4 * WINDOW);
  localparam int PHASE_BITS = $clog2(WINDOW + READ_DELAY + 2);

  // settling and lock timing, in reference cycles
  localparam int TRIAL_SETTLE = 8;
  localparam int PRESET_SETTLE = 8;

  // The prescaler has no reset of its own and reaches its reset state only
  // after two ring edges with div_rst high. The ring stops in standby, so
  // div_rst stays high for WAKE_CYCLES after stby falls; one cycle leaves
  // about 20 ring cycles once the ring has restarted.
  localparam int WAKE_CYCLES = 1;

  // The bias starts within about 1 us of power-up. settle holds the filter
  // bypasses closed for SETTLE_CYCLES edges after reset (2.56 us, over twice
  // that), so that the filters take the level of a started bias.
  localparam int SETTLE_CYCLES = 64;

  localparam int LOCK_TIMEOUT = 256;
  localparam int CLEAN_CYCLES = 32;
  localparam int LOSS_SPAN = 8;
  localparam int LOSS_HIGHS = 4;

  // register addresses
  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_DIVIDER = 3'd1;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_PUMP = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;
  localparam logic [2:0] ADDR_COUNT = 3'd5;

  // reset values
  localparam logic [2:0] PROGRAM_RESET = 3'd6;
  localparam logic [1:0] SWALLOW_RESET = 2'd1;
  localparam logic [3:0] BAND_RESET = 4'd8;
  localparam logic [1:0] PUMP_RESET = 2'd1;

  // modulus limits, N = 4P + S
  localparam int MODULUS_MIN = 20;
  localparam int MODULUS_MAX = 30;

  // state codes in the status register
  localparam logic [2:0] CODE_IDLE = 3'd0;
  localparam logic [2:0] CODE_SEARCH = 3'd1;
  localparam logic [2:0] CODE_ACQUIRE = 3'd2;
  localparam logic [2:0] CODE_LOCKED = 3'd3;
  localparam logic [2:0] CODE_STANDBY = 3'd4;
  localparam logic [2:0] CODE_FAILED = 3'd5;

endpackage
