* ==============================================================================
* receiver.sp                      CMOS reference input receiver with enable
* ==============================================================================
* Keep en high in power-down. The register port runs on ref_clk, so a disabled
* receiver would block the very write that leaves power-down.

.subckt receiver ref_in en ref_clk vdd vss

* input inverter, trip near vdd/2, about 4 fF on ref_in
Xp1    s      ref_in vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xn1    s      ref_in vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

* enable inverter, static, minimum size
Xpe    enb    en     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xne    enb    en     vss    vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* gate r = ref_in and en, series PMOS at 3x the NMOS
Xpg1   gp     s      vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpg2   r      enb    gp     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xng1   r      s      vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xng2   r      enb    vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ref_clk driver, taper of 3 into about 25 fF
Xpb1   rb     r      vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xnb1   rb     r      vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xpb2   ref_clk rb    vdd    vdd  sg13_lv_pmos w=5u   l=0.13u ng=2 ad=0.85p  as=1.7p   pd=5.68u ps=11.4u
Xnb2   ref_clk rb    vss    vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.425p as=0.85p  pd=3.18u ps=6.36u

* wire
Cs     s      vss    2f
Cr     r      vss    2f
Crb    rb     vss    2f

.ends receiver
