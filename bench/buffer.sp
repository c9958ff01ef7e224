Output buffer at 2.5 and 4.0 GHz with mismatch, and the reference bypass
* ==============================================================================
* buffer.sp                       Output buffer testbench, duty cycle and bypass
* ==============================================================================

.include netlist/bias.sp
.include netlist/buffer.sp

.param mc_mm_switch = 1
.param fin          = 4g
.param amp          = 0.1
.param byp          = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vcc    vcc    0  {vcc}
Vccb   vcc_b  0  {vcc}
Vpd    pd     0  0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias  pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias

* unused outputs end in consumer-like NMOS diodes
Xnpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnv2i  ib_v2i  ib_v2i  0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrref  ib_ref  0       0 rppd w=1.6u l=48.14u
Xndiv1 ib_div1 ib_div1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xndiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xntap  ib_tap  ib_tap  0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Ring tap: 200 mV single-ended sine around vcc - 0.1 V behind the 300 ohm
* ring load. Reference: 125 MHz CMOS with 200 ps edges from 50 ohm. Both run
* in every case, so each path also sees the other one's feedthrough.

Vsp    sp     0  sin({vcc-amp} {amp} {fin} 0 0 0)
Vsn    sn     0  sin({vcc-amp} {amp} {fin} 0 0 180)
Rsp    sp     inp  300
Rsn    sn     inn  300

Vref   rsrc   0  pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
Rref   rsrc   ref  50
Vbyp   bsrc   0  {byp*vdd}
Rbyp   bsrc   byp  50

* ------------------------------------------------------------------------------
* Buffer and load
* ------------------------------------------------------------------------------

X1     inp inn ref byp ib_buf clkp clkn vcc_b vdd 0 buffer

Clp    clkp   0  100f
Cln    clkn   0  100f

* wire
Cwinp  inp    0  5f
Cwinn  inn    0  5f
Cwref  ref    0  5f

* ------------------------------------------------------------------------------
* Kept vectors
* ------------------------------------------------------------------------------
* Only these are stored, so every vector that the control block reads or writes
* must be listed here. A vector left out fails the line that uses it.

.save v(inp) v(inn) v(ref) v(clkp) v(clkn) i(vccb)
.save v(byp) v(ib_buf) v(vcc_b) v(vdd)
.save v(x1.bbias) v(x1.bp) v(x1.bn) v(x1.ap) v(x1.an) v(x1.ea) v(x1.obias)
.save v(x1.op) v(x1.on) v(x1.eo) v(x1.rs) v(x1.rt) v(x1.er) v(x1.go) v(x1.gr)
.save v(x1.byb) v(x1.rgb) v(x1.rgm) v(x1.refg)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Ring path at 2.5 and 4.0 GHz for 20 periods each, at 50 steps a ring
* period, then 11 ns in bypass with the ring still at 4.0 GHz. The bypass
* run holds the two reference rises that its check needs. Its figures are
* read on the reference's 200 ps edges and the headroom peaks on them, so
* that run takes 10 ps steps.

.control
set wr_vecnames
set wr_singlescale
compose rates values 2.5e9 4.0e9 4.0e9
compose modes values 0 0 1
compose stops values 8e-9 5e-9 11e-9
let k = 0
while k < length(rates)
  let f     = rates[k]
  let mode  = modes[k]
  let tstep = 0.02/f
  if mode > 0
    let tstep = 10e-12
  end
  let tstop = stops[k]
  alterparam fin = $&f
  alterparam byp = $&mode
  reset
  tran $&tstep $&tstop
  let ivccb = -i(vccb)
  wrdata buffer_$&k v(inp) v(inn) v(ref) v(clkp) v(clkn) ivccb
  + v(byp) v(ib_buf) v(vcc_b) v(vdd)
  + v(x1.bbias) v(x1.bp) v(x1.bn) v(x1.ap) v(x1.an) v(x1.ea) v(x1.obias)
  + v(x1.op) v(x1.on) v(x1.eo) v(x1.rs) v(x1.rt) v(x1.er) v(x1.go) v(x1.gr)
  + v(x1.byb) v(x1.rgb) v(x1.rgm) v(x1.refg)
  let k = k + 1
end

* CPU time of this ngspice process, for the post script
shell 'cat /proc/$$/stat > buffer_cpu.txt'
.endc

.end
