* ==============================================================================
* tap_load.sp                      Ring tap dummy, divider clock input replica
* ==============================================================================

.subckt tap_load in_p in_n ibias vcc vss

* ------------------------------------------------------------------------------
* Clock input amplifier
* ------------------------------------------------------------------------------
* Kept identical to the input of cml_div2 and the buffer, so all three ring
* taps see the same load.

* base bias 0.70 vcc, 35 uA divider
Xrb1    vcc     bbias   vss  rppd     w=0.5u  l=24u
Xrb2    bbias   vss     vss  rppd     w=0.5u  l=57u
Xcbb    bbias   vss          cap_cmim w=20u   l=20u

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

* ------------------------------------------------------------------------------
* Dummy load
* ------------------------------------------------------------------------------
* Stands for the couplings into the divider clock gates. Sized so the ring
* sees the divider's input admittance at 4 GHz within 1%.

Xcdp    ap      vss          cap_cmim w=4.5u  l=4.5u
Xcdn    an      vss          cap_cmim w=4.5u  l=4.5u

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* 20 uA diode, 6 uA/um
Xmdio   ibias   ibias   vss     vss  sg13_lv_nmos w=3.2u l=0.4u  ng=1  ad=1.1p  as=1.1p  pd=7.1u  ps=7.1u

* wire
Cwbp    bp      vss  2f
Cwbn    bn      vss  2f
Cwap    ap      vss  2f
Cwan    an      vss  2f
Cwea    ea      vss  2f
Cwib    ibias   vss  5f

.ends tap_load
