* ==============================================================================
* known.sp                         Area reader case with a hand-computed sum
* ==============================================================================

.subckt leaf a vss
Xc    a vss cap_cmim w=2u l=3u m=3
.ends leaf

.subckt known a b vss
Xm1   a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=2 ad=0.8p as=1.2p pd=5u ps=6u
Xc1   a vss cap_cmim w=10u l=5u
Xr1   a b vss rppd w=1u l=20u
Xr2   a b vss rsil w=0.5u l=8u
Xq1   a b vss vss npn13G2 Nx=2
Xu1   a vss leaf
Xu2   b vss leaf
Xg1   b a a vss sg13g2_inv_1
Cw    a vss 5f
.ends known
