// Register block

module registers
  import controller_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // host bus
  input  logic                  sel,
  input  logic                  we,
  input  logic [2:0]            addr,
  input  logic [7:0]            wdata,
  output logic [7:0]            rdata,

  // sequencer
  input  logic                  busy,
  input  logic                  band_load,
  input  logic [3:0]            band_next,
  input  logic                  lost_set,
  input  logic                  lock,
  input  logic                  cal_fail,
  input  logic [2:0]            state_code,
  input  logic [COUNT_BITS-1:0] last_count,
  output logic                  divider_written,

  // settings
  output logic                  standby,
  output logic                  auto_band,
  output logic                  start,
  output logic [2:0]            program_count,
  output logic [1:0]            swallow_count,
  output logic [3:0]            band,
  output logic [1:0]            icp
);

  logic       write;
  logic       read;
  logic [2:0] new_program;
  logic [1:0] new_swallow;
  logic [4:0] new_modulus;
  logic       divider_valid;
  logic       divider_accept;
  logic       band_accept;
  logic       refused;
  logic       lost;
  logic       cfg_err;

  assign write = sel && we;
  assign read = sel && !we;

  // check a divider write
  assign new_program = wdata[2:0];
  assign new_swallow = wdata[4:3];
  assign new_modulus = {new_program, 2'b00} + {3'b000, new_swallow};
  assign divider_valid = (new_modulus >= MODULUS_MIN) && (new_modulus <= MODULUS_MAX)
                         && ({1'b0, new_swallow} < new_program);
  assign divider_accept = write && addr == ADDR_DIVIDER && divider_valid && !busy;
  assign divider_written = divider_accept;

  // a band write loses to the sequencer's own band load
  assign band_accept = write && addr == ADDR_BAND && !busy && !band_load;
  assign refused = write && ((addr == ADDR_DIVIDER && !divider_accept)
                             || (addr == ADDR_BAND && !band_accept));

  // settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      standby <= 1'b0;
      auto_band <= 1'b1;
      start <= 1'b0;
      program_count <= PROGRAM_RESET;
      swallow_count <= SWALLOW_RESET;
      band <= BAND_RESET;
      icp <= PUMP_RESET;
    end else begin
      if (write && addr == ADDR_CONTROL) begin
        standby <= wdata[0];
        auto_band <= wdata[1];
        start <= wdata[2];
      end
      if (divider_accept) begin
        program_count <= new_program;
        swallow_count <= new_swallow;
      end
      if (band_load)
        band <= band_next;
      else if (band_accept)
        band <= wdata[3:0];
      if (write && addr == ADDR_PUMP)
        icp <= wdata[1:0];
    end
  end

  // sticky status bits, cleared by a status read unless set again
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost <= 1'b0;
      cfg_err <= 1'b0;
    end else begin
      lost <= lost_set || (lost && !(read && addr == ADDR_STATUS));
      cfg_err <= refused || (cfg_err && !(read && addr == ADDR_STATUS));
    end
  end

  // read data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata <= '0;
    else if (read)
      case (addr)
        ADDR_CONTROL: rdata <= {5'b0, start, auto_band, standby};
        ADDR_DIVIDER: rdata <= {3'b0, swallow_count, program_count};
        ADDR_BAND:    rdata <= {4'b0, band};
        ADDR_PUMP:    rdata <= {6'b0, icp};
        ADDR_STATUS:  rdata <= {1'b0, state_code, cfg_err, cal_fail, lost, lock};
        ADDR_COUNT:   rdata <= 8'(last_count);
        default:      rdata <= '0;
      endcase
  end

endmodule
