// =============================================================================
// logic_pkg_garbled.sv            Package with a value that is not a number
// =============================================================================

package small_pkg;
  localparam int         STARTUP_CYCLES = 6x4;
endpackage
