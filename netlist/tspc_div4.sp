* ==============================================================================
* tspc_div4.sp                     Static divide-by-4 of fb_clk for band search
* ==============================================================================
* Static kit flops rather than TSPC stages, because the search can run this
* divider near 50 MHz, where dynamic nodes would leak at 125 C.

.subckt tspc_div4 clk out vdd vss

* reset held off
Xtie   rstb   vdd    vss    sg13g2_tiehi

* ripple toggles, flop 2 clocked by q1
Xf1    q1     q1b    clk    q1b    rstb   vdd    vss    sg13g2_dfrbp_1
Xf2    q2     q2b    q1     q2b    rstb   vdd    vss    sg13g2_dfrbp_1

* drive for the logic's clock tree
Xbuf   out    q2     vdd    vss    sg13g2_buf_4

* wire
Cq1    q1     vss    2f
Cq2    q2     vss    2f

.ends tspc_div4
