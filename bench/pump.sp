Detector, charge pump and loop filter with the ring's gain at 3.5 GHz
* ==============================================================================
* pump.sp                       Detector, pump and filter testbench
* ==============================================================================

.include netlist/bias.sp
.include netlist/pfd.sp
.include netlist/pump.sp
.include netlist/filter.sp
.include netlist/v2i.sp
.include netlist/ring.sp
.include netlist/tap_load.sp

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* ramp = 0 powers up from 0 V, rhold connects the vctrl source (1 Tohm leaves
* out to the filter alone), tfirst is the first reference edge.

.param ramp    = 1
.param vhold   = 0.57
.param rhold   = 1m
.param pre     = 0
.param tfirst  = 4n
.param ring_on = 0
.param vtune   = 0.6
.param code    = 8
.param bit0    = {code - 2*floor(code/2)}
.param bit1    = {floor(code/2) - 2*floor(code/4)}
.param bit2    = {floor(code/4) - 2*floor(code/8)}
.param bit3    = {floor(code/8)}

* fb offset of each reference cycle, positive when fb lags. The static runs
* use cycles 0 to 3 and stop there.
.param off0 = -50p
.param off1 = 50p
.param off2 = -2n
.param off3 = 2n
.param off4 = 0
.param off5 = 0
.param off6 = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd   vdd 0 pwl 0 {vdd*ramp} 20n {vdd}
Vcc   vcc 0 {vcc}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Vpd   pd  0 0
Xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias

* meter on the pump's share
Vib   ib_pump ib_meter 0

* second divider stands in as an NMOS diode
Xndiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Reference and feedback clocks
* ------------------------------------------------------------------------------
* 50 ohm sources with 200 ps edges into kit inverters, as the receiver and the
* TSPC divider would present them. The reference stays high for 5.7 ns and
* fb for 3.9 ns, so a static run can stop before the falling edges of its
* last cycle. A two-cycle run holds fb high for 5.7 ns in its second cycle
* for the same reason. In a four-cycle run that fb must fall early, because
* the window sampler's delay cells swallow a short low pulse before the
* cycle with fb 2 ns ahead.

.param tr = 200p
.param tp = 8n
.param th = 5.7n
.param thf = 3.9n
.param th1 = 3.9n
Vref  ref_src 0 pulse 0 {vdd} {tfirst-tr/2} {tr} {tr} {th-tr} {tp}
Vfb   fb_src  0 pwl
+ 0                          0
+ {tfirst+0*tp+off0-tr/2}         0      {tfirst+0*tp+off0+tr/2}         {vdd}
+ {tfirst+0*tp+off0+thf-0.1n}     {vdd}  {tfirst+0*tp+off0+thf+0.1n}     0
+ {tfirst+1*tp+off1-tr/2}         0      {tfirst+1*tp+off1+tr/2}         {vdd}
+ {tfirst+1*tp+off1+th1-0.1n}     {vdd}  {tfirst+1*tp+off1+th1+0.1n}     0
+ {tfirst+2*tp+off2-tr/2}         0      {tfirst+2*tp+off2+tr/2}         {vdd}
+ {tfirst+2*tp+off2+thf-0.1n}     {vdd}  {tfirst+2*tp+off2+thf+0.1n}     0
+ {tfirst+3*tp+off3-tr/2}         0      {tfirst+3*tp+off3+tr/2}         {vdd}
+ {tfirst+3*tp+off3+thf-0.1n}     {vdd}  {tfirst+3*tp+off3+thf+0.1n}     0
+ {tfirst+4*tp+off4-tr/2}         0      {tfirst+4*tp+off4+tr/2}         {vdd}
+ {tfirst+4*tp+off4+thf-0.1n}     {vdd}  {tfirst+4*tp+off4+thf+0.1n}     0
+ {tfirst+5*tp+off5-tr/2}         0      {tfirst+5*tp+off5+tr/2}         {vdd}
+ {tfirst+5*tp+off5+thf-0.1n}     {vdd}  {tfirst+5*tp+off5+thf+0.1n}     0
+ {tfirst+6*tp+off6-tr/2}         0      {tfirst+6*tp+off6+tr/2}         {vdd}
+ {tfirst+6*tp+off6+thf-0.1n}     {vdd}  {tfirst+6*tp+off6+thf+0.1n}     0

