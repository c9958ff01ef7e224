* ==============================================================================
* pll.sp                                      Rotor-stack loop, blocks joined
* ==============================================================================

.subckt pll ref_in ic0 ic1 ic2 ic3 b0 b1 b2 b3 mod0 mod1 preset hold pd bypass
+ clk_p clk_n fb_clk fb_div4 ref_clk in_window vctrl vdd vcc vss

* ------------------------------------------------------------------------------
* Bias and reference path
* ------------------------------------------------------------------------------

xbias    pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd vss bias

* The receiver stays enabled in power-down: the register port runs on ref_clk,
* so the write that clears pd needs it.
xrx      ref_in vdd ref_clk vdd vss                                receiver

xpfd     ref_clk fb_clk hold up upb dn dnb in_window vdd vss       pfd
xcp      up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset vctrl vdd vss pump
xlf      vctrl vss                                                 filter

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

xv2i     vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc vss         v2i
xring    tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc vss ring

* Equal loads on the three taps
xdummy   o1p o1n ib_tap vcc vss                                    tap_load
xbuf     o2p o2n ref_clk bypass ib_buf clk_p clk_n vcc vdd vss     buffer
xdiv1    o3p o3n ib_div1 d1p d1n vcc vss                           cml_div2

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

xdiv2    d1p d1n ib_div2 d2p d2n vcc vss                           cml_div2
xc2c     d2p d2n div4_clk vcc vdd vss                              cml2cmos
xtspc    div4_clk mod0 mod1 fb_clk vdd vss                         tspc_div
xdiv4    fb_clk fb_div4 vdd vss                                    tspc_div4

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* Estimates for a compact floorplan: 5 fF on a short net, 10 fF on a net that
* crosses the core, until the drawn ring gives extracted figures.

cw_ref   ref_clk   vss 10f
cw_fb    fb_clk    vss 10f
cw_up    up        vss 5f
cw_upb   upb       vss 5f
cw_dn    dn        vss 5f
cw_dnb   dnb       vss 5f
cw_vctrl vctrl     vss 5f
cw_o1p   o1p       vss 5f
cw_o1n   o1n       vss 5f
cw_o2p   o2p       vss 5f
cw_o2n   o2n       vss 5f
cw_o3p   o3p       vss 5f
cw_o3n   o3n       vss 5f
cw_ts    tail_s    vss 5f
cw_tl    tail_l    vss 5f
cw_d1p   d1p       vss 5f
cw_d1n   d1n       vss 5f
cw_d2p   d2p       vss 5f
cw_d2n   d2n       vss 5f
cw_div4  div4_clk  vss 5f
cw_fbd4  fb_div4   vss 5f

.ends pll
