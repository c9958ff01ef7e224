// =============================================================================
// rotor_meter.sv                  Reference cycles per 32 fb_div4 periods
// =============================================================================

module rotor_meter
  import rotor_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  clear,
  input  logic [COUNT_BITS-1:0] edges,
  output logic                  done,
  output logic [7:0]            count,
  output logic                  seen
);

  logic       started;
  logic [7:0] cycles;
  logic [6:0] periods;
  logic [7:0] cycles_next;
  logic [6:0] periods_next;

  assign cycles_next  = cycles + 8'd1;
  assign periods_next = periods + 7'(edges);

  // Windows run back to back from the first edge seen, so a window starts
  // on the cycle where the previous one ended.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done    <= 1'b0;
      count   <= '0;
      seen    <= 1'b0;
      started <= 1'b0;
      cycles  <= '0;
      periods <= '0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        seen    <= 1'b0;
        started <= 1'b0;
        cycles  <= '0;
        periods <= '0;
      end else if (!started) begin
        if (edges != '0) begin
          seen    <= 1'b1;
          started <= 1'b1;
          cycles  <= '0;
          periods <= 7'(edges) - 7'd1;
        end
      end else if (periods_next >= 7'(FINE_PERIODS)) begin
        done    <= 1'b1;
        count   <= cycles_next;
        cycles  <= '0;
        periods <= periods_next - 7'(FINE_PERIODS);
      end else if (cycles_next == 8'(FINE_CAP_CYCLES)) begin
        done    <= 1'b1;
        count   <= 8'(FINE_CAP_CYCLES);
        started <= 1'b0;
        cycles  <= '0;
        periods <= '0;
      end else begin
        cycles  <= cycles_next;
        periods <= periods_next;
      end
    end
  end

endmodule
