* ==============================================================================
* no_diffusion.sp                  Area case, a MOS without its drain area
* ==============================================================================

.subckt bad a vss
Xm a a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bad
