// =============================================================================
// rotor_lock.sv                   Lock and loss-of-lock detector
// =============================================================================

module rotor_lock
  import rotor_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       in_window,
  input  logic       count_done,
  input  logic [7:0] count,
  output logic       lock_met,
  output logic       loss
);

  logic [6:0] high_cycles;
  logic [2:0] low_cycles;
  logic       count_near;
  logic       count_off;
  logic [7:0] distance;

  assign distance = (count >= 8'(FINE_TARGET)) ? count - 8'(FINE_TARGET)
                                               : 8'(FINE_TARGET) - count;

  // window runs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_cycles <= '0;
      low_cycles  <= '0;
    end else if (!run) begin
      high_cycles <= '0;
      low_cycles  <= '0;
    end else if (in_window) begin
      low_cycles <= '0;
      if (high_cycles != 7'(LOCK_CYCLES))
        high_cycles <= high_cycles + 7'd1;
    end else begin
      high_cycles <= '0;
      if (low_cycles != 3'(LOSS_CYCLES))
        low_cycles <= low_cycles + 3'd1;
    end
  end

  // last running count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_near <= 1'b0;
      count_off  <= 1'b0;
    end else if (!run) begin
      count_near <= 1'b0;
      count_off  <= 1'b0;
    end else if (count_done) begin
      count_near <= distance <= 8'(LOCK_COUNT_TOL);
      count_off  <= distance >= 8'(LOSS_COUNT_TOL);
    end
  end

  assign lock_met = (high_cycles == 7'(LOCK_CYCLES)) && count_near;
  assign loss     = (low_cycles == 3'(LOSS_CYCLES)) || count_off;

endmodule