Rref  ref_src ref_in 50
Rfb   fb_src  fb_in  50
Xrx1  ref_b   ref_in  vdd 0 sg13g2_inv_1
Xrx2  ref_clk ref_b   vdd 0 sg13g2_inv_2
Xfx1  fb_b    fb_in   vdd 0 sg13g2_inv_1
Xfx2  fb_clk  fb_b    vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------

Vpre  preset 0 pwl 0 {vdd*pre} 5n {vdd*pre} 6n 0
Vic0  ic0 0 0
Vic1  ic1 0 0
Vic2  ic2 0 0
Vic3  ic3 0 {vdd}

* hold keeps the detector reset through the operating point and the first
* nanosecond, as the logic holds it at start-up. With hold low the operating
* point of a mismatch sample could come up with a flip-flop set.
Vdhold pfd_hold 0 pwl 0 {vdd*ramp} 1n {vdd*ramp} 1.1n 0
Xpfd  ref_clk fb_clk pfd_hold up upb dn dnb in_window vdd 0 pfd
Xpump up upb dn dnb ic0 ic1 ic2 ic3 ib_meter preset out vdd 0 pump
Xflt  out 0 filter

* vctrl held by a source for the static runs, read through i(Vhold)
Rhold out hold {rhold}
Vhold hold 0 {vhold}

* Ripple run from vstart, held through 1 ohm while preset is high, in place
* of the preset's vdd/2. vstart = 0 leaves the switch open (1 Tohm).
.param vstart = 0

* gmin of the runs, read back through probe resistors
.param ring_gmin = 1e-12
.param op_gmin   = 1e-12
rgmin_probe gmin_probe 0 {1/ring_gmin}
rgmin_op    gmin_op    0 {1/op_gmin}
.model swstart sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vstart start_ref 0 {vstart}
Eston  start_on 0 preset 0 {min(1, max(0, vstart * 100))}
Sstart out start_ref start_on 0 swstart

* lock logic input
Xwin  win_b in_window vdd 0 sg13g2_inv_1

* wire
Cwup  up    0 5f
* wire
Cwupb upb   0 5f
* wire
Cwdn  dn    0 5f
* wire
Cwdnb dnb   0 5f
* wire
Cwout out   0 5f

* ------------------------------------------------------------------------------
* V-to-I, ring and tap loads
* ------------------------------------------------------------------------------
* Quiet with en low except in the gain runs. vctrl for the ring comes through
* 10 kohm, as from the filter.

Ven   ring_en 0 {vdd*ring_on}
Vtune tune 0 {vtune}
Xrtun tune vctrl 0 rppd w=0.5u l=19u
Xv2i  vctrl ib_v2i ib_ref ring_en tail_s tail_l vdd vcc 0 v2i

Vb0   b0 0 {vdd*bit0}
Vb1   b1 0 {vdd*bit1}
Vb2   b2 0 {vdd*bit2}
Vb3   b3 0 {vdd*bit3}
Xring tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc 0 ring

Xtap1 o1p o1n ib_tap  vcc 0 tap_load
Xtap2 o2p o2n ib_buf  vcc 0 tap_load
Xtap3 o3p o3n ib_div1 vcc 0 tap_load

* wire
Cw1p  o1p    0 5f
* wire
Cw1n  o1n    0 5f
* wire
Cw2p  o2p    0 5f
* wire
Cw2n  o2n    0 5f
* wire
Cw3p  o3p    0 5f
* wire
Cw3n  o3n    0 5f
* wire
Cwvc  vctrl  0 5f

* differential probe for the frequency measures
Eod   ring_diff 0 o1p o1n 1

* ------------------------------------------------------------------------------
* Mismatch probe
* ------------------------------------------------------------------------------
* Twin transistors draw the same current only in a nominal run. Sample
* runs feed just the static figures, so they skip the power-up, gain and ripple
* runs.

