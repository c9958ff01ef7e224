// =============================================================================
// rotor_regs.sv                   Register port on the reference clock
// =============================================================================

module rotor_regs
  import rotor_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // register port
  input  logic [4:0]            address,
  input  logic                  write,
  input  logic [7:0]            write_data,
  output logic [7:0]            read_data,

  // sequencer
  input  logic                  lock,
  input  logic                  loss_event,
  input  logic                  cal_fail,
  input  state_t                state,
  input  logic [3:0]            band,
  output logic                  restart,

  // fields
  output logic                  pd,
  output logic                  bypass,
  output logic [1:0]            rate,
  output logic                  band_override_en,
  output logic [3:0]            band_override,
  output logic [BANDS-1:0][3:0] pump_table,
  output logic                  loss_of_lock
);

  logic       pump_access;
  logic [3:0] pump_index;
  logic       write_ctrl;
  logic       write_override;
  logic       write_status;
  logic       write_pump;
  logic       ctrl_restarts;
  logic       override_restarts;

  assign pump_access    = address[4] == ADDR_PUMP_TABLE[4];
  assign pump_index     = address[3:0];
  assign write_ctrl     = write && (address == ADDR_CTRL);
  assign write_override = write && (address == ADDR_BAND_OVERRIDE);
  assign write_status   = write && (address == ADDR_STATUS);
  assign write_pump     = write && pump_access;

  // A change of pd, rate or the override restarts the sequence. A write
  // of bypass alone leaves the loop running.
  assign ctrl_restarts = (write_data[0]   != pd)
                      || (write_data[3:2] != rate)
                      || (write_data[4]   != band_override_en);

  assign override_restarts = band_override_en && (write_data[3:0] != band_override);

  // control fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd               <= 1'b1;
      bypass           <= 1'b0;
      rate             <= 2'd0;
      band_override_en <= 1'b0;
      band_override    <= 4'd0;
      restart          <= 1'b0;
    end else begin
      restart <= (write_ctrl && ctrl_restarts) || (write_override && override_restarts);

      if (write_ctrl) begin
        pd               <= write_data[0];
        bypass           <= write_data[1];
        rate             <= write_data[3:2];
        band_override_en <= write_data[4];
      end

      if (write_override)
        band_override <= write_data[3:0];
    end
  end

  // pump table
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < BANDS; i++)
        pump_table[i] <= PUMP_TABLE[4*i +: 4];
    end else if (write_pump) begin
      pump_table[pump_index] <= write_data[3:0];
    end
  end

  // sticky loss of lock, a set wins over a clearing write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      loss_of_lock <= 1'b0;
    else if (loss_event)
      loss_of_lock <= 1'b1;
    else if (write_status)
      loss_of_lock <= 1'b0;
  end

  // read mux
  always_comb begin
    read_data = 8'h00;
    if (pump_access) begin
      read_data[3:0] = pump_table[pump_index];
    end else begin
      case (address)
        ADDR_CTRL:          read_data[4:0] = {band_override_en, rate, bypass, pd};
        ADDR_BAND_OVERRIDE: read_data[3:0] = band_override;
        ADDR_STATUS:        read_data[5:0] = {state, cal_fail, loss_of_lock, lock};
        ADDR_BAND:          read_data[3:0] = band;
        default:            read_data      = 8'h00;
      endcase
    end
  end

endmodule
