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
* Input mirrors, 23 uA onto vcc and onto vdd
* ------------------------------------------------------------------------------

* long for matching
Xnin  ibias     ibias vss       vss sg13_lv_nmos w=2u   l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnmc  cascode   ibias vss       vss sg13_lv_nmos w=2u   l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* The degenerated PMOS diode holds this drain near 0.44 V against 0.64 V on
* Xnmc. The extra 5% of width makes up the current lost to channel-length
* modulation, so the fixed shares keep their ratio to the steering tails at
* tt, slow and fast.
Xnmd  pgate_vdd ibias vss       vss sg13_lv_nmos w=2.1u l=1u   ng=1 ad=0.71p as=0.71p pd=4.88u ps=4.88u

* Cascode to vdd so the mirror drain stays below vdd when the PMOS diode
* floats up to vcc with the currents off.
Xncs  pgate_vcc vdd   cascode   vss sg13_lv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PMOS unit 2u/1u carries 4.6 uA, long for matching
Xpcc  pgate_vcc pgate_vcc vcc    vcc sg13_lv_pmos w=2u l=1u ng=1 m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpdd  pgate_vdd pgate_vdd src_dd vdd sg13_lv_pmos w=2u l=1u ng=1 m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 6.5 kohm, 0.15 V at 23 uA, 2 um wide so the share resistors scale by width
XRdd  vdd       src_dd    vss rppd w=2u l=50u

* ------------------------------------------------------------------------------
* Gate filters
* ------------------------------------------------------------------------------
* The ring tails follow the bias current, whose noise reached vctrl with the
* gain of the shares. About 10 pF of PMOS gate on each mirror line sets a
* pole at 1.4 MHz on pgate_vdd and 3.2 MHz on pgate_vcc at tt, outside the
* loop because vctrl never passes through it. A larger capacitor would delay
* the band search, since the tails already take 0.55 us from power-up to
* settle within 1% at tt.

* inverted at every corner, 0.2 V or more above threshold
Xcfc  vcc pgate_vcc vcc vcc sg13_lv_pmos w=10u l=10u ng=1 m=8 ad=3.4p as=3.4p pd=20.7u ps=20.7u
Xcfd  vdd pgate_vdd vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=8 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* ------------------------------------------------------------------------------
* Fixed shares and steering tails
* ------------------------------------------------------------------------------
* Total 16 times the input, 368 uA at tt. The signal side keeps 13 twentieths
* and the latch side one whatever vctrl does, so the split stays within 0.65
* to 0.95 and the ring oscillates.
* The fixed shares come from vdd because their drains fall to ground when
* disabled, and vcc across them would exceed the lv MOS limit.

* Each share unit drops 0.15 V on its resistor, so its noise current falls
* towards that of 32 kohm, well below that of the bare PMOS.
XRfs  vdd       src_fs    vss rppd w=20.8u l=50u
XRfl  vdd       src_fl    vss rppd w=1.6u  l=50u
Xpfs  tail_s    pgate_vdd src_fs   vdd sg13_lv_pmos w=2u l=1u ng=1 m=52 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpfl  tail_l    pgate_vdd src_fl   vdd sg13_lv_pmos w=2u l=1u ng=1 m=4  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Steering tails on vcc for headroom above vctrl at 0.84 V. They are not
* degenerated because the split then bent by 10 mV near vctrl of 0.95 V.
Xpta  source_a  pgate_vcc vcc      vcc sg13_lv_pmos w=2u l=1u ng=1 m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xptb  source_b  pgate_vcc vcc      vcc sg13_lv_pmos w=2u l=1u ng=1 m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Degenerated steering pair
* ------------------------------------------------------------------------------
* Each bulk is tied to its own source, so a gate at 0 V sees no more than
* a source voltage instead of vcc.

* gm/ID near 15 at 12 uA a unit (mos_lv_tt.csv)
Xpa   tail_l vctrl    source_a source_a sg13_lv_pmos w=7u l=0.26u ng=1 m=4 ad=2.38p as=2.38p pd=14.7u ps=14.7u
Xpb   tail_s vref     source_b source_b sg13_lv_pmos w=7u l=0.26u ng=1 m=4 ad=2.38p as=2.38p pd=14.7u ps=14.7u

* 9.93 kohm, a quarter of the single-unit value at four times the current,
* keeps K_VCO/f within 2% at every corner
Xrdeg source_a source_b vss rppd w=1u l=38.2u

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* vref is the bias's own reference current through rppd, V_T ln 8 times a
* ratio of rppd to rsil, so neither supply reaches it but through the output
* resistance of the bias tap. With the ring and its loads it reads 0.575,
* 0.576 and 0.589 V at tt, slow and fast, and it follows the bias current.

* 31 kohm, 0.57 V at 18.3 uA, 1.6 um wide like the latch share's resistor
Xrrl  vref  vss  vss rppd w=1.6u l=193.4u

* 5.1 pF, a pole at 1.0 MHz. vref then carries the bias core's noise through
* the loop's band much as the tails do, and the two cancel in part. A larger
* capacitor lowers the jitter further but lets vref lag the bias at power-up
* into the band search: with this one the split of the tails reads 0.0015
* high on average over the first count at tt.
Xcref vref  vss      cap_cmim w=58.4u l=58.4u

* ------------------------------------------------------------------------------
* Output diodes
* ------------------------------------------------------------------------------
* Four units a side, so the ring tails are 2.5 of these in parallel. The
* diode noise falls against the current that tunes the ring.

Xnds  tail_s tail_s vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xndl  tail_l tail_l vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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

.ends v2i
