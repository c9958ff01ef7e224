* ==============================================================================
* netlist_garbled.sp                 An instance line that lost its cell name
* ==============================================================================

.subckt pair inp inn outp outn tail vcc vss
Xq1 w=1u l=1u
.ends pair
