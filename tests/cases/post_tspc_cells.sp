* ==============================================================================
* post_tspc_cells.sp                 Nested cells for the MOS flattener
* ==============================================================================

.subckt inv y a vdd vss
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn y a vss
+ vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inv

.subckt buf2 out in vdd vss
Xi1 mid in vdd vss inv
Xi2 out mid vdd gnd inv
.ends buf2

.subckt three y a vdd vss
Xn y a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends three

.subckt misfit y a vdd vss
Xi1 y a vdd inv
.ends misfit

.subckt orphan y a vdd vss
Xi1 y a vdd vss nowhere
.ends orphan
