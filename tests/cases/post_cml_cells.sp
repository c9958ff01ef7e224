* ==============================================================================
* post_cml_cells.sp                  Two small cells for the netlist reader
* ==============================================================================

.subckt pair inp inn outp outn tail vcc vss
Xq1 outn inp tail vss npn13G2 Nx=1
Xq2 outp inn tail
+ vss npn13G2 Nx=1
Xm1 tail bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail source
Xm2 bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xr1 vcc outp vss rppd w=1u l=5u
Xr2 vcc outn vss rppd w=1u l=5u
C1 outp vss 2f
.ends pair

.subckt level in out vdd vss
Xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends level
