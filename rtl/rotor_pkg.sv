// =============================================================================
// rotor_pkg.sv                    Search, lock and pump constants
// =============================================================================

package rotor_pkg;

  // ---------------------------------------------------------------------------
  // Loop
  // ---------------------------------------------------------------------------

  localparam real F_REF = 125.0e6;
  localparam real T_REF = 8.0e-9;

  // rate code to feedback modulus, TSPC modulus is N / 4, rate 3 first
  localparam int         BANDS   = 16;
  localparam logic [23:0] MODULUS = {6'd32, 6'd28, 6'd24, 6'd20};

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // Power-up and every loss of lock wait this long under the preset. It is
  // 1.7 time constants of (R + R_preset) * C1 at slow, because 64 cycles left
  // vctrl far enough from vdd/2 after a loss at the top to misread band 8.
  localparam int STARTUP_CYCLES      = 192;
  localparam int COARSE_PERIODS      = 16;
  localparam int COARSE_CYCLES       = 64;
  localparam int FINE_PERIODS        = 32;
  localparam int FINE_TARGET         = 128;
  localparam int FINE_CAP_CYCLES     = 150;
  localparam int LOCK_TIMEOUT_CYCLES = 500;
  localparam int END_SLOW_COUNT      = 140;
  localparam int END_FAST_COUNT      = 112;

  localparam int BAND_SETTLE_CYCLES  = 2;

  // ---------------------------------------------------------------------------
  // Lock detection
  // ---------------------------------------------------------------------------

  localparam int LOCK_CYCLES      = 64;
  localparam int LOCK_COUNT_TOL   = 1;
  localparam int LOSS_CYCLES      = 4;
  localparam int LOSS_COUNT_TOL   = 2;
  localparam int WATCHDOG_PERIODS = 4;

  // ---------------------------------------------------------------------------
  // Pump table
  // ---------------------------------------------------------------------------

  // Register reset value, band 15 first. Icarus takes no array parameters,
  // so the table is a flat vector with band i at bits 4i+3:4i.
  localparam logic [4*BANDS-1:0] PUMP_TABLE = {
    4'd9, 4'd5, 4'd9, 4'd8, 4'd9, 4'd9, 4'd9, 4'd9,
    4'd8, 4'd7, 4'd9, 4'd8, 4'd9, 4'd8, 4'd9, 4'd10
  };

  // ---------------------------------------------------------------------------
  // Widths and encodings
  // ---------------------------------------------------------------------------

  localparam int COUNT_BITS = 4;   // Gray counts across the two clocks
  localparam int CYCLE_BITS = 9;   // reference cycle timer, up to the lock timeout

  typedef enum logic [2:0] {
    POWER_DOWN = 3'd0,
    STARTUP    = 3'd1,
    COARSE     = 3'd2,
    FINE       = 3'd3,
    ACQUIRE    = 3'd4,
    LOCKED     = 3'd5,
    FAILED     = 3'd6
  } state_t;

  // register addresses
  localparam logic [4:0] ADDR_CTRL          = 5'h00;
  localparam logic [4:0] ADDR_BAND_OVERRIDE = 5'h01;
  localparam logic [4:0] ADDR_STATUS        = 5'h02;
  localparam logic [4:0] ADDR_BAND          = 5'h03;
  localparam logic [4:0] ADDR_PUMP_TABLE    = 5'h10;

  function automatic logic [COUNT_BITS-1:0] binary_to_gray(input logic [COUNT_BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] value);
    logic [COUNT_BITS-1:0] result;
    result[COUNT_BITS-1] = value[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

endpackage
