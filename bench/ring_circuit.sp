* ==============================================================================
* ring_circuit.sp                  Ring, V-to-I, bias and tap loads under test
* ==============================================================================

.include netlist/bias.sp
.include netlist/v2i.sp
.include netlist/ring.sp
.include netlist/tap_load.sp

.param vtune = 0.57
.param top   = 0
.param code  = 0
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2) - 2*floor(code/4)}
.param bit2  = {floor(code/4) - 2*floor(code/8)}
.param bit3  = {floor(code/8)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ring has its own vcc source so its current can be read alone.

Vdd   vdd     0  {vdd}
Vcc   vcc     0  {vcc}
Vccr  vcc_osc 0  {vcc}
Vpd   pd      0  0

* ------------------------------------------------------------------------------
* Bias and V-to-I
* ------------------------------------------------------------------------------

Xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias

* pump and second divider stand in as NMOS diodes
Vipump ib_pump pump_d 0
Xnpump pump_d  pump_d  0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xndiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* copy of the filter resistor, read for the loop gain product
Vrf   rf    0     1
Xrf   rf    0     0 rppd w=1u l=38.65u

* vctrl is a filter node in the loop, so it is driven through 10 kohm
Vtune tune  0     {vtune + top * (vdd - vtune)}
Xrtun tune  vctrl 0 rppd w=0.5u l=19u

Xv2i  vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc 0 v2i

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------

Vb0   b0 0 {vdd*bit0}
Vb1   b1 0 {vdd*bit1}
Vb2   b2 0 {vdd*bit2}
Vb3   b3 0 {vdd*bit3}

Xring tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc_osc 0 ring

* dummy, buffer and divider inputs are the same network
Xtap1 o1p o1n ib_tap  vcc 0 tap_load
Xtap2 o2p o2n ib_buf  vcc 0 tap_load
Xtap3 o3p o3n ib_div1 vcc 0 tap_load

* wire
Cw1p  o1p    0 5f
Cw1n  o1n    0 5f
Cw2p  o2p    0 5f
Cw2n  o2n    0 5f
Cw3p  o3p    0 5f
Cw3n  o3n    0 5f
Cwts  tail_s 0 5f
Cwtl  tail_l 0 5f
Cwvc  vctrl  0 5f

* start-up kick
.ic v(o1p)={vcc-0.09} v(o1n)={vcc-0.11}

* bias core started near its running state, for ss and -40 C
.include bench/bias_nodeset.sp

* Plain Newton never converges with the kick held, so each operating point
* starts with stepping.
.options noopiter
