* ==============================================================================
* pfd.sp                    Tri-state phase detector and phase-window sampler
* ==============================================================================

.subckt pfd ref_clk fb_clk hold up upb dn dnb in_window vdd vss

* ------------------------------------------------------------------------------
* Detector flip-flops
* ------------------------------------------------------------------------------
XFu qu  qun ref_clk vdd rstb vdd vss sg13g2_dfrbp_1
XFd qd  qdn fb_clk  vdd rstb vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------
* A plain buffer in the reset path keeps both pumps fully on together for
* 0.25 to 0.5 ns, so neither source is half-on at small phase errors. The
* delay cell it replaces gave 0.3 to 0.6 ns, which only lengthened the time
* in which the up and down currents can differ.
* hold keeps both flip-flops reset, so a detector that wakes with dn set
* can't drain the filter before the first reference edge
XNr rstn qu  qd  hold vdd vss sg13g2_a21oi_1
XDr rstb rstn vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Each switch pair makes before it breaks. The pump's switches conduct only
* well past mid-rail, so complementary edges that cross at vdd/2 leave both
* off for about 60 ps and the stranded current never reaches out. The gate of
* the switch to out gets the union of Q and Q delayed, the gate of the switch
* to the dump node gets their intersection.
XBu1 qu1 qu  vdd vss sg13g2_inv_1
XBu2 qud qu1 vdd vss sg13g2_inv_1
XOu  upb qu  qud vdd vss sg13g2_nor2_1
XAu  up  qu  qud vdd vss sg13g2_and2_1

XBd1 qd1 qd  vdd vss sg13g2_inv_1
XBd2 qdd qd1 vdd vss sg13g2_inv_1
XOd  dn  qd  qdd vdd vss sg13g2_or2_1
XAd  dnb qd  qdd vdd vss sg13g2_nand2_1

* ------------------------------------------------------------------------------
* Phase-window sampler
* ------------------------------------------------------------------------------
* window w = sd3 + sd2, 0.42 ns fast, 0.56 ns tt, 0.78 ns slow
XDa1 ra1 ref_clk vdd vss sg13g2_dlygate4sd3_1
XDa2 rw  ra1     vdd vss sg13g2_dlygate4sd2_1
XDb1 fa1 fb_clk  vdd vss sg13g2_dlygate4sd3_1
XDb2 fw  fa1     vdd vss sg13g2_dlygate4sd2_1

XFw1 wlag  wlagn  rw fb_clk  vdd vdd vss sg13g2_dfrbp_1
XFw2 wlead wleadn fw ref_clk vdd vdd vss sg13g2_dfrbp_1
XAw  in_window wlag wlead vdd vss sg13g2_and2_1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* wire
Cw1  qu   vss 2f
* wire
Cw2  qd   vss 2f
* wire
Cw3  rstn vss 2f
* wire
Cw4  rstb vss 2f
* wire
Cw5  qud  vss 2f
* wire
Cw6  qdd  vss 2f
* wire
Cw7  ra1  vss 2f
* wire
Cw8  rw   vss 2f
* wire
Cw9  fa1  vss 2f
* wire
Cw10 fw   vss 2f
* wire
Cw11 wlag  vss 2f
* wire
Cw12 wlead vss 2f
* wire
Cw13 in_window vss 5f

.ends pfd
