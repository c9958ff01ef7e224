// =============================================================================
// rotor_seq.sv                    Start-up, band search and lock sequencer
// =============================================================================

module rotor_seq
  import rotor_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // registers
  input  logic                  pd,
  input  logic [1:0]            rate,
  input  logic                  restart,
  input  logic                  band_override_en,
  input  logic [3:0]            band_override,
  input  logic [BANDS-1:0][3:0] pump_table,

  // measurements
  input  logic                  trip,
  input  logic [COUNT_BITS-1:0] edges,
  input  logic                  meter_done,
  input  logic [7:0]            meter_count,
  input  logic                  meter_seen,
  input  logic                  lock_met,
  input  logic                  loss,

  // loop and status
  output state_t                state,
  output logic [3:0]            band,
  output logic [3:0]            icode,
  output logic                  preset,
  output logic                  lock,
  output logic                  cal_fail,
  output logic                  loss_event,
  output logic                  meter_clear,
  output logic                  lock_run
);

  localparam logic [3:0] MIDDLE_BAND = 4'(BANDS / 2);
  localparam logic [3:0] LAST_BAND   = 4'(BANDS - 1);

  logic [CYCLE_BITS-1:0] timer;
  logic [1:0]            step;
  logic [6:0]            coarse_periods;
  logic [6:0]            coarse_next;
  logic                  coarse_started;
  logic                  neighbour;
  logic [3:0]            first_band;
  logic [7:0]            first_count;
  logic                  trip_last;
  logic                  trip_rise;
  logic                  settled;
  logic                  retained;
  logic [1:0]            retained_rate;

  logic                  fine_end;
  logic [3:0]            kept_band;
  logic [7:0]            kept_count;
  logic                  kept_out_of_reach;

  function automatic logic [7:0] distance(input logic [7:0] count);
    return (count >= 8'(FINE_TARGET)) ? count - 8'(FINE_TARGET) : 8'(FINE_TARGET) - count;
  endfunction

  assign trip_rise   = trip && !trip_last;
  // An fb_div4 edge reaches the edge count two reference edges late, so
  // after the settling cycles only edges of the new band are counted.
  assign settled     = timer >= CYCLE_BITS'(BAND_SETTLE_CYCLES);
  assign coarse_next = coarse_periods + 7'(edges);
  assign lock_run    = (state == ACQUIRE) || (state == LOCKED);
  assign meter_clear = !(lock_run || (state == FINE && settled));

  // Kept band of the last pair. The first count ends the search when the
  // neighbour across the target lies outside the bands.
  always_comb begin
    fine_end   = 1'b0;
    kept_band  = band;
    kept_count = meter_count;

    if (state == FINE && settled && meter_done) begin
      if (!neighbour) begin
        fine_end = (meter_count < 8'(FINE_TARGET)) ? (band == LAST_BAND) : (band == 4'd0);
      end else begin
        fine_end = 1'b1;
        if (distance(meter_count) >= distance(first_count)) begin
          kept_band  = first_band;
          kept_count = first_count;
        end
      end
    end

    kept_out_of_reach = (kept_band == 4'd0      && kept_count > 8'(END_SLOW_COUNT))
                     || (kept_band == LAST_BAND && kept_count < 8'(END_FAST_COUNT));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= POWER_DOWN;
      timer          <= '0;
      step           <= '0;
      coarse_periods <= '0;
      coarse_started <= 1'b0;
      neighbour      <= 1'b0;
      first_band     <= '0;
      first_count    <= '0;
      trip_last      <= 1'b0;
      retained       <= 1'b0;
      retained_rate  <= '0;
      band           <= '0;
      icode          <= '0;
      preset         <= 1'b1;
      lock           <= 1'b0;
      cal_fail       <= 1'b0;
      loss_event     <= 1'b0;
    end else begin
      trip_last  <= trip;
      loss_event <= 1'b0;

      if (state != LOCKED && state != FAILED && state != POWER_DOWN)
        timer <= timer + 1'b1;

      // power-down
      if (pd) begin
        state    <= POWER_DOWN;
        timer    <= '0;
        icode    <= '0;
        preset   <= 1'b1;
        lock     <= 1'b0;
        cal_fail <= 1'b0;

      // restart from start-up
      end else if (restart || trip_rise || state == POWER_DOWN) begin
        state      <= STARTUP;
        timer      <= '0;
        icode      <= '0;
        preset     <= 1'b1;
        lock       <= 1'b0;
        cal_fail   <= 1'b0;
        loss_event <= trip_rise;
        if (trip_rise)
          retained <= 1'b0;

      end else begin
        case (state)

          // A band that has locked is acquired again at the same rate with no
          // search, because the last two fine counts can tie and a new search
          // would then keep either band by the ring's phase. A loss of lock, a
          // trip or a timeout of that acquisition clears it.
          STARTUP: begin
            if (timer == CYCLE_BITS'(STARTUP_CYCLES - 1)) begin
              timer <= '0;
              if (band_override_en) begin
                state    <= ACQUIRE;
                band     <= band_override;
                icode    <= pump_table[band_override];
                preset   <= 1'b0;
                retained <= 1'b0;
              end else if (retained && retained_rate == rate) begin
                // Read through kept_band, which equals band here, so that
                // both releases share one mux of the pump table.
                state  <= ACQUIRE;
                icode  <= pump_table[kept_band];
                preset <= 1'b0;
              end else begin
                retained       <= 1'b0;
                state          <= COARSE;
                band           <= MIDDLE_BAND;
                step           <= '0;
                coarse_periods <= '0;
                coarse_started <= 1'b0;
              end
            end
          end

          // Coarse steps of 4, 2 and 1 bands. The window opens on an fb_div4
          // edge, so it holds 16 periods exactly when the band is on or above
          // the target, and with no edge at all the band counts as slow.
          COARSE: begin
            if (settled && !coarse_started && edges != '0) begin
              coarse_started <= 1'b1;
              coarse_periods <= 7'(edges) - 7'd1;
              timer          <= CYCLE_BITS'(BAND_SETTLE_CYCLES + 1);
            end else if (coarse_started) begin
              coarse_periods <= coarse_next;
            end

            if (timer == CYCLE_BITS'(BAND_SETTLE_CYCLES + COARSE_CYCLES)) begin
              timer          <= '0;
              coarse_started <= 1'b0;
              coarse_periods <= '0;

              if (coarse_started && coarse_next >= 7'(COARSE_PERIODS))
                band <= band + (4'd4 >> step);
              else
                band <= band - (4'd4 >> step);

              if (step == 2'd2) begin
                state     <= FINE;
                neighbour <= 1'b0;
              end else begin
                step <= step + 2'd1;
              end
            end
          end

          // fine count of a band, then of its neighbour across the target
          FINE: begin
            if (fine_end) begin
              band  <= kept_band;
              timer <= '0;
              if (kept_out_of_reach) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state  <= ACQUIRE;
                icode  <= pump_table[kept_band];
                preset <= 1'b0;
              end
            end else if (settled && meter_done) begin
              first_band  <= band;
              first_count <= meter_count;
              neighbour   <= 1'b1;
              timer       <= '0;
              band        <= (meter_count < 8'(FINE_TARGET)) ? band + 4'd1 : band - 4'd1;
            end else if (!meter_seen && timer == CYCLE_BITS'(BAND_SETTLE_CYCLES + FINE_CAP_CYCLES)) begin
              state    <= FAILED;
              cal_fail <= 1'b1;
            end
          end

          ACQUIRE: begin
            if (lock_met) begin
              state         <= LOCKED;
              lock          <= 1'b1;
              retained      <= !band_override_en;
              retained_rate <= rate;
            end else if (timer == CYCLE_BITS'(LOCK_TIMEOUT_CYCLES - 1)) begin
              icode  <= '0;
              preset <= 1'b1;
              timer  <= '0;
              // a retained band falls back to the search
              if (retained) begin
                state    <= STARTUP;
                retained <= 1'b0;
              end else begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end
            end
          end

          // Lock can be lost with vctrl at either end of its range, so the
          // search waits in start-up until the preset has brought vctrl back.
          LOCKED: begin
            if (loss) begin
              state      <= STARTUP;
              retained   <= 1'b0;
              timer      <= '0;
              icode      <= '0;
              preset     <= 1'b1;
              lock       <= 1'b0;
              loss_event <= 1'b1;
            end
          end

          default: ;

        endcase
      end
    end
  end

endmodule
