CML divider chain, ring tap to TSPC clock, up to the ring's top band
* ==============================================================================
* cml.sp                     Divider chain testbench, over the ring's reach
* ==============================================================================

.include netlist/bias.sp
.include netlist/v2i.sp
.include netlist/ring.sp
.include netlist/tap_load.sp
.include netlist/cml_div2.sp
.include netlist/cml2cmos.sp
.include netlist/tspc_div.sp

.param fin     = 4g
.param amp     = 0.1
.param ring_on = 0
.param code    = 0
.param vtune   = 0

* A 1 Tohm shunt on every node gives the TSPC flops' dynamic nodes a DC path,
* and leaks 1 pA/V. The operating point starts from gmin stepping, because a
* plain Newton start drives the HBT self-heating model to NaN at ff and 125 C.
* Without both it fails at some corners. Below 100 C each run goes to source
* stepping instead, which reaches the same point in at most half the
* iterations at tt and a fifth at fast, and fails at 125 C.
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
Vccr   vcc_r  0  {vcc}
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias  pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias

* started near its running state, for ss and -40 C
.include bench/bias_nodeset.sp

* ------------------------------------------------------------------------------
* Ring at its ends
* ------------------------------------------------------------------------------
* The ring and its three tap loads run alone first, at the top of band 0 and
* the bottom of band 15, and the chain is then driven at the frequencies found.
* The ring is disabled through the V-to-I during the chain runs. Its third tap
* load takes ib_pump, which is within 16% of ib_div1 at every corner, and the
* ring's reach agrees with the ring testbench within 0.2%.

Ven    en     0  {ring_on * vdd}
Vb0    b0     0  {vdd * (code - 2*floor(code/2))}
Vb1    b1     0  {vdd * (floor(code/2) - 2*floor(code/4))}
Vb2    b2     0  {vdd * (floor(code/4) - 2*floor(code/8))}
Vb3    b3     0  {vdd * floor(code/8)}
Vtune  tune   0  {vtune * vdd}
Xrtun  tune   vctrl 0 rppd w=0.5u l=19u

Xv2i   vctrl ib_v2i ib_ref en tail_s tail_l vdd vcc 0 v2i
Xring  tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc_r 0 ring
Xtap1  o1p o1n ib_tap  vcc 0 tap_load
Xtap2  o2p o2n ib_buf  vcc 0 tap_load
Xtap3  o3p o3n ib_pump vcc 0 tap_load

* wire
Cw1p   o1p    0  5f
Cw1n   o1n    0  5f
Cw2p   o2p    0  5f
Cw2n   o2n    0  5f
Cw3p   o3p    0  5f
Cw3n   o3n    0  5f
Cwts   tail_s 0  5f
Cwtl   tail_l 0  5f
Cwvc   vctrl  0  5f

* Start-up kick as in the ring testbench. A ring left to grow from numerical
* noise was still near its small-signal frequency, 24% fast at slow, when
* it was measured.
.ic v(o1p)={vcc-0.09} v(o1n)={vcc-0.11}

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
* Ring runs last 2 ns and 12 rough periods. Chain runs are 48 input periods
* at 50 steps a period, at the ring's bottom, 2.5 GHz, 4.0 GHz and the ring's
* top. Every node that a checked device touches is written, so the post
* script can take the headroom of each one.

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* ring reach, band 15 at vctrl 0 V and band 0 at vdd
compose codes  values 15 0
compose tunes  values 0 1
compose guess  values 1.5e9 6e9
compose rates  values 0 2.5e9 4.0e9 0
let reach = vector(2) * 0
let ready = 0
let j = 0
let k = 0
while j < 2
  let code   = codes[j]
  let vt     = tunes[j]
  let t_max  = 1 / (70 * guess[j])
  let t_stop = 2e-9 + 12 / guess[j]
  alterparam ring_on = 1
  alterparam amp   = 0
  alterparam code  = $&code
  alterparam vtune = $&vt
  reset
  if $temp < 100
    option gminsteps=0
  end
  tran 0.5p $&t_stop 0 $&t_max
  * A failed meas keeps an old value, so both times start invalid here.
  let t_first = -1
  let t_last  = -1
  meas tran t_first when v(o1p)=v(o1n) rise=3 from=2n
  meas tran t_last  when v(o1p)=v(o1n) rise=7 from=2n
  if t_last > t_first
    if t_first > 0
      let reach[j] = 4 / (t_last - t_first)
    end
  end
  let j = j + 1
end

* A ring that did not run leaves no rates file, so the post script fails.
if reach[0] > 0
  if reach[1] > 0
    let ready = 1
    let rates[0] = reach[0]
    let rates[3] = reach[1]
    echo "index rate" > cml_rates.txt
    let k = 0
    while k < length(rates)
      let f = rates[k]
      echo "$&k $&f" >> cml_rates.txt
      let k = k + 1
    end
  end
end

let k = 0
while k < length(rates) * ready
  let f     = rates[k]
  let tstep = 0.02/f
  let tstop = 48/f
  alterparam ring_on = 0
  alterparam amp  = 0.1
  alterparam fin  = $&f
  reset
  if $temp < 100
    option gminsteps=0
  end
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

* CPU time of this ngspice process, for the post script
shell 'cat /proc/$$/stat > cml_cpu.txt'
.endc

.end
