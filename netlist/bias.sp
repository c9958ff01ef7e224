* ==============================================================================
* bias.sp                        Beta-multiplier 20 uA reference with start-up
* ==============================================================================

.subckt bias pd ib_pump ib_v2i ib_div1 ib_div2 ib_buf ib_tap vdd vss

* ------------------------------------------------------------------------------
* Core loop
* ------------------------------------------------------------------------------
* NMOS 4/2 at 20 uA sits in moderate inversion (gate 0.41 to 0.56 V), mirror ratio 4
XMn1 nb  nb  vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMn2 pb  nb  ns  vss sg13_lv_nmos w=4u l=2u ng=1 m=4 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* 6.6 kohm sets 18.5 uA at tt, 22.7 uA slow, 16.9 uA fast
XRs  ns  vss vss rppd w=0.5u l=12.4u

* PMOS 16/2, long for vdd rejection and wide for headroom at 1.14 V
XMp1 nb  pb  vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u
XMp2 pb  pb  vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* A copy of the core current holds sx at ground in operation. With no current
* the weak feeder lifts sx and the kicker pumps pb into nb.
XMsf sx  pd  vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMsd sx  nb  vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMst pb  sx  nb  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* minimum switches, no DC path when pd is low
XMip pdb pd  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMin pdb pd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMdn nb  pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMdx sx  pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMdp pb  pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* 1:1 copies of XMp2, each sourcing into a consumer's NMOS diode
XMo1 ib_pump pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u
XMo2 ib_v2i  pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u
XMo3 ib_div1 pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u
XMo4 ib_div2 pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u
XMo5 ib_buf  pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u
XMo6 ib_tap  pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.4p as=4.8p pd=17.2u ps=34.4u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* wire
Cw1 nb  vss 2f
* wire
Cw2 pb  vss 5f
* wire
Cw3 ns  vss 2f
* wire
Cw4 sx  vss 2f

.ends bias
