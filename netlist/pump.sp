* ==============================================================================
* pump.sp                    Current-steering charge pump with replica bias
* ==============================================================================

.subckt pump up upb dn dnb ic0 ic1 ic2 ic3 ibias preset out vdd vss

* ------------------------------------------------------------------------------
* Current reference
* ------------------------------------------------------------------------------
* NMOS unit 0.5/2 and PMOS unit 2/2 carry 1.25 uA each, near gm/ID 9 and 10
* at tt (mos_lv_tt.csv, scaled from L = 0.26 um). They are narrow because
* the drain capacitance they put on psrc and nsrc turns the switches'
* threshold mismatch into charge at every hand-over. Every mirror in the
* pump uses the same units.
XNi  ibias ibias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* PMOS diode fed with 20 uA, trimmed by the replica amplifier
XNp  vbp   ibias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPp  vbp   vbp   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* PMOS tail bias, 5 uA
XNq  vbq   ibias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4  ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPq  vbq   vbq   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=4  ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ------------------------------------------------------------------------------
* Code and preset logic
* ------------------------------------------------------------------------------
XIp  presetb preset vdd vss sg13g2_inv_1

XIc0 icb0 ic0 vdd vss sg13g2_inv_1
XOc0 en0  icb0 preset vdd vss sg13g2_nor2_1
XIe0 enb0 en0 vdd vss sg13g2_inv_1
XIc1 icb1 ic1 vdd vss sg13g2_inv_1
XOc1 en1  icb1 preset vdd vss sg13g2_nor2_1
XIe1 enb1 en1 vdd vss sg13g2_inv_1
XIc2 icb2 ic2 vdd vss sg13g2_inv_1
XOc2 en2  icb2 preset vdd vss sg13g2_nor2_1
XIe2 enb2 en2 vdd vss sg13g2_inv_1
XIc3 icb3 ic3 vdd vss sg13g2_inv_1
XOc3 en3  icb3 preset vdd vss sg13g2_nor2_1
XIe3 enb3 en3 vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Gate selection
* ------------------------------------------------------------------------------
* A disabled bit has its source gates tied to the rail, so no series switch
* costs headroom at the ends of the vctrl range.
* minimum switches, static
XGn0 gn0 en0  ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGm0 gn0 enb0 ibias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGz0 gn0 enb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHn0 gp0 en0  vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHm0 gp0 enb0 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHz0 gp0 en0  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

XGn1 gn1 en1  ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGm1 gn1 enb1 ibias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGz1 gn1 enb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHn1 gp1 en1  vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHm1 gp1 enb1 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHz1 gp1 en1  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

XGn2 gn2 en2  ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGm2 gn2 enb2 ibias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGz2 gn2 enb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHn2 gp2 en2  vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHm2 gp2 enb2 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHz2 gp2 en2  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

XGn3 gn3 en3  ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGm3 gn3 enb3 ibias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XGz3 gn3 enb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHn3 gp3 en3  vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHm3 gp3 enb3 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XHz3 gp3 en3  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* ------------------------------------------------------------------------------
* Binary-weighted sources
* ------------------------------------------------------------------------------
* 3, 6, 12 and 24 units give 3.75, 7.5, 15 and 30 uA
XSn0 nsrc gn0 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=3  ad=0.15p as=0.15p pd=1.6u ps=1.6u
XSn1 nsrc gn1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=6  ad=0.15p as=0.15p pd=1.6u ps=1.6u
XSn2 nsrc gn2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=12 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XSn3 nsrc gn3 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=24 ad=0.15p as=0.15p pd=1.6u ps=1.6u

