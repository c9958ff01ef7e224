* ==============================================================================
* dividers.sp                   Behavioural divider chain for the settling run
* ==============================================================================

* Stand-in for the divider chain in the two-run loop bench, never in the product.
* The ratio is 4*(5 + 2*mod1 + mod0) on the freq port of ring_behavioural.
* Needs clock_edges from clock.sp.
.subckt dividers_behavioural freq mod0 mod1 fb_clk vdd vss
+ tedge=200p delay=0 rout=50

* division ratio
Bratio  ratio   vss     V = 4*(5 + 2*u(v(mod1,vss) - v(vdd,vss)/2) + u(v(mod0,vss) - v(vdd,vss)/2))

* feedback phase, 1 V per cycle
* Integrating freq/ratio instead of counting ring edges lets the modulus
* change mid-run without a slipped or split cycle.
Bphase  vss     cycles  I = time > 0 ? v(freq,vss) / v(ratio,vss) : 0
Cphase  cycles  vss     1n
Rphase  cycles  vss     1e12

* CMOS output
* delay shifts the edges by the chain's own delay. The edge shape and source
* resistance are those of the reference source, so that the receivers match.
Brate   rate    vss     V = v(freq,vss) / v(ratio,vss)
Bshift  shifted vss     V = v(cycles,vss) - {delay} * 1e9 * v(rate,vss)
Xedges  shifted rate    fb_clk vdd vss clock_edges tedge={tedge} rout={rout}

.ends dividers_behavioural
