package small_pkg;
  localparam int         STARTUP_CYCLES = 6x4;
endpackage