Vtw   twin_g 0 0.6
Vtwa  twin_a 0 0.6
Vtwb  twin_b 0 0.6
Xtwa  twin_a twin_g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xtwb  twin_b twin_g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* Start-up kick for the gain runs. A current pulse replaces .ic, which leaves
* the operating point singular at the slow corner while the tails are off.
* With the ring off the kick moves past the end of the run, because its
* edges cost time steps and it reaches nothing that those runs read.
.param tkick = {0.1n + 1u*(1 - ring_on)}
Ikick o1p 0 pwl 0 0 {tkick} 0 {tkick+0.05n} 200u {tkick+0.15n} 200u {tkick+0.2n} 0

* trtol 1 keeps the pump's switching charge to about 0.1 fC a cycle. The
* operating point goes straight to gmin stepping, because plain Newton stalls
* on the idle ring at the slow corner.
.options trtol=1 noopiter

* ------------------------------------------------------------------------------
* Kept vectors
* ------------------------------------------------------------------------------
* Only these are stored, so every vector that the control block reads, measures
* or writes must be listed here. A vector left out fails the line that uses it.

* static, power-up and ripple runs
.save i(vhold) i(vib) i(vtwa) i(vtwb) v(out)
.save v(up) v(dn) v(upb) v(dnb) v(in_window) v(vdd)
.save v(xpump.psrc) v(xpump.nsrc) v(xpump.rep) v(xpump.rx) v(xpump.vbp)
.save v(xbias.pb) v(xbias.nb) v(start_ref)

* gain runs
.save v(ring_diff) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
.save v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn)
.save v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn)
.save v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn)
.save v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a)
.save v(xring.x1.emitter_s) v(xring.x1.emitter_l)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* 1. static: vctrl held at 0.57, 0.30 and 0.84 V, four reference cycles each
*    (two at 0.30 and 0.84 V in a mismatch sample); the operating point of
*    the first tells a sample from the nominal run
* 2. power-up with the clocks quiet, bias current read at 500 ns (runs 2 to
*    4 are left out of a sample)
* 3. ripple: out on the filter from the preset at vdd/2 (or from vstart),
*    fb at the static offset found in runs 1 and 3 for that level, first
*    edge 94 ns after the preset is released
* 4. gain: band nearest 3.5 GHz at the ripple run's level, slope over +-30 mV

.control
set wr_singlescale
set wr_vecnames

* The static, power-up and ripple runs solve their operating points with
* gmin at op_gmin, and the ring gain runs with gmin at ring_gmin, each set
* again after every reset, which clears it. The corners keep the default
* 1e-12 S for both, and each crossing sets its own, because the bias core's
* operating point there is marginal. With the default its HBT nodes went to
* NaN at ss and -40 C in the gain runs, in the power-up and in a mismatch
* sample, and every other value tried lost some other run, as did the
* nodeset of the ring and cml decks. At 1e-11 S the slow corner's gain run
* did not solve.

let ring_gmin = 1/@rgmin_probe[resistance]
set ring_gmin = "$&ring_gmin"
let op_gmin = 1/@rgmin_op[resistance]
set op_gmin = "$&op_gmin"

* ---- static runs -------------------------------------------------------------
* Cycle k spans tfirst + k*8 ns - 2.5 ns to + 5.5 ns. Cycles 0 and 1 carry
* -50 and +50 ps, and the line through their charges gives the static phase
* error. Cycles 2 and 3 hold one pump on alone for 2 ns. A mismatch sample
* runs those two cycles at 0.57 V only, to save time.

option gmin=$op_gmin
tran 0.1n 33.5n 0 0.5n
wrdata static_0.57.txt i(vhold) v(up) v(dn) v(upb) v(dnb) v(in_window) v(vdd) v(xpump.psrc) v(xpump.nsrc) v(xpump.rep) v(xpump.rx) v(xpump.vbp)
let qa = 0
let qb = 0
meas tran qa integ i(vhold) from=1.5n to=9.5n
meas tran qb integ i(vhold) from=9.5n to=17.5n
let off57 = -50p - qa * 100p / (qb - qa)
set off57 = "$&off57"

