* ==============================================================================
* v2i.sp                           Ring tail splitter, fixed sum steered by vctrl
* ==============================================================================

.subckt v2i vctrl ibias vref en tail_s tail_l vdd vcc vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* minimum inverter
Xmie enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xnie enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* Disabled, the input diode and both outputs are pulled to ground, so the
* mirror PMOS lose their gate drive and the ring tails carry no current.
Xnoff ibias  enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xnofs tail_s enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xnofl tail_l enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Input mirrors, 92 uA onto vcc and onto vdd
* ------------------------------------------------------------------------------

* long for matching
Xnin  ibias     ibias   vss     vss sg13_lv_nmos w=2u   l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Four times the input diode, so the noise of these mirrors and of the PMOS
* diodes they feed falls by four against the tail current.
Xnmc  cascode   ibias_f vss     vss sg13_lv_nmos w=2u   l=1u   ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* The degenerated PMOS diode holds this drain near 0.44 V against 0.64 V on
* Xnmc. The extra 5% of width makes up the current lost to channel-length
* modulation, so the fixed shares keep their ratio to the steering tails at
* tt, slow and fast.
Xnmd  pgate_vdd ibias_f vss     vss sg13_lv_nmos w=2.1u l=1u   ng=1 m=4 ad=0.71p as=0.71p pd=4.88u ps=4.88u

* Cascode to vdd so the mirror drain stays below vdd when the PMOS diode
* floats up to vcc with the currents off.
Xncs  pgate_vcc vdd     cascode vss sg13_lv_nmos w=2u   l=0.5u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PMOS unit 2u/1u carries 4.6 uA, long for matching
Xpcc  pgate_vcc pgate_vcc src_cc vcc sg13_lv_pmos w=2u l=1u ng=1 m=20 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpdd  pgate_vdd pgate_vdd src_dd vdd sg13_lv_pmos w=2u l=1u ng=1 m=20 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 1.63 kohm, 0.15 V at 92 uA, width by current as in the shares
XRdd  vdd       src_dd    vss rppd w=8u  l=50u

* 650 ohm, 0.06 V at 92 uA, the same drop as the steering tails
XRcc  vcc       src_cc    vss rppd w=20u l=50u

* ------------------------------------------------------------------------------
* Bias filters
* ------------------------------------------------------------------------------
* The loop passes V-to-I noise in full above about 2 MHz, so the bias and the
* mirrors ahead of the shares are filtered well below 100 kHz. ibias_f
* carries the bias to both mirror lines, and pgate_vdf the fixed shares. The
* steering tails' line on vcc has no filter of this kind, because its bypass
* switch would see more than the lv MOS limit, so its mirrors run at four
* times the input instead.

* 4.3 Mohm and 3.0 pF, 12 kHz at tt and 18 kHz at fast
XRf   ibias     ibias_f   vss rhigh w=0.5u l=1470u
XCf   ibias_f   vss       cap_cmim w=45u l=45u

* 1.1 Mohm against 2.4 pF and 1.9 pF of share gates, 34 kHz at tt. The
* share gates leak about 0.7 nA, which a larger resistor would turn into an
* offset of some mV.
XRv   pgate_vdd pgate_vdf vss rhigh w=0.5u l=368u
XCv   vdd       pgate_vdf cap_cmim w=40u l=40u

* inverted at every corner, 0.2 V or more above threshold
Xcfc  vcc pgate_vcc vcc vcc sg13_lv_pmos w=10u l=10u ng=1 m=8 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* ------------------------------------------------------------------------------
* Filter bypass at start-up
* ------------------------------------------------------------------------------
* fast shorts the three filter resistors until 0.88 us after the release of
* pd at tt (0.62 us at fast, 1.22 us at slow), seven or more time constants
* of vref with XCr, so vref_f is within 1 mV and the tails within 0.1% of
* their operating point when the band search starts at 1.54 us. idle
* clears the timer whenever the bias current falls below about half of the
* filtered one, so a short pulse on pd gets the same bypass as a power-up.
* The weak pull-up holds idle high with no current at all. Disabled, idle
* is high and the bypass lets pgate_vdf follow its diode up to vdd.

Xnal  idle      ibias     vss     vss sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpal  idle      pgate_vdd vdd     vdd sg13_lv_pmos w=0.5u l=2u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpwk  idle      vss       vdd     vdd sg13_lv_pmos w=0.3u l=12u   ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* 1.4 uA into 1.5 pF, cleared by idle
Xnrt  timer     idle      vss     vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xptm  timer     pgate_vdd vdd     vdd sg13_lv_pmos w=0.5u l=3u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCt   timer     vss       cap_cmim w=32u l=32u

