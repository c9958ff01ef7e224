* ==============================================================================
* dividers.sp                   Behavioural divider chain for the settling run
* ==============================================================================

* Stand-in for the divider chain in the two-run loop bench, never in the product.
* The ratio is 4*(5 + 2*mod1 + mod0) on the freq port of ring_behavioural.
.subckt dividers_behavioural freq mod0 mod1 fb_clk vdd vss
+ tedge=200p delay=0 rout=500

* division ratio
Bratio  ratio   vss     V = 4*(5 + 2*u(v(mod1,vss) - v(vdd,vss)/2) + u(v(mod0,vss) - v(vdd,vss)/2))

* feedback phase, 1 V per cycle
* Integrating freq/ratio instead of counting ring edges lets the modulus
* change mid-run without a slipped or split cycle.
Bphase  vss     cycles  I = time > 0 ? v(freq,vss) / v(ratio,vss) : 0
Cphase  cycles  vss     1n
Rphase  cycles  vss     1e12

* CMOS output
* The tanh gain follows the feedback rate, so the 10-90% edge stays tedge at
* every rate. delay shifts the edge by the chain's own delay.
Bout    out     vss     V = v(vdd,vss)/2 * (1 + tanh(0.35 * v(ratio,vss) / (v(freq,vss)*1e9*{tedge})
+                           * sin(2*pi*(v(cycles,vss) - {delay}*1e9*v(freq,vss)/v(ratio,vss)))))
Rout    out     fb_clk  {rout}

.ends dividers_behavioural
