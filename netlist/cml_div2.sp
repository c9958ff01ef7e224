* ==============================================================================
* cml_div2.sp                          Master-slave CML divider by 2 on vcc
* ==============================================================================

.subckt cml_div2 in_p in_n ibias out_p out_n vcc vss

* ------------------------------------------------------------------------------
* Clock input amplifier
* ------------------------------------------------------------------------------
* Kept identical to tap_load and the buffer input, so all three ring taps see
* the same load. The ring's 120 mV to 260 mV swing, coupled straight into the
* clock gates, steers the NMOS pairs only partly, and the divider then runs as
* a free oscillator. One limiting HBT stage restores full steering.

* base bias 0.70 vcc, gate bias 0.53 vcc, 35 uA divider
Xrb1    vcc     bbias   vss  rppd     w=0.5u  l=24u
Xrb2    bbias   gbias   vss  rppd     w=0.5u  l=14u
Xrb3    gbias   vss     vss  rppd     w=0.5u  l=43u
Xcbb    bbias   vss          cap_cmim w=20u   l=20u
Xcbg    gbias   vss          cap_cmim w=20u   l=20u

* 30 fF coupling into the HBT bases, 15 kohm feed, corner near 300 MHz
Xccp    in_p    bp           cap_cmim w=4.5u  l=4.5u
Xccn    in_n    bn           cap_cmim w=4.5u  l=4.5u
Xrbp    bbias   bp      vss  rppd     w=0.5u  l=30u
Xrbn    bbias   bn      vss  rppd     w=0.5u  l=30u

* 0.25 mA a side, fT near 180 GHz (npn13g2_tt.csv)
Xqap    an      bp      ea      vss  npn13G2  Nx=1
Xqan    ap      bn      ea      vss  npn13G2  Nx=1
* 790 ohm, 0.4 V limited swing, small-signal gain near 8
Xrap    vcc     ap      vss  rppd     w=2u    l=5.8u
Xran    vcc     an      vss  rppd     w=2u    l=5.8u
* 0.5 mA, 25 times the diode
Xmta    ea      ibias   vss     vss  sg13_lv_nmos w=80u  l=0.4u  ng=16 ad=15.2p as=16.7p pd=86u   ps=96.5u

* 200 fF into the clock gates, 15 kohm feed
Xcgp    ap      gp           cap_cmim w=11.5u l=11.5u
Xcgn    an      gn           cap_cmim w=11.5u l=11.5u
Xrgp    gbias   gp      vss  rppd     w=0.5u  l=30u
Xrgn    gbias   gn      vss  rppd     w=0.5u  l=30u

* ------------------------------------------------------------------------------
* Master latch, tracks while in_p is high
* ------------------------------------------------------------------------------
* Each hold device is twice as wide as its track device, so at a balanced
* clock both latches hold. With equal devices a slow clock edge leaves both
* latches half transparent, and the pair rings instead of dividing at the
* low end of the range.

* track 60 uA/um and hold 30 uA/um at 0.5 mA, gm/ID 7 and 9 (mos_lv_tt.csv)
Xmmt    emt     gp      sm      vss  sg13_lv_nmos w=8u   l=0.13u ng=2  ad=1.5p  as=2.7p  pd=8.8u  ps=17.4u
Xmmh    emh     gn      sm      vss  sg13_lv_nmos w=16u  l=0.13u ng=4  ad=3.0p  as=4.8p  pd=17.5u ps=26.2u

* single HBT level, 0.5 mA, fT near 240 GHz (npn13g2_tt.csv)
Xqmdp   mn      out_n   emt     vss  npn13G2  Nx=1
Xqmdn   mp      out_p   emt     vss  npn13G2  Nx=1
Xqmlp   mn      mp      emh     vss  npn13G2  Nx=1
Xqmln   mp      mn      emh     vss  npn13G2  Nx=1

* 0.5 mA into 360 ohm gives 180 mV, which keeps the latch pair's forward V_bc
* under 0.3 V with the 21% more current of fast process at 125 C
Xrmp    vcc     mp      vss  rppd     w=2u    l=2.4u
Xrmn    vcc     mn      vss  rppd     w=2u    l=2.4u

* ------------------------------------------------------------------------------
* Slave latch, tracks while in_n is high
* ------------------------------------------------------------------------------

Xmst    est     gn      ss      vss  sg13_lv_nmos w=8u   l=0.13u ng=2  ad=1.5p  as=2.7p  pd=8.8u  ps=17.4u
Xmsh    esh     gp      ss      vss  sg13_lv_nmos w=16u  l=0.13u ng=4  ad=3.0p  as=4.8p  pd=17.5u ps=26.2u

Xqsdp   out_n   mp      est     vss  npn13G2  Nx=1
Xqsdn   out_p   mn      est     vss  npn13G2  Nx=1
Xqslp   out_n   out_p   esh     vss  npn13G2  Nx=1
Xqsln   out_p   out_n   esh     vss  npn13G2  Nx=1

Xrsp    vcc     out_p   vss  rppd     w=2u    l=2.4u
Xrsn    vcc     out_n   vss  rppd     w=2u    l=2.4u

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* 20 uA diode, 25 times per tail, 6 uA/um for 0.15 V of headroom (mos_lv_tt.csv)
Xmdio   ibias   ibias   vss     vss  sg13_lv_nmos w=3.2u l=0.4u  ng=1  ad=1.1p  as=1.1p  pd=7.1u  ps=7.1u
Xmtm    sm      ibias   vss     vss  sg13_lv_nmos w=80u  l=0.4u  ng=16 ad=15.2p as=16.7p pd=86u   ps=96.5u
Xmts    ss      ibias   vss     vss  sg13_lv_nmos w=80u  l=0.4u  ng=16 ad=15.2p as=16.7p pd=86u   ps=96.5u

* wire
Cwbp    bp      vss  2f
Cwbn    bn      vss  2f
Cwap    ap      vss  2f
Cwan    an      vss  2f
Cwea    ea      vss  2f
Cwgp    gp      vss  2f
Cwgn    gn      vss  2f
Cwsm    sm      vss  2f
Cwss    ss      vss  2f
Cwemt   emt     vss  2f
Cwemh   emh     vss  2f
Cwest   est     vss  2f
Cwesh   esh     vss  2f
Cwmp    mp      vss  2f
Cwmn    mn      vss  2f
Cwop    out_p   vss  5f
Cwon    out_n   vss  5f
Cwib    ibias   vss  5f

.ends cml_div2
