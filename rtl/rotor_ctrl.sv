// =============================================================================
// rotor_ctrl.sv                   Rotor-stack control logic
// =============================================================================

module rotor_ctrl
  import rotor_pkg::*;
(
  // clocks and reset
  input  logic       ref_clk,
  input  logic       fb_div4,
  input  logic       rst_n,

  // detector
  input  logic       in_window,

  // register port
  input  logic [4:0] reg_address,
  input  logic       reg_write,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,

  // loop
  output logic [3:0] band,
  output logic [3:0] icode,
  output logic       preset,
  output logic       hold,
  output logic [1:0] mod,
  output logic       pd,
  output logic       bypass,

  // status
  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_fail
);

  // ---------------------------------------------------------------------------
  // Signals
  // ---------------------------------------------------------------------------

  logic                  fb_rst_n;

  logic [COUNT_BITS-1:0] fb_gray;
  logic [COUNT_BITS-1:0] fb_gray_ref;
  logic [COUNT_BITS-1:0] fb_count_ref;
  logic [COUNT_BITS-1:0] fb_count_last;
  logic [COUNT_BITS-1:0] fb_edges;

  logic [COUNT_BITS-1:0] ref_gray;
  logic [COUNT_BITS-1:0] ref_gray_fb;
  logic                  trip;
  logic                  trip_ref;

  logic                  in_window_ref;

  logic [1:0]            rate;
  logic                  band_override_en;
  logic [3:0]            band_override;
  logic [BANDS-1:0][3:0] pump_table;
  logic                  restart;
  logic                  loss_of_lock_reg;

  state_t                state;
  logic                  seq_preset;
  logic                  seq_lock;
  logic                  loss_event;
  logic                  meter_clear;
  logic                  meter_done;
  logic [7:0]            meter_count;
  logic                  meter_seen;
  logic                  lock_run;
  logic                  lock_met;
  logic                  loss;

  // ---------------------------------------------------------------------------
  // Reset of the fb_div4 domain
  // ---------------------------------------------------------------------------

  // Asserted with rst_n and released on the second fb_div4 edge after it, so
  // the release reaches the domain's flops as a path timed on fb_div4. While
  // fb_div4 is stopped the domain stays in reset.
  rotor_sync #(.WIDTH(1)) u_fb_reset_sync (
    .clk   (fb_div4),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (fb_rst_n)
  );

  // ---------------------------------------------------------------------------
  // fb_div4 edge count into the reference domain
  // ---------------------------------------------------------------------------

  rotor_gray_count #(.WIDTH(COUNT_BITS)) u_fb_count (
    .clk   (fb_div4),
    .rst_n (fb_rst_n),
    .gray  (fb_gray)
  );

  rotor_sync #(.WIDTH(COUNT_BITS)) u_fb_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (fb_gray),
    .q     (fb_gray_ref)
  );

  assign fb_count_ref = gray_to_binary(fb_gray_ref);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      fb_count_last <= '0;
    else
      fb_count_last <= fb_count_ref;
  end

  assign fb_edges = fb_count_ref - fb_count_last;

  // ---------------------------------------------------------------------------
  // Reference watchdog in the fb_div4 domain
  // ---------------------------------------------------------------------------

  rotor_gray_count #(.WIDTH(COUNT_BITS)) u_ref_count (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .gray  (ref_gray)
  );

  rotor_sync #(.WIDTH(COUNT_BITS)) u_ref_sync (
    .clk   (fb_div4),
    .rst_n (fb_rst_n),
    .d     (ref_gray),
    .q     (ref_gray_fb)
  );

  rotor_watchdog u_watchdog (
    .fb_div4  (fb_div4),
    .rst_n    (fb_rst_n),
    .ref_gray (ref_gray_fb),
    .trip     (trip)
  );

  rotor_sync #(.WIDTH(1)) u_trip_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (trip),
    .q     (trip_ref)
  );

  // ---------------------------------------------------------------------------
  // Detector window
  // ---------------------------------------------------------------------------

  rotor_sync #(.WIDTH(1)) u_window_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (in_window),
    .q     (in_window_ref)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  rotor_regs u_regs (
    .clk              (ref_clk),
    .rst_n            (rst_n),
    .address          (reg_address),
    .write            (reg_write),
    .write_data       (reg_write_data),
    .read_data        (reg_read_data),
    .lock             (seq_lock && !trip_ref),
    .loss_event       (loss_event),
    .cal_fail         (cal_fail),
    .state            (state),
    .band             (band),
    .restart          (restart),
    .pd               (pd),
    .bypass           (bypass),
    .rate             (rate),
    .band_override_en (band_override_en),
    .band_override    (band_override),
    .pump_table       (pump_table),
    .loss_of_lock     (loss_of_lock_reg)
  );

  // ---------------------------------------------------------------------------
  // Sequencer and lock detector
  // ---------------------------------------------------------------------------

  rotor_seq u_seq (
    .clk              (ref_clk),
    .rst_n            (rst_n),
    .pd               (pd),
    .rate             (rate),
    .restart          (restart),
    .band_override_en (band_override_en),
    .band_override    (band_override),
    .pump_table       (pump_table),
    .trip             (trip_ref),
    .edges            (fb_edges),
    .meter_done       (meter_done),
    .meter_count      (meter_count),
    .meter_seen       (meter_seen),
    .lock_met         (lock_met),
    .loss             (loss),
    .state            (state),
    .band             (band),
    .icode            (icode),
    .preset           (seq_preset),
    .lock             (seq_lock),
    .cal_fail         (cal_fail),
    .loss_event       (loss_event),
    .meter_clear      (meter_clear),
    .lock_run         (lock_run)
  );

  rotor_meter u_meter (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .clear (meter_clear),
    .edges (fb_edges),
    .done  (meter_done),
    .count (meter_count),
    .seen  (meter_seen)
  );

  rotor_lock u_lock (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .run        (lock_run),
    .in_window  (in_window_ref),
    .count_done (meter_done),
    .count      (meter_count),
    .lock_met   (lock_met),
    .loss       (loss)
  );

  // ---------------------------------------------------------------------------
  // Divider modulus
  // ---------------------------------------------------------------------------

  // The modulus follows rate only while the preset is already asserted, so
  // the divider never changes under a running pump.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      mod <= 2'd0;
    else if (seq_preset)
      mod <= 2'(MODULUS[6*rate +: 6] / 6'd4 - 6'd5);
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // The watchdog acts on the outputs directly, because the reference domain
  // has no clock while the reference is lost.
  assign preset       = seq_preset || trip;
  assign hold         = seq_preset || trip;
  assign lock         = seq_lock && !trip;
  assign loss_of_lock = loss_of_lock_reg || trip;

endmodule