XSp0 psrc gp0 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=3  ad=0.6p as=0.6p pd=4.6u ps=4.6u
XSp1 psrc gp1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=6  ad=0.6p as=0.6p pd=4.6u ps=4.6u
XSp2 psrc gp2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=12 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XSp3 psrc gp3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=24 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Widths are set for equal net charge from the two pairs, not for speed. Gate
* and channel charge of the PMOS pair lands on psrc at each hand-over and part
* of it leaves through the dump side, more so at high vctrl. With the narrow
* sources an 8 um pair balances it, where 16 um pulled the error 55 ps
* negative at fast and 0.84 V. A wider NMOS pair pulls the error negative at
* low vctrl, so it is kept at 1 um.
XWpo out  upb psrc vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XWpr rep  up  psrc vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XWno out  dn  nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XWnr rep  dnb nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ------------------------------------------------------------------------------
* Replica branch
* ------------------------------------------------------------------------------
* the code-8 branch with its switches held on
XRp  rps  vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=24 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRsp rx   vss rps vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XRsn rx   vdd rns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XRn  rns  ibias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=24 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* rx is the dominant pole of the replica loop, the resistor adds a zero near 4 MHz
XCx  rxc  vss cap_cmim w=36.5u l=36.5u
XRx  rx   rxc vss rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------------------
* Complementary input pairs cover 0.3 to 0.84 V at 1.14 V. Its output current
* trims the PMOS diode, so the up sources match the sinks at the out voltage.
* The PMOS pair is folded twice because vbp sits too high for its drains, and
* the PMOS loads are wide so the NMOS pair keeps 0.2 V across it at 0.84 V in.
* Pairs run in weak inversion at 5 uA a side, 10 uA tails.
XA1  ana  rx   atn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XA2  vbp  out  atn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XA3  atn  ibias  vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XA4  ana  ana  vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XA5  vbp  ana  vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XB1  bpa  rx   btp btp sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XB2  bpb  out  btp btp sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XB3  btp  vbq  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=8 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XB4  bpa  bpa  vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XB5  vbp  bpa  vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XB6  bpb  bpb  vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XB7  bpc  bpb  vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XB8  bpc  bpc  vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u
XB9  vbp  bpc  vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u

* ------------------------------------------------------------------------------
* Dump-node buffer
* ------------------------------------------------------------------------------
* Fast path: unity-gain copy of out on rep, unfolded pairs with 20 uA tails.
* Pairs and loads are 2 um long because psrc and nsrc step by the offset of
* rep from out at every hand-over. The loads are wide to keep the output
* mirrors saturated at the ends of the range. This path returns rep within a
* reference cycle after a one-sided pulse, but through its 4 to 7 kohm output
* the rest-current difference of the sources moves rep by several mV.
XD1  dna  out  dtn vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.4p as=3.6p pd=17.2u ps=25.8u
XD2  rep  rep  dtn vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.4p as=3.6p pd=17.2u ps=25.8u
XD3  dtn  ibias  vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XD4  dna  dna  vdd vdd sg13_lv_pmos w=96u l=2u ng=12 ad=14.4p as=16.8p pd=99.6u ps=116.2u
XD5  rep  dna  vdd vdd sg13_lv_pmos w=96u l=2u ng=12 ad=14.4p as=16.8p pd=99.6u ps=116.2u
XE1  epa  out  etp etp sg13_lv_pmos w=32u l=2u ng=4 ad=4.8p as=7.2p pd=33.2u ps=49.8u
XE2  rep  rep  etp etp sg13_lv_pmos w=32u l=2u ng=4 ad=4.8p as=7.2p pd=33.2u ps=49.8u
XE3  etp  vbq  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XE4  epa  epa  vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=3.6p as=4.8p pd=25.8u ps=34.4u
XE5  rep  epa  vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=3.6p as=4.8p pd=25.8u ps=34.4u

