* ==============================================================================
* buffer.sp                       CML clock output buffer with reference bypass
* ==============================================================================

.subckt buffer in_p in_n ref bypass ibias clk_p clk_n vcc vdd vss

* ------------------------------------------------------------------------------
* Clock input amplifier
* ------------------------------------------------------------------------------
* Kept identical to tap_load and the divider input, so all three ring taps
* see the same load.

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
* Output pair, clock path
* ------------------------------------------------------------------------------

* 63 fF loads the amplifier like the divider clock gates do, so the ring sees
* the divider's input admittance at 4 GHz within 1%
Xcop    ap      op           cap_cmim w=6.5u  l=6.5u
Xcon    an      on           cap_cmim w=6.5u  l=6.5u

* base bias 0.74 vcc puts 0.2 V across the tail
Xro1    vcc     obias   vss  rppd     w=0.5u  l=21u
Xro2    obias   vss     vss  rppd     w=0.5u  l=60u
Xcob    obias   vss          cap_cmim w=20u   l=20u
Xrop    obias   op      vss  rppd     w=0.5u  l=30u
Xron    obias   on      vss  rppd     w=0.5u  l=30u

* Four units a side. The kit draws a 10% emitter area mismatch for every
* instance whatever its Nx, and one unit a side gave 1.3% sigma of duty cycle.
* 0.4 mA a unit, fT near 220 GHz (npn13g2_tt.csv)
Xqop1   clk_n   op      eo      vss  npn13G2  Nx=1
Xqop2   clk_n   op      eo      vss  npn13G2  Nx=1
Xqop3   clk_n   op      eo      vss  npn13G2  Nx=1
Xqop4   clk_n   op      eo      vss  npn13G2  Nx=1
Xqon1   clk_p   on      eo      vss  npn13G2  Nx=1
Xqon2   clk_p   on      eo      vss  npn13G2  Nx=1
Xqon3   clk_p   on      eo      vss  npn13G2  Nx=1
Xqon4   clk_p   on      eo      vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Output pair, reference path
* ------------------------------------------------------------------------------
* The CMOS reference is shifted 0.55 of the way to vcc (0.83 V to 1.37 V typ),
* which keeps the tail out of triode with ref low at -40 C and the V_bc rule
* with ref high at 125 C. The threshold node is the image of vdd/2 through the
* same network and has the same 7 kohm source resistance.

Xrsa    refg    rs      vss  rppd     w=0.5u  l=30u
Xrsb    vcc     rs      vss  rppd     w=0.5u  l=24.4u
Xrta    vcc     rt      vss  rppd     w=0.5u  l=24.4u
Xrtb    vdd     rt      vss  rppd     w=0.5u  l=60u
Xrtc    rt      vss     vss  rppd     w=0.5u  l=60u

* 1.2 mA, only in bypass
Xqrp    clk_n   rs      er      vss  npn13G2  Nx=1
Xqrn    clk_p   rt      er      vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* about 1.4 mA into 185 ohm gives 320 mV, 285 mV slow and 355 mV fast
Xrlp    vcc     clk_p   vss  rppd     w=8u    l=5.45u
Xrln    vcc     clk_n   vss  rppd     w=8u    l=5.45u

* ------------------------------------------------------------------------------
* Tails and bypass steering
* ------------------------------------------------------------------------------
* The mirror gates are switched rather than the tail currents, because the
* emitters sit only 0.15 V to 0.3 V above vss and leave no room for a
* series switch.

* 20 uA diode, 6 uA/um, 75 times for the clock tail. The reference tail is
* 60 times, because its pair runs with 0.2 V to 0.45 V of tail headroom and
* at 75 times its swing at ff and 125 C saturated the pair by 0.35 V.
Xmdio   ibias   ibias   vss     vss  sg13_lv_nmos w=3.2u l=0.4u  ng=1  ad=1.1p  as=1.1p  pd=7.1u  ps=7.1u
Xmto    eo      go      vss     vss  sg13_lv_nmos w=240u l=0.4u  ng=48 ad=45.6p as=46.6p pd=258u  ps=264u
Xmtr    er      gr      vss     vss  sg13_lv_nmos w=192u l=0.4u  ng=48 ad=36.5p as=37.3p pd=210u  ps=216u

* bypass inverter
Xpbi    byb     bypass  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xnbi    byb     bypass  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u

* gate switches, wide enough to settle the 0.3 pF gate lines in a few ns
Xsop    ibias   byb     go      vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.7u  ps=4.7u
Xsog    go      bypass  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xsrp    ibias   bypass  gr      vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.7u  ps=4.7u
Xsrg    gr      byb     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u

* Park the idle pair's bases low. At ff, 125 C and low supplies the first
* bias gave 1.7 times its typical current, and the idle pair's bases, left at
* their bias, were forward biased to the output by up to 0.36 V. The clock
* pair's bias node is pulled down in bypass. The reference is gated in vdd
* logic ahead of its level shift, because rs rises to 1.43 V at the fast
* corner, beyond what a switch on that node could stand.
Xpko    obias   bypass  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u

* ref and bypass
Xpga    rgb     ref     vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xpgb    rgb     bypass  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xnga    rgb     ref     rgm     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xngb    rgm     bypass  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
Xpgo    refg    rgb     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.7u  ps=4.7u
Xngo    refg    rgb     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u

* wire
Cwbp    bp      vss  2f
Cwbn    bn      vss  2f
Cwap    ap      vss  2f
Cwan    an      vss  2f
Cwea    ea      vss  2f
Cwop    op      vss  2f
Cwon    on      vss  2f
Cweo    eo      vss  2f
Cwer    er      vss  2f
Cwrs    rs      vss  2f
Cwrt    rt      vss  2f
Cwby    byb     vss  2f
Cwrg    rgb     vss  2f
Cwrm    rgm     vss  2f
Cwrf    refg    vss  2f
Cwgo    go      vss  5f
Cwgr    gr      vss  5f
Cwib    ibias   vss  5f
Cwcp    clk_p   vss  5f
Cwcn    clk_n   vss  5f

.ends buffer
