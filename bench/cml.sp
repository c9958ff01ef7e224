CML divider chain, ring tap to TSPC clock, five input rates
* ==============================================================================
* cml.sp                               Divider chain testbench, 1.5 to 7.3 GHz
* ==============================================================================

.include netlist/bias.sp
.include netlist/cml_div2.sp
.include netlist/cml2cmos.sp
.include netlist/tspc_div.sp

.param fin = 4g
.param amp = 0.1

* A 1 Tohm shunt on every node gives the TSPC flops' dynamic nodes a DC path,
* and leaks 1 pA/V. The operating point starts from gmin stepping, because a
* plain Newton start drives the HBT self-heating model to NaN at ff and 125 C.
* Without both it fails at some corners.
.options rshunt=1e12 noopiter

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each block under test has its own source so its current can be read alone.

Vdd    vdd    0  {vdd}
Vddc   vdd_c  0  {vdd}
Vcc    vcc    0  {vcc}
Vcc1   vcc_1  0  {vcc}
Vcc2   vcc_2  0  {vcc}
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias  pd ib_pump ib_v2i ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias

* unused outputs end in consumer-like NMOS diodes
Xnpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnv2i  ib_v2i  ib_v2i  0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnbuf  ib_buf  ib_buf  0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xntap  ib_tap  ib_tap  0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Ring tap stand-in
* ------------------------------------------------------------------------------
* 200 mV single-ended sine around vcc - 0.1 V behind the 300 ohm ring load.

Vsp    sp     0  sin({vcc-amp} {amp} {fin} 0 0 0)
Vsn    sn     0  sin({vcc-amp} {amp} {fin} 0 0 180)
Rsp    sp     inp  300
Rsn    sn     inn  300

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

X1     inp  inn  ib_div1 d1p d1n vcc_1 0 cml_div2
X2     d1p  d1n  ib_div2 d2p d2n vcc_2 0 cml_div2
X3     d2p  d2n  cko vcc vdd_c 0 cml2cmos
X4     cko  0    0   fb  vdd   0 tspc_div

* wire
Cwinp  inp    0  5f
Cwinn  inn    0  5f
Cwd1p  d1p    0  5f
Cwd1n  d1n    0  5f
Cwd2p  d2p    0  5f
Cwd2n  d2n    0  5f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* 48 input periods at 50 steps a period. Every node that a checked device
* touches is written, so the post script can take the headroom of each one.

.control
set wr_vecnames
set wr_singlescale
compose rates values 1.5e9 2.5e9 4.0e9 5.55e9 7.3e9
let k = 0
while k < length(rates)
  let f     = rates[k]
  let tstep = 0.02/f
  let tstop = 48/f
  alterparam fin = $&f
  reset
  tran $&tstep $&tstop
  let ivcc1 = -i(vcc1)
  let ivcc2 = -i(vcc2)
  let ivddc = -i(vddc)
  wrdata cml_$&k v(inp) v(inn) v(d1p) v(d1n) v(d2p) v(d2n) v(cko) v(fb)
  + ivcc1 ivcc2 ivddc v(vcc) v(vcc_1) v(vcc_2) v(vdd_c) v(ib_div1) v(ib_div2)
  + v(x1.bbias) v(x1.gbias) v(x1.bp) v(x1.bn) v(x1.ap) v(x1.an) v(x1.ea)
  + v(x1.gp) v(x1.gn) v(x1.sm) v(x1.ss) v(x1.emt) v(x1.emh) v(x1.est) v(x1.esh)
  + v(x1.mp) v(x1.mn)
  + v(x2.bbias) v(x2.gbias) v(x2.bp) v(x2.bn) v(x2.ap) v(x2.an) v(x2.ea)
  + v(x2.gp) v(x2.gn) v(x2.sm) v(x2.ss) v(x2.emt) v(x2.emh) v(x2.est) v(x2.esh)
  + v(x2.mp) v(x2.mn)
  + v(x3.vtrip) v(x3.xp) v(x3.xn) v(x3.yp) v(x3.yn) v(x3.dm) v(x3.dout)
  + v(x3.ts) v(x3.wa) v(x3.wb)
  let k = k + 1
end
.endc

.end
