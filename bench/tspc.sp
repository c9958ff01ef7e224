Feedback dividers and reference receiver, top rate, rate ramp and low rate
* ==============================================================================
* tspc.sp                          TSPC dividers and receiver testbench
* ==============================================================================

.include netlist/tspc_div.sp
.include netlist/tspc_div4.sp
.include netlist/receiver.sp

* The dynamic nodes are held only by leakage at slow and -40 C, where the
* operating point fails without a DC path on every node. Source stepping
* finds the same operating point as plain Newton and gmin stepping in 200
* iterations against 1800, at every corner.
.options rshunt=1e12 noopiter gminsteps=0

.param f0     = 1.83g
.param ramp   = 126e15
.param tdwell = 16n
.param sharp  = 3
.param pdiv   = 2.703n
.param pref   = 8n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each block under test has its own source so its current can be read alone.

Vdd    vdd     0  {vdd}
V5     vdd_5   0  {vdd}
V6     vdd_6   0  {vdd}
V7     vdd_7   0  {vdd}
V8     vdd_8   0  {vdd}
Vd4a   vdd_d4a 0  {vdd}
Vd4b   vdd_d4b 0  {vdd}
Vrxa   vdd_rxa 0  {vdd}
Vrxb   vdd_rxb 0  {vdd}
Vrxo   vdd_rxo 0  {vdd}

* ------------------------------------------------------------------------------
* Divider clock
* ------------------------------------------------------------------------------
* Flat at f0 until tdwell, then the rate climbs by ramp (Hz/s). The tanh
* shaping gives about 65 ps edges, with sharp raised in the low run to keep
* them. Two kit inverters per divider, the last one as strong as the
* converter's output stage, make the edge that the divider sees.

Bclk   src     0  V = {vdd/2} * (1 - tanh({sharp} * cos(2*pi*({f0}*time
+                    + 0.5*{ramp}*u(time-{tdwell})*(time-{tdwell})^2))))

Rs5    src     in_5   50
Xa5    clkb_5  in_5   vdd  0  sg13g2_inv_2
Xb5    clk_5   clkb_5 vdd  0  sg13g2_inv_1
Rs6    src     in_6   50
Xa6    clkb_6  in_6   vdd  0  sg13g2_inv_2
Xb6    clk_6   clkb_6 vdd  0  sg13g2_inv_1
Rs7    src     in_7   50
Xa7    clkb_7  in_7   vdd  0  sg13g2_inv_2
Xb7    clk_7   clkb_7 vdd  0  sg13g2_inv_1
Rs8    src     in_8   50
Xa8    clkb_8  in_8   vdd  0  sg13g2_inv_2
Xb8    clk_8   clkb_8 vdd  0  sg13g2_inv_1

* wire
Cw5    clk_5   0  5f
Cw6    clk_6   0  5f
Cw7    clk_7   0  5f
Cw8    clk_8   0  5f

* ------------------------------------------------------------------------------
* Dividers by 5, 6, 7 and 8
* ------------------------------------------------------------------------------

X5     clk_5   0      0      out_5  vdd_5  0  tspc_div
X6     clk_6   vdd    0      out_6  vdd_6  0  tspc_div
X7     clk_7   0      vdd    out_7  vdd_7  0  tspc_div
X8     clk_8   vdd    vdd    out_8  vdd_8  0  tspc_div

* fb_clk load: detector and /4 clock pins, sampler data pin and delay cell
XL5a   q5a  q5an  out_5  out_5  vdd  vdd  0  sg13g2_dfrbp_1
XL5b   q5b  q5bn  out_5  0      vdd  vdd  0  sg13g2_dfrbp_1
XL5c   w5   out_5 vdd    0      sg13g2_dlygate4sd3_1
XL6a   q6a  q6an  out_6  out_6  vdd  vdd  0  sg13g2_dfrbp_1
XL6b   q6b  q6bn  out_6  0      vdd  vdd  0  sg13g2_dfrbp_1
XL6c   w6   out_6 vdd    0      sg13g2_dlygate4sd3_1
XL7a   q7a  q7an  out_7  out_7  vdd  vdd  0  sg13g2_dfrbp_1
XL7b   q7b  q7bn  out_7  0      vdd  vdd  0  sg13g2_dfrbp_1
XL7c   w7   out_7 vdd    0      sg13g2_dlygate4sd3_1
XL8a   q8a  q8an  out_8  out_8  vdd  vdd  0  sg13g2_dfrbp_1
XL8b   q8b  q8bn  out_8  0      vdd  vdd  0  sg13g2_dfrbp_1
XL8c   w8   out_8 vdd    0      sg13g2_dlygate4sd3_1

