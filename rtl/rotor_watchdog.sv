// =============================================================================
// rotor_watchdog.sv               Reference loss watchdog, fb_div4 domain
// =============================================================================

module rotor_watchdog
  import rotor_pkg::*;
(
  input  logic                  fb_div4,
  input  logic                  rst_n,
  input  logic [COUNT_BITS-1:0] ref_gray,
  output logic                  trip
);

  logic [COUNT_BITS-1:0] ref_gray_last;
  logic [2:0]            idle_periods;

  always_ff @(posedge fb_div4 or negedge rst_n) begin
    if (!rst_n) begin
      ref_gray_last <= '0;
      idle_periods  <= '0;
      trip          <= 1'b0;
    end else begin
      ref_gray_last <= ref_gray;

      if (ref_gray != ref_gray_last) begin
        idle_periods <= '0;
        trip         <= 1'b0;
      end else if (idle_periods != 3'(WATCHDOG_PERIODS)) begin
        idle_periods <= idle_periods + 3'd1;
        trip         <= idle_periods == 3'(WATCHDOG_PERIODS - 1);
      end
    end
  end

endmodule