* Slow path: a two-stage amplifier trims the current into rep until rep
* holds out within about 2 mV at rest. Both pairs take the filtered rep
* (rsn) on their diode side and the filtered out (osn) on rg. The PMOS pair
* reaches rg only through mirrors, so rg needs no headroom under that pair
* at 0.30 V.
XF1  sna  rsn  stn vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.4p as=3.6p pd=17.2u ps=25.8u
XF2  rg   osn  stn vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.4p as=3.6p pd=17.2u ps=25.8u
XF3  stn  ibias  vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XF4  sna  sna  vdd vdd sg13_lv_pmos w=96u l=2u ng=12 ad=14.4p as=16.8p pd=99.6u ps=116.2u
XF5  rg   sna  vdd vdd sg13_lv_pmos w=96u l=2u ng=12 ad=14.4p as=16.8p pd=99.6u ps=116.2u
XG1  spa  rsn  stp stp sg13_lv_pmos w=32u l=2u ng=4 ad=4.8p as=7.2p pd=33.2u ps=49.8u
XG2  spb  osn  stp stp sg13_lv_pmos w=32u l=2u ng=4 ad=4.8p as=7.2p pd=33.2u ps=49.8u
XG3  stp  vbq  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XG4  spa  spa  vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=3.6p as=4.8p pd=25.8u ps=34.4u
XG5  rg   spa  vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=3.6p as=4.8p pd=25.8u ps=34.4u

* fold of the PMOS pair's out side onto rg
XG6  spb  spb  vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=3.6p as=4.8p pd=25.8u ps=34.4u
XG7  sfx  spb  vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=3.6p as=4.8p pd=25.8u ps=34.4u
XG8  sfx  sfx  vdd vdd sg13_lv_pmos w=96u l=2u ng=12 ad=14.4p as=16.8p pd=99.6u ps=116.2u
XG9  rg   sfx  vdd vdd sg13_lv_pmos w=96u l=2u ng=12 ad=14.4p as=16.8p pd=99.6u ps=116.2u

* Trim output, 5 uA against a 5 uA sink. XO1 runs at the current density of
* XF4, so rg sits at sna and the NMOS pair and its loads see equal drain
* voltages.
XO1  rep  rg   vdd vdd sg13_lv_pmos w=48u l=2u ng=6 ad=7.2p as=9.6p pd=51.6u ps=68.8u
XO2  rep  ibias  vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* The slow path must stay slow. Driving rep alone it took about 30 ns to
* recover from a one-sided pulse, and the drift of its nodes reached out
* through the pairs' gates, so the settled pump charge read 1.32 times the DC
* current. 8 pF with 2.5 kohm and the 5 uA output hold that ratio at 1.00.
XCc  rgz  rep  cap_cmim w=73u l=73u
XRz  rg   rgz  vss rppd w=0.5u l=9.6u

* Equal 100 kohm and 0.5 pF filters on both inputs. Unfiltered, the pairs'
* tails followed each one-sided kick on rep into out (a 10 ps dead zone at
* fast). Filtered on the rep side only, they read the lag behind a moving
* vctrl as an offset and held rep 3 mV off out through a phase step.
XRf  rep  rsn  vss rppd w=0.5u l=192u
XCf  rsn  vss  cap_cmim w=18.3u l=18.3u
XRo  out  osn  vss rppd w=0.5u l=192u
XCo  osn  vss  cap_cmim w=18.3u l=18.3u

* rep holds the dumped charge of a one-sided pulse, 30 mV for 1 ns at 30 uA
XCr  rep  vss cap_cmim w=26u l=26u

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* 2 x 20 kohm divider, on only in preset, and a transmission gate into the filter
XPh  dtop presetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XRa  dtop dmid vss rppd w=0.5u l=38u
XRb  dmid dbot vss rppd w=0.5u l=38u
XNh  dbot preset  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XTn  out  preset  dmid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XTp  out  presetb dmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* wire
Cw1  ibias  vss 5f
* wire
Cw2  vbp  vss 5f
* wire
Cw3  psrc vss 5f
* wire
Cw4  nsrc vss 5f
* wire
Cw5  rep  vss 5f
* wire
Cw6  rx   vss 2f
* wire
Cw7  dmid vss 2f
* wire
Cw8  rg   vss 2f

.ends pump