let vmid = v(vdd)[0] / 2
let vstart = v(start_ref)[0]
if vstart > 0
  let vmid = vstart
end
set vmid = "$&vmid"
let ibias = i(vib)[0]
echo "bias_a $&ibias" > bias_op.txt
let twin = abs(i(vtwa)[0] - i(vtwb)[0])
let sample = 0
if twin > 1e-15
  let sample = 1
end
set sample = "$&sample"
echo "sample $sample" > run_kind.txt
let tstop = 33.5n
if $sample = 1
  let tstop = 17.5n
end
set tstop = "$&tstop"

* The later static runs change vhold and fb in place (alter), so the
* circuit is not parsed again, and the sample keeps its draw. Each still
* solves its own operating point. alterparam holds vhold for the resets
* further on. In a sample, fb's second fall (elements 14 and 16 of its pwl)
* moves 1.8 ns later, to th1 = 5.7 ns, past the end of the run.

if $sample = 1
  let fbpwl = @vfb[pwl]
  let fbpwl[14] = fbpwl[14] + 1.8n
  let fbpwl[16] = fbpwl[16] + 1.8n
  alter @vfb[pwl] = fbpwl
end

alterparam vhold = 0.30
alter @vhold[dc] = 0.30
option gmin=$op_gmin
tran 0.1n $tstop 0 0.5n
wrdata static_0.30.txt i(vhold) v(up) v(dn) v(upb) v(dnb) v(in_window) v(vdd) v(xpump.psrc) v(xpump.nsrc) v(xpump.rep) v(xpump.rx) v(xpump.vbp)

alterparam vhold = 0.84
alter @vhold[dc] = 0.84
option gmin=$op_gmin
tran 0.1n $tstop 0 0.5n
wrdata static_0.84.txt i(vhold) v(up) v(dn) v(upb) v(dnb) v(in_window) v(vdd) v(xpump.psrc) v(xpump.nsrc) v(xpump.rep) v(xpump.rx) v(xpump.vbp)
let qa = 0
let qb = 0
meas tran qa integ i(vhold) from=1.5n to=9.5n
meas tran qb integ i(vhold) from=9.5n to=17.5n
let off84 = -50p - qa * 100p / (qb - qa)
set off84 = "$&off84"

* ---- power-up ----------------------------------------------------------------

if $sample = 0
  alterparam ramp = 0
  alterparam tfirst = 10u
  reset
  option gmin=$op_gmin
  tran 1n 500n 0 10n
  wrdata startup.txt i(vib) v(vdd) v(xbias.pb) v(xbias.nb) v(xpump.rx) v(xpump.rep)
  alterparam ramp = 1

* ---- ripple run --------------------------------------------------------------
* The offset is clipped to 1 ns so that a broken pump still gives a run to
* judge; the post script fails it on the static figures.

let offsp = $off57 + ($vmid - 0.57) * ($off84 - $off57) / 0.27
if offsp > 1e-9
  let offsp = 1e-9
end
if offsp < -1e-9
  let offsp = -1e-9
end
set offsp = "$&offsp"
echo "offset_s $offsp" > ripple_offset.txt

alterparam rhold = 1e12
alterparam pre = 1
alterparam tfirst = 100n
alterparam off0 = $offsp
alterparam off1 = $offsp
alterparam off2 = $offsp
alterparam off3 = $offsp
alterparam off4 = $offsp
alterparam off5 = $offsp
alterparam off6 = $offsp
reset
option gmin=$op_gmin
tran 0.1n 156n 0 0.5n
wrdata ripple.txt v(out) v(up) v(dn) v(vdd) v(xpump.psrc) v(xpump.nsrc) v(xpump.rep) v(xpump.rx) v(xpump.vbp)

* ---- ring gain ---------------------------------------------------------------
* f(code) = 1/(a + b code) through bands 0 and 15 predicts the band, and the
* neighbour on the far side of 3.5 GHz is tried as well. Each run reads its
* third rise after 1.5 ns, which band 15 reaches at up to 3.1 ns at slow, so
* that run alone lasts 4 ns and the others 2.8 ns.

