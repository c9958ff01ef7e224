Behavioural ring and divider check
* ==============================================================================
* behavioural.sp                   Check deck of the behavioural ring and dividers
* ==============================================================================

.include netlist/behavioural/ring.sp
.include netlist/behavioural/dividers.sp
.include netlist/behavioural/clock.sp

* supplies and control
Vcc     vcc    0    {vcc}
Vdd     vdd    0    {vdd}
Vctrl   vset   0    0.57
Rctrl   vset   vctrl 1k
Vmod0   mod0   0    {vdd}
Vmod1   mod1   0    {vdd}

* blocks under check
Xring   vctrl o3p o3n freq vcc 0 ring_behavioural f0=3.5e9 kvco=1.3e9 v0=0.57 swing=0.2
Xdiv    freq mod0 mod1 fb_clk vdd 0 dividers_behavioural tedge=200p

* loads, wire and next-stage gates
Cp      o3p    0    20f
Cn      o3n    0    20f
Cfb     fb_clk 0    10f

.control
set num_threads=1

* divide by 32 at 0.57 V
* A 200 ps linear fb edge reads 160 ps from 10 to 90%.
tran 2p 80n 0 5p
let diff = v(o3p) - v(o3n)
let mid  = v(vdd)[0] * 0.5
let low  = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran ring_span trig diff val=0 rise=10 targ diff val=0 rise=210
meas tran fb_span   trig v(fb_clk) val=$&mid rise=2 targ v(fb_clk) val=$&mid rise=7
meas tran fb_rise   trig v(fb_clk) val=$&low rise=2 targ v(fb_clk) val=$&high rise=3
meas tran swing_pp  pp v(o3p) from=10n to=80n
let f_ghz   = 200 / ring_span / 1e9
let ratio   = (200 / ring_span) / (5 / fb_span)
let edge_ps = fb_rise * 1e12
let swing_mv = swing_pp * 1e3
print f_ghz ratio edge_ps swing_mv

* divide by 20 and kvco
alter vmod0 dc = 0
alter vmod1 dc = 0
alter vctrl dc = 0.67
tran 2p 80n 0 5p
let diff = v(o3p) - v(o3n)
let mid  = v(vdd)[0] * 0.5
meas tran ring_span trig diff val=0 rise=10 targ diff val=0 rise=210
meas tran fb_span   trig v(fb_clk) val=$&mid rise=2 targ v(fb_clk) val=$&mid rise=7
let f_high_ghz = 200 / ring_span / 1e9
let kvco_ghz_per_v = (f_high_ghz - tran1.f_ghz) / 0.1
let ratio_mod00 = (200 / ring_span) / (5 / fb_span)
print kvco_ghz_per_v ratio_mod00
.endc

.end
