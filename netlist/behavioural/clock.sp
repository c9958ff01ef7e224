* ==============================================================================
* clock.sp                         Behavioural CMOS clock edges for the loop bench
* ==============================================================================

* Stand-in for the reference source and the divider's output stage in the loop
* bench, never in the product. Both detector inputs take their edges from
* clock_edges, so the two receivers see the same edge shape and source impedance.

* ------------------------------------------------------------------------------
* Edge shaper
* ------------------------------------------------------------------------------
* phase is 1 V per cycle and rate is in GHz. The rising edge is centred on each
* whole cycle and the falling edge half a cycle later. Both are linear from 0 to
* 100% over tedge, the shape of a pulse source, and the output stays low while
* phase is below the first rising edge.

.subckt clock_edges phase rate out vdd vss tedge=200p rout=50

Bwidth  width   vss     V = {tedge} * 1e9 * v(rate,vss)
Bedge   edge    vss     V = v(vdd,vss) * (v(phase,vss) > -0.5 * v(width,vss))
+                           * max(0, min(1, 0.5 + (0.25 - abs(v(phase,vss) + 0.25
+                           - floor(v(phase,vss) + 0.25) - 0.5)) / v(width,vss)))
Rout    edge    out     {rout}

.ends clock_edges

* ------------------------------------------------------------------------------
* Reference source
* ------------------------------------------------------------------------------
* The first rising edge is centred on v(start) in seconds. A bench can move it
* with alter while a transient is paused.

.subckt reference_behavioural start out vdd vss freq=125e6 tedge=200p rout=50

Bphase  phase   vss     V = (time - v(start,vss)) * {freq}
Vrate   rate    vss     {freq * 1e-9}
Xedges  phase   rate    out vdd vss clock_edges tedge={tedge} rout={rout}

.ends reference_behavioural
