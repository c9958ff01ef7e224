* ==============================================================================
* garbled_value.sp                 Area case, a value with a stray letter
* ==============================================================================

.subckt bad a vss
Xc a vss cap_cmim w=2q l=3u
.ends bad