* wire
Cw5o   out_5   0  5f
Cw6o   out_6   0  5f
Cw7o   out_7   0  5f
Cw8o   out_8   0  5f

* ------------------------------------------------------------------------------
* Divider by 4, 370 MHz and 50 MHz
* ------------------------------------------------------------------------------

Vsa    sa      0  pulse(0 {vdd} 0.5n 100p 100p {pdiv/2-100p} {pdiv})
Rsa    sa      ia     50
Xda1   cb_a    ia     vdd  0  sg13g2_inv_1
Xda2   d4clk_a cb_a   vdd  0  sg13g2_inv_4
Xd4a   d4clk_a d4out_a vdd_d4a 0 tspc_div4

Vsb    sb      0  pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
Rsb    sb      ib     50
Xdb1   cb_b    ib     vdd  0  sg13g2_inv_1
Xdb2   d4clk_b cb_b   vdd  0  sg13g2_inv_4
Xd4b   d4clk_b d4out_b vdd_d4b 0 tspc_div4

* fb_div4 load: clock pin of the logic's counter
XLda   qda  qdan  d4out_a  0  vdd  vdd  0  sg13g2_dfrbp_1
XLdc   qdc  qdcn  d4out_b  0  vdd  vdd  0  sg13g2_dfrbp_1

* wire
Cwda   d4clk_a 0  5f
Cwdb   d4clk_b 0  5f
Cwdc   d4out_a 0  5f
Cwdd   d4out_b 0  5f

* ------------------------------------------------------------------------------
* Receiver, 125 MHz from 50 ohm, 100 ps and 500 ps edges (10 to 90%)
* ------------------------------------------------------------------------------

Vra    ra      0  pulse(0 {vdd} 1n 125p 125p {pref/2-125p} {pref})
Rra    ra      ref_a  50
Xra    ref_a   vdd    ref_clk_a  vdd_rxa  0  receiver

Vrb    rb      0  pulse(0 {vdd} 1n 625p 625p {pref/2-625p} {pref})
Rrb    rb      ref_b  50
Xrb    ref_b   vdd    ref_clk_b  vdd_rxb  0  receiver

* disabled copy must hold ref_clk low
Xro    ref_a   0      ref_clk_off vdd_rxo 0  receiver

* ref_clk load: detector clock pin, sampler data pin and delay cell, logic root
XLra   qra  qran  ref_clk_a  ref_clk_a  vdd  vdd  0  sg13g2_dfrbp_1
XLrb   wra  ref_clk_a  vdd  0  sg13g2_dlygate4sd3_1
XLrc   gra  ref_clk_a  vdd  0  sg13g2_buf_2
XLrd   qrb  qrbn  ref_clk_b  ref_clk_b  vdd  vdd  0  sg13g2_dfrbp_1
XLre   wrb  ref_clk_b  vdd  0  sg13g2_dlygate4sd3_1
XLrf   grb  ref_clk_b  vdd  0  sg13g2_buf_2

* wire
Cwra   ref_clk_a   0  5f
Cwrb   ref_clk_b   0  5f
Cwro   ref_clk_off 0  5f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Top: 1.83 GHz to 16 ns, then a ramp to 3.6 GHz at 30 ns. Low: 0.35 GHz for
* 110 ns, long enough for two half periods of the 50 MHz divider by 4, with
* the 370 MHz and reference sources parked to save time steps.
* Keep the low run at 50 steps a cycle. At 200 ps steps a TSPC stage
* mis-latched in simulation and /5 counted one period of 6 at tt.
* Every node that a checked device touches is written, so the post script
* can take its headroom.

