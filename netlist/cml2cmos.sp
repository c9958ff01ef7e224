* ==============================================================================
* cml2cmos.sp                       CML to CMOS converter, vcc to vdd domain
* ==============================================================================

.subckt cml2cmos in_p in_n out vcc vdd vss

* ------------------------------------------------------------------------------
* Trip point reference
* ------------------------------------------------------------------------------
* A shorted replica inverter sets the input bias. Feedback around each input
* inverter would divide its bias resistor by the inverter gain and put the
* coupling corner near 400 MHz, inside the 0.37 GHz to 1.83 GHz input range.

* same size as the input inverters, PMOS twice the NMOS for a mid-rail trip
Xpr     vtrip   vtrip   vdd     vdd  sg13_lv_pmos w=4.8u l=0.13u ng=4  ad=0.82p as=1.23p pd=6.2u  ps=9.3u
Xnr     vtrip   vtrip   vss     vss  sg13_lv_nmos w=2.4u l=0.13u ng=2  ad=0.41p as=0.82p pd=3.1u  ps=6.2u
* decoupling, 0.6 pF
Xcr     vtrip   vss          cap_cmim w=20u   l=20u

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------

* 50 fF coupling, 50 kohm bias, corner near 50 MHz
Xccp    in_p    xp           cap_cmim w=5.8u  l=5.8u
Xccn    in_n    xn           cap_cmim w=5.8u  l=5.8u
Xrbp    vtrip   xp      vss  rppd     w=0.5u  l=96u
Xrbn    vtrip   xn      vss  rppd     w=0.5u  l=96u

* 2.4 um NMOS keeps the gain near 1.8 GHz at ss and -40 C, where the trip
* point sits at threshold
Xp1p    yp      xp      vdd     vdd  sg13_lv_pmos w=4.8u l=0.13u ng=4  ad=0.82p as=1.23p pd=6.2u  ps=9.3u
Xn1p    yp      xp      vss     vss  sg13_lv_nmos w=2.4u l=0.13u ng=2  ad=0.41p as=0.82p pd=3.1u  ps=6.2u
Xp1n    yn      xn      vdd     vdd  sg13_lv_pmos w=4.8u l=0.13u ng=4  ad=0.82p as=1.23p pd=6.2u  ps=9.3u
Xn1n    yn      xn      vss     vss  sg13_lv_nmos w=2.4u l=0.13u ng=2  ad=0.41p as=0.82p pd=3.1u  ps=6.2u

* ------------------------------------------------------------------------------
* Differential to single-ended
* ------------------------------------------------------------------------------
* yp and yn rest at the trip point, so the pair biases itself. The yp device
* is 10% narrower, which leaves about 8 mV of offset. With no input the
* output then rests at vdd instead of mid-rail, where it would burn crowbar
* current in the TSPC clock buffer and leave the operating point hard to
* solve. The duty cycle moves by about 1% at the smallest input.

Xndp    dm      yp      ts      vss  sg13_lv_nmos w=3.6u l=0.13u ng=2  ad=0.61p as=1.22p pd=4.3u  ps=8.6u
Xndn    dout    yn      ts      vss  sg13_lv_nmos w=4u   l=0.13u ng=2  ad=0.68p as=1.36p pd=4.7u  ps=9.4u
* mirror at half the pair width, as in the inverters
Xpdm    dm      dm      vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.7u  ps=4.7u
Xpdo    dout    dm      vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.7u  ps=4.7u
* Tail fully on, so the pair sets its own current from the trip point. A tail
* biased from vtrip starves at ss and -40 C.
Xndt    ts      vdd     vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=2  ad=0.68p as=1.36p pd=4.7u  ps=9.4u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

Xp2     wa      dout    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xn2     wa      dout    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u

* Small, so the edge into the last stage is slow. A fast edge kicks the
* output through Cgd up to 60 mV above vdd at the fast corner, which is the
* whole margin to the 1.32 V device limit.
Xp3     wb      wa      vdd     vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1  ad=0.14p as=0.14p pd=1.5u  ps=1.5u
Xn3     wb      wa      vss     vss  sg13_lv_nmos w=0.2u l=0.13u ng=1  ad=0.07p as=0.07p pd=1.1u  ps=1.1u

* sized to the TSPC clock inverter
Xp4     out     wb      vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1  ad=0.41p as=0.41p pd=3.1u  ps=3.1u
Xn4     out     wb      vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  ad=0.20p as=0.20p pd=1.9u  ps=1.9u

* wire
Cwxp    xp      vss  2f
Cwxn    xn      vss  2f
Cwyp    yp      vss  2f
Cwyn    yn      vss  2f
Cwdm    dm      vss  2f
Cwdo    dout    vss  2f
Cwts    ts      vss  2f
Cwwa    wa      vss  2f
Cwwb    wb      vss  2f
Cwout   out     vss  5f

.ends cml2cmos
