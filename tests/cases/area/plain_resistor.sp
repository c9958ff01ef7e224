* ==============================================================================
* plain_resistor.sp                Area case, a plain resistor
* ==============================================================================

.subckt bad a vss
R1 a vss 1k
.ends bad
