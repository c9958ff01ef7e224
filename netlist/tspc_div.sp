* ==============================================================================
* tspc_div.sp                      TSPC feedback divider by 5, 6, 7 or 8
* ==============================================================================

* ------------------------------------------------------------------------------
* Flop
* ------------------------------------------------------------------------------
* Dynamic flop: x, y and qb float for half of every clock cycle. It still
* divides correctly at 20 MHz at ss and 125 C, far below the 0.35 GHz floor of
* its input, but the clock must never stop while fb_clk is in use.
* Stage 3 has y on top and the clock device below, so its middle node is
* precharged near qb and the dip on a held-high qb at a rising edge stays
* near 0.3 V.

.subckt tspc_div_flop d ck q qb vdd vss

* input stage, series PMOS pair at 2.5x the NMOS
Xp1    a      d      vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
Xp2    x      ck     a      vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
Xn1    x      d      vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* evaluate stage, wide NMOS so y falls before qb sags
Xp3    y      ck     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xn2    y      x      b      vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xn3    b      ck     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* output stage, narrow NMOS against the dip
Xp4    qb     y      vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
Xn4    qb     y      c      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xn5    c      ck     vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* static output, small load on qb
Xp6    q      qb     vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xn6    q      qb     vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire
Cx     x      vss    1f
Cy     y      vss    1f
Cqb    qb     vss    1f
Cq     q      vss    2f

.ends tspc_div_flop

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Four flops form a twisted ring. With mod1 low, flop 2 loads q0 as flop 1
* does, so the ring is three stages long. The feedback skips one state for
* odd moduli, and its qb0 term lets the even moduli leave their parasitic
* loops, so every start state reaches the count within a few cycles.

.subckt tspc_div clk mod0 mod1 out vdd vss

* clock buffer, about 3 fF at clk, second stage for 16 clocked gates
Xpc1   ckb    clk    vdd    vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xnc1   ckb    clk    vss    vss  sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
Xpc2   ck     ckb    vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.68p  as=1.36p  pd=4.68u ps=9.36u
Xnc2   ck     ckb    vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.34p  as=0.68p  pd=2.68u ps=5.36u

* mode decode, static, minimum size
Xpm0   odd    mod0   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xnm0   odd    mod0   vss    vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xpm1   mod1b  mod1   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xnm1   mod1b  mod1   vss    vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* flops
Xf0    d0     ck     q0     qb0    vdd vss tspc_div_flop
Xf1    q0     ck     q1     qb1    vdd vss tspc_div_flop
Xf2    d2     ck     q2     qb2    vdd vss tspc_div_flop
Xf3    q2     ck     q3     qb3    vdd vss tspc_div_flop

* feedback d0 = not(q3 + q2 (odd + qb0)), PMOS 2u for three in series
Xna    d0     q3     vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xnb    d0     q2     e      vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xnc    e      odd    vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xnd    e      qb0    vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xpa    f      q3     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpb    d0     q2     f      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpc    g      odd    f      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpd    d0     qb0    g      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* length select d2 = mod1 ? q1 : q0, two in series each side
Xne    d2     qb1    h      vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xnf    h      mod1   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xng    d2     qb0    i      vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xnh    i      mod1b  vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xpe    j      qb1    vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xpf    j      mod1   vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xpg    d2     qb0    j      vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xph    d2     mod1b  j      vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* fb_clk driver, taper of 3 into about 30 fF
Xpo1   ob     q3     vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xno1   ob     q3     vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xpo2   out    ob     vdd    vdd  sg13_lv_pmos w=5u   l=0.13u ng=2 ad=0.85p  as=1.7p   pd=5.68u ps=11.4u
Xno2   out    ob     vss    vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.425p as=0.85p  pd=3.18u ps=6.36u

* wire
Cck    ck     vss    6f
Cckb   ckb    vss    2f
Cd0    d0     vss    2f
Cd2    d2     vss    2f
Cob    ob     vss    2f

.ends tspc_div
