// =============================================================================
// logic_pkg_small.sv              Known values for the package reader
// =============================================================================

package small_pkg;
  localparam int         STARTUP_CYCLES = 64;  // start-up
  localparam real        F_REF          = 125.0e6;
  localparam logic [7:0] MASK           = 8'h3C;
  localparam logic [15:0] PUMP_TABLE = {
    4'd4, 4'd3,
    4'd2, 4'd1
  };
endpackage
