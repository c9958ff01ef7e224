* ==============================================================================
* ring.sp                       Behavioural ring oscillator for the settling run
* ==============================================================================

* Stand-in for v2i and ring in the two-run loop bench, never in the product.
* freq carries the ring frequency at 1 V per GHz for dividers_behavioural.
.subckt ring_behavioural vctrl o3p o3n freq vcc vss
+ f0=3.5e9 kvco=1.3e9 kvco2=0 v0=0.57 swing=0.2
+ fmin=0.5e9 fmax=10e9 sharp=1.5 rout=500

* tuning curve
Bfreq   freq    vss     V = max({fmin}, min({fmax}, {f0} + {kvco}*(v(vctrl,vss) - {v0})
+                           + {kvco2}*(v(vctrl,vss) - {v0})^2)) * 1e-9

* phase integrator, 1 V per cycle
* The source is off at the operating point so that the phase starts at zero.
* The 1 Tohm leak only gives the node a DC path.
Bphase  vss     cycles  I = time > 0 ? v(freq,vss) : 0
Cphase  cycles  vss     1n
Rphase  cycles  vss     1e12

* CML outputs
* B sources set no time step, so the bench must cap it near 1/(50 f).
Bp      op      vss     V = v(vcc,vss) - {swing/2}*(1 - tanh({sharp}*sin(2*pi*v(cycles,vss)))/tanh({sharp}))
Bn      on      vss     V = v(vcc,vss) - {swing/2}*(1 + tanh({sharp}*sin(2*pi*v(cycles,vss)))/tanh({sharp}))
Rp      op      o3p     {rout}
Rn      on      o3n     {rout}

.ends ring_behavioural
