* ==============================================================================
* post_cml_cells_short.sp            A transistor that lost its emitter pin
* ==============================================================================

.subckt pair inp inn outp outn tail vcc vss
Xq1 outn inp npn13G2 Nx=1
.ends pair
