* ==============================================================================
* top.sp                           Area estimate case, one block of each kind
* ==============================================================================

.subckt ring a vss
Xc    a vss cap_cmim w=10u l=10u
.ends ring

.subckt filter a vss
Xc    a vss cap_cmim w=20u l=20u
.ends filter

.subckt pump a vss
Xr    a vss vss rppd w=2u l=50u
.ends pump

.subckt pfd a vdd vss
Xg    a a vdd vss sg13g2_inv_1
.ends pfd

.subckt pll a vdd vss
Xring a vss ring
Xlf   a vss filter
Xcp   a vss pump
Xpfd  a vdd vss pfd
.ends pll
