* ==============================================================================
* cells.sp                         Blocks of the split-supply case
* ==============================================================================

.subckt gate in out en vdd vss
xn    out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends gate

.subckt driver in out vcc vdd vss
xn    out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends driver