.control
set wr_vecnames
set wr_singlescale

tran 15p 30n
let i_tspc_7 = -i(v7)
let i_div4_a = -i(vd4a)
let i_rx_a   = -i(vrxa)
wrdata tspc_top.txt v(clk_5) v(clk_6) v(clk_7) v(clk_8)
+ v(out_5) v(out_6) v(out_7) v(out_8) i_tspc_7 i_div4_a i_rx_a
+ v(d4clk_a) v(d4out_a) v(ref_a) v(ref_b) v(ref_clk_a) v(ref_clk_b) v(ref_clk_off)
+ v(x7.ckb) v(vdd_7) v(x7.ck) v(x7.odd) v(x7.mod1b) v(vdd) v(x7.xf0.a) v(x7.d0)
+ v(x7.xf0.x) v(x7.xf0.y) v(x7.xf0.b) v(x7.qb0) v(x7.xf0.c) v(x7.q0) v(x7.xf1.a)
+ v(x7.xf1.x) v(x7.xf1.y) v(x7.xf1.b) v(x7.qb1) v(x7.xf1.c) v(x7.q1) v(x7.xf2.a)
+ v(x7.d2) v(x7.xf2.x) v(x7.xf2.y) v(x7.xf2.b) v(x7.qb2) v(x7.xf2.c) v(x7.q2)
+ v(x7.xf3.a) v(x7.xf3.x) v(x7.xf3.y) v(x7.xf3.b) v(x7.qb3) v(x7.xf3.c) v(x7.q3)
+ v(x7.e) v(x7.f) v(x7.g) v(x7.h) v(x7.i) v(x7.j) v(x7.ob)

alterparam f0   = 0.35g
alterparam ramp = 0
alterparam pdiv = 1u
alterparam pref = 1u
alterparam sharp = 15
reset
tran 57p 110n
wrdata tspc_low.txt v(clk_5) v(clk_6) v(clk_7) v(clk_8)
+ v(out_5) v(out_6) v(out_7) v(out_8)
+ v(d4clk_a) v(d4out_a) v(d4clk_b) v(d4out_b)
+ v(xd4a.xtie.net3) v(xd4a.xtie.net2) v(xd4a.xtie.net1) v(xd4a.rstb) v(vdd_d4a)
+ v(xd4a.xf1.net12) v(xd4a.xf1.net2) v(xd4a.xf1.net5) v(xd4a.xf1.clkneg)
+ v(xd4a.xf1.net11) v(xd4a.q1b) v(xd4a.xf1.db) v(xd4a.xf1.net10)
+ v(xd4a.xf1.net6) v(xd4a.xf1.clkpos) v(xd4a.xf1.net9) v(xd4a.xf1.net4)
+ v(xd4a.xf1.net8) v(xd4a.q1) v(xd4a.xf1.net1) v(xd4a.xf1.net3) v(xd4a.xf1.net7)
+ v(xd4a.xf2.net12) v(xd4a.xf2.net2) v(xd4a.xf2.net5) v(xd4a.xf2.clkneg)
+ v(xd4a.xf2.net11) v(xd4a.q2b) v(xd4a.xf2.db) v(xd4a.xf2.net10)
+ v(xd4a.xf2.net6) v(xd4a.xf2.clkpos) v(xd4a.xf2.net9) v(xd4a.xf2.net4)
+ v(xd4a.xf2.net8) v(xd4a.q2) v(xd4a.xf2.net1) v(xd4a.xf2.net3) v(xd4a.xf2.net7)
+ v(xd4a.xbuf.net1) v(xra.s) v(ref_a) v(vdd_rxa) v(xra.enb) v(vdd) v(xra.gp)
+ v(xra.r) v(xra.rb) v(ref_clk_a)

* CPU time of this ngspice process, for the post script
shell 'cat /proc/$$/stat > tspc_cpu.txt'
.endc

.end
