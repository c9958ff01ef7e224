* ==============================================================================
* filter.sp                         Second-order passive loop filter on vctrl
* ==============================================================================

.subckt filter out vss

* ------------------------------------------------------------------------------
* Zero branch
* ------------------------------------------------------------------------------
* R 10.0 kohm, 38.65 squares at 260 ohm/sq with the heads
XR   out zr  vss rppd w=1u l=38.65u

* C1 35.1 pF, four 76 x 76.8 um plates (8.77 pF each)
XC1a zr  vss cap_cmim w=76u l=76.8u
XC1b zr  vss cap_cmim w=76u l=76.8u
XC1c zr  vss cap_cmim w=76u l=76.8u
XC1d zr  vss cap_cmim w=76u l=76.8u

* ------------------------------------------------------------------------------
* Ripple capacitor
* ------------------------------------------------------------------------------
* C2 1.75 pF, C1/C2 = 20
XC2  out vss cap_cmim w=34.1u l=34.1u

* wire
Cw1  zr  vss 2f

.ends filter