alterparam pre = 0
alterparam rhold = 1m
alterparam tfirst = 10u
alterparam ring_on = 1
alterparam vtune = $vmid

alterparam code = 0
reset
option gmin=$ring_gmin
tran 2p 2.8n 0 5p
let ta = 0
let tb = 0
meas tran ta when v(ring_diff)=0 rise=1 td=1.5n
meas tran tb when v(ring_diff)=0 rise=3 td=1.5n
let f0 = 2 / (tb - ta)
set f0 = "$&f0"
wrdata gain_c0.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn) v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn) v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn) v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a) v(xring.x1.emitter_s) v(xring.x1.emitter_l)

alterparam code = 15
reset
option gmin=$ring_gmin
tran 2p 4n 0 5p
let ta = 0
let tb = 0
meas tran ta when v(ring_diff)=0 rise=1 td=1.5n
meas tran tb when v(ring_diff)=0 rise=3 td=1.5n
let f15 = 2 / (tb - ta)
set f15 = "$&f15"
wrdata gain_c15.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn) v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn) v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn) v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a) v(xring.x1.emitter_s) v(xring.x1.emitter_l)

let cpick = floor((1/3.5e9 - 1/$f0) / ((1/$f15 - 1/$f0) / 15) + 0.5)
if cpick < 1
  let cpick = 1
end
if cpick > 14
  let cpick = 14
end
set cpick = "$&cpick"
alterparam code = $cpick
reset
option gmin=$ring_gmin
tran 2p 2.8n 0 5p
let ta = 0
let tb = 0
meas tran ta when v(ring_diff)=0 rise=1 td=1.5n
meas tran tb when v(ring_diff)=0 rise=3 td=1.5n
let fpick = 2 / (tb - ta)
set fpick = "$&fpick"
wrdata gain_pick.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn) v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn) v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn) v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a) v(xring.x1.emitter_s) v(xring.x1.emitter_l)

let cnext = $cpick - 1
if $fpick > 3.5e9
  let cnext = $cpick + 1
end
set cnext = "$&cnext"
alterparam code = $cnext
reset
option gmin=$ring_gmin
tran 2p 2.8n 0 5p
let ta = 0
let tb = 0
meas tran ta when v(ring_diff)=0 rise=1 td=1.5n
meas tran tb when v(ring_diff)=0 rise=3 td=1.5n
let fnext = 2 / (tb - ta)
set fnext = "$&fnext"
wrdata gain_next.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn) v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn) v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn) v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a) v(xring.x1.emitter_s) v(xring.x1.emitter_l)

let cband = $cpick
if abs($fnext - 3.5e9) < abs($fpick - 3.5e9)
  let cband = $cnext
end
set cband = "$&cband"
echo "code_pick $cpick" > gain_band.txt
echo "code_next $cnext" >> gain_band.txt
echo "code_band $cband" >> gain_band.txt
echo "vctrl_mid $vmid" >> gain_band.txt

alterparam code = $cband
let vlow = $vmid - 0.03
set vlow = "$&vlow"
alterparam vtune = $vlow
reset
option gmin=$ring_gmin
tran 2p 2.8n 0 5p
wrdata gain_low.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn) v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn) v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn) v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a) v(xring.x1.emitter_s) v(xring.x1.emitter_l)

let vhigh = $vmid + 0.03
set vhigh = "$&vhigh"
alterparam vtune = $vhigh
reset
option gmin=$ring_gmin
tran 2p 2.8n 0 5p
wrdata gain_high.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xtap1.an) v(xtap1.ap) v(xtap1.bp) v(xtap1.bn) v(xtap2.an) v(xtap2.ap) v(xtap2.bp) v(xtap2.bn) v(xtap3.an) v(xtap3.ap) v(xtap3.bp) v(xtap3.bn) v(vcc) v(vctrl) v(tail_s) v(tail_l) v(xv2i.source_a) v(xring.x1.emitter_s) v(xring.x1.emitter_l)

end

* ---- CPU time ----------------------------------------------------------------
* rusage gives only wall time, so the simulator's own counters are copied for
* the post script. $$ is the ngspice process.

shell cp /proc/$$/stat cpu_stat.txt
.endc

.end
