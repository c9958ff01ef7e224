// =============================================================================
// logic_pkg_cut.sv                Package cut short inside a table
// =============================================================================

package small_pkg;
  localparam int         STARTUP_CYCLES = 64;
  localparam logic [15:0] PUMP_TABLE = {
    4'd4, 4'd3,