* minimum inverter
Xpiv  fast      timer     vdd     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xniv  fast      timer     vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* About 1.5 kohm at 0.7 V of gate drive, a few ns against either filter
* capacitor, and little charge when opened
Xnbp  ibias     fast      ibias_f   vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xnbv  pgate_vdd fast      pgate_vdf vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS half of the share bypass, for pgate_vdf near vdd
Xpbv  pgate_vdd timer     pgate_vdf vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Fixed shares and steering tails
* ------------------------------------------------------------------------------
* Total 32 times the input, 736 uA at tt. The signal side keeps 13 twentieths
* and the latch side one whatever vctrl does, so the split stays within 0.65
* to 0.95 and the ring oscillates.
* The fixed shares come from vdd because their drains fall to ground when
* disabled, and vcc across them would exceed the lv MOS limit.

* Each share unit drops 0.15 V on its resistor, so its noise current falls
* towards that of 32 kohm, well below that of the bare PMOS.
XRfs  vdd       src_fs    vss rppd w=41.6u l=50u
XRfl  vdd       src_fl    vss rppd w=3.2u  l=50u
Xpfs  tail_s    pgate_vdf src_fs   vdd sg13_lv_pmos w=2u l=1u ng=1 m=104 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpfl  tail_l    pgate_vdf src_fl   vdd sg13_lv_pmos w=2u l=1u ng=1 m=8   ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Steering tails on vcc for headroom above vctrl at 0.84 V. 0.06 V of
* degeneration halves their noise power. At 0.1 V the split bent by 0.010
* near vctrl of 0.9 V as the tail left saturation, at 0.06 V by 0.005.
XRta  vcc       src_ta    vss rppd w=24u l=50u
XRtb  vcc       src_tb    vss rppd w=24u l=50u
Xpta  source_a  pgate_vcc src_ta   vcc sg13_lv_pmos w=2u l=1u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xptb  source_b  pgate_vcc src_tb   vcc sg13_lv_pmos w=2u l=1u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Degenerated steering pair
* ------------------------------------------------------------------------------
* Each bulk is tied to its own source, so a gate at 0 V sees no more than
* a source voltage instead of vcc.

* gm/ID near 15 at 12 uA a unit (mos_lv_tt.csv)
Xpa   tail_l vctrl    source_a source_a sg13_lv_pmos w=7u l=0.26u ng=1 m=8 ad=2.38p as=2.38p pd=14.7u ps=14.7u
Xpb   tail_s vref_f   source_b source_b sg13_lv_pmos w=7u l=0.26u ng=1 m=8 ad=2.38p as=2.38p pd=14.7u ps=14.7u

* 4.97 kohm, an eighth of the single-unit value at eight times the current,
* keeps K_VCO/f within 2% at every corner
Xrdeg source_a source_b vss rppd w=2u l=38.2u

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* vref is the bias's own reference current through rppd, V_T ln 8 times a
* ratio of rppd to rsil, so neither supply reaches it but through the output
* resistance of the bias tap. With the ring and its loads it reads 0.575,
* 0.576 and 0.589 V at tt, slow and fast, and it follows the bias current.

* 7.8 kohm, 0.57 V at 73 uA, so vref and XCr settle through the bypass
* with 0.1 us. 1.6 um wide like the latch share's resistor.
Xrrl  vref      vss       vss rppd w=1.6u l=48.14u
Xcrr  vref      vss       cap_cmim w=20u l=20u

* The bias tap's noise would otherwise reach the pair's gate in full, since
* the tails' own bias is filtered. 0.4 Mohm and 8.0 pF, 50 kHz at tt, opened
* with the same bypass. With 4.3 Mohm and 3.0 pF the whole loop's transient
* operating point at fast failed from its own operating point's nodesets.
XRr   vref      vref_f    vss rhigh w=0.5u l=137u
XCr   vref_f    vss       cap_cmim w=73u l=73u

* about 4 kohm near 0.57 V, well under Xrrl, and 0.2 mV of kick on XCr
Xnbr  vref      fast      vref_f    vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Output diodes
* ------------------------------------------------------------------------------
* Eight units a side, so each ring stage's tail is 1.25 of these. The diodes
* set the floor of the V-to-I's noise, and their noise power falls as the
* V-to-I's current rises against the ring's.

Xnds  tail_s tail_s vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xndl  tail_l tail_l vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire
Cwpc  pgate_vcc vss 2f
Cwpd  pgate_vdd vss 2f
Cwsd  src_dd    vss 2f
Cwsf  src_fs    vss 5f
Cwsl  src_fl    vss 2f
Cwcs  cascode   vss 2f
Cwsa  source_a  vss 2f
Cwsb  source_b  vss 2f
Cwrf  vref      vss 2f
Cwrr  vref_f    vss 2f
Cwcc  src_cc    vss 2f
Cwta  src_ta    vss 5f
Cwtb  src_tb    vss 5f
Cwbf  ibias_f   vss 5f
Cwvf  pgate_vdf vss 5f
Cwtm  timer     vss 2f
Cwfs  fast      vss 5f
Cwid  idle      vss 2f

.ends v2i
