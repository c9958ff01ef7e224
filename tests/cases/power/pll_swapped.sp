* ==============================================================================
* pll.sp                           Split-supply case, two blocks and a wire
* ==============================================================================

.subckt pll in out en vdd vcc vss
xa    in mid en vdd vss           gate
xb    mid out vdd vcc vss         driver
cw    mid vss 5f
.ends pll
