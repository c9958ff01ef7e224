* ==============================================================================
* bias.sp                       Delta-V_BE current reference on rsil, start-up
* ==============================================================================

.subckt bias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd vss

* ------------------------------------------------------------------------------
* Core loop
* ------------------------------------------------------------------------------
* The resistor carries V_T ln 8 from the emitter ratio. It is rsil, whose
* tc1 of 3100 ppm/K nearly cancels the rise of V_T, so the current moves by
* 8% from -40 to 125 C and otherwise follows the rsil sheet alone. Every
* tail swing is then a load in rppd over rsil, which the res corners move
* by 5% at most. Note that the corner files move the two layers together,
* and a lot with one sheet high and the other low spreads the swing further.

* The kit draws a 10% emitter area error for every instance, which would
* move the current by 6.6% sigma. Eight instances a side cut that to 2.3%.
* Self-heating is off in every bias HBT. They dissipate about 1 uW, and with
* it on, gmin stepping drove their thermal nodes to NaN at ff and -40 C.
Xq1a  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1b  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1c  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1d  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1e  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1f  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1g  nb  nb  vss vss npn13G2 Nx=1 selft=0
Xq1h  nb  nb  vss vss npn13G2 Nx=1 selft=0
* eight times the emitters, 55 mV across XRs at 27 C
Xq2a  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2b  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2c  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2d  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2e  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2f  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2g  pb  nb  ns  vss npn13G2 Nx=8 selft=0
Xq2h  pb  nb  ns  vss npn13G2 Nx=8 selft=0

* 6.0 kohm, 9.2 uA at tt, 8.2 uA at slow and 10.5 uA at fast
XRs  ns  vss vss rsil w=0.5u l=455u

* PMOS unit 8/1 at 4.6 uA, wide enough to hold Xq2's forward V_bc to 0.13 V
* at ss, -40 C and 1.14 V
XMp1 nb  pb  vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMp2 pb  pb  vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u

* ------------------------------------------------------------------------------
* Pump branch
* ------------------------------------------------------------------------------
* A copy of Xq2 on rppd gives a current that rises with temperature and
* falls with the rppd sheet. The pump takes three quarters of it and one
* quarter of the core, which holds ib_pump within 4% over the three corners.
* R·K_VCO/f changes little over the corners, so I_CP·R·K_VCO/f at 3.5 GHz
* then stays within 5%.

Xq3a  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3b  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3c  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3d  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3e  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3f  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3g  pt  nb  nt  vss npn13G2 Nx=8 selft=0
Xq3h  pt  nb  nt  vss npn13G2 Nx=8 selft=0
* 6.0 kohm, 9.2 uA at tt
XRt  nt  vss vss rppd w=0.5u l=11.5u
XMp3 pt  pt  vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* A copy of the core current holds sy near vdd in operation. With no current
* the long NMOS pulls sy low and the kicker feeds nb until the HBTs conduct.
* The kicker is sensed on current, not on nb, because an NMOS gate on nb
* would turn off at its threshold, below the V_BE where the core starts.
XMss sy  pb  vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMsl sy  vdd vss vss sg13_lv_nmos w=0.3u l=12u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMsk sk  pd  vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMst nb  sy  sk  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* minimum switches, no DC path when pd is low
XMip pdb pd  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMin pdb pd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMdn nb  pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMdp pb  pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMdq pt  pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Units of XMp2 and XMp3, each sourcing into a consumer's NMOS diode. The
* ring runs on five units, 25% above the rest, to keep its swing over
* 120 mV on a cold slow die.
XMo1 ib_pump pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMo7 ib_pump pt vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=3 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMo2 ib_v2i  pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=5 ad=2.7p as=2.7p pd=16.7u ps=16.7u
* V-to-I reference, 73 uA at tt into 7.8 kohm of rppd, low enough in
* impedance that vref and its filter settle inside the start-up bypass
XMo8 ib_ref  pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=16 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMo3 ib_div1 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMo4 ib_div2 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMo5 ib_buf  pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u
XMo6 ib_tap  pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* wire
Cw1 nb  vss 2f
* wire
Cw2 pb  vss 5f
* wire
Cw3 ns  vss 5f
* wire
Cw4 sy  vss 2f
* wire
Cw5 sk  vss 2f
* wire
Cw6 pt  vss 2f
* wire
Cw7 nt  vss 2f

.ends bias
