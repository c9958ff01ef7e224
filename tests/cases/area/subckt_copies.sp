* ==============================================================================
* subckt_copies.sp                 Area case, m= on a subcircuit
* ==============================================================================

.subckt leaf a vss
Xc a vss cap_cmim w=2u l=3u
.ends leaf
.subckt bad a vss
Xu a vss leaf m=2
.ends bad
