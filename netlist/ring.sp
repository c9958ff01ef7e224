* ==============================================================================
* ring.sp                          Three-stage interpolating HBT ring, 16 bands
* ==============================================================================

* ------------------------------------------------------------------------------
* Band capacitor bank
* ------------------------------------------------------------------------------
* One bank on every output node. The unit capacitor is repeated 1, 2, 4 and 8
* times so the weights track, and a switch that is on grounds the bottom
* plate of its bit. Code 0 leaves every capacitor floating, the fastest band.

.subckt ring_bank node b0 b1 b2 b3 vss

* C_u 13.5 fF, 0.094 of the fixed node capacitance for 1.85 to 5.55 GHz
Xc00  node bottom0 cap_cmim w=3.0u l=3.0u
Xc10  node bottom1 cap_cmim w=3.0u l=3.0u
Xc11  node bottom1 cap_cmim w=3.0u l=3.0u
Xc20  node bottom2 cap_cmim w=3.0u l=3.0u
Xc21  node bottom2 cap_cmim w=3.0u l=3.0u
Xc22  node bottom2 cap_cmim w=3.0u l=3.0u
Xc23  node bottom2 cap_cmim w=3.0u l=3.0u
Xc30  node bottom3 cap_cmim w=3.0u l=3.0u
Xc31  node bottom3 cap_cmim w=3.0u l=3.0u
Xc32  node bottom3 cap_cmim w=3.0u l=3.0u
Xc33  node bottom3 cap_cmim w=3.0u l=3.0u
Xc34  node bottom3 cap_cmim w=3.0u l=3.0u
Xc35  node bottom3 cap_cmim w=3.0u l=3.0u
Xc36  node bottom3 cap_cmim w=3.0u l=3.0u
Xc37  node bottom3 cap_cmim w=3.0u l=3.0u

* 2 um a unit, 330 ohm on, Ron*C_u near 4.5 ps, small drain junction when off
Xs0   bottom0 b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xs1   bottom1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xs2   bottom2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xs3   bottom3 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends ring_bank

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------
* The signal pair and the cross-coupled pair share the loads. Moving tail
* current from the cross-coupled pair to the signal pair shortens the delay.

.subckt ring_stage in_p in_n out_p out_n tail_s tail_l b0 b1 b2 b3 vcc vss

* 276 ohm, 0.8 mA gives about 220 mV single-ended fully switched
Xrp   vcc       out_p     vss rppd w=2u l=2.1u
Xrn   vcc       out_n     vss rppd w=2u l=2.1u

* Nx=1 at 0.4 to 0.8 mA, below the fT peak near 2.5 mA (npn13g2_tt.csv)
Xq1   out_n     in_p      emitter_s vss npn13G2 Nx=1
Xq2   out_p     in_n      emitter_s vss npn13G2 Nx=1
Xq3   out_p     out_n     emitter_l vss npn13G2 Nx=1
Xq4   out_n     out_p     emitter_l vss npn13G2 Nx=1

* 2.5 times the V-to-I output diodes, L=0.5u for matching at 0.6 V drain
Xms   emitter_s tail_s    vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xml   emitter_l tail_l    vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 32 fF fixed beside 39 fF of drawn wiring, sets the top of band 0
Xcfp  out_p     vss       cap_cmim w=4.6u l=4.6u
Xcfn  out_n     vss       cap_cmim w=4.6u l=4.6u

Xbp   out_p b0 b1 b2 b3 vss ring_bank
Xbn   out_n b0 b1 b2 b3 vss ring_bank

.ends ring_stage

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Each stage is non-inverting, so stage 1 takes stage 3 with p and n swapped.

.subckt ring tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc vss
X1    o3n o3p o1p o1n tail_s tail_l b0 b1 b2 b3 vcc vss ring_stage
X2    o1p o1n o2p o2n tail_s tail_l b0 b1 b2 b3 vcc vss ring_stage
X3    o2p o2n o3p o3n tail_s tail_l b0 b1 b2 b3 vcc vss ring_stage
.ends ring
