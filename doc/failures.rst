.. ==============================================================================
.. failures.rst                      Design failures met, with cause and fix
.. ==============================================================================

=========================
Rotor-stack design notes
=========================

Each failure below was met in a simulation of this project. The cause and the
fix are given in a sentence or two, and the bench that showed it is named.

1. Ring and V-to-I
==================

1.1 V-to-I over the MOS limit when disabled
-------------------------------------------

With en low or the bias powered down, the fixed-share PMOS of the first V-to-I
sat on vcc with 1.5 V across them, and the NMOS mirror drain reached 1.37 V.
The fixed shares now come from vdd, and an NMOS cascode with its gate on vdd
protects the mirror. The ring current fell from 2.50 to 2.35 mA, so the
degeneration, loads and capacitors were sized again (scratch DC run, ring
bench at tt).

1.2 Band plan overshot the divider range
----------------------------------------

A unit capacitor of 0.135 of the fixed node capacitance, with each band's
tuning of about 24%, put the top band near 6.7 GHz at tt and 8.5 GHz at fast.
The unit is 0.094 of C_0 instead, sized to the measured range, which gives
1.86 to 5.61 GHz at tt (ring bench).

1.3 Ring frequency moved with the tap load
------------------------------------------

Rewriting ``tap_load`` from MOS gates to HBT bases moved band 0 at 0.84 V from
5.16 to 5.74 GHz. The fixed and unit capacitors were calibrated again against
the present ``tap_load``. Any change of the tap network needs the same
recalibration of the ring (ring bench at tt, slow and fast).

1.4 Thin swing at the fast corner
---------------------------------

The swing fell to 130 mV at fast against the 120 mV floor. The load
resistance was raised 5%, giving 135 mV (ring bench at fast).

2. Dividers and receiver
========================

2.1 Parasitic loops in the divider by 6 and 8
---------------------------------------------

The plain twisted ring of four flops had loops outside the count. All 16
start states were walked through the logic, and a ``qb0`` term in the
feedback now brings every state into the count within 5 cycles (bench
``tspc``).

2.2 Output dip of the TSPC flop
-------------------------------

A flop output held high dipped by 370 to 400 mV at each rising clock edge
because its internal node discharged late. The evaluate NMOS was widened to
2 um and the output NMOS narrowed to 0.8 um, which leaves a dip of about
280 mV (bench ``tspc``).

2.3 Receiver input stage over the MOS limit
-------------------------------------------

The first Schmitt-trigger input stage had an internal node at 1.49 V. A plain
inverter replaces it, which is enough for 500 ps edges (bench ``tspc``).

2.4 Charge-injection spikes in the TSPC stacks
----------------------------------------------

The largest lv MOS voltage in bench ``tspc`` is 1.48 V at tt and 1.55 V at
fast, against the 1.32 V rule. It is a spike of tens of picoseconds on a
switched-off device, where the evaluate node of a flop is pulled to about
-0.3 V while the node above it sits at vdd. It did not change with 1 ps steps
or with gear integration, and reordering the stack made it worse. The kit's
own ``sg13g2_dfrbp_1`` reaches 1.43 V at fast on the same measure. This is
not fixed, and it stands in ``signoff/pending``.

At the crossings the same spikes reach 1.50 V at slow and -40 C and 1.34 V at
fast, 125 C and 1.14 V (bench ``tspc`` with ``--at``). At slow and -40 C the
bench's operating point did not converge at all, because the dynamic nodes
are held only by leakage. The bench now sets ``rshunt``, and there every
modulus divides correctly at 1.83 GHz (bench ``tspc`` at slow and -40 C).

3. Tap network, CML dividers and buffer
=======================================

3.1 Clock too small at the NMOS gates
-------------------------------------

The planned network coupled the ring tap through cap_cmim straight into the
NMOS clock gates. A 200 mV ring swing gave only 55 mV at the gates, the clock
pairs barely steered and the divider ran free (77 output edges for 32 input
edges). A limiting HBT amplifier (0.5 mA, 790 ohm loads) now sits between the
30 fF coupling capacitor and the clock gates, with 200 fF from it into the
gates. The tap load and the buffer input use the same amplifier, so the three
ring taps agree within 1% and each sees about 11 fF (bench ``cml``).

3.2 Glitch at the bottom of the input range
-------------------------------------------

The second divider failed at a 0.75 GHz input because a slow clock edge left
both latches half transparent. Each hold device is now twice as wide as its
track device, and the amplifier swing was raised (bench ``cml``).

3.3 Latch margin at the slow corner
-----------------------------------

The latch swing reached 297 mV at slow, with 12% more bias current and a
higher rppd, and left 5 mV of collector-base margin. The latch loads were cut
from 440 to 360 ohm, which gives 67 mV of margin (bench ``cml`` at slow).

3.4 Converter bias and speed
----------------------------

Bias through feedback resistors put the converter's coupling corner near
400 MHz, inside its 0.37 to 1.83 GHz input range, so a shorted replica
inverter sets the bias instead. The cross-coupled keeper of the first
converter was slow (415 ps) and failed at slow and cold. A self-biased
differential amplifier with a mirror load replaces it (bench ``cml``).

3.5 Operating point of the divider chain
----------------------------------------

At fast, slow and the hot crossing the operating point did not solve. The
TSPC's floating nodes saw a mid-rail clock, and Newton steps drove the HBT
self-heating model to NaN. The tap amplifier has a 10% width offset so that
the converter rests at vdd with no input, and the bench sets ``rshunt`` and
``noopiter`` (bench ``cml``).

3.6 Buffer duty spread
----------------------

The kit gives every npn13G2 instance the same emitter-area mismatch whatever
its Nx, and the duty cycle spread by 1.1 to 1.3% sigma. The output pair has
four units a side and the amplifier larger loads, which gives 0.42 to 0.58%
(bench ``buffer``, 20 samples).

3.7 Idle buffer pair at the hot crossing
----------------------------------------

At fast, 125 C and low supplies, with 1.5 times the typical bias, the idle
pair was forward biased by 0.36 V. The reference is gated with bypass in vdd
logic ahead of its level shift, the clock pair's bias is pulled low in bypass
and the reference tail is cut to 60 times the diode current (bench
``buffer`` at the crossing).

4. Bias, detector and pump
==========================

4.1 Bias spread and start-up
----------------------------

A 2/2 core gave 11.6 to 15.4 uA over the corners. A 4/2 core, 16/2 PMOS and
6.6 kohm give 16.9 to 22.9 uA. A weak feeder fighting the sense device left
the start-up kicker with 0.4 V of drive and start-up took over 300 ns. A
sense mirror of the core current and a 2/0.13 kicker bring it to about
200 ns (scratch ramps at the three corners).

4.2 Replica amplifier range
---------------------------

The dump-node buffer could not carry the dumped 30 uA on 5 uA tails, the
replica loop had too little range on 1.25 uA tails, and its PMOS pair
saturated at low common mode. The tails are 20 and 10 uA, the pair is folded
through NMOS and PMOS mirrors and its loads are 8/1 so that it stays in
saturation at slow and 0.84 V (scratch DC runs).

4.3 Break-before-make pump switches
-----------------------------------

The pump switches conduct only well past mid-rail, so complementary gate
edges left both switches of a pair off for about 60 ps and gave +70 ps of
static phase error at tt. The detector's drivers are make-before-break: the
out-side switch gets the union of Q and Q delayed, the dump-side switch their
intersection. This gives +38 ps at 0.57 V (bench ``pump``).

4.4 Charge integration at default tolerances
--------------------------------------------

Charge against offset came out non-monotonic by about 2 fC with ngspice's
default truncation tolerance. The pump bench sets ``trtol=1``, and gear
integration agrees (bench ``pump``).

4.5 Static phase error growing with vctrl
-----------------------------------------

The static phase error ran from -17.6 ps at 0.30 V to 78.9 ps at 0.84 V at
slow, and one of three mismatch samples reached 110.6 ps against 100 ps. The
dump-node buffer had too little gain, so the replica node sat 13 mV off out
at both ends of the range and the source nodes stepped by that at every
hand-over. Its input pairs and loads are four times longer now, which holds
the offset to about 10 mV (bench ``pump`` at slow).

4.6 Switch charge that does not cancel
--------------------------------------

At slow about 1.5 to 2 fC of net down charge was left each cycle, because the
wide PMOS switch draws 4.4 fC from out at turn-on and returns 2.2 fC at
turn-off. The PMOS switch pair is 16 um and the NMOS pair 1 um, chosen by
trying widths at slow and fast. This balances the charge by sizing and is no
structural cure. The nominal error is now 19.8, 57.9 and 38.3 ps at tt, slow
and fast, and the up and down pulse currents read 9.2% apart at slow, against
the 5% target of finding R7 (bench ``pump``).

4.7 Overshoot on in_window
--------------------------

The and2 cell that drives in_window overshot to 1.329 V at fast because it
drove almost no load. The 5 fF wire estimate of that net was missing, and
with it the overshoot is 1.314 V (bench ``pump`` at fast).

5. Closed loop
==============

5.1 Whole transistor loop too slow for CI
-----------------------------------------

The whole loop takes about 28 ms a time point on this machine, and 0.6 us at
50 points a cycle had not finished after 40 minutes at tt. Every corner of
the loop bench now runs the specification's two-run form, and the whole run
is bench ``loop_full``, outside CI. Run alone at tt it took 45 CPU minutes
and locked.

5.2 Search without the loop's wire loads
----------------------------------------

The band search of the loop bench ran the ring without the 5 fF wire loads
that ``netlist/pll.sp`` puts on the taps. The loop's ring then ran 3% slow,
and the ten-cycle transistor run ended with fb 1.46 ns late and vctrl still
rising. The search deck now carries the same wire loads (bench ``loop`` at
tt).

5.3 Ring forced apart stopped the operating point
-------------------------------------------------

An ``.ic`` that held one ring tap 0.2 V apart made the operating point of the
whole loop fail at the fast corner (timestep too small at a ring HBT). The
ring is left to start from its own imbalance, which at fast grows from
0.2 nV to full swing within 1 ns (bench ``loop`` at fast).

5.4 Unpaired first divider edge in the settling run
---------------------------------------------------

The behavioural divider gave a rising edge at time zero, before the first
reference edge, so dn stayed on for a whole cycle and the phase error swung
to 700 ps. The divider's phase now starts half a cycle back, so its first
edge meets the reference 200 ps early as intended (bench ``loop`` at tt).

6. Benches and tables
=====================

6.1 Divider miscount at coarse steps
------------------------------------

At 200 ps steps a divider stage mis-latched in simulation and the divider by
5 counted a period of 6 at tt. The low-rate run of bench ``tspc`` now keeps
50 steps a clock cycle.

6.2 Sizing tables read the wrong gate capacitance
-------------------------------------------------

The PSP operating-point value ``cgg`` leaves out the overlap capacitances, and
fT from it came out three to four times too high. The tables use ``cgg`` plus
both overlap terms, which matches the model's own unity-gain frequency and an
AC run of the current gain.

6.3 npn13G2 sweep past quasi-saturation
---------------------------------------

The collector current of the first npn13G2 sweep flattened and fell at the
top of the base-voltage sweep, from quasi-saturation and self-heating, and the
inversion of the sweep failed. Only the rising part of the sweep is inverted
now.

6.4 Behavioural phase integrator started far from zero
------------------------------------------------------

``u(time)`` is 0.5 at time zero in ngspice, so the behavioural phase started
near 1.75e12 cycles and the time step collapsed. The integrator uses
``time > 0`` instead.

6.5 Bypass check miscounted at the window's ends
------------------------------------------------

The buffer bench's bypass check counted an output rise as extra when it
answered a reference rise just outside its window, at either end, so a
buffer that followed the reference could read ``bypass_ok = 0``. Its tests
showed both cases. The check now counts only the output rises from the first
reference rise of the window to the last one's answer (tests of the post
scripts, bench ``buffer`` at tt).

7. Found later in the first loop
================================

7.1 Transistor loop at the fast corner
--------------------------------------

In the ten-cycle transistor run at fast, vctrl rose by 62 mV while fb led the
reference. The detector woke with dn set and drained the filter before the
first reference edge (section 10.1).

7.2 Excursion of the settling run at slow
-----------------------------------------

The settling run at slow swung from -218 ps to +427 ps before it settled. It
no longer does with the detector held and matched receivers (section 10.4).

8. Control logic
================

8.1 Coarse step judged a band from an unaligned window
------------------------------------------------------

The first coarse step counted fb_div4 edges in 64 reference cycles from the
end of the settling cycles. Such a count is off by one edge in 16 depending on
the phase of the first edge, so a band 4% slow was read as fast and the search
ended on band 2 at slow and 4.0 GHz where band 1 was nearer. The window now
opens on the first fb_div4 edge after the settling cycles, so it holds 16
periods only when the band is on or above the target (logic bench, case
``power_up_slow_rate3``, run on a development stand-in for the loop model).

8.2 Reset test read every output as unknown
-------------------------------------------

The reset testbench gave ``rst_n`` its low level as a declaration value, so
Icarus raised no falling edge and no asynchronous reset acted. The testbench
now drives ``rst_n`` from X to 0 at time zero (reset test).

8.3 Drift case left no band at the top rate
-------------------------------------------

The loss-of-lock case drifted the ring 15% slow while locked at slow and
4.0 GHz. No band reaches the rate after that drift, so the search ended in
cal_fail, which is the specified outcome for an unreachable rate, and the
case failed on the missing relock. The case now drifts the ring 15% fast, so
a slower band takes over (logic bench, case ``drift_loss``, tt and slow plant
cases of the loop model).

8.4 Kept-band check finer than the counts
-----------------------------------------

At slow and 2.5 GHz the last pair counted 124 and 132, a tie that keeps the
first band as specified, while the band curves at the final vctrl gave 122.9
and 132.0 because vctrl was still settling from the preset during the first
count. The check allowed one count between the kept band and the nearest one
on the curves, less than the one count of resolution that each band of the
pair has. It now allows two (logic bench, case ``power_up_slow_rate0``).

9. Pump mismatch and static phase error
=======================================

9.1 Pulse-current spread is not set by the sources
--------------------------------------------------

The kit draws threshold mismatch of 3.9 mV (NMOS) and 2.2 mV (PMOS) over the
square root of m·W·L in um², so the code-8 sources (96 and 192 um²) give a DC
up-to-down mismatch of about 1.2% sigma, which moves the error by only 5 ps
over a 0.5 ns reset. Mismatch was switched off block by block in scratch
runs at fast and 0.84 V. With the steering switches held nominal, one sample
moved from -9.7 to -43.3 ps against -38.4 ps nominal, and the out-side NMOS
switch (1/0.13 um) alone accounted for 21 ps of that. The sources were
later made narrow for another reason (section 9.7).

9.2 Drain capacitance of the sources
------------------------------------

Removing only the drain junctions of every source in a scratch run at fast
did not narrow the spread of three samples at 0.84 V (-24 to -59 ps against
-10 to -50 ps before). The gate-drain overlap of the 2 um wide units stayed
on nsrc, and the node still could not follow the switch's threshold within
the 0.3 ns pulse, so the out switch alone set the current while it was on.

9.3 Attempt: larger NMOS switch pair
------------------------------------

The NMOS out, dump and replica switches were made 4/0.26 um, with a 2/0.26 um
dummy on out driven by dnb. The nominal error at fast and 0.30 V went from
-33 to -134 ps, because the larger channel charge does not cancel at that
end of the range, and the spread at 0.84 V did not shrink. The pair was
returned to 1/0.13 um (scratch runs at fast).

9.4 Attempt: NMOS switch pair in strong inversion
-------------------------------------------------

A 0.5/0.26 um pair keeps the same gate area at a higher overdrive, so its
share of the current during the make-before-break overlap depends less on
threshold mismatch. At fast and 0.84 V the charge between the -50 and +50 ps
cycles rose by only 8.6 uA a second of offset instead of about 23 uA, and the
line read -107 ps, so the pair was returned to 1/0.13 um (scratch runs at
fast and slow).

9.5 Attempt: longer dump-buffer loads
-------------------------------------

The dump buffer holds rep 8.7 mV above out at 0.30 V and 10.3 mV below it at
0.84 V at slow, with the sources disabled as well, and the up source node
follows rep at the high end. Its mirror loads were made 6 um long to cut the
offset. At slow and 0.84 V the output mirror left saturation and the offset
grew to 33.5 mV, so the loads were returned to 2 um (scratch DC runs).

9.6 Attempt: buffered switch gates
----------------------------------

Kit buffers inside the pump (buf_4 on the PMOS gates, buf_1 on the NMOS
gates) sharpened every switch edge. The switch widths had been set for charge
balance with the detector's own edges, and the error went to +150 ps at slow
and 0.84 V, while at fast and 0.84 V the charge fell as fb lagged. The
buffers were removed (scratch runs at slow and fast).

9.7 Narrow mirror units
-----------------------

Every NMOS mirror unit of the pump went from 2/2 to 0.5/2 um and every PMOS
unit from 4/2 to 2/2 um, which cuts the drain and overlap capacitance on
nsrc and psrc to about a quarter and a half. The node now follows the
switch's threshold within the pulse, and the spread of three samples at
fast and 0.84 V fell from 21 to 6 ps in scratch runs. The PMOS steering pair
was narrowed from 16 to 8 um to restore the charge balance, and the
dump-buffer loads were made three times wider (section 9.5). Over 20
samples the error now reaches 45.0 ps at tt and 70.2 ps at slow, against
70.5 and 95.2 ps before, and the nominal error at slow is still 44.9 ps at
0.57 V against 25 ps (bench ``pump --samples 20`` at tt and slow).

9.8 Shorter reset pulse
-----------------------

The reset delay cell was replaced by a plain buffer. The overlap of the two
pumps fell from 0.59 to 0.49 ns at slow and from 0.30 to 0.25 ns at fast,
while the nominal error moved by less than 9 ps at every corner and vctrl
point. This confirms that the pulse-current mismatch times the pulse width
is a minor term, and the buffer is kept.

9.9 Integration tolerance
-------------------------

With trtol of 2 or 3 the static phase error at slow moved by up to 19 ps,
and with 0.5 by less than 3 ps, so the pump bench keeps trtol=1. This sets
its time a cycle, and the bench saves time by running fewer cycles instead
(bench ``pump``).

9.10 Window sampler missed a short low pulse
--------------------------------------------

To let a static run stop before its last falling edges, fb was first held
high for 5.7 ns. fb was then low for only 0.25 ns before the cycle in which
it leads by 2 ns, the sampler's delay cells did not pass that pulse, and
window_ok read 0 at slow. fb now stays high for 3.9 ns, and only in the
second cycle of a two-cycle run is it held for 5.7 ns (bench ``pump`` at
slow).

9.11 Bench time over its share of CI
------------------------------------

The pump bench with 20 samples at each corner must fit in 35 CPU minutes.
A sample run now skips the power-up and the gain and ripple runs, runs two
cycles at 0.30 and 0.84 V and four at 0.57 V, and stops before the last
falling clock edges. One sample run took 31 s of CPU on a quiet machine and
42 to 46 s while the machine was loaded, and the nominal run at tt took
208 s loaded. Through signoff, under load, the three corners took 19.8,
19.9 and 20.8 CPU minutes (60.5 in all, against 84 before). The target is
not met. Each cycle costs about 150 time points at 20 ms, and looser
integration moved the error (section 9.9).

10. Two-run loop bench
======================

10.1 Detector woke with dn set before the first reference edge
--------------------------------------------------------------

At the fast corner the ten-cycle transistor run drained C2 from 0.6179 to
0.5636 V before the first reference edge, and its correct upward correction
was read as the wrong sign (item 7.1). The run now holds the detector reset
with hold alone, preset low, while the ring and dividers give three fb edges.
The transient pauses on each of them. After the third, hold is released half
an fb period before the next fb edge and the reference is placed 200 ps after
that edge, both by alter. vctrl at the first reference edge is now within 0.04 mV of
the locked value, and the correction has the right sign at every corner
(bench ``loop`` at tt, slow and fast).

10.2 Receivers driven by unequal edges in the settling run
----------------------------------------------------------

The reference reached its receiver from a 50 ohm pulse source, while fb
reached its copy from the behavioural divider's tanh edge through 500 ohm,
and only fb_clk carried the 10 fF wire load. Both detector inputs now take the
same 200 ps linear edge from ``clock_edges`` through 50 ohm into identical
receivers with equal loads. The receiver skew is below 0.7 ps at every corner
(bench ``loop`` at tt, slow and fast).

10.3 Static phase error at the fast corner
------------------------------------------

With matched receivers and a 1.2 us run, the fast settling run ends at
-60.5 ps with no drift left, outside the 50 ps lock window. The receivers give
less than 0.1 ps of it. With vctrl held at 0.618 V by a source, the detector
and pump reach zero net charge at -44.9 ps (-42.7 ps with kit inverters in
place of the receivers). With the filter back on the pump output and the
ring's frequency fixed, zero net charge falls at -60.2 ps, so the other
-15.6 ps comes from the pump working into the filter rather than into a
source. The pump bench holds out with a source and gives -16.0 and -38.3 ps
at 0.57 and 0.84 V, so a pump that meets 25 ps in its own bench can still
leave more than that in the loop (scratch runs at fast, bench ``loop`` at
fast).

10.4 Excursion of the settling run at slow
------------------------------------------

The slow settling run no longer swings to +427 ps (item 7.2). Its peak is the
initial -200 ps and it overshoots the final error by 34 ps. The detector hold
until 2 ns and the matched receivers went in together, so which of the two
removed the excursion was not separated (bench ``loop`` at slow).

10.5 Bench over its CPU budget
------------------------------

The settling run of 1.2 us at a 20 ps step cap takes about 14 CPU minutes,
and the transistor run with its run-up 11 to 16. Over two runs a corner the
bench took 26.3 to 28.3, 27.9 to 31.7 and 32.4 to 33.2 CPU minutes at tt,
slow and fast, against 20 a corner, with identical figures. The attempts to shorten the settling run follow. None met the budget without
moving the fb edges, so the cap stays at 20 ps and the budget is missed.

10.6 Settling run with a 50 ps step cap
---------------------------------------

A 50 ps cap halved the cost of a 100 ns settling run at tt, but fb edges moved
by up to 9 ps against the 20 ps run, while a 20 ps run stayed within 1.4 ps of
a 10 ps run. With trtol=1 the error fell to 3.4 ps and the saving was lost
to rejected steps (scratch runs at tt).

10.7 Fine steps near the edges only
-----------------------------------

Breakpoints every 50 ps over 1 ns around each reference edge, with a 100 or
200 ps cap elsewhere, cut the cost by 40 to 45%. vctrl ended 0.5 mV high after
100 ns, and the error drifted to -13 and -27 ps against the 20 ps run.
Dense breakpoints over a wider window would cost more than the plain cap,
because ngspice shortens the step after every breakpoint (scratch runs at tt).

10.8 Smooth edges with a 50 ps cap
----------------------------------

Raised-cosine edges in place of the linear ones, at a 50 ps cap, moved the fb
edges by up to 9.5 ps against a 10 ps run, so the corners of the source are
not what limits the step (scratch runs at tt).

The settling run at slow swings from -218 ps to +427 ps before it settles in
182 ns, where tt shows 19 ps of overshoot. The cause has not been found yet
(bench ``loop`` at slow).

11. Loop model and its bench
============================

11.1 Band curves from a stepped vctrl
-------------------------------------

A single run per band that stepped vctrl through its five points needed about
1 ns of settling after each step, because the V-to-I outputs drive the gates
of all thirty tail mirrors and respond with a time constant near 0.7 ns. The
sixteen bands then cost over 5 CPU minutes a corner. Every vctrl point now
starts from its own operating point, and the ring starts from a snapshot of
its running waveform (bench ``model`` at tt).

11.2 Ring period still drifting after a small start kick
--------------------------------------------------------

Started from a 20 mV imbalance, the ring's period was still falling by 0.1%
a period after 1 ns, and the frequency read over four periods was 0.3% high.
The start-up condition is now a snapshot of the three running stages at full
swing, after which the period is flat within 0.02% from the second period on
(bench ``model`` at tt, band 8).

11.3 Pump pulse widths read on the wrong signal
-----------------------------------------------

The first detector run read the up pulse on ``up``, which drives the replica
side and is the intersection of Q and its delayed copy, and found it 200 ps
shorter than the down pulse. The up current reaches the filter while ``upb``
is low, the union of the two, so the width is now read on ``upb`` (bench
``model`` at tt).

11.4 Band 0 at slow too short at 0 V
------------------------------------

The run length of each vctrl point came from a fixed guess of the band's
frequency, and at slow band 0 gave only two whole periods at 0 V. Each band's
run length now follows the measured curve of the band above, with margin for
one band step, and band 0 keeps a wide guess (bench ``model`` at slow).

11.5 Detector bench over its CPU budget
---------------------------------------

One run of the receivers, detector, pump and bias over 53 reference cycles of
8 ns took more than 4 CPU minutes. The pump charge is now taken from 11 cycles
of 4 ns and the phase window from a second run of the receivers and detector
alone, which together take about one CPU minute (bench ``model`` at tt).

11.6 Jitter set by the V-to-I's current noise
---------------------------------------------

The model puts the integrated jitter at 4.0 GHz at 15.2 to 19.6 ps rms
against the 10 ps row, and 14.5 to 18.8 ps of it comes from the V-to-I and
bias. The
steering pair moves only 17 uS of current per volt, so the thermal noise of
the output diodes, the fixed-share PMOS and the steering tails refers to
about 170 nV/rtHz at vctrl, and with K_VCO near 1.6 GHz/V the loop's
high-pass leaves it in full above 5 MHz. Because K_VCO is the product of that
transconductance and the ring's sensitivity to the split, a larger pair alone
does not help. The noise current of the shares and diodes must fall against
their DC current (lower gm/ID), or the fixed shares' mirror gate must be
filtered, or the tail nodes must be filtered with the loop's phase margin
designed around the lower pole. The V-to-I is outside the model's part, so
the row stays missed (bench ``model`` at tt, slow and fast).

11.7 Preset slower than the start-up wait
-----------------------------------------

The preset reaches the filter through about 11 kohm (9.8 to 13.1 kohm over
the corners), so from a discharged filter C1 settles with a time constant
near 0.7 us while STARTUP_CYCLES waits 0.51 us. At 3.5 GHz the coarse steps
of the search run with vctrl still rising from 0.38 to 0.54 V at slow (preset
0.567 V) and from 0.43 to 0.58 V at tt, and the fine counts end within 4 mV
of the preset. The neighbour count absorbs the early error, so the model keeps
the band nearest the target at every corner and rate, but a longer start-up
wait or a stronger preset would give the coarse steps the vctrl they assume
(bench ``model``, lock runs from power-up).

11.8 Model settling against the settling run, first attempt
-----------------------------------------------------------

The first comparison at tt took the pump charge from 4 ns reference cycles at
vdd/2, which gave pulse currents at 0.883 of their DC value and a static
phase error of -21 ps. The model then settled in 400 ns against 280 ns for the
settling run (42.8% apart) with a peak 4.7% apart. The detector's skew was
also lost whenever it was negative, because the plant placed the shifted
reference event no earlier than the edge itself, so the model settled towards
+4 ps instead of its static error (``model.py --loop`` at tt, settling run of
the loop bench's two-run form).

11.9 Model settling against the settling run, second attempt
------------------------------------------------------------

With the pump charge read on the loop's own 8 ns period (pulse currents at
0.900 of DC, no dead zone) and the negative skew placed ahead of the edge,
the same settling run compares at 344 ns against 280 ns (22.8%) with the peak
5.5% apart. The model now settles towards -22.6 ps while the settling run ends
at -7.2 ps, because the pump's static error was read at vdd/2 and the loop
locks at 0.557 V (same run, model recomputed).

11.10 Model settling against the settling run, third attempt
------------------------------------------------------------

The loop comparison now reads the pump charge with out held at the loop's own
vctrl (0.557 V at tt). The model's final error matches the settling run's
(-7.0 ps against -7.2 ps) and the peak agrees within 3.1%, but the model
settles in 368 ns against 280 ns (31.4%). The model also lags the settling
run during the first 20 cycles (-14 ps against -3 ps at the 14th edge), so its
loop gain is about a tenth low. The pump gain is taken from the charge of
single cycles of 20 and 40 ps offset, in a sequence of alternating offsets
into a held out node. With the first attempt's parameters and the pulse
currents set to their DC values, the model settles within 17% of the same
settling run. Reading the gain from
repeated cycles at each offset and up to 200 ps is the next step. The row
model_settling stays missed (``model.py --loop`` at tt).

11.11 Model settling against the settling run, fourth attempt
-------------------------------------------------------------

The pump charge of one cycle depends on the cycles before it. Held at the
loop's vctrl (0.557 V at tt), the first cycle after a change of offset
delivers about three quarters of the change in charge, the second about 93%
and the third the full step. The small-offset run alternates the sign of the
offset from cycle to cycle, so every cycle it reads is a first cycle, and its
slope of 24.1 uA was 0.84 of the settled gain. With the pump and filter in
place of the held node the settled charge agrees within 2%, so the shortfall
is in the pump and not in the held node.

A detector run of four cycles at each of 50, 100 and 200 ps of either sign
gives a settled gain of 28.8 uA, 1.7% above the DC current of code 8, and the
slope at the three offsets agrees within 2%. Against the settling run of the
present netlists at tt, which settles in 312 ns and ends at +3.4 ps, the model
with the settled gain settles in 352 ns (12.8%) with the overshoot 2.4% apart,
where the gain of the small offsets gives 432 ns (38.4%). These figures come
from the bench's loop comparison fed with a saved settling run at tt, not from
a whole run of bench ``loop``. The settled gain then went into the model
bench, the pump table was chosen again with it at the three corners, and
whole runs of bench ``loop`` put the model within 2.4, 10.2 and 2.4% of the
settling run at tt, slow and fast (note 14.12).

12. Bias
========

12.1 Delta-V_BE bias on rsil, first run outside the loop
--------------------------------------------------------

A bias with an HBT delta-V_BE core (eight instances a side, ratio 8) on an
rsil resistor, whose temperature coefficient nearly cancels that of V_T, was
built and run on the ring, cml, buffer and tspc benches at the three corners
and both crossings. The ring took 25% more current than the other tails, the
V-to-I degeneration went from 47 to 39.7 kohm to keep K_VCO/f, and the pump
took three quarters of a separate branch on rppd and a quarter of the core to
keep I_CP R K_VCO/f within 4.1% over the corners. The ring swing held 134 to
239 mV, the divider current 1.03 to 1.77 mA, and range_low, range_high,
band_overlap and duty_cycle held. The self-heating of its HBTs had to be
turned off, because with it the divider deck's operating point failed at tt
and fast. The pump current moved to 18.8, 19.3 and 18.9 uA at tt, slow and
fast (from 18.5, 22.7 and 16.9 uA), and the pump, model and loop benches were
not run with it, so it is not in the loop. The swing then depends on the ratio
of rppd to rsil sheet resistance, which the corner files move together, so a
lot with the two layers apart would spread the swing further than the corners
show. The bias went into the loop later, with the pump, model and loop benches
run again at the three corners (note 14.12).

13. Closed loop on the repaired pump
====================================

13.1 Transistor run's operating point at fast
---------------------------------------------

With the repaired pump the ten-cycle transistor run at fast stopped at its
first time point. Dynamic gmin, true gmin and source stepping all failed, the
HBT self-heating of ring stage 1 read NaN, and the transient's own operating
point gave up with too small a time step. A plain ``op`` of the same netlist
converged. The loop bench now runs that op first and sets every node to its
solution with ``.nodeset`` before the transient, after which true gmin
stepping completes (bench ``loop`` at fast).


14. Bias over the corners and crossings
=======================================

14.1 Swing proportional to temperature does not fit the window
--------------------------------------------------------------

Within one corner the ring swing moves with vctrl by 1.22 to 1 at tt
(143.5 to 177.4 mV) and by 1.47 to 1 at slow and -40 C (77.3 to 113.5 mV).
A swing proportional to absolute temperature adds 1.71 to 1 from -40 to
125 C, and the product exceeds the 2.17 to 1 between 120 and 260 mV, whatever
the current at 27 C. This was worked from the first cut's ring bench figures,
and no such bias was simulated. The tails now follow a current that is nearly
flat in temperature and scales as 1/R.

14.2 Slope factor in the weak-inversion beta multiplier
-------------------------------------------------------

An NMOS beta multiplier in weak inversion, with its bulks on vss and an rsil
resistor, put 1.26 to 1.45 times V_T ln 8 across the resistor, more at ff
than at ss, so the tail current still spread 1.23 to 1 between fast and slow
at -40 C after the resistor's own spread was taken out. A pair of npn13G2
with an emitter ratio of 8 gives V_T ln 8 within 5% at every corner and
crossing and replaced it (scratch DC runs of the bias alone).

14.3 Start-up sensed on the wrong node
--------------------------------------

The first HBT core kept the NMOS start-up sense on nb, which switched the
kicker off at the NMOS threshold, below the V_BE where the HBTs conduct. The
core stayed off at four of the five corners and crossings. The kicker is now
switched off by a PMOS copy of the core current (scratch start-up ramps).

14.4 Slow start with large mirror units
---------------------------------------

With 16/2 PMOS units at 4.6 uA, the 27 units on pb put several picofarads on
the gate line, and the core took about 1 us to settle at slow against the
0.5 us start-up budget. 8/1 units settle within 300 ns at every corner and
crossing (scratch start-up ramps).

14.5 Loop gain product with the pump on the flat core
-----------------------------------------------------

With ib_pump taken from the same flat core as the V-to-I, I_CP·R·K_VCO/f at
3.5 GHz read 0.0849 at tt, 0.0769 at slow and 0.0988 at fast, 28% apart,
because R·K_VCO/f alone already held within 2% and the pump current then
followed the rsil sheet. The pump now takes three quarters of a branch on
rppd, which rises with temperature, and one quarter of the core. ib_pump is
then 18.8, 19.3 and 18.9 uA at tt, slow and fast, and the product reads
0.0869, 0.0905 and 0.0892, within 4.1% (bench ``ring``).

14.6 Bias mismatch from the HBT emitters
----------------------------------------

The kit draws a 10% emitter area error for every npn13G2 instance, so a core
of one instance a side moves its current by about 6.6% sigma through the log
of the area ratio. This was read from the kit's mismatch model, not from a
failing sample. Each side of the core and the pump branch is now eight
instances, about 2.3% sigma.

14.7 Divider judged at a fixed rate
-----------------------------------

The divider chain was driven to a fixed 7.3 GHz at every corner, so at slow
and -40 C it read as failing where the ring never runs. The cml bench now
runs the ring at band 15 with vctrl at 0 V and at band 0 with vctrl at vdd,
and drives the chain at both frequencies. With the first cut's bias the
chain divided from 1.267 to 5.325 GHz at slow and -40 C, the ring's whole
reach there, and with the new bias from 1.380 to 5.686 GHz (bench ``cml`` at
slow and -40 C).

14.8 Ring measured while it started
-----------------------------------

The first form of the cml bench let its ring start from numerical noise and
timed it after 1.5 ns. At slow the ring was still near its small-signal
frequency and read 6.30 GHz at the top of band 0, where the ring bench
finds 5.07 GHz. The deck now kicks the ring with the ring bench's ``.ic``
and times it after 2 ns, and the two benches agree within 0.2% at every
corner and crossing (bench ``cml``).

14.9 Operating point of the HBT core
------------------------------------

In the cml bench, whose deck starts from gmin stepping, the operating point
failed at fast and, once the ring was kicked with ``.ic``, at tt, with NaN
on the thermal nodes of the bias HBTs. A ``.nodeset`` of the running state
mended fast alone. The bias HBTs dissipate about 1 uW, so their self-heating
is turned off (``selft=0``), and the operating point then solves at every
corner and crossing (bench ``cml``, scratch operating points at tt and fast).

14.10 Testbench control scripts
-------------------------------

A deck parameter named ``ring`` clashed with the subcircuit of that name and
stopped ngspice at parsing. Vectors made in a control block after the first
analysis belong to that analysis and are lost at the next one, so the ring
bench lost its band list when an operating point was added ahead of the
sweep. Both decks now make their vectors before the first analysis
(benches ``cml`` and ``ring`` at tt).

14.11 Band 15 too fast for the search at fast
---------------------------------------------

With the new bias the model bench at fast ended the 2.5 GHz search in
cal_fail. Band 15 ran at 2.80 GHz at the preset, a fine count of 114, and the
end rule kept band 15 only down to 116. The band reaches 2.36 GHz at 0.30 V
there, 15.4% below the preset, so the rate was within its reach. The end
count of band 15 is now 112, 12.5% above the target, which the fast corner
covers with vctrl at about 0.36 V. Band 15 reaches 13.4% at tt and 11.3% at
slow by 0.30 V, so there a band kept near the rule locks with vctrl a little
below 0.30 V, and one kept beyond its whole reach fails on the 500-cycle lock
timeout (bench ``model`` at the three corners, and ``make pump-table`` on
their plant cases).

The logic bench's case ``unreachable_fast`` set band 15 15% fast at 2.5 GHz
on the tt parameters. Its count then passed the new rule, the plant locked
with vctrl below 0.30 V, and the case failed on its cal_fail check. The case
now sets band 15 two counts beyond the end rule (bench ``logic``).

14.12 Pump, model and loop on the new bias
------------------------------------------

With the bias in the loop, the pump bench's 20 samples at slow reached
123.6 ps (section 18), the pump table was chosen again from the plant cases
of the three corners (``make pump-table``), and bench ``loop`` locked at tt,
slow and fast. With the settled pump gain of note 11.11 the model settles
within 2.4, 10.2 and 2.4% of the settling run and peaks within 16.1, 15.7
and 15.0%. The power at tt rose from 12.86 to 13.63 mW with the bias (bench
``loop`` with the first V-to-I). These runs were made once more after the
V-to-I of section 16, whose figures the datasheet gives.

14.13 Pump bench start-up window at the crossings
-------------------------------------------------

The pump bench flags a bias that failed to start by its ib_pump against a
window of 16 to 24 uA, set for the first bias. The new bias gives 14.3 uA
at slow and -40 C and 25.0 uA at fast, 125 C and low supplies by design,
because the pump's share on rppd follows the ring's gain over temperature,
so the crossing runs read as not started. The window is now 12 to 28 uA, and
a bias that does not start still reads near zero (bench ``pump`` at both
crossings, and the tests of the pump bench's post script).


15. Run time of the model and loop benches
==========================================

15.1 Decks of one bench side by side
------------------------------------

The model and loop benches run their independent decks through one shared
runner, at most three ngspice processes at a time and one thread each. The
band curves sized each run from the frequencies of the band above, so no band
could start before the one above had finished. Each vctrl point of a band is
now a deck of its own, sized as before from the same point of the band above,
so the five points form five chains down the bands that run side by side and
every run keeps its former length. In the loop bench the settling run, the
transistor run and the block measurements of the model start together once
the search is done. The CPU of each run is read from its own wait, so runs
that overlap are each counted once. The model bench at tt printed the same
figures and wrote a byte-identical parameters.json and identical waveform
files before and after the change. The times of the two benches at tt are
listed below. The runs before the change went side by side on a shared
machine, and its load moved CPU times by about 10% between repeats of one
deck (benches ``model`` and ``loop`` at tt).

=========================  ===============  ===============
Bench at tt                Before (min)     After (min)
=========================  ===============  ===============
model, wall                10.4             3.9
model, CPU                 10.3             10.3
loop, wall                 39.3             17.3
loop, CPU                  37.7             33.6
=========================  ===============  ===============

The loop bench's wall time is now set by the search and the settling run,
which follow each other, and that of the model bench by the band chains and
the ISF run after them.

15.2 Static bias in the settling run
------------------------------------

In the settling run the bias block only holds ib_pump, so a DC source now
takes its place there. Its current is the bias's own ib_pump at the corner,
read from an operating point of the bias into the pump, with the pump's
inputs as the detector holds them in reset and vctrl at the locked value. The
transistor run keeps the bias block. The two forms were compared on 100 ns
settling runs at tt, in band 6 at vctrl 0.62778 V, with the results below
(scratch runs).

=============================  ==========  =========
Settling run of 100 ns at tt   Bias block  DC source
=============================  ==========  =========
ib_pump (uA)                   18.663      18.663
Time points                    5008        5008
fb edges compared              12          12
Largest fb edge shift (ps)     reference   0.001
vctrl at 100 ns (V)            0.625327    0.625327
CPU (s)                        82.9        78.1
=============================  ==========  =========

The shift stays far inside the 1.5 ps allowed, so the DC source is kept. The
saving per time point was 6% here, within the spread of CPU times on this
machine. Over the whole 1.2 us settling run of the loop bench at tt the fb
edges moved by at most 0.010 ps, and the settling figures changed in the
fourth decimal only (final error -1.8878 to -1.8889 ps, settling time
325.7026 to 325.7084 ns).

15.3 Vectors kept by the transients
-----------------------------------

ngspice keeps every node at every time point unless told otherwise, and in
the 100 ns settling run above that cost 15% of the CPU (78.1 against 66.4 s).
Every transient of the two benches now saves only the vectors it writes or
measures. The written waveforms were identical byte for byte with and
without (scratch runs at tt).

15.4 Loop bench past its time-out on a loaded machine
-----------------------------------------------------

With about 18 ngspice runs sharing the 8 cores, the loop bench at fast
(before its decks ran side by side) was stopped by the sign-off command's
60-minute limit in its last block measurements, after both loop runs had
finished. Run again with its decks side by side it finished in about 20
minutes and locked, so the limit was left at 60 minutes and the landing
check, which keeps the machine to itself, ran every corner within it (bench
``loop`` at fast).


16. V-to-I noise
================

16.1 Bias noise through the share mirrors
-----------------------------------------

A scratch copy of the model bench's V-to-I noise deck, integrated through
the loop's high-pass as the model does, put the V-to-I share of the jitter
at 15.7 ps at tt (15.74 ps in bench ``model``). About 60% of the power
came from the bias core and its output PMOS and from the V-to-I's own input
mirror (Xpdd, Xnmd), which reach the tails with the gain of the shares. Both
mirror lines now carry about 10 pF of PMOS gate. Without it the V-to-I of
section 16.2 gave about 10.5 ps, and with it 7.4 ps (scratch). A 10 kohm
resistor ahead of the capacitor gave 6.4 ps but, with the degenerated
diode, a time constant near 190 ns, and the tails took 0.88 us to settle
within 1% at tt. Without the resistor they take 0.55 us at tt and 0.64 us
at slow from the release of power-down, against 0.18 and 0.23 us before,
while the sequencer waits 0.51 us before the band search (scratch power-up
runs of the bias and V-to-I into the thirty tail mirrors).

16.2 Share and diode noise against the tuning current
-----------------------------------------------------

K_VCO is the pair's transconductance over the total tail current times the
ring's sensitivity to the split, so only the noise current relative to the
total can fall. Every V-to-I device is now four times wider at the same
current density, with a quarter of the degeneration resistor, so the split
against vctrl is unchanged and every relative noise power falls by four.
The ring's tail mirrors are then 2.5 times the output diodes. The fixed
shares and their mirror diode drop 0.15 V on rppd, whose widths follow the
currents at one length. The steering tails were degenerated too in scratch,
but the split then bent by up to 10 mV near vctrl of 0.95 V as the tail left
saturation, for 0.1 ps of jitter, so they stay plain.

16.3 Current lost after degeneration
------------------------------------

With the shares degenerated, tail_s fell by 8 mV at every corner. The share
ratio was right within 1%, but pgate_vdd moved from 0.62 to 0.44 V, and Xnmd
lost 5% of its current to channel-length modulation. Xnmd is now 2.1 um
wide, and the tail voltages match the first V-to-I within 1.3 mV from 0 V to
vdd at tt, slow and fast. Degenerating the NMOS input mirror as well was
tried and dropped, because the higher ibias node took 4% from the bias
output PMOS in the same way.

16.4 Wide pair in one finger
----------------------------

The four-times pair was first written as one 28 um finger. It needed 0.13 V
more gate drive than four 7 um devices at the same current and moved the
split by 29 mV near vctrl of 0.9 V. The pair is four 7 um devices (m=4).

16.5 Figures with the new V-to-I
--------------------------------

The table gives the model's jitter at 4.0 GHz before and after the change,
in ps rms. At fast the bench stops at its lock check before it prints the
jitter (section 16.6), so the fast figures come from the model's own
jitter function on the parameters that the bench wrote. Once the end count
of note 14.11 was in, bench ``model`` at fast printed the same 9.55 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Total before
     - V-to-I before
     - Total after
     - V-to-I after
     - Ring after
   * - tt
     - 16.33
     - 15.74
     - 8.47
     - 7.32
     - 4.05
   * - slow
     - 16.38
     - 15.61
     - 8.48
     - 6.88
     - 4.81
   * - fast
     - 17.59
     - 17.09
     - 9.55
     - 8.61
     - 3.88

The ring bench's K_VCO/f at 3.5 GHz moved from 0.463 to 0.456 at tt, from
0.418 to 0.412 at slow and from 0.528 to 0.519 at fast, and I_CP·R·K_VCO/f
at 3.5 GHz reads 0.0856, 0.0893 and 0.0877 (4.3% apart, 4.1% before). The
swing, the HBT margin and the largest lv MOS voltage moved by 2 mV or less
at every corner, and range_low, range_high and band_overlap hold. At slow
the swing at the ends of the vctrl range stays below the 120 mV floor
(103.0 mV before, 102.7 mV after) (benches ``model`` and ``ring``, no
mismatch samples).

16.6 Band 15 too fast at the preset at fast
-------------------------------------------

At fast the model ended the search at 2.5 GHz in cal_fail before and after
the change, on the end count of band 15 that note 14.11 describes and mends.
Band 15 runs at 2.785 GHz at the preset with the new V-to-I, against 2.796 GHz
before (bench ``model`` at fast).

16.7 Transistor run slower with the new V-to-I
----------------------------------------------

With the new V-to-I the ten-cycle transistor run of bench ``loop`` leaves
-113.5, -116.1 and -108.2 ps of the 200 ps step at tt, slow and fast, where
the first V-to-I left -67.8, -72.1 and -71.8 ps, although vctrl moves
further (-5.33 against -4.17 mV at tt). The settling run, whose behavioural
ring takes K_VCO from the search, and the model agree with each other as
before, and the V-to-I pole measured by bench ``model`` rose from 140 to
592 MHz. So the ring's transistor response to vctrl is slower than that pole
and K_VCO say, and the gate filters of the share mirrors or the larger tail
devices are the likely place. The cause has not been found. The run still
pairs every edge and corrects in the right direction, so the rows that read
it are met (bench ``loop`` at tt, slow and fast).



17. Run time of the deck benches
================================

17.1 Vectors kept by the ring, pump and buffer benches
------------------------------------------------------

The ring, pump and buffer decks now list in ``.save`` lines the vectors that
their control blocks read, measure or write, and ngspice stores no others.
Before, every node and source current was kept, which was 331 vectors in a
ring run, 525 in a pump run and 156 in a buffer run, against 18, 45 and 29
now. Steps, run lengths, analyses and written columns are unchanged. A vector
missing from the list makes its ``let``, ``meas`` or ``wrdata`` fail with an
error, so it cannot pass unseen.

Every waveform and table file, every post script log and every printed figure
was identical byte for byte before and after, for the ring and pump at tt
and for pump and buffer samples 1 and 2 at tt. ``signoff sim`` refuses one
sample, so two were run, and the buffer has no nominal run because its deck
asks for statistical models. The CPU times are given in the table below.
Whole benches were timed on ``signoff sim`` (user and system time, post
scripts included). Single decks were timed as scratch ngspice runs of the
run folder's deck, with the before and after decks run side by side where
marked, so that both saw the same load.

===============================================  ============  ============
Run at tt                                        Before (s)    After (s)
===============================================  ============  ============
ring, nominal, whole bench                       529.6         540.6
ring, nominal deck, side by side                 666.1         624.8
pump, nominal and samples 1 and 2, whole bench   325.4         310.6
pump, nominal deck, side by side                 287.7         281.0
pump, sample 1 deck                              45.0          43.1
buffer, samples 1 and 2, whole bench             64.4          56.8
buffer, sample 1 deck                            21.6          21.7
===============================================  ============  ============

The saving is between none and 6%, about the spread between repeats of one
deck on this machine. Storing the vectors is a small part of the time of
these benches, which were not profiled further. The ``.save`` lines are kept
for their check on the vectors rather than for speed.

18. Pump phase error under mismatch on the delta-V_BE bias
==========================================================

18.1 Sample spread not set by the bias
--------------------------------------

With the delta-V_BE bias the sample spread of the static phase error rose
from 16.4 to 28.2 ps sigma at slow, and sample 12 read 74.8, 99.8 and
123.6 ps at 0.30, 0.57 and 0.84 V. The bias was ruled out in a scratch copy
of that sample. The bias was kept in the deck with all its devices, so the
mismatch draw of the other blocks stayed the same, and the pump took an ideal
19.42 uA source instead of ib_pump. The three errors read 74.8, 99.8 and
123.6 ps again, within 0.02 ps. The bias enters only through its DC value,
which moves the pump current by about 2.3% sigma. The larger spread comes
from a new draw for the pump and the detector (every device after the bias
gets other numbers) and from the 15% lower pump current at slow.

Note that ``mm_ok=0`` on a kit device also moves the draw of every device
placed after it, so switching mismatch off block by block does not isolate
a block. The draw is kept only when devices are resized or added after the
last one that matters.

18.2 Detector and pump shares of the error
------------------------------------------

The detector outputs of the nominal run and of sample 12 at slow and 0.84 V
were replayed as sources into the pump, with the detector left in place to
keep the draw. The table gives the static phase error of each pairing.

=====================  ===============  ===============
Pump                   Nominal edges    Sample 12 edges
=====================  ===============  ===============
nominal                33.6 ps          78.9 ps
sample 12              74.4 ps          125.8 ps (own)
=====================  ===============  ===============

About 45 ps come from the detector, whose flip-flops in sample 12 hold the
dn switch to out 30 ps longer and the up switch to out 4 ps shorter than
nominal. This is the kit flip-flops' clock and reset delay mismatch, which
the pump cannot see. The other 40 ps are the pump's own (scratch runs at
slow, 0.84 V).

18.3 Dump node offset from the rest current
-------------------------------------------

Between pulses both sources run into rep, and any difference between them
flows into the dump buffer, whose output resistance is 6.5 kohm at 0.84 V,
4.3 kohm at 0.57 V and 4.8 kohm at 0.30 V at slow (1 uA injected into rep
in scratch operating points). In sample 12 the sink draws 0.92 uA more than
the source at rest, 3.1%, because the code-8 units differ from the replica
units that set vbp. rep then sits 10.9 mV below out against 5.6 mV
nominal. psrc and nsrc step by that offset at every hand-over, which costs
about 0.145 fC/mV, or 5 ps/mV at 27 uA. With the offset cut by an ideal
5.3 mV source ahead of the buffer, sample 12 fell from 125.8 to 99.7 ps at
0.84 V. The buffer's own offset with the sources off is -7.2 mV at 0.84 V
in both the nominal run and sample 12, so its input pairs are not the cause.
The systematic part, -5.6 mV at 0.84 V, also sets most of the nominal
35.4 ps there (scratch runs at slow).

18.4 Attempt: dump buffer with doubled tails
--------------------------------------------

A second tail mirror in each half of the dump buffer (40 uA tails) halved
its output resistance to about 3.4 kohm at 0.84 V. The rest-current offset
of sample 12 fell from 5.2 to 3.5 mV beyond nominal, but the systematic
offset grew by 1.0 mV. Sample 12 moved only from 125.8 to 124.3 ps and the
nominal error rose from 35.4 to 41.0 ps at 0.84 V, so the tails were kept at
20 uA (scratch runs at slow).

18.5 Attempt: longer dump-buffer pairs
--------------------------------------

Both input pairs of the dump buffer were made twice as wide and twice as
long (32/4 and 64/4 um) to cut their share of the offset. The offset did
not move (-5.5 mV nominal at 0.84 V), the slower buffer left rep behind at
each hand-over, and the charge gained per second of offset fell from 27.1
to 20.8 uA nominal and 18.4 uA in sample 12, which read 165.9 ps. The pairs
were returned to 16/2 and 32/2 um (scratch runs at slow).

18.6 Attempt: longer dump-buffer loads at the same W/L
------------------------------------------------------

Each half of the dump buffer alone has a large offset of its own sign at
slow, +7.5 mV (NMOS half) and -15.7 mV (PMOS half) at 0.57 V, and it follows
the output mirror's drain voltage, so the loads' output conductance was
suspected. The loads were made 192/4 and 48/4 um, which keeps their gate
voltage and saturation margin. The offset at 0.84 V moved only from -5.6 to
-5.1 mV, the nominal error from 35.4 to 31.7 ps and sample 12 from 125.8 to
121.1 ps, while the mirror pole fell to a quarter. The loads were returned
to 96/2 and 24/2 um (scratch runs at slow, 0.84 V).

18.7 Dump node held by an ideal source
--------------------------------------

To size the remedy, rep was tied to out by an ideal unity-gain source in
scratch runs at slow. The table gives the static phase error.

=====================  ===========  ============
Run                    Buffer       Ideal rep
=====================  ===========  ============
nominal, 0.84 V        35.4 ps      -4.2 ps
nominal, 0.30 V        9.1 ps       18.2 ps
sample 12, 0.84 V      125.8 ps     51.1 ps
=====================  ===========  ============

A dump buffer that holds rep within about 1 mV of out over 0.30 to 0.84 V,
with an output resistance below 1 kohm, is then the remedy inside the pump.
The present one-stage complementary pair cannot do it at 20 uA a tail, and
a buffer with a second gain stage has not been designed or run.

18.8 Attempt: dump buffer with a second gain stage
--------------------------------------------------

Both pairs of the dump buffer were turned into a first stage with rep on the
diode side and out on the output side, driving one node rg. A PMOS common
source (16/0.5 um) on rg with a 19 uA sink drove rep, compensated by 2 pF
and 2.5 kohm from rg to rep. At 0.84 V the offset fell to -1.7 mV, the
nominal error to 13.7 ps and sample 12 to 74.2 ps. At 0.30 V the PMOS pair
had no drain headroom under rg, rep sat 24.8 mV above out and the error read
-28.5 ps. rg must lie above the NMOS pair's source by about 0.1 V at
0.84 V and below the PMOS pair's source by as much at 0.30 V, which leaves
no window at 1.14 V. A 2/1 um output device lowered rg enough for 0.30 V
(-6.9 mV, 34.1 ps) but could not source the current at 0.84 V, and with a
4/0.5 um device 0.30 V read 9.6 ps and +6.1 mV. A hybrid with the PMOS half
left as before held -6.0 mV at 0.84 V (37.5 ps nominal, 99.3 ps sample 12),
because that half fights the loop there. The buffer was returned to its
one-stage form. A second stage fed by folded first-stage currents, so that
its input level does not depend on the pairs' drains, is the next candidate
(scratch runs at slow).

18.9 Attempt: second stage with a folded PMOS half
--------------------------------------------------

The PMOS pair's currents were folded through two more mirrors, so that only
an NMOS mirror output and a PMOS mirror output meet on rg, and the second
stage of section 18.8 was kept. The 0.30 V end then worked (rep 2.7 mV below
out, 29.3 ps), but at 0.84 V rep sat 5.7 mV below out as before (35.6 ps
nominal, 97.7 ps sample 12). The operating point shows why. With rg at
0.67 V and dna at 0.77 V, the NMOS pair's drains differ by 0.1 V and its
loads by 0.11 V, and the folded mirrors add their own drain differences. The
second stage removes the error from the output resistance but keeps the
first stage's systematic offset from unequal drain voltages. A first stage
whose output node sits at its diode's voltage, for example an output device
at the same current density as the mirror diode, is still needed (scratch
runs at slow).

18.10 Two-stage dump buffer at the diode's current density
----------------------------------------------------------

The output device of section 18.9 was made 192/2 um, the current density of
the NMOS pair's diode load, so rg sits at dna and the pair and its loads see
equal drain voltages. In scratch runs at slow rep then held out within
-0.1 to +1.1 mV over 0.30 to 0.84 V, in the nominal run and in sample 12.
The DC current of code 8 with one pump held on is unchanged, 28.67 uA up
and down at 0.57 V at slow. The pulse currents that the testbench reads
over 1 ns of a 2 ns pulse rose by about 2%, because less current now goes
into psrc and nsrc at the hand-over. The table gives the static phase error
before and after (bench ``pump`` with 20 samples).

======  ======================  ======================  ==============  ==============
Corner  Nominal before (ps)     Nominal after (ps)      Worst before    Worst after
======  ======================  ======================  ==============  ==============
tt      -10.5 / 16.8 / 2.6      2.0 / 12.6 / -18.0      69.2 ps         50.5 ps
slow    9.1 / 39.8 / 35.4       20.7 / 32.4 / 4.4       123.6 ps        81.7 ps
fast    -22.5 / -4.2 / -10.7    -9.4 / -5.4 / -33.7     46.5 ps         64.2 ps
======  ======================  ======================  ==============  ==============

The nominal figures are at 0.30, 0.57 and 0.84 V. The sample spread fell
from 14.2 to 10.9 ps sigma at tt and from 28.2 to 20.1 ps at slow. Every
sample meets the 100 ps limit, but three at slow exceed the 70 ps budget
(71.4, 76.0 and 81.7 ps, all at 0.57 V), and the nominal error at slow and
0.57 V is still 32.4 ps against 25 ps. About half of the remaining spread
is the detector's flip-flop delay mismatch (section 18.2).

At fast the change is a loss. The nominal error at 0.84 V went from -10.7
to -33.7 ps, past the 25 ps budget, the worst sample from 46.5 to 64.2 ps
(sigma 11.6 to 13.2 ps), and the ripple from 2.7 to 9.3 mV (spur -56.9 to
-48.7 dBc). The one-stage buffer's offset probably balanced the other
charge terms there. The fast corner's loop stability and the 0.84 V charge
balance of the new buffer were not examined, and the bench ``model`` and
``loop`` were not run with it.

18.11 Two-stage dump buffer not taken
-------------------------------------

With the two-stage buffer of note 18.10, bench ``model`` read the pump's
gain on settled cycles at 37.5 uA at tt and 35.7 uA at fast, 1.32 and 1.21
times the DC current of code 8, where the one-stage buffer reads 1.01 and
1.00. The charge of a one-sided pulse grew in proportion to its width (2.0,
4.0 and 7.9 fC at 50, 100 and 200 ps at tt, against 1.6, 3.1 and 6.0 fC),
and with the pump table of the time the loop bandwidth reached 6.0 MHz at tt
and 5.7 MHz at fast against 5 MHz. The extra charge and the threefold ripple
at fast point to the buffer's slewing while one side is steered away, which
was not examined. A table of lower codes would hold the bandwidth but raise
the static error in the loop by the same ratio, so the pump keeps the
one-stage buffer and the row static_phase_error stays missed at slow
(bench ``model`` at tt, slow and fast).

19. CPU time of the landing check
=================================

19.1 Runs longer than their figures need
----------------------------------------

Several runs went on well past what their figures read. Each figure was first
computed again from the landing run's own waveforms, cut to a shorter run,
and the decks were changed only where every figure that a row reads stayed
within its tolerance at tt, slow and fast. The runs then changed as listed
below.

=========================  ==============================  ==============================
Run                        Before                          After
=========================  ==============================  ==============================
ring, each vctrl point     1 ns and 9 guessed periods      1 ns and 6 guessed periods
ring, band picks           read over 4 periods             read over 2 periods
buffer, ring path          48 periods                      24 periods
buffer, bypass             26 ns at 5 ps steps             19 ns at 10 ps steps
pump, ring gain runs       4 ns each                       2.8 ns, band 15 still 4 ns
model, band curve points   3 periods read                  2 periods read
=========================  ==============================  ==============================

Six guessed periods leave at least 4.4 real periods at slow, where the ring
runs at 0.74 of the guess, so the band picks still find a fourth rise. The
pump's gain runs read their third rise after 1.5 ns, which band 15 reaches at
up to 3.1 ns at slow. The largest changes of a figure against the landing run
were 0.013% in the ring's f_low_ghz and f_high_ghz, 0.01 points in its
overlap, 0.04 points in the
buffer's duty over all 60 samples and 0.01 dB in the pump's spur (benches ``ring`` and ``pump`` at tt, slow and fast,
``buffer --samples 20`` at tt, slow and fast). With band curves read over two
periods, the model's figures recomputed from the landing run's waveforms
moved by at most 0.11% in bandwidth, 0.015% in phase margin, 0.13% in lock
time and 0.01% in jitter (with the landing run's ISF and noise), and the
loop comparison by 0.03 points in peak_error_pct. Figures that no row reads
moved more, by up to 0.2% in the ring's swing, 0.13 points in the buffer's
duty at 4.0 GHz and about 2% in its current, because the shorter windows average
fewer periods of a slow drift.

19.2 Eleven compared cycles in the transistor run
-------------------------------------------------

The ten-cycle transistor run ended 0.6 periods after its tenth reference
edge, so an eleventh edge was compared as well. It now ends a quarter period
before the eleventh edge would fall, and exactly ten are compared. On the
landing run's waveforms the power moved by 0.01%, and the last error is now
that of the tenth edge (-124.7 against -113.5 ps at tt).

19.3 Step cap of the detector's gain run
----------------------------------------

The gain run of the model and loop benches spends 41% of its points at the
50 ps cap between clock edges. Its charges feed only the slope, the pump
gain, so the cap there is now 200 ps, which saved 13% of the run at tt. Rerun
from the landing run's decks, the gain moved by at most 0.22% (slow, model
bench), the bandwidth by 0.24% and the phase margin by 0.04%. The loop
bench's settling_error_pct and peak_error_pct, recomputed from the landing
run's settling runs, moved by 0.0001 and 0.031 points. The pulses run keeps
its 50 ps cap, because the intercept of its charges sets the static error.
Single cycles of the gain run moved by up to 0.09 fC at 200 ps, which would be
3 ps of static error (scratch runs at tt, slow and fast).

19.4 Attempt: settling run at a 30 ps step cap
----------------------------------------------

The landing run's settling deck at tt was run again with a 30 ps cap in
place of 20 ps. The initial error read -202.1 ps against -200.0 ps, the final
error -2.0 against -2.2 ps, and the settling time 457.4 against 334.6 ns, so
settling_error_pct rose from 2.4% to 29.3%. The error stays within a few
picoseconds of the edge of its 20 ps band for many cycles, and a shift of an
fb edge by a picosecond moves the settling time by several reference
periods. The cap stays at 20 ps, as in notes 10.5 to 10.8 (scratch run at
tt).

19.5 Savings measured and not taken
-----------------------------------

The following were tried on single decks and left out.

=============================================  ================================================
Change                                         Result
=============================================  ================================================
pump sample, operating point without noopiter  plain Newton fails and gmin stepping follows,
                                               49 s either way
pump static runs without idle ring and taps    100 s against 49 s, and every later device
                                               would draw other mismatch
ring sweep by alter in place of reset          frequencies within 1e-9, each run slower (4.8
                                               to 6.1 s against 3.2 to 4.4 s of analysis)
model band runs without gmin stepping          the operating point is 78 of 1811 iterations
pump gain read on the third of four cycles     gain 1.05% low at slow
model band runs started at 0.4 ns              band frequency 0.44% off at slow
=============================================  ================================================

A pump sample at tt spends 17% of its Newton iterations in three operating
points in gmin stepping and rejects about 20% of its time points at
trtol=1, which note 9.9 keeps. The short transistor run costs 20000 points at 50 steps a
ring period, and the settling run 60000 points, every one at its 20 ps cap
(landing run at tt).

19.6 Whole benches after the changes
------------------------------------

The shortened benches were run through the sign-off command and compared
with the landing run. The ring and pump (nominal run) at tt, slow and fast,
the buffer with 20 samples at each corner and the model at tt kept every
figure that a row reads within 0.013% for frequencies, 0.11% for bandwidth,
0.02 dB for the spur and 0.04 points for duty. The loop bench was run at tt,
slow and fast with the shorter search runs of note 19.7, which were then
taken out. With the search as before, the settling run's deck is the landing
run's, and the model's step recomputed from the landing run's settling runs
with the shorter band curves and gain run gives settling_error_pct of 2.3807,
10.2488 and 2.3824% and peak_error_pct of 16.1257, 15.6699 and 14.9973% at
tt, slow and fast, against 2.3806, 10.2488 and 2.3824% and 16.0808, 15.6721
and 14.9583%. The loop bench was not run again in that form. The pump's
mismatch samples run none of the changed runs and were not run again.
Against the landing run, the loop bench read 32.0, 30.7 and 34.8 CPU minutes
at tt, slow and fast, while its settling run, unchanged in length, took 839 s
against 613 s at tt, so the machine's load hid the saving in these totals.

19.7 Attempt: shorter search runs
---------------------------------

The loop bench's search runs were cut from 14 ns, read after 5 ns, to 8 ns,
read after 3 ns, which moved the search's frequencies by at most 0.006% on
the landing run's waveforms. At fast the search then gave K_VCO of 1.8029
against 1.8022 GHz/V and a vctrl a fraction of a millivolt away, and the
settling run, which starts from both, ended at -20.20 against -19.96 ps with
31.19 against 30.95 ps of overshoot. peak_error_pct rose from 14.96% to
15.66%, beyond the 0.5 points allowed, so the search keeps its 14 ns runs
(bench ``loop`` at tt, slow and fast).

20. Transistor run with the low-noise V-to-I
============================================

20.1 Ring response to a vctrl step
----------------------------------

The ring, V-to-I and bias with the loop's tap loads (dummy, buffer and both
CML dividers) were run at the band and vctrl that bench ``loop`` locks to
(band 6 at 0.632 V at tt, band 2 at 0.554 V at slow, band 10 at 0.644 V at
fast), started as the loop bench's search starts them (taps forced apart by
``.ic``). vctrl was stepped by -5 mV and the frequency was read on every
period of o3, up to 340 ns after the step at tt and 110 ns at slow and fast.
An identical run without the step was subtracted, because the frequency
drifts after this start by itself (note 20.2). The difference reaches 90%
of its final value within 2 ns with the low-noise V-to-I at every corner and
within 3 ns with the first V-to-I at tt, and from 10 ns on it stays within
1.2% of that value. The vctrl path has no slow pole, and the 592 MHz that
bench ``model`` reports for it is right. The figures are given in the next
table (scratch runs).

===========================  =========  =========  =========  =========  =========
Figure                       tt         tt, first  tt, m=20   slow       fast
===========================  =========  =========  =========  =========  =========
change after the step (MHz)  -8.10      -8.21      -8.11      -7.06      -8.84
time to 90% (ns)             1.0        3.0        1.0        2.0        below 1
reached after 2 ns           0.99       0.81       0.99       0.98       0.99
alone, after 20 ns (MHz)     -7.56      -8.16      -7.13      -5.86      -9.45
alone, at the end (MHz)      -3.03      -7.37      -4.58      -3.63      -7.50
===========================  =========  =========  =========  =========  =========

The column m=20 is the attempt of note 20.3. The last two rows read the step
run alone against the 30 ns before the step, 20 ns after it and over its
last 30 ns. They hold the drift of note 20.2, which is why the low-noise
V-to-I looked slow in the loop.

20.2 Bias held off by the start of the search runs
--------------------------------------------------

The transient's initial solution under the ``.ic`` on o1p and o1n puts the
bias core where it sits with no ring attached (pb at 0.74840 V), while a
plain operating point of the same netlist, and the running ring, hold pb at
0.74753 V. The core moves to the running value within about 40 ns of the
start, and ib_v2i then carries 1.1% more current. The first V-to-I passes
this on within about 20 ns. With the gate filters, pgate_vdd follows with a
time constant near 150 ns, and the ring speeds up by about 5 MHz over the
next 0.5 us.

The loop bench's vctrl search reads the ring 5 to 14 ns after this start,
before the V-to-I has followed, so it finds the locked vctrl for a ring that
is slower than the running one. The transistor run starts from a plain
operating point with the bias already at its running value, so its ring runs
several MHz fast at the locked vctrl, and the loop spends its ten cycles on
that frequency error as well as on the 200 ps step. The first V-to-I's run
carries a smaller error of the same kind, because its search reads 3.50674
GHz at tt against 3.50906 GHz 300 ns later. Why the forced start holds the
bias at its value without a ring was not found. The next table gives the
search's reading and the running ring's frequency at the search's vctrl,
with the vctrl at which the running ring gives 3.5 GHz. The running figures
come from a plain start (no ``.ic``, the ring starting from its own
imbalance), steady within 0.11 MHz from 20 to 50 ns, at the search's value
and 4 mV below it (scratch runs).

===============================  ============  ============  ============
Figure                           tt            slow          fast
===============================  ============  ============  ============
search's vctrl (V)               0.632         0.554         0.644
search's reading (GHz)           3.49995       3.50020       3.50013
running ring (GHz)               3.50527       3.50620       3.50459
running ring, 4 mV below (GHz)   3.49878       3.50056       3.49751
vctrl for 3.5 GHz running (V)    0.62875       0.5496        0.6414
===============================  ============  ============  ============

20.3 Attempt: equal poles on both mirror lines
----------------------------------------------

The fixed shares follow pgate_vdd at 1.4 MHz and the steering tails follow
pgate_vcc at 3.2 MHz, so a change of the bias current moved the split for a
while. With 20 gate units on pgate_vcc in place of 8, both lines settle at
1.41 MHz, and tail_s and tail_l follow a bias current change within 0.1% of
each other at every frequency, against 23% before (0.022 and 0.016 at slow
and fast, against 0.21 and 0.24). The drift after the forced start was
hardly changed (3.4 against 4.3 MHz from 40 to 300 ns), because the ring
also follows the total tail current. The V-to-I was left as it was (AC and
transient scratch runs at tt).

20.4 Transistor run from the running lock point
-----------------------------------------------

The transistor run of bench ``loop`` was repeated in scratch on the same
netlists, at the search's vctrl and at the vctrl for 3.5 GHz on the running
ring from note 20.2. The next table gives its figures beside those of bench
``loop`` with the first V-to-I.

========================================  ==========  ==========  ==========
Ten-cycle transistor run                  tt          slow        fast
========================================  ==========  ==========  ==========
bench ``loop``, search's vctrl            -113.5      -116.1      -108.2
scratch, running lock                     -34.6       -21.6       -48.6
vctrl change, running lock (mV)           -3.28       -4.71       -2.47
bench ``loop``, first V-to-I              -67.8       -72.1       -71.8
========================================  ==========  ==========  ==========

The other rows give the error after ten cycles, fb minus ref in ps, from
about -199 ps at the first edge, and every run passes its start, count and
sign checks. The scratch run at the search's vctrl at tt gave -116.0 ps,
within 2.5 ps of the bench. At fast the run was made at 0.6415 V, because at
0.6414 V the plain operating point ended at NaN in gmin stepping. At the
running lock point the low-noise V-to-I corrects faster than the first
V-to-I did. The remedy is in the search of bench ``loop``, which must read
the ring with the bias at its running value, for example from a plain
operating point as the transistor run starts. Note that the search accepts a
frequency within 0.2% (7 MHz), while at tt the run's error moved by about 15
ps for each MHz of start error, so a tighter search tolerance is needed as
well.

20.5 Search from the plain operating point
-------------------------------------------

The search of bench ``loop`` now starts each ring run from a plain operating
point, as the transistor run does, and starts the ring with a 0.2 ns current
kick on o1p in place of the ``.ic`` on the taps. It stops within 0.03% of
3.5 GHz, about 1 MHz, against 0.2% before. With the kick start the ring read
3.50487 GHz at 0.632 V and 3.49960 GHz at 0.62875 V at tt, within 0.4 MHz of
the running ring of note 20.2 (scratch runs of the search's deck). Bench
``loop`` at tt with the one-stage dump buffer then locked at 0.6289 V, and
the transistor run left -51.7 ps of the step, against -113.5 ps. The
settling run and the model moved by less than 0.6 points (bench ``loop`` at
tt). The model bench's band curves still start from an ``.ic`` kick, and
their offset of a few MHz was not measured.

21. Dump node held on out at rest
=================================

21.1 Pulse gain of the two-stage dump buffer
--------------------------------------------

The gain deck of bench ``model`` was run again at tt with out at 0.6 V and
a current meter on each of the four steering switches. With the two-stage
buffer of note 18.10 the switches to out carried a settled charge of
28.8 uA a second of offset, as with the one-stage buffer (28.6 uA), and
1.01 times the DC current of code 8. The charge that the bench reads at out
was 37.5 uA a second, so 8.7 uA of the slope does not pass the switches.

That charge comes through the gates of the buffer's input pairs, which sit
on out. The buffer needed about 30 ns to restore rep after a one-sided
pulse. After the second of four cycles at -200 ps rep still sat 10.9 mV
above out at the next edge, while rg ramped at about 1 mV/ns. Each cycle
that the bench reads therefore ends in another state than it starts, and
the drift of rep and of the pairs' tails moves about 0.4 fC per mV into out.
Over the four cycles at +200 ps the charge at out grew from 4.2 to 7.9 fC
while the switches carried 6.0 to 6.3 fC each time. The one-stage buffer
takes rep back within a cycle, so its cycles repeat and the gate charge
cancels. The table gives the settled slope of each form (scratch runs at
tt).

==========================================  ==============  ===============
Dump node                                   Switches (uA)   At out (uA)
==========================================  ==============  ===============
one-stage buffer                            28.6            28.8
two-stage buffer (note 18.10)               28.8            37.5
one-stage with trim path, 2 pF, 10 uA       28.7            30.9
one-stage with trim path, 4 pF, 10 uA       28.8            29.9
one-stage with trim path, 8 pF, 5 uA        28.5            28.4
==========================================  ==============  ===============

21.2 Attempt: trim path at 10 uA
--------------------------------

The one-stage buffer was kept as the fast path, and the two-stage amplifier
of note 18.10 was placed beside it, driving rep through a 96/2 um PMOS at
10 uA against a 10 uA sink. It then only has to supply the rest-current
difference and the fast path's offset, and the fast path returns rep after
each one-sided pulse. rep held out within -1.0 to +0.4 mV at slow over 0.30
to 0.84 V, and the nominal error at slow read 22.4, 35.5 and 5.7 ps. At
fast it read -9.7, -5.8 and -33.7 ps, with 2.5 mV of ripple and a spur of
-58.5 dBc, so the ripple of note 18.10 is gone. With a 2 or 4 pF Miller
capacitor the trim path still moved rep by 0.5 to 1.5 mV a cycle through
a run of one-sided pulses, and the settled slope read 1.09 and 1.05 times
the DC current (scratch runs at tt and slow, bench ``pump`` at fast).

21.3 Trim path at 5 uA with 8 pF
--------------------------------

The trim output was halved to 5 uA (48/2 um, still at the current density of
the diode load, so rg sits at sna) and the Miller capacitor raised to 8 pF.
By an estimate from its gm and capacitance the trim path's crossover falls
by about 2.7 times, and the settled slope in the gain deck reads 0.999 times
the DC current. The DC current of code 8 is
the same as before, because the trim path moves only rep. In sample 12 at
slow, rep sits 0.7, -0.4 and -1.8 mV from out at 0.30, 0.57 and 0.84 V,
against -7.2 mV at 0.57 V and -10.9 mV at 0.84 V with the one-stage buffer
alone (scratch runs at tt and slow).

21.4 Dead zone at fast from the slow path's pairs
-------------------------------------------------

With the design of note 21.3, bench ``model`` read a dead zone of 10.5 ps at
fast. In the detector's run of small alternating offsets the charge at
-5.3 ps stood 0.01 fC above the charge at zero offset and at -10.5 ps only
0.07 fC below it, where the pump without the slow path steps by -0.09 and
-0.20 fC. A smaller trim output (2.5 uA), a 4 pF Miller capacitor or the
capacitor taken to vdd left these charges within 0.07 fC, and the slow
path's pairs alone, with the trim output removed, gave the same weak
response. The pairs' tails follow each one-sided kick on rep, and their
gates on out carry part of it to out within the cycle. The slow path now
sees rep through 100 kohm and 0.5 pF, and the steps became -0.11 and
-0.23 fC (scratch runs of the detector deck at fast). The filter on the out
side as well changed nothing, so it was left out.

21.5 Figures of the pump with the filtered slow path
----------------------------------------------------

The first table gives the static phase error with 20 mismatch samples
(bench ``pump --samples 20``). The nominal figures are at 0.30, 0.57 and
0.84 V, and the one-stage buffer's figures are those of section 18.

======  ========================  ======================  ===============  ==================
Corner  Nominal (ps)              Samples (ps)            Ripple, spur     One-stage worst
======  ========================  ======================  ===============  ==================
tt      0.2 / 11.3 / -16.4        10.1 to 45.2            1.83 mV, -57.9   69.2 ps
slow    19.3 / 32.7 / 7.2         13.5 to 82.0            1.34 mV, -58.3   123.6 ps
fast    -11.7 / -7.4 / -32.0      9.5 to 53.3 (19 runs)   2.50 mV, -57.8   46.5 ps
======  ========================  ======================  ===============  ==================

At slow three samples exceed the 70 ps budget (82.0, 73.2 and 71.1 ps), and
the nominal error at 0.57 V is 32.7 ps against 25 ps. At fast the nominal
error at 0.84 V is -32.0 ps, as with the two-stage buffer of note 18.10,
where the one-stage buffer's offset had probably balanced the other charge
terms. About half of the remaining sample spread is the detector's
flip-flop delay mismatch (section 18.2).

The second table gives the pump figures of bench ``model``. The one-stage
figures at tt come from a run of the unchanged pump, at slow from the
model's gain and DC decks run again with the unchanged pump (scratch runs),
and at fast from the ratio of note 18.11. The DC current of code 8 is the
same for both, because the slow path moves only rep, so the code-8 currents
differ only by the ratio.

======  ====================  =========================  ===========  =========
Corner  Pulse to DC (before)  Code 8 up/down (before)    Reset (ps)   Dead zone
======  ====================  =========================  ===========  =========
tt      1.001 (1.011)         28.52 / 28.50 (28.78)      553.2        0
slow    1.003 (1.006)         28.76 / 28.76 (28.85)      782.4        0
fast    0.991 (1.00)          29.18 / 29.15 (29.4)       400.6        0
======  ====================  =========================  ===========  =========

21.6 Fast sample 1 not measured
-------------------------------

In fast sample 1 the operating point of the 0.84 V static run came up with
the detector's up output set, so the pump drove 28.9 uA into out from the
start. The first cycle carried 93.5 fC, and the post script failed the run
because the charge fell as fb lagged. The same sample read 6.8 and 4.5 ps
at 0.57 and 0.30 V, and with the design of note 21.3 it was measured. The
pump cannot set the state of the detector's flip-flops at the operating
point, which the new devices only moved through the solver's path. The row
static_phase_error at fast therefore reads as not measured until the
detector starts in a known state (bench ``pump --samples 20`` at fast).

The pump bench now drives the detector's hold high through the operating
point and releases it at 1 ns, as the logic holds the detector at start-up,
where the bench had tied hold low. Fast sample 1 then reads 19.1 ps, and the
other samples still span 9.5 to 53.5 ps (bench ``pump`` with 20 samples at
fast, and the landing check).

21.7 Slow path through a phase step
-----------------------------------

With the pump of note 21.5, bench ``loop`` read model_peak at 38.6, 34.7 and
33.4% at tt, slow and fast, against 16.1, 15.7 and 15.0% with the one-stage
buffer, and the settling run's final error at tt moved from -2.0 to -10.5 ps
over its last 700 ns. A copy of the settling run at tt that kept the pump's
inner nodes showed why. vctrl moves by up to 4 mV through the step, and the
slow path read rep through its 50 ns filter against out unfiltered, so it
took the filter's lag for an offset. The trim moved rg by 12 mV and held rep
up to 3 mV off out for several hundred ns. The slow path now reads out
through the same 100 kohm and 0.5 pF as rep, so it sees only their
difference (scratch run and bench ``loop`` at tt).

21.8 Figures with both inputs of the slow path filtered
-------------------------------------------------------

The next table gives the figures of bench ``loop``, ``model`` and ``pump``
with the filter on both inputs (search of note 20.5).

======================================  ============  ============  ============
Figure                                  tt            slow          fast
======================================  ============  ============  ============
static phase error, 20 samples (ps)     10.3 to 44.9  13.7 to 82.3  9.4 to 53.5
nominal at 0.30, 0.57, 0.84 V (ps)      0.2, 11.3,    19.4, 32.8,   -11.7, -7.4,
                                        -15.0         7.2           -32.4
pulse charge to DC current              1.010         1.011         0.997
dead zone (ps)                          0             0             0
model_settling (%)                      18.7          10.4          9.1
model_peak (%)                          25.7          21.9          28.0
settling run overshoot (ps)             33.5          34.2          35.3
model overshoot (ps)                    24.9          26.8          25.4
transistor run, error left (ps)         -66.7         -53.3         -76.7
======================================  ============  ============  ============

Every sample meets the row static_phase_error, and the loop locks at every
corner, but model_peak stays above 20% at every corner. The settling run
still leaves the model's path after about 40 ns and ends 7 ps above the
model's final error at tt, so part of the slow path's response to the step
remains, which the model, holding the pump's offset fixed, does not follow.
The row stands in ``signoff/pending``. The pump keeps the slow path,
because without it the row static_phase_error fails at slow. At the
crossings the nominal error reads 0.2, 24.8 and -17.0 ps at slow and -40 C
and 9.6, 2.9 and -1.7 ps at fast, 125 C and low supplies, with spurs of
-52.2 and -57.8 dBc (bench ``pump``, nominal runs).

22. Detector flip-flops of our own
==================================

22.1 Delay spread of the kit flip-flops
---------------------------------------

The kit flip-flop takes about 430 ps at slow from ref_clk to the fall of
upb, through five stages of 0.42/0.13 um devices and the kit gate after it,
and the reset reaches the switch gates through three more. In scratch runs
of the pump bench's static deck at slow and 0.84 V (seeds 1 to 21, the
sample draw of signoff), the width of the down pulse less the width of the
up pulse at vdd/2 spread by 14.2 ps sigma at -50 ps and 13.1 ps at +50 ps.
The delay from the clock to the switch gate alone spread by 6.1 ps (up) and
5.6 ps (down). Seed 12 reproduced the bench's 123.6 ps exactly.

22.2 Static flip-flop with one-stage edges
------------------------------------------

Each side now has its own static flip-flop. A latch (arm) is set while the
clock is low and cleared by the reset. The state node qb falls through a
stack of clock, arm and rstb (three 2 um devices) and rises through one
4 um PMOS on rstb. Keepers on q hold both states, so no node relies on its
capacitance when a clock stops. upb is a second copy of the same gate,
sized for the 8 um switch, so the switch to out is one stage from ref_clk
and from rstb. dn is one inverter after qbd. The dump switches turn off
three stages after the switch to out turns on, through a delay line from a
separate inverter on qb, and turn on from the early reset (rst, rdd)
before the switch to out turns off. The reset delay cell and the buffers
after it are shared by both sides.

The table compares the two detectors in the scratch runs of section 22.1.
The new figures come from a variant that differed from the committed one
only in the reset gate's stack order and the down side's skew buffer.

=========================================  ============  ============
Figure at slow, 0.84 V, 21 seeds (sigma)   Kit cells     Own design
=========================================  ============  ============
clock to upb                               6.1 ps        1.3 ps
clock to dn                                5.6 ps        1.8 ps
dn width less up width, fb 50 ps ahead     14.2 ps       6.6 ps
dn width less up width, fb 50 ps behind    13.1 ps       6.5 ps
static phase error                         42.5 ps       29.1 ps
=========================================  ============  ============

The pump's draw is not the same in the two columns, because the detector
places other devices ahead of it (section 18.1).

22.3 Dump switches that never turned off
----------------------------------------

The first cut gated the dump switches with kit nor3_1 and nand3_1 cells and
took the reset straight from the reset gate. The reset then came before the
delay line had turned the dump switches off, and the three series PMOS of
nor3_1 could not lift the 8 um dump gate in time, so the current stayed
split for the whole pulse. A delay cell (dlygate4sd1) after the reset gate
now sets the pulse, and the dump gates are two-input cells fed from the
delay line and from the delayed reset (scratch runs at slow).

22.4 Operating point between set and reset
------------------------------------------

With the clocks low at time zero, the operating point solved to the
metastable point of the latch and the reset loop (qb 0.58 V, q 0.64 V at
slow), which resolved only after 2 ns, or left one flip-flop set, so the
pump ran before the first edge. The set state is a true DC solution, since
a flip-flop must hold while its clock is low. The q inverter's pull-up was
narrowed to 0.3 um with a 1 uA bleed on q, the reset-state keepers were
widened to 1 um, and the reset gate was given a low threshold with mirrored
NMOS stacks. In operating-point runs of the committed detector at tt, slow
and fast the reset state then came out in every one of 32 seeds a corner,
where the earlier cuts failed in up to one run of four (scratch runs).

22.5 Nominal error and the down side's reset
--------------------------------------------

With the same reset on both sides the nominal error at slow read -65, -49
and -39 ps at 0.30, 0.57 and 0.84 V, because the new edges reach the pump's
switches at other times than the kit gates' did. The down flip-flop and its
dump gate now take the reset one kit buffer later. The table gives the
nominal error of each buffer (scratch runs at slow).

========  ==========  ==========  ==========
Buffer    0.30 V      0.57 V      0.84 V
========  ==========  ==========  ==========
none      -64.8 ps    -49.0 ps    -38.8 ps
buf_1     23.3 ps     57.1 ps     50.3 ps
buf_2     20.6 ps     35.0 ps     29.4 ps
buf_4     21.1 ps     27.7 ps     19.3 ps
========  ==========  ==========  ==========

buf_4 is kept. At tt it gives -2.3, 7.5 and -11.9 ps and at fast -13.4,
-9.6 and -26.1 ps. The error also moved by up to 37 ps when only the
reset's common delay or the reset gate changed, because the bench's line
through the -50 and +50 ps cycles reads the pulse-current mismatch times
the common on-time, which depends on which side resets the pair.

22.6 Sample figures with the new detector
-----------------------------------------

The table gives the pump bench with 20 samples at each corner against the
figures of main with the kit flip-flops (section 18.10, before). The
nominal errors are at 0.30, 0.57 and 0.84 V, and sigma is that of the
worst of the three errors in each sample.

======  ========================  ========================  ==============  ==============
Corner  Nominal, kit cells (ps)   Nominal, own (ps)         Worst (sigma)   Worst (sigma)
                                                            kit cells       own
======  ========================  ========================  ==============  ==============
tt      -10.5 / 16.8 / 2.6        -1.9 / 7.5 / -12.2        69.2 (14.2)     80.6 (18.9)
slow    9.1 / 39.8 / 35.4         11.3 / 22.9 / 14.7        123.6 (28.2)    86.0 (23.6)
fast    -22.5 / -4.2 / -10.7      -13.4 / -9.7 / -26.1      46.5 (11.6)     81.0 (22.2)
======  ========================  ========================  ==============  ==============

Every sample now meets the 100 ps limit. At slow one sample exceeds the
70 ps budget (86.0 ps), at tt two (79.9 and 80.6 ps) and at fast two (77.7
and 81.0 ps). The spread at 0.84 V is the largest at every corner (40.9,
34.7 and 28.0 ps sigma at slow, tt and fast). The reset pulse is 573, 413
and 293 ps nominal with no dead zone, the ripple 1.6, 2.0 and 2.5 mV and
the spur -60.8, -58.8 and -58.2 dBc at slow, tt and fast.

The spread fell at slow but rose at tt and fast, although the detector's
own width spread halved (section 22.2). The samples draw new numbers for
the pump as well, so the two columns do not share a draw. The likely cause
is the weak q inverter of section 22.4. Its rise decides when the pair is
reset, and it differs between the two sides, so the common on-time differs
between the bench's -50 and +50 ps cycles and the pump's pulse-current
mismatch enters the line through them. A fast reset input kept apart from
the latch's feedback left the operating point in the set state, and was not
resolved in the time available (bench ``pump --samples 20`` at tt, slow and
fast).

22.7 Dead zone in the model bench
---------------------------------

Bench ``model`` read a dead zone at every corner, where the kit flip-flops
read 0. The loop rows still held. The table gives the figures.

======  ============  ============  ===================  ================  ==========
Corner  Dead zone     Reset pulse   Pulse charge to DC   Bandwidth (MHz)   Margin
======  ============  ============  ===================  ================  ==========
tt      12.3 ps       610 ps        0.992                3.52 to 4.43      60.9 deg
slow    1.4 ps        843 ps        0.980                3.95 to 4.44      59.8 deg
fast    12.3 ps       435 ps        0.994                3.46 to 4.55      61.1 deg
======  ============  ============  ===================  ================  ==========

The charge step at the smallest offsets falls short of half the slope, which
fits a kink at zero offset from the side that resets the pair (section
22.6) rather than a pulse too short to turn the switches on. The
requirement of no dead zone is missed, so the design is not ready to
replace the kit flip-flops. A reset input that rises as fast on both sides,
with the power-up state held by other means, is the next step.

22.8 Detector not taken
-----------------------

The detector keeps the kit flip-flops, because the design of this section
leaves a dead zone and a wider sample spread at tt and fast. Its figures
above were run with the one-stage dump buffer of section 18, not with the
pump of section 21.

23. Settling run in phase-domain form, and the pump code of the loop bench
==========================================================================

23.1 Pump code of the loop bench
--------------------------------

Bench ``loop`` drove pump code 8 in the settling run, the transistor run and
the model's step at every corner, while the logic loads the pump table's entry
for the kept band, which is 9 for band 2 (slow) and band 10 (fast). The bench
now takes the code from the pump table for the band that its search finds,
prints it as ``pump_code`` and uses it in both runs, in the bias point of the
settling run and in the model's step. A band outside 0 to 15 stops the bench
(test ``test_pump_code_is_the_table_entry`` and its refusal case). The lock
window's vctrl is now a time average, because a mean over the time points
weighs the dense points around each edge more than the rest.

The bench was run again at the three corners. At tt the code stays 8, and
every figure came out as in a run of the bench before the change and as in
the datasheet. At slow and fast the code is now
9, and the figures that moved are given in the next table, against the
landing run with code 8 (bench ``loop`` at slow and fast, schematic).

=============================================  =========  =========  =========  =========
Figure                                         slow, 8    slow, 9    fast, 8    fast, 9
=============================================  =========  =========  =========  =========
settling run, final error (ps)                 +17.9      +18.5      -28.0      -22.8
settling run, settling time (ns)               381        328        347        307
settling run, overshoot (ps)                   34.2       34.9       35.3       35.1
transistor run, error after ten cycles (ps)    -53.3      -38.6      -76.7      -61.2
transistor run, vctrl change (mV)              -4.81      -5.11      -2.70      -2.84
model settling time (ns)                       344        288        320        280
settling_error_pct                             10.4       12.2       9.1        10.3
peak_error_pct                                 21.9       23.4       28.0       31.3
=============================================  =========  =========  =========  =========

The loop locks at both corners with the table's code, and model_settling is
still met. model_peak is missed by more than before, 23.4 and 31.3% against
20%. The power (11.52 and 17.75 mW) moved by at most 0.01 mW. The bench took
21.5, 23.8 and 22.1 CPU minutes at tt, slow and fast, on a machine shared
with other runs. At tt the same decks took 18.4 CPU minutes an hour earlier.

23.2 Cost of the settling run at tt
-----------------------------------

The settling run of bench ``loop`` at tt (band 6, vctrl 0.62886 V, K_VCO
1.627672 GHz/V, ib_pump 18.663 uA, pump code 8) took 60008 time points and
459 CPU seconds, and the transistor run 18790 points and 430 s, with the
whole bench at 18.4 CPU minutes (bench ``loop`` at tt, before the change of
note 23.1, on a machine shared with other runs at a load of about 8). Every
point of the settling run sits at its 20 ps cap. The attempts below tried to
let the step grow between edges. All of them were run from that search result
at tt and compared edge by edge with the bench's own settling run.

23.3 Attempt: XSPICE d_osc with dac_bridge
------------------------------------------

The d_osc of ngspice-45 takes each half period from its control input at a
single instant near the end of the previous half period, so it does not
integrate the phase over the pump's ripple, and it sets its output delay
itself, so rise_delay and fall_delay have no effect. In an edge check its
output started high, and its first edge fell through 0.6 V at 4.11 ns where
a rising edge was set at 4.0 ns. It was not run in the loop (scratch runs).

23.4 Attempt: XSPICE square with a delay line
---------------------------------------------

The square model integrates the phase at each accepted point and places
breakpoints at its own edges, with linear 200 ps ramps. vctrl reached it
through a terminated lossless line of 3.9 ns, so that its edges keep the 4 ns
that the behavioural divider's delay gives, and the reference was a pulse
source with the same edge through 50 ohm. Three problems showed.

* With noopiter, ngspice corrupted its heap in gmin stepping before the
  model's first load. The deck then had to try plain Newton first.
* Any A device makes ngspice lower trtol from 7 to 1. At trtol 1 and a 200 ps
  cap the run took 50300 points and 335 s, and its errors differed from the
  bench's by up to 5.4 ps, with a final error of -5.80 against -9.98 ps. With
  trtol held at 7 (``set xtrtol=7``) it took 46547 points and 385 s, and the
  first error read -222.3 against -200.0 ps. At a 20 ps cap and trtol 7 the
  run stopped with a time step too small at 507.6 ns.
* At each corner of the model's edges the simulator took 15 to 20 steps
  below 1 fs and doubled its step back from there, about 40 points a corner
  and 150 a period, so the long steps between edges saved little.

With rel=0.1 on the line, so that it places breakpoints where vctrl bends,
the breakpoints cascaded down the line every 3.9 ns and the step fell below
a femtosecond at 54.6 ns (scratch runs at tt).

23.5 Attempt: step paced around the reference edges
---------------------------------------------------

A sine of 8 GHz on a lone 1 pF capacitor, switched on by a pulse over a
window around each reference edge, holds the step near 17 ps there by its
truncation error, with a 200 ps cap outside. On the behavioural ring and
dividers of the bench, with the window from 0.35 ns before to 1.55 ns after
each reference edge, the run took 26197 points but 344 s, because each point
cost 13 ms against 7.6 ms, likely in steps rejected by the pacer, which
were not counted. Its errors differed by up to 10.2 ps at edge 12 and by 5 to
7 ps on edges 4 to 6, and the receiver skew read -0.92 against +0.77 ps. A
second window over the falling edges stopped the run's progress at 144.8 ns.
A sine and a cosine on two capacitors, run later, counted 28168 accepted and
8592 rejected points in 371 s, with edges up to 8.7 ps off. The window
stretched to 3 ns after each reference edge took 41087 and 14734 points and
489 s, more than the bench's run, with edges up to 6.7 ps off (at edge 7) and
within 1.9 ps from edge 10 on. On the square model of note 23.4 the paced run
was slower than the bench's (scratch runs at tt).

The figures of the attempts are listed below against the bench's run.

==============================  =========  =========  =========  =========
Settling run at tt              Bench      square,    square,    paced,
                                20 ps cap  trtol 1    trtol 7    B sources
==============================  =========  =========  =========  =========
Time points                     60008      50300      46547      26197
CPU (s)                         459        335        385        344
Initial error (ps)              -200.02    -199.75    -222.28    -200.08
Final error (ps)                -9.98      -5.80      -8.81      -9.76
Overshoot (ps)                  33.41      31.13      40.51      34.50
Settling time (ns)              380.4      343.5      587.0      353.6
Receiver skew (ps)              0.77       0.36       6.84       -0.92
Largest edge difference (ps)    reference  5.4        22.3       10.2
Against a 10 ps cap (ps)        1.9        5.3        25.9       8.8
==============================  =========  =========  =========  =========

The last row compares each run with the bench's deck run at a 10 ps cap
(120008 points, 948 s). That run ended at -10.17 ps, settled in 368.7 ns
with 32.75 ps of overshoot, and read 0.01 ps of receiver skew, so over the
whole 1.2 us the 20 ps cap stays within 1.9 ps of it (scratch run at tt).

None of the forms met 1.5 ps on every edge, and none came near 3 CPU minutes,
so the settling run keeps the behavioural ring and dividers at a 20 ps cap.
Slow and fast were not compared. The likely next step is an edge source of
our own that places its breakpoints once per edge without the sub-femtosecond
steps, for example a code model built with the ngspice code-model compiler,
which is not on this machine.

23.6 Delay of the behavioural divider
-------------------------------------

The behavioural divider of the settling run shifts its phase by its delay
times its present rate, so to first order its edges follow the ring's phase
of 4 ns (half a reference period) before, a loop delay of 4 ns. The divider
chain's own delay is 693 ps at tt (bench ``loop`` at tt, the model's divider
run). By calculation the extra 3.3 ns costs about 4 degrees of phase margin at
3.5 MHz. It was not changed, because the settling figures and the model
comparison of the landing run rest on it, and it was not simulated.

23.7 Time of the ten-cycle transistor run
-----------------------------------------

The transistor run at tt took 18790 time points and 430 CPU seconds, about
23 ms a point, three times the settling run's cost a point. Every point sits
at the cap of 50 steps a 3.5 GHz period (5.71 ps). The run lasts 107.3 ns.
The first fb edge comes at 5.3 ns, the third held edge at 21.3 ns, and the
first reference edge at 29.5 ns, so the run-up takes 27% of the points and
the ten compared cycles the other 73%. A run-up of two held edges would save
8 ns (7%), and 40 steps a period 20%. Note 10.1 needs the third edge for the
start check, and a coarser step was not checked against the ring's
frequency. Neither was run, so the run was left as it was (bench ``loop`` at
tt, before the change of note 23.1).

23.8 Attempt: edges placed by the control script
------------------------------------------------

A phase integrator in fb cycles took the place of the ring and divider, and
the control script paused 0.64 ns before each predicted crossing, computed the
edge time from the phase and rate at the pause, and moved the delay of a
pulse source with 200 ps edges there by ``alter``. The reference was a pulse
source of the same shape. The prediction itself is good to far below a
picosecond, because vctrl moves only by the filter's relaxation in that
window. The run at a 200 ps cap took 12799 points and 163 CPU seconds at
tt, but its errors differed from the bench's by up to 99 ps. A pulse source
altered while a transient is paused sets no new breakpoints, and at the
default trtol the receivers' edges got three or four points, so the two
receiver delays read 228 and 214 ps (scratch runs at tt).

23.9 Attempt: breakpoints over each reference edge
--------------------------------------------------

Twenty-seven pulse sources with the reference's period put breakpoints every
20 ps from 0.6 ns before to 1.5 ns after each reference edge, with a 200 ps
cap elsewhere. The run was slower than the bench's own at its 20 ps cap
(580 ns in 5 CPU minutes), because ngspice cuts the step to a tenth after
every breakpoint, as note 10.7 found. It was stopped there (scratch run at
tt).

23.10 Attempt: tighter truncation error at a coarse cap
-------------------------------------------------------

The bench's settling deck with trtol=1 and a 200 ps cap took 28992 points
(8134 rejected) and 325 CPU seconds against 459 s, and its errors differed
from the bench's by up to 8.9 ps, with a final error of -5.55 against
-10.03 ps (scratch run at tt).

23.11 Divider delay and the step cap
------------------------------------

With the behavioural divider given the divider chain's own delay (693 ps at
tt, less the 214 ps of the receiver copy on its output) in place of 4 ns,
and its phase started so that the first edge still falls at half a period,
the run at a 20 ps cap ended at -10.01 ps with 31.2 ps of overshoot against
-10.03 and 33.4 ps. The same run at a 50 ps cap differed from it by up to
19.7 ps, with 45.1 ps of overshoot. The step sensitivity is therefore not
the divider's delay term, and lies in the transistor part of the run, most
likely the charge that the pump's switching leaves at the default trtol
(scratch runs at tt). The settling run keeps its behavioural ring and
dividers at the 20 ps cap, with the delay of note 23.6.

24. Run time of the pump bench
==============================

24.1 Where a sample's time goes
-------------------------------

A scratch copy of tt sample 1 was run with ``rusage everything`` after each
transient and with the simulator's CPU time read from ``/proc`` before and
after each step. The table gives the split (23.9 s in all, on a machine less
loaded than during the landing check).

=======================================  ========  =================
Step                                     CPU (s)   Newton iterations
=======================================  ========  =================
parse of the deck                        1.03
0.57 V run, 33.5 ns                      10.47     3678 (238 in OP)
reset and parse                          0.84
0.30 V run, 17.5 ns                      6.06      1994 (588 in OP)
reset and parse                          0.84
0.84 V run, 17.5 ns                      4.63      1645 (240 in OP)
=======================================  ========  =================

A profile of the same run put 50% of the time in the PSP103 evaluation and
17% in the maths library calls that it makes, so the time follows the Newton
iterations at about 2.7 ms each. The three operating points take 15% of
the iterations, and 315 of the 1605 time points tried were rejected. The
accepted points sit at the clock edges, about 80 a cycle, with few at the
0.5 ns cap. The idle ring, the tap loads and the V-to-I hold 57 of the
bench's about 420 MOS devices. Runs of the same deck moved by up to 70% in CPU time with the
machine's load, so the changes below were judged by their iterations and
parses as well as by their CPU time.

24.2 Static runs changed in place
---------------------------------

The runs at 0.30 and 0.84 V now set the held source with ``alter`` in place
of ``alterparam`` and ``reset``. A sample moves fb's second fall 1.8 ns later
by altering fb's pwl vector, where it had set th1 and parsed the deck again.
The circuit is parsed once, so the sample keeps its draw without relying on
the reset, and each run still solves its own operating point. On tt sample 1
the operating points and transients took exactly the iterations and time
points of the deck with resets, every waveform file kept its time points,
and the figures moved by at most 1e-5 ps. Two parses of about 0.8 s each are saved in every
run (scratch runs at tt, then bench ``pump --samples 2`` at tt).

24.3 Start-up kick in the gain runs only
----------------------------------------

The ring's start-up kick at 0.1 ns was also applied in the static, power-up
and ripple runs, where the ring is off. It now moves past the end of those
runs. This saved 57 accepted points and 165 iterations in tt sample 1 (2.3%),
and its figures moved by at most 1e-4 ps (scratch run at tt).

24.4 Post script and its BLAS threads
-------------------------------------

The post script took 0.64 s of CPU a run for 0.33 s of wall time, because
the BLAS library started its threads on import. With one BLAS thread it
takes 0.27 s, which saves about 23 s over the 63 runs of the bench.

24.5 CPU time of each run
-------------------------

ngspice's ``rusage`` prints wall time only. Both 'Total elapsed time' and
'Total analysis time' read 5.1 s for a run that had 2.4 s of CPU while it
shared one core with another run. The deck therefore copies
``/proc/PID/stat`` of ngspice at the end of its control block, and the post
script prints the user and system time from it as ``cpu_seconds``. The figure
covers the simulator alone, without the post script and the sign-off
command's own work.

24.6 Savings measured and not taken
-----------------------------------

The following were tried on tt sample 1 and the tt nominal deck, and left out.
The changes of the static error are against the deck of note 24.2.

===========================================  ==================================================
Change                                       Result
===========================================  ==================================================
Vdd and preset breakpoints moved out         no fewer iterations, error at 0.30 V 0.27 ps off
0.5 ns cap raised to 1 ns                    1% fewer iterations, error 0.68 ps off, up
                                             pulse current 0.65% off
gminfactor 100                               18% more operating-point iterations
gminfactor 5                                 19% fewer operating-point iterations over nine
                                             samples, but up to 42% more in one
itl2 100 or 200                              4.6% and 30% more operating-point iterations
plain Newton, nodesets on bias and ring      still fails (NaN in a thermal node), then
                                             gmin stepping as before
KLU                                          no fewer iterations, slower in the one run
vntol 1e-5, abstol 1e-10                     under 2% fewer iterations, error up to 0.07 ps
                                             off, up pulse current 1.1% off
rhold 1 ohm                                  no fewer iterations, error 0.25 ps off
xmu 0.45                                     1% fewer iterations, error 1.8 ps off
gain runs at a 10 ps cap                     half the points, K_VCO 1.0% and spur 0.09 dB off
===========================================  ==================================================

Every cut of the transient's time steps moved a sample's static error by
0.1 to 1.8 ps, about the size of the 0.5 ps allowed, and saved little,
because the steps are set by the edges at trtol=1 (note 9.9). The one-sided
cycles at 0.57 V cost about 30% of a sample's transient iterations and stay,
because they give the pulse-current mismatch of every sample.

24.7 Whole bench before and after
---------------------------------

The bench was run through the sign-off command with 20 samples at each
corner and one run at a time, from the deck before these changes and from the
deck after them. The table gives the row figures. Every one of the 63 runs
kept its static errors within 0.0006 ps, its pulse-current mismatch within
0.0003 points and its spur exactly (bench ``pump --samples 20`` at tt, slow
and fast, schematic).

======  =====================  ==================  =====================  ===============
Corner  Worst static error     Largest change of   Spur before, after     Simulator CPU
        before, after (ps)     a sample (ps)       (dBc)                  after (min)
======  =====================  ==================  =====================  ===============
tt      44.915, 44.915         0.0006              -56.905, -56.905       13.2
slow    82.343, 82.343         0.0003              -57.185, -57.185       11.4
fast    53.517, 53.517         0.0001              -56.788, -56.788       12.4
======  =====================  ==================  =====================  ===============

The simulator CPU is the sum of ``cpu_seconds`` over the run folders. The
deck before the changes prints no such figure, so its runs were timed as a
whole with ``/usr/bin/time`` around the command, which includes the post
scripts and the command's own work. By that count the bench took 34.4 and
40.1 CPU minutes in two runs before the changes and 37.4 and 31.5 after them,
at load averages of 6 to 13 on the eight cores, so the load moved the totals
by more than the changes. Single samples run in turn at a load of about 2
took 28.1 against 25.5 s (tt, sample 1) and 27.3 against 24.3 s (slow,
sample 12), before against after.

The target of 25 CPU minutes is not met. By its counts the new deck does
about 11% less work in a sample (one parse in place of three, 2% fewer
iterations and a cheaper post script), and the machine's load moved the
totals by more than that. What remains in a sample is three operating points
and eight clock cycles at trtol=1, with the idle ring, the tap loads and the
one-sided cycles kept, and no cut of the time steps or of the operating
points that was tried both saved time and held the static error within
0.5 ps.

25. Run time of the ring, buffer, cml and tspc benches
======================================================

25.1 Where the deck benches spend their time
--------------------------------------------

Scratch copies of the run folders' decks were profiled with ``rusage`` after
each analysis and with the process's own CPU time between runs. A ring run
at tt takes 560 to 780 points, every one at its step limit, with 3.9 Newton
iterations a point and no rejected steps, and 85% of its analysis goes to
loading the devices. The operating point under the held start-up kick found
no plain Newton solution and took 600 iterations of gmin stepping at tt and
2450 at fast, which was 14% of a run at tt and 37% at fast. A buffer sample
at tt spends 0.4 s reading its deck, 2.2 and 2.1 s in the two ring runs and
3.3 s in the bypass run, and its operating points take 21 iterations. The
tspc bench at tt spends 95 s in each of its two runs, 16% of their
iterations in the two operating points.

25.2 Operating points by source stepping
----------------------------------------

The ring, cml and tspc decks now skip plain Newton and go to source
stepping, which takes under 300 iterations in a ring run and 200 in a tspc
run. At slow (125 C) source stepping fails in the ring and cml decks, so
these keep dynamic gmin stepping at temperatures of 100 C and above, chosen
after each ``reset``. In the cml deck at fast it takes 560 to 690
iterations against 2900 to 3200. The point reached is the same within the Newton tolerance. No node moved
by more than 0.22 mV, the largest differences being on the HBT heating nodes
(0.2 mK), and ring frequencies agreed within 2e-7 (scratch runs of band 0 at 0.84 V, band 15 at
0.30 V and band 8 at 0.57 V at tt and fast, and of the tspc operating point
at tt, slow and fast).

25.3 Ring runs over fewer periods
---------------------------------

After the 1 ns start-up, the runs at 0.30 and 0.84 V and the vctrl end runs
now read 5 guessed periods in place of 6, and the runs at 0.435, 0.57 and
0.705 V read 4. The ring runs at no less than 0.775 of the guess inside the
range and 0.67 at 0 V (slow), so every run keeps three rising crossings.
The band picks are read between the first and third rise after 1 ns. The
inner points take 50 steps a period of the band's top, found in its 0.84 V
run, in place of 70 a guessed period, which is 1.2 times coarser at tt, 1.5
times at slow and 4% finer at fast.

25.4 Attempt: coarser steps at the ends of the bands
----------------------------------------------------

The frequencies at the ends of the bands are set by the step limit. At tt,
50 steps a guessed period in place of 70 moved band 0 at 0.84 V from 5.7777
to 5.7724 GHz (-0.09%) and band 15 at 0.30 V from 1.9076 to 1.9066 GHz
(-0.05%), and 40 steps moved them by -0.19% and -0.11%, against 0.02%
allowed for f_low_ghz and f_high_ghz. These runs keep 70 steps a guessed
period, 1 ns of start-up and one period less than before (scratch runs at
tt).

25.5 Attempt: a larger start-up kick
------------------------------------

The ring's period keeps growing for several nanoseconds after the start,
between 1 and 2 ns at tt by 0.05% in band 0 at 0.84 V and by 0.2% at
0.435 V, likely with the HBTs' self-heating. A kick of 200 mV on the first
stage, in place of 20 mV, made the first periods shorter still, and the
frequency read after 1 ns moved by 0.08 to 0.16% against the branch
point's, so the kick is unchanged. Starting the
inner points' reading at 0.8 ns in place of 1 ns would have moved K_VCO by up
to 0.28% and was not taken (scratch runs at tt and the branch point's
waveforms at tt, slow and fast).

25.6 Buffer runs
----------------

The two ring-path runs now last 20 periods in place of 24, read over 12
periods after the first 8, and the bypass run lasts 11 ns in place of 19,
which still holds the two reference rises that its check needs. Cut from
the branch point's waveforms of all 60 samples, duty_pct moved by at most
0.019 points. Reading 8 periods after 8 would have moved it by 0.050 points.
A bypass run at 20 ps steps read mos_v_max_v 10.6 mV low in sample 1 at tt,
because the peaks on the reference's edges fall between the points, and 40
steps a ring period moved that sample's duty_pct by 0.029 points against
0.005 at 50 steps, so both steps are unchanged (scratch runs of samples 1 and 8 at tt).

25.7 CPU time of a deck bench
-----------------------------

ngspice-45 prints only elapsed time. Its ``rusage`` gives the total elapsed
time and a total analysis time per circuit, and both count wall time: a run
sharing one core with a busy loop read 2.92 s of analysis against 1.19 s of
user time. Each deck therefore ends with ``shell 'cat /proc/$$/stat >
BENCH_cpu.txt'``, where ngspice replaces ``$$`` by its own process number.
The post script reads the user and system times from that line (fields 14
and 15, in clock ticks), adds its own user and system time, and prints
``cpu_seconds``. A missing or damaged line, or the line of another process,
fails the post script. The figure came within 2 s of the user and system
time of the whole ``signoff sim`` run for the ring at each corner.

25.8 Benches before and after
-----------------------------

Each bench was run through ``signoff sim`` at tt, slow and fast, from the
branch point and from the changed decks side by side, one core each, so that
both saw the same load (the buffer with 20 samples). The machine ran 7 to 14
processes on its 8 cores at the time, and single runs of one deck varied by
up to 30% between repeats, so only the pairs are compared. The CPU times in
the next table are the user and system time of the whole ``signoff sim``
run, post scripts included. The row figures are f_low_ghz, f_high_ghz and
overlap_min_pct for the ring, and the range of duty_pct over the 20 samples
for the buffer. The cml and tspc benches hold no row, and the cml pair was
run again after its change of operating point.

======  ======  ===========  ==========  ==========================  ==========================
Bench   Corner  Before (s)   After (s)   Row figures before          Row figures after
======  ======  ===========  ==========  ==========================  ==========================
ring    tt      261.2        192.9       1.9076, 5.7777, 67.86       1.9077, 5.7779, 67.86
ring    slow    294.0        230.6       1.5502, 4.5464, 68.11       1.5503, 4.5466, 68.10
ring    fast    440.4        231.7       2.3492, 7.2701, 69.38       2.3493, 7.2704, 69.38
buffer  tt      175.9        131.6       48.441 to 51.084            48.460 to 51.075
buffer  slow    187.5        152.2       48.681 to 51.045            48.699 to 51.038
buffer  fast    168.1        127.7       48.387 to 51.049            48.396 to 51.045
cml     tt      105.2        100.6
cml     slow    103.9        95.4
cml     fast    132.2        104.1
tspc    tt      171.4        146.4
tspc    slow    160.5        135.9
tspc    fast    192.0        153.1
======  ======  ===========  ==========  ==========================  ==========================

The ring bench fell from 16.6 to 10.9 CPU minutes over the three corners
(66%) and the buffer bench from 8.9 to 6.9 (77%). Computed from the
waveforms, f_low_ghz and f_high_ghz moved by at most 0.009%,
overlap_min_pct by 0.007 points and every sample's duty_pct by 0.019 points.
Of the other printed figures, the ring's band edges and end-run frequencies
moved by at most 0.016%, K_VCO by 0.29% and K_VCO/f by 0.24% (slow, where
the inner points' step grew most), vctrl for 3.5 GHz by 0.9 mV, swings by
0.1 mV and the ring current by 0.013%, and its headroom figures not at all.
The buffer's duty at 4.0 GHz moved by 0.055 points, the bypass delay by
0.7 ps, the bypass swing by 1.0 mV, the buffer current by 0.015 mA and its
headroom figures by 0.2 mV. Every cml figure was unchanged, and the tspc
figures moved by at most 0.033% (rise time, 0.015 ps).

Against the landing check, where the ring took about 31 and the buffer
about 14 CPU minutes, these ratios give about 21 and 11 minutes, short of
12 and 8. The ring's runs at 0.30 and 0.84 V are a third of the former ring
bench and keep their step, start-up and all but one period (sections 25.4
and 25.5), so the ring cannot reach 39% of its former time while its rows
hold 0.02%. The buffer's remaining time is in its three runs at the steps of
section 25.6.

26. Run time and oscillator gain of the model bench
===================================================

26.1 Where the model bench spent its CPU
----------------------------------------

The CPU record of bench ``model`` at tt, before the changes of this section,
is summed by run in the next table (5.67 CPU minutes in all, with the machine
loaded by other work).

=========================  ======  ========  ===============================
Runs                       Decks   CPU (s)   Length
=========================  ======  ========  ===============================
band curves                80      137.1     about 340 steps a point
detector gain              1       63.5      24 cycles of 8 ns
ISF                        1       58.8      107 periods at 200 steps
detector pulses            1       25.0      9 cycles of 8 ns
divider                    1       18.8      8.9 ns at 50 steps a period
phase window               1       17.5      20 cycles of 4 ns
pump table and noise       3       7.4
the rest                   8       4.0
=========================  ======  ========  ===============================

A band point cost about 1.7 s, of which loading the kit's models took about
0.47 s and the alterparam and reset before the transient about 0.26 s. The
detector decks hold about 1600 equations and spend 14.5 ms a time point, 90%
of it in device evaluation, so their length is set by the clock edges.

26.2 Band curves from one deck a band
-------------------------------------

Each band is now one deck. The vctrl source is altered between transients,
each transient still starts from its own operating point and the snapshot of
section 11.2, and the deck loads the models once. The steps are 50 a period
of the frequency expected from the band above (70 a period of a fixed guess
before, which gave 37 to 84 steps a period), and each run ends 2 periods and
one more after its start at 0.93 of that frequency. Band 0 keeps its wide
guess. The frequencies moved by -0.07 to +0.03% at tt, by up to -0.12% at
slow and by up to +0.16% at fast, where the top of the range had run at
about 37 steps a period. A band of six points now costs about 5 to 7 CPU
seconds on the loaded machine, against about 10 s for five points before.

The divider run now ends 1.1 fb periods after its start, since an fb edge
falls within every 20 ring periods (8.9 to 7.8 ns). The divider delay moved
by less than 0.01% at the three corners. The phase window sweeps fb offsets
of 0.25 to 0.95 ns, 16 cycles in place of 20, which still bracket both edges
at every corner (0.31 to 0.70 ns), and its figures did not move.

26.3 Attempts not taken
-----------------------

The following changes were measured and left out, because a row's figure
moved by more than its share of the tolerance (tt unless named).

===========================================  ===================================================
Change                                       Result
===========================================  ===================================================
ISF kicks 3 periods apart, read after 1      ring jitter +5.0%, total +1.1% at the same vctrl
ISF kicks 4 periods apart, read after 1      ring jitter +3.5%, total +0.8%
phase window at a 200 ps step cap            window edge 503.6 to 496.4 ps
gain run without the 100 ps cycles           bandwidth -0.25%, -0.44% and -0.42% at tt, slow
                                             and fast (recomputed from the same runs)
band points read over one period             bandwidth up to +0.17% at slow (same runs)
band points read from 0.5 ns                 bandwidth up to +0.11% at slow (same runs)
===========================================  ===================================================

Scratch ISF runs at vctrl 0.6484 V in band 4 show that kicks less than five
periods apart change each other's shift, which a shortened reading of the
five-period run does not show (it gave +0.2%).

26.4 K_VCO from a spline in vctrl
---------------------------------

The loop's gain took K_VCO from a natural spline through five band points
0.3 V apart. Dense scratch curves of 25 points show that every band bends
at the same vctrl (0.975 V at tt, about 0.81 of vdd), where the V-to-I's
split saturates, and the spline carries that bend into the lock region. At
the 3.5 GHz lock point its slope read 8.7% above a two-point slope of two
ring runs 8 mV apart at tt, 6.8% at slow and 3.3% at fast, and up to 11.4%
at the other lock points (scratch runs on the curves of bench ``model``).

Each band deck now starts with a DC sweep of vctrl (61 points) that records
the split v(tail_s) - v(tail_l), and the model's curve is a natural spline of
frequency against that split. A sixth point at 0.625 of vdd is placed where
the upper band of each pair locks. On the dense curves the spline in the
split agrees with the local slope within 0.7% from 0.3 to 0.62 of vdd, and
the frequency within 0.4% from 0.05 to 0.95 of vdd. With five points alone
the split read within 1.79% of the local slope at the lock points, most of
it at the upper band of a pair. Files without the split table, such as the
plant cases and the loop bench's own band, keep the spline in vctrl, and the
loop bench measures its band at 13 points, which holds the slope within 0.7%
without the table (1.6204 against 1.6188 GHz/V at the 3.5 GHz lock point at
tt, scratch run).

The bench now prints, at the lock point of the band that the search keeps
for 3.5 GHz, the model's K_VCO beside the slope of two ring runs 4 mV either
side. The next table gives the figures. A scratch run of the same two-point
check at every rate and keepable band (23 lock points) gave at most 0.33%,
1.55% and 1.25% at tt, slow and fast (bench ``model`` on the schematic).

======  =====  ========  ==============  ==============  ==========
Corner  Band   vctrl     Model (GHz/V)   Local (GHz/V)   Difference
======  =====  ========  ==============  ==============  ==========
tt      6      0.6262    1.6199          1.6188          +0.07%
slow    2      0.5455    1.4156          1.4379          -1.55%
fast    10     0.6403    1.7635          1.7764          -0.73%
======  =====  ========  ==============  ==============  ==========

26.5 Figures before and after
-----------------------------

The figures of the rows are listed in the next table (bench ``model`` on the
schematic, no mismatch samples, before and after the changes of this
section). With the
band curves and the spline in vctrl, the changes of section 26.2 alone moved
bandwidth_min by +0.19, +0.22 and +0.42%, bandwidth_max by +0.19, -0.05 and
+0.46%, the phase margin by at most 0.02 deg and lock_time by 0, 0 and
+0.13% at tt, slow and fast. The jitter moved by -0.70, +0.02 and +0.00%,
mostly because the ISF runs at a vctrl 4 mV away once the band curves take
the split. The other changes of the figures come from the lower K_VCO.

.. list-table::
   :header-rows: 1

   * - Run
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Jitter (ps)
     - Lock time (us)
   * - tt, before
     - 3.586 to 4.521
     - 60.74
     - 9.19
     - 6.296
   * - tt, after
     - 3.365 to 4.396
     - 60.93
     - 9.05
     - 6.288
   * - slow, before
     - 4.089 to 4.593
     - 59.46
     - 8.45
     - 6.392
   * - slow, after
     - 3.664 to 4.281
     - 60.17
     - 8.44
     - 6.392
   * - fast, before
     - 3.474 to 4.577
     - 61.12
     - 9.56
     - 6.336
   * - fast, after
     - 3.345 to 4.415
     - 61.26
     - 9.41
     - 6.312

The CPU time of a run moved by up to 30% with the load of the machine, so
the bench was run before and after the changes back to back at tt, with the
machine loaded by other work in both. It took 6.42 CPU minutes before and
5.09 after (ngspice 376.8 and 297.7 s). The band curves went from 152.8 to
100.0 s, the divider from 20.4 to 13.3 s and the phase window from 21.0 to
15.6 s, while the detector's gain and pulse runs (102.7 and 99.7 s) and the
ISF (68.8 and 55.0 s) kept their decks. At fast the band curves now take
about as many steps as before, because the old runs at the top of the range
took fewer than 50 steps a period. A corner still takes about 5 CPU minutes
on the loaded machine, because the detector runs and the ISF, about half of
what is left, keep their lengths (section 26.3).

The fault of the pump's code-8 sources still fails bandwidth_low with the
new bench, at 1.827 MHz at tt and 1.960 MHz at fast (scratch copy of the
branch with the fault applied). Slow was not run.

27. Loop model with the pump's trim path
========================================

27.1 Pump branch on out and the filter fit
------------------------------------------

The model's filter came from the admittance of the filter alone, read at
1 kHz and 1 GHz. The pump puts its own branch on out: the 100 kohm and
0.5 pF filter of the slow path, whose node also carries the gates of that
path's pairs, and about 0.3 pF of gate and junction capacitance. The filter
is now fitted from an .ac run of the filter with the pump attached and at
rest (detector held, both sides off, out at the loop's vctrl and the loop's
code), beside a copy of the filter alone in the same deck. R and C1 come
from the filter alone, and the pump's share, the difference of the two
admittances, is fitted as a capacitance added to C2 and a series RC. The
fit fails if it leaves more than 5% of the loaded admittance anywhere in
the sweep.

The pump's admittance is not exactly a capacitance and an RC. It has a
resonance near 1.5 MHz from the trim loop, and above 20 MHz the fast path
gives a negative conductance of up to 27 uS (at fast, 50 MHz). Swept to
62.5 MHz the fit left 6.6% at fast and the loop bench failed there, so the
sweep now ends at 20 MHz, where the loop gain is near -25 dB. The fit to
20 MHz leaves 3.4, 3.2 and 3.9% at tt, slow and fast, at the top of the
sweep, and at most 1.8% up to 10 MHz. The two-point fit of the filter alone at 1 GHz had also read R
low (9.38 kohm at tt), because of the rppd's own capacitance, where the fit
at 20 MHz gives 10.00 kohm. The table gives the fit at tt (bench ``loop`` at
tt).

==========================  ===============  ==================
Element                     Filter alone     With the pump
==========================  ===============  ==================
R                           9.38 kohm        10.00 kohm
C1                          35.07 pF         35.07 pF
C2                          1.75 pF          2.05 pF
Pump branch                 none             138 kohm, 0.57 pF
==========================  ===============  ==================

With the loaded filter the model's phase margin at the loop's band and
vctrl falls from 61.3 to 58.4 deg at tt, with the band curve's own slope.

27.2 Trim path as a state
-------------------------

The model held the pump's offset fixed, while the trim path moves it for
several hundred ns after a step. A trim run of the model and loop benches
(receivers, detector, pump and bias, out held at the loop's vctrl) drives 2
balanced cycles, 10 cycles with fb 100 ps ahead, and 8 balanced cycles 1 to
60 periods after the last one-sided cycle, with the clocks idle between
them. It reads the charge at out in every cycle and rep against out 1 ns
before every period. The trim path is modelled as a second-order low-pass
of the pump's pulse current, whose output adds to the current into out, in
the edge-by-edge plant and in the linear loop. Its natural frequency and
damping come from a grid fit of rep, with the step that a one-sided cycle
leaves on rep before the next edge, and its gain from the charge of every
cycle against that response. The trim run took 47 to 74 CPU seconds a
corner in the runs of this section, and the filter's .ac run under a
second.

The node rep leaves out by up to 0.55 mV after the one-sided cycles at tt, but the
charge of the balanced cycles moves by only about 0.05 fC, near the scatter
of 0.03 to 0.05 fC between cycles, so the gain is known to about 0.03. The
run spans 0.58 us, less than one period of the trim path's ringing at
slow, where the damping lands on the grid's lower end. The first balanced
cycle after the one-sided ones still carries 6% of their charge, a delay of
about half a nanosecond that the model leaves out.

27.3 Early lag of the settling run
----------------------------------

Edge by edge over the first 100 ns at tt, with the filter alone and the
search's local gain in the model, the settling run moves 3.9 ps at its first
correction where the model moves 6.8 ps, and it stays up to 6.8 ps behind the
model until about 90 ns. Its behavioural divider places the fb edge where
the ring's phase less 4 ns times the rate crosses a whole count. The shift
puts the first edge at half a period, but for a change of frequency it acts
as a delay of 4 ns in the loop, where the transistor dividers have 0.69 ns
(divider run of the same bench). That costs the settling run 3.2 deg at
2.7 MHz. The ten cycles of the whole transistor loop in the same run move
7.7 ps at the first correction and reach -66.7 ps at the tenth edge, where
the settling run reaches -72.9 ps and the model with the loaded filter
-71.0 ps. With its divider delay set to 4 ns in place of 0.69 ns, the model
with the loaded filter follows the settling run within 1.2 ps over the
first 100 ns, and its overshoot error without the trim state falls from
17.5 to 10.9%. The model
keeps the measured 0.69 ns, because the product has it. The gap of about
15% in overshoot that came before the trim path therefore had two causes:
the pump's branch on out, which the model lacked, and the settling run's
divider delay, which the transistors lack (model recomputed from the run of
bench ``loop`` at tt).

27.4 Figures
------------

The model's ring takes the search's local gain in the step, as the
settling run's ring does, so the figures below are apart from the error of
the band curve's spline slope. The first table gives the loop figures by
corner (bench ``loop`` at each corner, the settling run of the two-run
form). The figures before come from the landing check of note 21.8.

==========================================  ============  ============  ============
Figure                                      tt            slow          fast
==========================================  ============  ============  ============
model_settling (%)                          10.4          10.4          2.3
model_peak (%)                              13.9          14.2          14.9
model_settling before (%)                   18.7          10.4          9.1
model_peak before (%)                       25.7          21.9          28.0
settling run overshoot (ps)                 33.5          34.2          35.3
model overshoot (ps)                        28.8          29.4          30.0
settling run, model settling time (ns)      384, 344      384, 344      352, 344
model_settling, peak without the state (%)  12.5, 17.0    6.2, 11.8     6.8, 23.1
trim gain                                   0.034         -0.011        0.028
trim natural frequency (MHz)                1.32          0.85          1.73
trim damping                                0.07          0.025         0.15
filter misfit (%)                           3.4           3.2           3.9
==========================================  ============  ============  ============

The second table gives the model's phase margin with and without the trim
state: at the loop's band and vctrl with the local gain (bench ``loop``),
and the least over every rate and band (bench ``model``, at vdd/2 for the
filter and trim runs).

==========================================  ============  ============  ============
Phase margin (deg)                          tt            slow          fast
==========================================  ============  ============  ============
loop's band, with the state                 58.86         58.32         58.56
loop's band, without the state              58.88         58.33         59.25
least over rates and bands, with            57.86         55.87         58.48
least over rates and bands, without         57.85         55.87         58.65
==========================================  ============  ============  ============

Both rows are met at every corner. The loaded filter takes about 3 deg off
the model's margins, and the least margin at slow stands 0.9 deg above the
row phase_margin. The model's overshoot still falls 4.6
to 5.3 ps short of the settling run's, of which the settling run's divider
delay (section 27.3) accounts for about half. The model's final error
sits 2 to 10 ps from the settling run's, whose error still drifts at the
end of its 1.2 us, and the cause of that difference was not found. The
pump table was chosen with the filter alone, and it was not chosen again
with the loaded filter.

28. Supply pushing and the V-to-I's reference
=============================================

28.1 Pushing of the divider reference
-------------------------------------

The ring bench now steps each rail by 5 mV either side with vctrl held at
the level that puts the bands kept for 3.5 and 4.0 GHz on their rates, and
prints the centred pushing (bench ``ring`` at each corner). With vref taken
as 0.474 vdd from the divider, the figures below were read. They are larger
than the single step of 10 mV that the design review quotes for band 6 at
tt (-0.48 MHz a mV), and the cause of that difference was not looked for.

=======================  =========  =========  =========
Pushing (MHz/mV)         tt         slow       fast
=======================  =========  =========  =========
vdd, band for 3.5 GHz    -0.717     -0.424     -0.771
vcc, band for 3.5 GHz    -0.113     -0.014     -0.189
vdd, band for 4.0 GHz    -0.763     -0.246     -0.876
vcc, band for 4.0 GHz    -0.121     +0.006     -0.211
bands, 3.5 and 4.0 GHz   6, 4       2, 0       9, 7
=======================  =========  =========  =========

28.2 Where the pushing comes from
---------------------------------

A scratch copy of the ring bench's circuit fed each group of devices from
a source of its own, stepped that source by 5 mV either side and measured
8 periods in the band for 4.0 GHz. A step of the source that feeds nothing
moved the ring by less than 0.0002 MHz a mV, which is the floor of the
method. The table gives the groups with the reference of section 28.4, and
the divider of section 28.1 gave -0.817 MHz a mV of its own at tt.

====================================================  =======  =======  =======
Group (MHz/mV at 4.0 GHz)                             tt       slow     fast
====================================================  =======  =======  =======
vdd-side mirror diode and its resistor                -3.195   -3.203   -3.510
fixed shares                                          +3.531   +3.673   +3.851
cascode gate of the vcc-side mirror                   -0.101   -0.068   -0.135
bias, its reference tap included                      -0.065   -0.022   -0.108
band switch gates                                     -0.227   0        -0.204
vdd in all                                            -0.057   +0.380   -0.106
vcc of the V-to-I                                     -0.088   -0.042   -0.069
vcc of the tap loads                                  -0.022   -0.019   -0.025
vcc of the ring                                       +0.007   +0.119   -0.108
vcc in all                                            -0.104   +0.058   -0.201
====================================================  =======  =======  =======

The first two rows must be read together, because the diode's supply sets
the gate of every share. Together they give +0.34, +0.47 and +0.34 MHz a mV.
By operating points at tt, the share current rises by 40% a volt of vdd,
of which the bias output gives 11% and the vdd-side mirror and the share
units themselves the rest. The band switches conduct harder as
vdd rises and slow the ring in every band with a bit set, and the band for
4.0 GHz at slow is band 0, which has none. The divider's pull had hidden
the share term, since the two have opposite signs.

28.3 Reference that tracks the shares
-------------------------------------

vref was first taken from five share units on pgate_vdd with their own
degeneration, into 190 um of 2 um rppd with 3.2 pF. vref then follows the
mirror as the shares do, so their two terms nearly cancel, and the band
switches and the cascode gate are left. By the scratch deck of section
28.2 this gave -0.31, +0.12 and -0.40 MHz a mV of vdd at 4.0 GHz at tt,
slow and fast, and vref spread from 0.565 to 0.608 V over the corners. It
was not kept.

28.4 Reference from a bias tap
------------------------------

vref is now four units of the bias's own tap (18.3 uA at tt) through 31
kohm of rppd with a capacitor (section 28.5). At the operating point of
the ring bench's transients it reads 0.569, 0.572 and 0.578 V at tt, slow
and fast, and at a plain operating point 0.575, 0.576 and 0.589 V (section
28.7), against 0.569, 0.540 and 0.597 V for the divider, and the bias and V-to-I draw 2.4 uA less from vdd at tt. The split
of the ring tails stays within 0.685 to 0.943 over vctrl from 0 V to vdd at
the three corners (DC sweep of the V-to-I with the ring's tail devices).
The ring bench gave the figures below.

=======================  =========  =========  =========
Pushing (MHz/mV)         tt         slow       fast
=======================  =========  =========  =========
vdd, band for 3.5 GHz    -0.075     +0.151     -0.072
vcc, band for 3.5 GHz    -0.113     -0.021     -0.188
vdd, band for 4.0 GHz    -0.054     +0.368     -0.089
vcc, band for 4.0 GHz    -0.121     +0.001     -0.209
=======================  =========  =========  =========

The budget of 0.1 MHz a mV from vdd and 0.2 from vcc at 4.0 GHz is met at
tt. It is missed at slow, where the share term of section 28.2 is left
with no band switch to offset it, and from vcc at fast, which the reference
does not reach. No reference on its own meets the vdd budget at all three
corners: by the groups of section 28.2, a vref that follows the shares to
a fraction of their term would hold about 0.22 MHz a mV at best, at slow
and at fast together. The vdd-side mirror and shares, the band switch
drive and the steering tails on vcc must each come down.

28.5 Noise of the reference
---------------------------

With 3.4 pF on vref (a pole at 1.5 MHz), the model bench's jitter at fast
rose from 9.46 to 9.78 ps against the divider, read from the same
parameters with only the V-to-I's noise run changed (scratch copy of the
bench's noise deck at the jitter band's vctrl). The bias core's noise now
reaches vref as well as the tails, and at 4 MHz the noise referred to vctrl
rose from 67 to 84 nV/sqrt(Hz). A larger capacitor filters vref's share
below the loop bandwidth, where it cancels part of the same noise in the
tails, as the next table shows (same method, tt and fast).

=================  =========  ======================  ======================
Capacitor (pF)     Pole       Jitter, tt (ps)         Jitter, fast (ps)
=================  =========  ======================  ======================
divider, 0.6       18 MHz     9.06                    9.46
2.2                2.3 MHz    10.22                   11.15
3.4                1.5 MHz    9.09                    9.78
5.1                1.0 MHz    8.36                    8.76
6.8                0.75 MHz   8.09                    8.30
10.2               0.5 MHz    8.00                    8.05
=================  =========  ======================  ======================

The capacitor also lets vref lag the bias at power-up. A transient from the
release of power-down at tt (bias and V-to-I with the ring's tail devices)
gives the split of the tails against its end value over the first count of
the band search, 0.52 to 1.04 us.

=================  ========================  ========================
Capacitor (pF)     Split error at 0.51 us    Mean over the count
=================  ========================  ========================
3.4                -0.0022                   -0.0006
5.1                +0.0043                   +0.0015
6.8                +0.0125                   +0.0051
=================  ========================  ========================

5.1 pF was kept. Its mean error is about 0.2% of the ring frequency,
against the 1.6% step of the first counts, and an error there can only
move the search by one band near a boundary, where the overlap of the
bands holds the lock. That is a reading of the search, because neither the
model nor the logic bench holds this lag. The tails' own sum is still 4%
low at 0.51 us with every capacitor.

28.6 Model bench with the supply inputs
---------------------------------------

The model bench steps each rail by 5 mV either side in both bands of the
search's last pair at 4.0 GHz, at the vctrl of their curves, and reads the
jitter and sideband in the band that the model keeps. A first version of
these runs took over the name of the jitter band's vctrl, so the V-to-I's
noise was read at band 1's vctrl at slow (7.23 against 7.82 ps). The runs
behind the figures below are from the corrected bench (bench ``model``).

============================================  ========  ========  ========
Figure at 4.0 GHz                             tt        slow      fast
============================================  ========  ========  ========
band, vctrl (V)                               4, 0.660  0, 0.550  7, 0.552
pushing from vdd (MHz/mV)                     -0.060    +0.369    -0.103
pushing from vcc (MHz/mV)                     -0.133    -0.003    -0.221
jitter, 100 nV/sqrt(Hz) on vdd (ps)           0.23      1.40      0.39
jitter, 100 nV/sqrt(Hz) on vcc (ps)           0.52      0.01      0.85
sideband, 1 mV at 10 MHz on vdd (dBc)         -49.2     -33.3     -44.5
============================================  ========  ========  ========

In band 8 at fast, the other band of the pair, the model bench read -0.200
and -0.249 MHz a mV at 0.704 V, so the pushing moves with the band and
vctrl as much as with the corner.

28.7 Loop bench and the bias's operating point
----------------------------------------------

The loop bench was run at tt on the branch point, and at tt, slow and fast
with the new reference (bench ``loop``). Every row
holds, but the lock vctrl at tt rose from 0.6289 to 0.6355 V, and the
model's overshoot error rose with it.

==========================  ============  ============  ============  ============
Figure                      tt before     tt after      slow after    fast after
==========================  ============  ============  ============  ============
band, pump code             6, 8          6, 8          2, 9          10, 9
lock vctrl (V)              0.6289        0.6355        0.5842        0.6340
model_settling (%)          10.4          12.5          14.6          2.6
model_peak (%)              13.9          17.8          15.1          19.4
trim gain                   0.034         -0.017        -0.026        0.016
==========================  ============  ============  ============  ============

The ring bench starts its operating point with the ring's first outputs
held by .ic, and there the bias core settles 1.2% below the operating point
without them (55.16 against 55.83 mV across its resistor at tt). The loop
bench starts without .ic. The divider did not follow the bias current, but
vref now does, so it reads 0.5688 V in the ring bench and 0.5754 V in the
loop bench, and the loop locks 6.6 mV higher. The trim fit at the new vctrl
changed sign, and most of the change in model_peak is likely to come from
it, but that was not separated.

29. V-to-I noise through the ring's own gains
=============================================

29.1 The split's referral against the ring's gains
--------------------------------------------------

The model bench took the V-to-I's noise as that of v(tail_s, tail_l) over
its gain from vctrl, so both tails weighed the same and a change of the
total current weighed nothing. Stepping a current of 4 uA either way into
each tail and 0.25 uA into ib_v2i, in the band for 4.0 GHz, gave the gains
in the next table (bench ``model`` on the landed V-to-I). In volts the ring
follows tail_l 1.05 to 1.46 times as strongly as tail_s, and a rise of the
total current raises its frequency. The gain of ib_v2i agrees with the one
that the two tails predict within 0.6%, so the ring follows the two tails
alone.

=====================================  ==========  ==========  ==========
Figure                                 tt          slow        fast
=====================================  ==========  ==========  ==========
df/dI, tail_s (MHz/uA)                 5.61        6.51        4.66
df/dI, tail_l (MHz/uA)                 -15.96      -14.73      -16.04
df/dI, ib_v2i (MHz/uA)                 18.40       28.28       7.52
df/dV, tail_s (MHz/mV)                 9.94        8.14        11.02
df/dV, tail_l (MHz/mV)                 -12.14      -8.52       -16.08
ib_v2i against the tails' prediction   0.997       1.003       0.995
V-to-I share, split referral (ps)      7.90        6.81        8.60
V-to-I share, measured (ps)            6.68        6.53        6.84
jitter, split referral (ps)            9.13        8.53        9.50
jitter, measured (ps)                  8.09        8.31        7.93
=====================================  ==========  ==========  ==========

By device, at fast, the output diodes gave 35% of the measured share's
power (Xndl 25%, Xnds 10%), the bias and the mirrors ahead of the shares
45%, and the steering tail Xpta 10%.

29.2 Filters and the mirror ratio alone
---------------------------------------

A first attempt filtered ibias at 12 kHz with a bypass for start-up and ran
the two intermediate mirrors at four times the input, with the output stage
as it was. The measured share fell from 6.68 to 5.35 ps at tt, and the
output diodes then gave 53% of it. Their noise current against the tail
current is fixed by their size and current, since they must match the ring's
tail units, so the output stage was doubled: eight diode units a side and
736 uA, every output device twice as wide and the degeneration resistor
halved. That gave 4.16 ps at tt (scratch noise runs with the landed loop
parameters).

29.3 Share filter offset from gate current
------------------------------------------

The fixed shares' gate line was first filtered through 4.3 Mohm against
the share gates alone. The share gates draw about 0.7 nA, which left
pgate_vdf 2.7 mV above its diode at tt and 3.8 mV at fast, so the shares
carried 0.9% less current. The line now has 1.1 Mohm against 2.4 pF of
cap_cmim and the share gates, which leaves 0.69, 0.41 and 0.96 mV at tt,
slow and fast, and its diode runs at four times the input so that the
bypassed line still settles within a few tens of ns.

29.4 Degeneration of the steering tails
---------------------------------------

With 0.1 V across the steering tails' resistors the split at vctrl of 0.9 V
rose from 0.8667 to 0.8770 at tt, because the tails leave saturation as
source_a rises. At 0.06 V it rises to 0.8721 and is unchanged within 0.001
up to 0.7 V, for 0.07 ps more jitter at tt than at 0.1 V. The 0.06 V drop
was kept (scratch DC sweeps and noise runs).

29.5 Bypass timer cleared by a fixed threshold
----------------------------------------------

The first timer was cleared when the bias current fell below about a
third, set by a fixed pull-up of 0.9 uA at tt against an eighth of the
input diode. A 20 ns pulse on pd at tt dipped the bias without clearing the
timer, the bypass opened 0.26 us later with pgate_vdf 26 mV
above its diode, and tail_s took 1.2 us to come within 1%. A stronger fixed
pull-up moved between 3.3 and 8.0 uA over the corners, so with a copy of
the input diode the threshold lay between 14% and 35% of the bias current.
At slow a 20 ns pulse then left the timer at 0.47 V, the bypass opened while
ibias_f was 0.39 V against 0.55 V, and tail_s took 2.3 us to come within 1%.
idle now compares the unfiltered input current with a copy of the filtered
share current, so any dip below about half of it clears the timer. Pulses
of 10 to 200 ns then recover within 1% in 0.31, 0.46 and 0.22 us at tt,
slow and fast (scratch power-up runs of the bias and V-to-I into the thirty
tail units).

29.6 V-to-I pole without a -3 dB point
--------------------------------------

With the doubled output stage the magnitude from vctrl to the split levels
out near -1.7 dB at 3 GHz and rises again, because the pair's gate-drain
capacitance feeds vctrl through to the tails, and the bench's -3 dB search
failed. The pole is now the single pole with the same phase lag at 100 MHz.
It reads 404 MHz for the landed V-to-I, whose -3 dB point was 592 MHz, and
653 MHz for the new one at tt. The loop's phase at crossover moves by less
than 0.2 deg between these (bench ``model`` at tt and a scratch AC run).

29.7 Figures before and after
-----------------------------

The next table gives the model's figures at 4.0 GHz and the loop rows with
the landed V-to-I and with the V-to-I of this section (bench ``model`` at
each corner, schematic, both with the measured referral of note 29.1).
The V-to-I's noise on vctrl is its frequency noise over the model's K_VCO.

=========================================  ==================  ==================  ==================
Figure                                     tt                  slow                fast
=========================================  ==================  ==================  ==================
jitter (ps)                                8.09, 5.82          8.31, 6.12          7.93, 5.51
V-to-I share (ps)                          6.68, 3.61          6.53, 3.28          6.84, 3.77
V-to-I share, split referral (ps)          7.90, 3.63          6.81, 3.31          8.60, 3.77
ring share (ps)                            4.38, 4.38          5.00, 5.03          3.79, 3.80
V-to-I on vctrl, 1 MHz (nV/rtHz)           131, 63             174, 71             108, 58
V-to-I on vctrl, 4 MHz (nV/rtHz)           69, 44              78, 51              70, 40
V-to-I on vctrl, 20 MHz (nV/rtHz)          51, 34              60, 41              45, 31
bandwidth, least and greatest (MHz)        3.43 to 4.44,       3.77 to 4.36,       3.37 to 4.41,
                                           3.39 to 4.38        3.85 to 4.42        3.32 to 4.34
least phase margin (deg)                   58.08, 58.20        56.66, 56.55        58.07, 57.84
lock time (us)                             6.30, 6.30          6.39, 6.39          6.34, 6.31
=========================================  ==================  ==================  ==================

The ring bench at the three corners gives the figures in the next table
after the change, beside those of the landing check (bench ``ring``,
schematic).

=========================================  ==================  ==================  ==================
Figure                                     tt                  slow                fast
=========================================  ==================  ==================  ==================
lowest and highest frequency (GHz)         1.911, 5.794        1.553, 4.578        2.355, 7.265
least band overlap (%)                     68.1                69.1                69.0
K_VCO/f (1/V)                              0.399 to 0.479      0.378 to 0.461      0.423 to 0.510
swing, 0.30 to 0.84 V (mV)                 174 to 213          139 to 193          199 to 235
swing at vctrl of 0 V and vdd (mV)         142 to 223          102 to 202          164 to 250
ring current (mA)                          2.79                2.40                3.35
largest lv MOS voltage (V)                 1.210               1.151               1.271
I_CP·R·K_VCO/f at 3.5 GHz                  0.0847              0.0896              0.0867
=========================================  ==================  ==================  ==================

The landing check read 176 to 214, 143 to 193 and 200 to 237 mV of swing
and 0.0869, 0.0905 and 0.0892 for I_CP·R·K_VCO/f, which now spreads 5.6%
over the corners against 4.1%. The V-to-I draws 714 uA from vdd and 319 uA
from vcc at tt, against 379 and 137 uA, which is 0.68 mW more. The tails
come within 1% of their final current 0.34, 0.50 and 0.24 us after the
release of power-down at tt, slow and fast, against 0.55 and 0.64 us at tt
and slow before. The bypass opens 0.44, 0.59 and 0.31 us after the
release, and the tails then stay within 0.13% of their final current
(scratch power-up runs). At slow it therefore opens during the first coarse
count of the search. The model bench spends 7 to 20 CPU seconds more a corner on the
machine as loaded here, almost all of it in the ring runs of the gains.

29.8 Operating point of the whole loop at fast
----------------------------------------------

With idle's pull-up copying the current of pgate_vdf, the operating point
of the whole transistor loop at fast failed in dynamic and true gmin
stepping and in source stepping, so bench ``loop`` stopped before its
transistor run. It converged with the inverter's output held either way, so
the timer's loop through the bypass was the trouble. The pull-up now copies
pgate_vdd, which carries the filtered input current without the share
filter, and source stepping completes. Pulses on pd of 20 and 200 ns still
recover within 1% in 0.31, 0.46 and 0.22 us at tt, slow and fast (scratch
operating points of the loop deck and power-up runs). The figures of note
29.7 were run before this change, which moves no tail current at DC. Bench
``model`` run again after it at the three corners gives the same jitter
within 0.001 ps and lock times within 0.02 us, and the plant cases and the
model plots come from those runs. The ring bench was not run again.

29.9 Loop bench with the new V-to-I
-----------------------------------

Bench ``loop`` at the three corners gives the figures in the next table,
with the slow corner repeated on the landed V-to-I and the same bench code.
The fast run was made after the change of note 29.8, and the tt and slow
runs before it.

====================================  ==========  ==========  ==========  ============
Figure                                tt          slow        fast        slow, landed
====================================  ==========  ==========  ==========  ============
locked                                1           1           1           1
band, pump code                       6, 8        2, 9        10, 9       2, 9
vctrl at lock (V)                     0.6286      0.5481      0.6408      0.5497
power (mW)                            14.75       12.07       18.58       11.52
model_settling (%)                    10.4        19.0        2.5         9.7
model_peak (%)                        14.6        21.1        17.1        15.1
trim gain                             0.029       -0.055      0.024       -0.024
transistor run, last error (ps)       -67.9       -40.0       -62.0       -38.6
====================================  ==========  ==========  ==========  ============

model_peak is missed at slow. The settling run moved by less than 0.1 ps of
overshoot between the two V-to-Is, while the model's trim gain, fitted from
the pump's trim run at the loop's vctrl, went from -0.024 to -0.055 for
1.6 mV of vctrl. With the two runs' trim sections exchanged, the new V-to-I
gives 11.9 and 15.6% and the landed one 17.1 and 20.5% (model recomputed
from the two runs' parameters and settling runs). The miss therefore comes
from the trim fit's sensitivity at slow, not from the V-to-I, and it was not
mended here.

30. Relock through the preset's wait
====================================

30.1 Search at once after a loss of lock
----------------------------------------

On a loss of lock the sequencer asserted the preset and began the coarse
search in the same cycle. The preset settles vctrl with (R + R_preset)·C1,
which is 0.58, 0.72 and 0.90 us at fast, tt and slow in the plant cases, so
the first coarse counts read the ring far from its frequency at the preset.
Case drift_loss loses lock near the locked vctrl and did not show it.

The new cases lock from power-up, then place the filter at the pump's reach
and let lock go. The reach is where the weaker side of the pump falls to
half the current of the stronger, 1.080 V at slow and 0.043 V at fast for
the codes used. Slow drift runs of the model at 4.0 GHz lost lock within
15 mV of these points at every corner. Three of the cases kept a band other
than the one power-up kept, and at fast from the bottom the kept band lay
outside the pair either side of the target.

The next table gives the band kept after the loss, with the cycles from the
loss to the lock flag in brackets (bench ``logic``, on the model plant).

=============================  =========  ===========  ===========  ===========
Case                           Power-up   No wait      64 cycles    192 cycles
=============================  =========  ===========  ===========  ===========
far_loss_slow_rate0_top        7          8 (613)      8 (683)      7 (800)
far_loss_slow_rate1_top        4          5 (596)      5 (666)      4 (798)
far_loss_fast_rate2_bottom     10         8 (597)      10 (658)     10 (798)
=============================  =========  ===========  ===========  ===========

Loss of lock now goes back through the start-up state in the logic and in
the model's sequencer, as power-up does, and both use the one constant
STARTUP_CYCLES.

30.2 Attempt: the power-up wait of 64 cycles
--------------------------------------------

The first fix kept the start-up wait at 64 cycles (0.51 us), which had been
set for the bias and the ring. Both slow cases from the top still kept the
wrong band. At slow and 2.5 GHz, band 8 lies 3.9% below the target at the
preset, but its first coarse count after the wait read a mean of 1.9% above
the target (model), so the search turned towards the slower bands and never
counted band 7. A scratch set of all 24 corners, rates and ends in the logic
gave the same two misses, and band 8 in place of 7 at fast and 4.0 GHz from
the top.

30.3 Start-up wait of 192 cycles
--------------------------------

The model's sequencer was run over the wait for every corner, rate and end,
after power-up from a discharged filter and after a loss at the reach. The
next table gives the results (model, plant cases).

==========  ===================================================================
Wait        Result
==========  ===================================================================
64          slow, 2.5 GHz from the top keeps band 8, power-up keeps 7
80          slow from the top keeps 8 at 2.5 GHz and 5 at 3.0 GHz (7 and 4)
96          slow, 3.0 GHz from the top keeps band 5, power-up keeps 4
112 to 192  every search after a loss keeps the power-up band
224         fast, 4.0 GHz from the bottom keeps band 8, power-up keeps 7
256         every search after a loss keeps the power-up band
==========  ===================================================================

Bands 7 and 8 at fast and 4.0 GHz lie 3.9 and 3.7% either side of the target,
so their fine counts fall within a count of the same distance and either
band may be kept. That rate is left out of the cases. At slow and 2.5 GHz
from the top, the mean error of the first coarse count of band 8 against the
target was +0.6, -0.5, -0.9 and -2.0% at waits of 96, 128, 160 and 192 cycles
(model). Only from 192 cycles does that count stand clear of the coarse
resolution of 1.6%, so the wait is 192 cycles (1.54 us, 1.7 time constants
at slow). The logic kept the power-up band in all 24 cases at 160 and at 192
cycles (scratch set of bench ``logic``).

The wait lengthens power-up by 128 cycles. The model's lock time from
power-up, worst rate, moved as the last table shows (corner figures of the
model on the plant cases, which give the landing check's figures before the
change). The kept bands, bandwidths and phase margins did not move.

==============================  ======  ======  ======
Lock time (us)                  tt      slow    fast
==============================  ======  ======  ======
before, 64 cycles               6.30    6.39    6.34
after, 192 cycles               7.34    7.42    7.36
==============================  ======  ======  ======

31. Trim state measured from the charge of every cycle
======================================================

31.1 Cause
----------

The trim run of section 27.2 took the trim gain from ten balanced cycles,
the first two of the run and eight probes after the one-sided cycles, while
the trim path moves the charge of a balanced cycle by about 0.03 fC after
ten cycles with fb 100 ps ahead. Three faults made the gain a reading of
noise rather than of the pump:

* The charge of a balanced cycle scattered by 0.05 to 0.1 fC from cycle to
  cycle. The scatter came from the largest time step of 200 ps: rerun at
  slow with a balanced cycle every period, the charge took one of two
  values about 0.07 fC apart, in runs of several cycles. With a largest
  step of 50 ps the same run follows a smooth curve within 1 aF from cycle
  to cycle.
* The rest charge came from the first two cycles, which settle from the
  operating point and differ by 0.17 fC at slow, and the first probe still
  returned the dumped charge of rep (0.3 fC).
* The natural frequency and damping came from rep. The misfit of rep is
  about 10% of its excursion along a valley from 0.8 MHz at a damping of
  0.025 to 0.6 MHz at 0.5, so the damping went to the grid's lower end and
  the finer grid went below it to 0.025. At its natural frequency the state
  adds the gain over twice the damping to the pump current, which turns a
  wrong gain into a large error of the loop's response.

With the V-to-I that moved the locked vctrl at slow from 0.5497 to
0.5481 V, the fitted gain went from -0.024 to -0.055 and model_peak from
15.5 to 21.1%, while the settling run did not move.

31.2 Fix
--------

The trim run drives 8 balanced cycles, 10 cycles with fb 200 ps ahead (the
loop's step) and 64 balanced cycles, one edge every period, with a largest
time step of 50 ps. Gain, natural frequency and damping are all fitted to
the charge of the balanced cycles, the gain by least squares at every point
of the grid. The first two cycles of the run and the two after the
one-sided ones are left out, and the rest charge is the mean of cycles 3 to
8. The fit fails when its best point lies on the grid's edge, when fewer
than 4 balanced cycles precede the one-sided ones or fewer than 24 follow
their tail, or when the one-sided charge does not take the offset's sign.
The node rep is still recorded, but the fit does not use it. A trim run
takes 111 to 135 CPU seconds a corner, against 85 s before.

The charge of the balanced cycles follows a ringing response with a delay
of about 3 cycles after the one-sided ones, which a second-order state
cannot take. The fitted misfit is 4.7 to 6.2 aF against an excursion of
about 60 aF. Leaving out 5 or 8 cycles of the tail in place of 2 moves
model_peak by at most 0.4 points at any corner.

31.3 Figures
------------

The first table gives the fit at the slow lock point of the landed design
and a few mV either side of it (trim runs of the model bench's deck, out
held at vctrl, pump code 9, with the landed netlist).

==========  ==========  ===============  ==========
vctrl (V)   Gain        Frequency (MHz)  Damping
==========  ==========  ===============  ==========
0.5437      0.0271      0.883            0.110
0.5467      0.0272      0.883            0.105
0.5481      0.0274      0.883            0.105
0.5497      0.0275      0.883            0.105
0.5527      0.0278      0.883            0.105
0.5557      0.0260      0.894            0.075
==========  ==========  ===============  ==========

The run at 0.5481 V uses the netlist of the new V-to-I. Recomputed with
each of these fits in place of its own, the landed slow loop run gives
model_peak from 8.57 to 8.95%. With fb 100 ps ahead in place of 200 ps the
fit at 0.5497 V gives a gain of 0.032 at 0.850 MHz and a damping of 0.090,
and model_peak 7.5%, so the trim path is not quite linear over the drive.

The second table gives the fit of every saved loop run, before from its own
trim run and after from a trim run of the new design at the run's locked
vctrl and pump code, with the run's own netlist.

===========================  ======  ===========================  ===========================
Loop run                     vctrl   Before: gain, MHz, damping   After: gain, MHz, damping
===========================  ======  ===========================  ===========================
landed, tt                   0.6289  0.034, 1.32, 0.070           0.0155, 1.42, 0.115
landed, slow                 0.5497  -0.024, 0.82, 0.100          0.0275, 0.88, 0.105
landed, fast                 0.6416  0.023, 1.71, 0.100           0.0158, 1.78, 0.150
new V-to-I, slow             0.5481  -0.055, 0.82, 0.100          0.0274, 0.88, 0.105
new reference, tt            0.6355  -0.017, 1.35, 0.050          0.0155, 1.42, 0.110
new reference, slow          0.5842  -0.026, 0.86, 0.025          0.0292, 0.89, 0.075
new reference, fast          0.6340  0.016, 1.71, 0.100           0.0169, 1.78, 0.165
===========================  ======  ===========================  ===========================

The third table gives model_settling and model_peak. The figures before are
the saved runs' own. The figures after come from the same code of the loop
bench, run on each saved run's parameters and settling run with only the
trim run replaced, so they are model figures against the settling runs
of those runs. The loop bench itself was not run again. The base run of the
new V-to-I at slow (vctrl 0.5497 V) shares the landed slow trim run.

===========================  ======================  ======================
Loop run                     Before (%)              After (%)
===========================  ======================  ======================
landed, tt                   10.41, 13.89            10.41, 13.82
landed, slow                 9.75, 15.46             0.00, 8.60
landed, fast                 2.57, 18.15             5.13, 21.49
new V-to-I, slow             19.03, 21.12            2.38, 8.75
new V-to-I base, slow        9.75, 15.08             0.00, 8.22
new reference, tt            12.49, 17.78            10.41, 12.98
new reference, slow          14.62, 15.11            2.44, 8.62
new reference, fast          2.57, 19.39             5.13, 20.20
===========================  ======================  ======================

The trim gain is now positive at every corner, 0.016 at tt and fast and
0.027 to 0.029 at slow, and it moves by less than 0.002 over 12 mV of
vctrl. With the measured state model_peak at fast is 21.5% for the landed
design and 20.2% for the new reference, so the row is missed at fast. The
earlier 18.2% at fast came from a gain of 0.023 that the scatter gave. The
model's overshoot at fast is 27.5 ps against 35.1 ps for the landed
settling run. Without the trim state it fell 23.1% short (section 27.4), so
the state closes little of the gap at fast. The trim run measures the path
with balanced cycles, while the loop's cycles after the step stay
one-sided by 10 to 50 ps for several hundred ns, and the run does not show
whether the path acts on such cycles as it does on balanced ones.

The last table gives the model bench's least phase margin over every rate
and band, with and without the trim state, from the landed model bench's
parameters with its trim run replaced by one of the new design at vdd/2 and
code 8 (model figures). Its fitted gains are 0.019, 0.029 and 0.016 at tt,
slow and fast.

==========================  ==============  ==============  ==============
Least phase margin (deg)    tt              slow            fast
==========================  ==============  ==============  ==============
with the state, before      58.08           56.66           58.07
with the state, after       58.02           56.69           58.25
without the state           58.07           56.66           58.81
==========================  ==============  ==============  ==============

32. The reference and the V-to-I filters together
=================================================

32.1 vref at 1 MHz beside filtered tails
----------------------------------------

The reference of section 28 (a bias tap into 31 kohm with 5.1 pF, a pole at
1.0 MHz) and the V-to-I of section 29 (bias filtered at 12 kHz) were first
joined as they stood. The tt model gave 7.45 ps for the V-to-I and 8.71 ps in
all, against 3.61 and 5.82 ps for the V-to-I of section 29 with the old
divider (bench ``model``, tt). The tap's noise reached the pair's gate through
the 1 MHz pole, where with the unfiltered tails it had cancelled part of the
same noise in the tails (note 28). Putting vref behind a 4.3 Mohm and 3.0 pF
filter at 12 kHz with the same start-up bypass as ibias_f gave 3.48 and 5.73
ps at tt.

32.2 Transient operating point of the whole loop at fast
--------------------------------------------------------

With that 4.3 Mohm filter, bench ``loop`` at fast stopped in its transistor
run: the transient operating point from the plain operating point's node
voltages as nodesets and vctrl held by ``.ic`` failed in gmin and source
stepping, with trouble reported at a bias HBT. The same deck converged with
the filter taken out, and with only the nodeset on the filtered node dropped,
while the filter without its bypass switch still failed (scratch copies of the
fast run's deck, each a 30 ps transient). A filter of 0.4 Mohm rhigh and
8.0 pF, a pole at 50 kHz, converged from the full set of nodesets, and it is
the one kept. Its noise and that of the tap stay more than 20 times below
their unfiltered value above 1 MHz.

32.3 Pump table
---------------

On the plant cases of the joined V-to-I the table of the last landing left
55.6 deg of phase margin in band 1 at 4.0 GHz and slow, under the chooser's
own guard of 57 deg, and 4.78 MHz of bandwidth there. ``make pump-table``
chose the table of the datasheet's section 6 from them, which keeps every
band at 57.0 deg or more at the three corners (model).

32.4 Pump fault and the trim fit
--------------------------------

The planted pump fault (code-8 sources at half weight) had moved
bandwidth_low below 2 MHz at tt and slow with the trim fit of section 27. With
the fit of section 31 the model bench stopped at every corner instead: the
faulted pump's trim path rings after the one-sided drive, and its best fit
lies on the damping grid's floor of 0.05 (1.63, 1.19 and 0.51 MHz at tt, slow
and fast, clean-clone landing check). A floor of 0.02 or 0.005 moved the best
point onto the new floor at tt and fast, so the faulted path has no damping
the second-order state can hold (scratch fits of the faulted runs'
parameters). The fit's refusal stands, and the fault stands in
``signoff/pending`` as a listed miss. A model bench that judges the rows with
a pump it can't fit is the mend, not yet built.

33. The drawn ring
==================

33.1 Signal HBT on the wrong input
----------------------------------

The first drawing gave the p column's signal HBT the input in_p, and LVS
reported six npn13G2 wired differently (``signoff extract``). The p column
holds the devices whose collector is out_p, and of the signal pair that is
Xq2, whose base is in_n. Stage 1 takes in_n from o3p, the others from the
previous stage's out_n. With that fixed, the only difference left was the
fixed capacitor's size, which the layout had not yet taken from the netlist.

33.2 Node tracks coupled at 1 um
--------------------------------

The six node tracks run the full 156 um of the ring, so every node carries the
same wire whatever stage it drives. Drawn 0.5 um wide at a 1 um pitch, they
gave 54.6 fF of wiring a node, of which 29 fF was coupling to the two
neighbouring tracks, and the end tracks read 50.5 fF (o1p, 9.6 fF of it to the
tail_l line) and 45.9 fF (o3n). At 0.4 um wide and a 2 um pitch, with a vss
shield beyond each end track at the same pitch, the wiring is 38.9 to 39.2 fF
at every node, 5.0 fF of it to each neighbour (``signoff extract``).

33.3 Fixed capacitor for the drawn wiring
-----------------------------------------

The schematic's 55 fF fixed capacitor stood for the wiring of a ring not yet
drawn. At 6.0 um a side, near the schematic's 6.04 um, band 0 of the
extracted ring reached only 3.79 GHz at slow. The fixed capacitor was swept on the extracted ring with the
top-band bench of ``signoff/ring.toml`` at slow and a scratch copy of it that
runs band 15 at vctrl of 0.30 V at fast, the point where ``f_low_ghz`` is read.
The table gives the sweep.

=================  =============  ===================  ======================
Side (um)          C (fF)         band 0, slow (GHz)   band 15, fast (GHz)
=================  =============  ===================  ======================
4.0                24             4.731                2.327
4.5                30             4.494                2.274
4.6                32             4.446                2.263
5.0                38             4.256                2.218
5.5                45             4.020                2.160
6.0                54             3.790                2.100
=================  =============  ===================  ======================

A side of 4.6 um leaves about 11% to both limits, 4.0 GHz at slow and 2.5 GHz
at fast, and it is the one drawn.

33.4 Model bench on the extracted ring
--------------------------------------

With the ring's layout key in the models configuration, bench ``model``
stopped at tt and fast in its stage noise runs, because the extracted ring is
one flat subcircuit and the runs hold a single ``ring_stage``. The noise runs
now include the schematic ring after the signoff netlist, where ngspice keeps
the extracted ``ring`` and gains the schematic's stage. A C-only extraction
adds no noise source, and the held stage's outputs are sensed at 1 ohm, so the
wiring doesn't enter these runs. The ISF and band runs still use the
extracted ring. Bench ``model`` then met its six rows at tt and fast.

34. The trim path measured at every pump
========================================

34.1 What the balanced cycles hold
----------------------------------

The trim run of section 31 was repeated with 200 balanced cycles after the
drive, once with its ten one-sided cycles and once without them, at tt and
rc_slow and with the pump fault at tt and fast (scratch runs of the model
bench's trim deck at vdd/2 and code 8, schematic, 326 to 347 CPU seconds
each). Over their first 82 cycles the driven runs repeat the recorded runs of
the landing check and of the crossing exactly.

The undriven runs show that the balanced charges move with no drive at all.
From the 8th to the 16th cycle on they rise to a peak of 10 to 44 aF some 40
to 50 cycles after the clocks start, and they ring down to 7 to 31 aF over
some 200 cycles. This drift is the trim path's step response to the clocks'
start. The response to the drive alone, the
difference of the two runs, taken as a kernel and driven by a step of the
rest charge plus a charge of the clocks' own, leaves 0.1 to 0.3 aF of the
drift. The first table gives the parts of the balanced charges.

===========  ===========  =============  ============  ===========  ===========  ===========
Pump         Rest charge  One-sided      Clocks' own   Drift        Left after   Trim share
             (aF)         beyond the     drive (aF)    (aF rms)     the step     of a cycle
                          rest (aF)                                 (aF rms)
===========  ===========  =============  ============  ===========  ===========  ===========
tt           287          -5539          69            7.3          0.11         0.0194
rc_slow      1079         -4600          93            27.6         0.32         0.0223
fault, tt    939          -2852          97            21.9         0.29         0.0201
fault, fast  1487         -2928          84            32.2         0.22         0.0195
===========  ===========  =============  ============  ===========  ===========  ===========

The response to the drive has one shape at every pump. The dumped charge of
rep returns 6.0 to 7.4% of a cycle's charge in the next two cycles. The trim
path then gives a dip over the third to fifth cycles, a lobe that peaks at 12
to 14e-4 of the cycle's charge 13 to 21 cycles later, and a ring near
1.3 MHz (1.7 MHz at fast) whose lobes fall to a third every half period and
have died out within about 200 cycles. The faulted pump's path is the healthy
one. Its static error gives it a large rest charge, and in the recorded 64
cycles the drift of that charge lies on the ring's second lobe, which the
second-order fit of section 31 read as a path with no damping.

34.2 Attempt: second-order fit with the step in its drive
---------------------------------------------------------

The second-order fit of section 31 was given the rest charge as a drive from
the run's first cycle. It still ended near the damping floor, at 0.045 for
rc_slow and 0.02 with the fault at tt, with 3.5 and 2.2 aF of misfit, since
the form holds neither the early dip nor the delay of the lobe (scratch fits
of the recorded runs). It was not taken.

34.3 Attempt: kernel with every lag and the rest charge as the step
-------------------------------------------------------------------

A kernel of one value a cycle, fitted with the rest charge alone as the step
at the clocks' start, followed the charges within 0.2 to 0.5 aF. Its late
lags took up the clocks' own charge instead, so at rc_slow and with the fault
the kernel grew to the record's end, and its sum read -0.002 and 0.34 against
0.022 and 0.020 from the long runs. Scaled from 0.8 to 1.3 times the rest
charge, the step moved the misfit at rc_slow by about 0.01 aF and the
kernel's sum from -0.019 to 0.39. A driven run alone therefore does not fix
the late lags of a pump with a large rest charge, and the kernel now ends
where the step's size moves it (section 34.5).

34.4 Attempt: balanced cycles at the rest offset
------------------------------------------------

The balanced cycles were driven at the fb offset where the detector's pulse
run puts the pump's net charge at zero (-49.9 ps at rc_slow), so that the
clocks' start would drive the trim path with the clocks' own charge alone.
With fb leading at every edge from the operating point, the cycles before
the drive then moved by up to 52 aF, and the kernel left 5.9 aF of misfit
against a response of 30 aF rms (scratch run at rc_slow, 153 CPU seconds).
An undriven run of that form with 200 cycles after the drive's place (390 CPU
seconds) shows the step nearly gone, within 5 aF from the 16th cycle on,
while its first 15 cycles scatter by up to 52 aF, the 8th by -44 aF. That
form with 16 or more balanced cycles before the drive might resolve every
pump in one run, but it was not tried. The trim run keeps its balanced cycles
at zero offset.

34.5 Fix
--------

The trim state is a kernel h[k] of one value a reference cycle, the share of
a cycle's pump charge that the pump adds to the cycle k periods later. Lags 1
and 2 carry the dumped charge of rep, and the cycle keeps its own charge less
their sum, so the settled gain stays the one the detector measures. Every lag
from 3 on is the trim path. The fit takes the clocks' start as a step of the
rest charge plus 85 aF a cycle of the clocks' own, and it solves the kernel
and the rest charge in turn by least squares over the balanced cycles from
the third on. The one-sided cycles are left out, because their charge
scatters by about 20 aF with the time step. A penalty on the second
difference of the trim lags keeps them smooth across the ten one-sided
cycles, whose responses the balanced charges only show summed. Its weight of
30 times the square of the one-sided charge was chosen against the long
runs. With it the kernels of the recorded runs lie within 7, 8 and 9% of the
long runs' peak at tt, rc_slow and with the fault at tt, against 2, 14 and
41% with a weight of 3.

The kernel ends at the first lag where 65 or 105 aF of the clocks' own charge
in place of 85 aF moves it by more than 10% of its first lobe's peak. The fit fails on a
missing or garbled trim run, on too few balanced cycles before or after the
drive, on balanced charges that move by less than ten times their scatter
(at least 1 aF), on a misfit over 10% of the response, on a kernel that ends
before its peak, and on a rest charge over 0.35 of the one-sided cycles'
charge beyond it unless the run holds an undriven run. Synthetic runs with a known kernel leave up to 14% of its
peak at a share of 0.35 and half of it at 0.45. Above that share the bench
runs the same deck once more without the one-sided cycles, and the fit takes
the difference of the two runs, which holds no step, and keeps every lag.
Among the recorded runs only the faulted pump at fast needs it, at a share of
0.51, which costs that run 128 CPU seconds more.

In the edge-by-edge plant a state integrates the pump's pulse charge over
trim cycles that run from half a period after one reference edge to half a
period after the next, as the trim run's windows do. At the end of each the
trim current of the next is set from the kernel and the charges of the
cycles before, and held over it. The linear loop takes the pump's share as
1 less the carried share plus the kernel, each lag delayed by its periods
and held over one.

34.6 Figures
------------

The first table gives the model's step against the settling runs of bench
``loop`` in the landing check. The model is fed with that bench's recorded
parameters, and the bench's own comparison was run offline with only the
trim state changed.

==========================================  ============  ============  ============
Figure                                      tt            slow          fast
==========================================  ============  ============  ============
model_settling before (%)                   13.63         2.13          7.32
model_settling after (%)                    11.36         2.13          7.32
model_peak before (%)                       16.78         7.16          20.64
model_peak after (%)                        15.36         6.98          20.05
model overshoot before, after (ps)          28.19, 28.67  31.26, 31.33  28.04, 28.25
settling run overshoot (ps)                 33.88         33.67         35.34
loop's band, margin before, after (deg)     58.11, 57.96  58.09, 58.13  58.73, 58.22
trim share, carried share                   0.021, 0.061  0.031, 0.062  0.019, 0.064
==========================================  ============  ============  ============

model_settling and model_peak improve or hold at every corner. model_peak
at fast stays 0.05 points over its limit of 20%, and the model's overshoot
there is still 7.1 ps short of the settling run's.

The second table gives the model bench's figures before and after, from the
recorded parameters of the landing check and of the crossings (model,
schematic block parameters). Before, the fit stopped the bench at rc_slow.

=================  ============  ============  ============  ==========  ===========
Pump               Bandwidth     Least phase   Jitter (ps)   Lock time   Kernel lags
                   (MHz)         margin (deg)                (us)        kept
=================  ============  ============  ============  ==========  ===========
tt, before         3.278, 4.560  57.82         5.767         7.328
tt, after          3.278, 4.580  57.59         5.801         7.328       81 of 81
slow, before       3.528, 4.241  57.04         6.337         7.424
slow, after        3.533, 4.270  56.88         6.367         7.432       81 of 81
fast, before       3.314, 4.332  58.07         5.501         7.352
fast, after        3.319, 4.333  57.45         5.532         7.352       81 of 81
rc_slow, before    stopped       stopped       stopped       stopped
rc_slow, after     3.344, 4.687  56.59         5.491         7.400       39 of 81
rc_fast, before    3.954, 5.242  56.79         5.847         7.360
rc_fast, after     3.960, 5.263  56.50         5.873         7.360       81 of 81
=================  ============  ============  ============  ==========  ===========

The bandwidth is given as its least and most over every rate and band.
The new state costs the least phase margin 0.2 to 0.6 deg, and every
margin stays above 55 deg. bandwidth_high at rc_fast reads over 5 MHz before
and after. With the undriven runs of section 34.1 in place of the bench's
own, rc_slow keeps all 81 lags and reads 3.352 MHz and 56.53 deg.

The last table gives the least bandwidth with the pump fault (model, the
fault runs of the landing check, schematic). Before, the fit stopped the
bench at every corner.

================================  ============  ============  ============
Pump fault                        tt            slow          fast
================================  ============  ============  ============
bandwidth_min_mhz                 1.930         1.771         1.994
least phase margin (deg)          56.86         57.22         54.71
kernel lags kept                  38 of 81      64 of 81      81 of 81
================================  ============  ============  ============

The fault's run at fast needs the undriven run, which the landing check did
not yet have. Its figures come from bench ``model`` run at fast on a copy
with the fault's patch (``signoff sim``, 9.5 CPU minutes, of which 126 s for
each trim deck), which missed bandwidth_low at 1.994 MHz and phase_margin at
54.71 deg. The row bandwidth_low fails at all three corners, so the fault is
caught. Bench ``model`` run at tt (5.7 CPU minutes) and at rc_slow in the
crossing configuration (6.7 CPU minutes) gives the figures of the second
table and meets every model row. No landing check has been run with the new
state.

35. The loop on the drawn ring
==============================

35.1 Bandwidth at the crossing of passives against transistors
--------------------------------------------------------------

With the pump table of the schematic ring, bench ``model`` at rc_fast (rppd
and cap_cmim bcs, MOS ss, HBT wcs, 125 C, low supplies) read
bandwidth_high at 5.46 MHz on the drawn ring, in band 10 at 3.0 GHz (5.24
MHz on the schematic ring). The pump's current and the filter's resistor
part there, so I_CP·R·K_VCO/f is not held by the bias. The table is now
chosen from five plant cases, the three corners and both crossings
(``make plant-cases``, ``make pump-table``), and every case keeps its
bandwidth within 3.19 to 4.45 MHz and its phase margin at least 57.1 deg
(model on the drawn ring's block parameters).

35.2 Power-down case at a tie of the fine counts
------------------------------------------------

On the drawn ring's plant at tt, the logic case ``power_down`` locks at 3.0
GHz in band 8, powers down, and locks again in band 7. The fine counts of
the two bands at the preset's vctrl lie 4.6 and 4.1 reference cycles from
the target of 128, so the quantised counts are 4 or 5 away for either band,
and which one is kept depends on the ring's phase when it starts. The model
keeps band 8 at every seed from a power-up. Both bands hold 3.0 GHz, at
vctrl of 0.52 and 0.67 V. A longer fine count would narrow the tie but not
remove it, and doubling it would push the lock time past 8 us. Section 37
gives the fix, a band retained through a power-down at an unchanged rate.

35.3 Drawn ring at slow and -40 C
---------------------------------

Bench ``ring`` on the drawn ring at slow process and -40 C (``make
crossings``) stops in its band sweep. The operating point of band 14 at 0.57
V fails after source stepping, with the bias core's HBT nodes at NaN and
ngspice's thermal limit reporting a NaN power, so the run gives no figure.
Every other band and level of the sweep solves its operating point, and the
same bench on the schematic ring with estimated loads ran there. Letting gmin
stepping back into the pushing runs, which the deck leaves out below 100 C
because source stepping is faster, did not help: one pushing run then failed
in the same way (scratch run). The crossing stands in ``signoff/pending``
with no figure.

35.4 Landing check over its budget on the drawn ring
----------------------------------------------------

The first clean-clone landing check with the drawn ring took 159.9 CPU
minutes by bench in the models configuration, against 150, and 29.0 minutes
on eight cores. The extracted ring made the ring, model, loop and pump
benches 1.3 to 1.6 times slower in their ring runs, and the pump fault ran
bench ``model`` at all three corners for the one row bandwidth_low (29.4 CPU
minutes), which the fault fails at every corner. The fault is now a command
fault that runs bench ``model`` at tt alone (``make model-tt``), once on the
faulted copy and once on a clean one, 15.5 CPU minutes in all, and
``bench/cpu_time.py`` counts both runs. The next landing check took 139.9 CPU
minutes by bench, with 3.8 more for the flow (clean-clone landing check).

36. The logic through the stock flow
====================================

36.1 Reset release in the fb_div4 domain
----------------------------------------

rst_n is released on ref_clk and goes straight to the 23 flip-flops of the
fb_div4 domain (the fb_div4 Gray count, the reference count's synchroniser
and the watchdog), which have no reset synchroniser of their own. Their
recovery and removal checks against fb_div4 compare edges of two unrelated
clocks, so the flow can't time them, and the SDC declares the paths from rst_n
to fb_div4 false. The release can therefore come near an fb_div4 edge, and
one flop of a count can leave reset a cycle after its neighbours. The logic
bench runs in Icarus with no delays and does not cover such a release. A
two-flop reset synchroniser on fb_div4 (asserted at once, released on
fb_div4) would make the release a timed path. The logic was first taken
through the flow in this form, and section 36.2 gives the change.

With that exception the first run of the flow met every flow row, so no
setting was changed (bench ``flow``, ``signoff sim``). The figures are given
in the next table.

=====================================  ==========
Figure                                 Value
=====================================  ==========
Routing and antenna violations         0
Worst slack at slow (ns)               0.276
Worst slack at fast (ns)               0.116
Standard cells                         1397
=====================================  ==========

36.2 Reset synchroniser in the fb_div4 domain
---------------------------------------------

The fb_div4 domain now takes its reset from a two-flop synchroniser on
fb_div4 (``u_fb_reset_sync``, the logic's own two-flop synchroniser with its
input tied high). rst_n clears both flops at once, and the domain leaves reset
on the second fb_div4 edge after the release, so the release reaches the 23
flip-flops from a flop of their own clock. While fb_div4 is stopped, as in
power-down from reset, the domain stays in reset. The Gray count starts one
edge later than before, which the start-up wait of 192 cycles absorbs.

The false path from rst_n to fb_div4 is gone from the SDC. The one exception
left is from rst_n to the synchroniser's two flops, whose release is
asynchronous by design. The paths from the synchroniser to the 23 flops are
timed as recovery and removal checks on fb_div4, and a report of those checks
on the routed layout with its extracted parasitics gives the slacks in the
next table (OpenSTA in the flow's own openroad, scratch script).

=========  =====================  ====================
Corner     Recovery slack (ns)    Removal slack (ns)
=========  =====================  ====================
slow       8.81                   0.54
fast       9.61                   0.21
=========  =====================  ====================

The flow's figures before and after the change are given in the next table
(bench ``flow``, ``signoff sim``, 7.7 CPU minutes on one thread for the run
after). The run after met every flow row with no setting changed.

=====================================  ==============  ==============
Figure                                 Before (36.1)   After
=====================================  ==============  ==============
Routing and antenna violations         0               0
Worst slack at slow (ns)               0.276           0.266
Worst slack at fast (ns)               0.116           0.112
Standard cells                         1397            1470
Standard-cell area (um2)               24079           24558
Core area (um2)                        55684           57268
Power at slow, fast (mW)               2.14, 3.27      2.17, 3.32
=====================================  ==============  ==============

The reset test now also checks the release of the domain with fb_div4 driven
by hand: no release with no edge or one edge, release on the second, the
first count on the third, and a reset with rst_n and no clock. A copy with the
fb_div4 Gray count reset by rst_n directly failed two of those checks
(scratch run). Bench ``logic`` at tt gave 29 cases with the one miss of
section 35.2 and logic_reset at 0 (0.70 CPU minutes). The planted fault
``logic_sync_binary`` patches the lines of the fb_div4 count, so its context
now names the synchronised reset, and its faulty count takes that reset as
the Gray count did.

37. Power-down at a tie of the fine counts
==========================================

At tt and 3.0 GHz on the drawn ring's plant, the coarse steps end in band 7,
whose neighbour across the target is band 8. The plant runs them at counts of
123.7 and 132.3 at the preset's vctrl, 4.3 cycles either side of 128, so the
quantised counts can come out equal or one apart either way. In the case
``power_down`` the first search counted 123 and 132 and kept band 8, and the
search after the power-down counted 124 and 132 and kept band 7 on the tie
(plant counts 123.5 and 132.3). These counts come from a scratch copy of the
case that prints them. The fixes below were judged against the search of at
most 547 reference cycles (4.4 us) and the lock budget of 8 us.

37.1 Attempt: tie rule toward the step-4 band
---------------------------------------------

The neighbour was kept only when its count lay 2 or more nearer the target
than the step-4 band's count, so a difference of one count, within the
quantisation, could no longer change the choice. ``power_down`` then kept band
7 in both searches and passed, but ``power_up_tt_rate1`` kept band 7 on
counts of 123 and 132, and its check, like the search of the architecture,
wants the band whose count is nearer the target (bench ``logic``, ``signoff
sim``, 28 of 29 passed, 0.78 CPU minutes). Any rule other than the nearer
count, with the step-4 band on an exact tie, fails that check on some pair,
and this pair lies within one count of a tie, so no rule on the two quantised
counts makes it repeatable. The change was not kept, and the model was not
changed for it.

37.2 Fix: band retained after power-down
----------------------------------------

The sequencer now retains the band of its last lock together with the rate
at which it locked. When the start-up wait ends at the same rate, as after a
power-down, the pump table's code for that band is loaded and preset and hold
are released with no search. A loss of lock, a watchdog trip, the override, a
search or a timeout of the acquisition clears the retained band, and a band
kept under the override is never retained. An acquisition of a retained band
that does not lock within 500 cycles goes back through the start-up wait to
the search in place of setting cal_fail.

Two cases were added. ``power_down_rate_change`` writes a new rate during the
power-down and checks that the search runs at that rate.
``power_down_band_lost`` makes the ring 5% faster than the target at the
bottom of the pump's reach in the band that locked (a frequency scale of 1.38
at tt), and checks the acquisition of 500 cycles, the search that follows,
and lock in another band with cal_fail and loss_of_lock clear. A copy with no
comparison of the rate failed the first case, and a copy that sets cal_fail at
the timeout failed the second (scratch runs). The results are given in the
next table (bench ``logic``, ``signoff sim``, with the lock cycles of
``power_down`` from the scratch copy).

=========================================  ==============  ==============
Figure                                     Before          After
=========================================  ==============  ==============
``power_down``, band before and after      8, 7            8, 8
``power_down``, lock after pd 0 (cycles)   812 (6.50 us)   326 (2.61 us)
``power_down_band_lost``, lock (cycles)    not run         1495 (11.96 us)
Cases, failures                            29, 1           31, 0
CPU minutes                                0.70            0.84
=========================================  ==============  ==============

The search itself is unchanged, so every lock from power-up and the model's
lock time stay as they were. The model's sequencer runs from power-up only
and has no power-down, so it was not changed. A lock after a power-down now
takes the start-up wait and the acquisition alone. A retained band that no
longer locks costs 500 cycles before the search, so that lock takes 11.96 us
in ``power_down_band_lost``, over the 8 us budget. Its ring moved by 38%,
beyond the temperature hold that a kept band must meet. With the fault
``logic_sync_binary`` applied to a copy, bench ``logic`` fails 27 checks,
and it passes without the fault, so the fault is caught (``signoff
sim`` on the faulted copy, 0.89 CPU minutes).

The first version read the pump table through band for the retained release,
which added a second 16-way mux and grew the flow's layout to 1540 cells and
26040 um2. Reading it through the fine count's kept band, which equals band
outside the fine count, shares that mux. The flow's figures with the
synchroniser of section 36.2 and with the retained band are given in the next
table (bench ``flow``, ``signoff sim``, 4.75 CPU minutes), and every flow row
is met.

=====================================  ==============  ==============
Figure                                 36.2            37.2
=====================================  ==============  ==============
Routing and antenna violations         0               0
Worst slack at slow (ns)               0.266           0.261
Worst slack at fast (ns)               0.112           0.108
Standard cells                         1470            1496
Standard-cell area (um2)               24558           24708
Core area (um2)                        57268           57496
Power at slow, fast (mW)               2.17, 3.32      2.19, 3.35
Recovery, removal slack at slow (ns)   8.81, 0.54      8.40, 0.56
Recovery, removal slack at fast (ns)   9.61, 0.21      9.45, 0.22
=====================================  ==============  ==============

38. Blocks at the crossings
===========================

38.1 Operating point of the bias core at slow and -40 C
-------------------------------------------------------

Bench ``ring`` on the drawn ring at ss, -40 C, 1.14 and 1.425 V stopped at
band 14 and 0.57 V (note 35.3), and bench ``cml`` stopped at its first
operating point in the same way, with the bias core's HBT nodes at NaN. In
a scratch run of the ring bench, source stepping, which the deck uses below
100 C, failed at each of the first 98 operating points, and ngspice's
transient fallback solved all of them but band 14 at 0.57 V. The bias
alone, with NMOS diodes on its outputs, fails its operating point at that
crossing and at rc_fast by gmin and by source stepping, although a supply
ramp of 200 ns starts it and it settles at nb 0.761 V and pb 0.630 V. No
other corner or crossing puts pb as low (0.678 to 0.843 V elsewhere).

Four nodesets were tried in scratch runs of the bias alone and then in the
benches.

- nb alone at 0.65 V solved slow and -40 C and rc_fast, but source stepping
  then failed at slow, where the transient fallback gave nb 7 uV off. It
  was not kept.
- All six core nodes at fixed values between the running states of the
  seven conditions (nb 0.65 V, pb and pt 0.73 V, ns 0.058 V, nt 0.057 V, sy
  1.14 V) solved the bias alone everywhere, with nb and pb within 1 uV of
  the plain operating point wherever that solved, and let the ring and cml
  benches run through at slow and -40 C. In bench ``pump`` at that crossing
  the first operating point of sample 11 then failed by every method.
- The same HBT node values with pb and pt at vdd - 0.45 V and sy at vdd -
  0.05 V, because the PMOS gates sit a threshold below vdd, solved sample
  11, but samples 12 and 15 then failed in their first and second static
  runs.
- The same nodeset with the seven bias outputs at 0.5 V, near the
  consumers' NMOS diodes, solved those three samples, the bias alone at all
  seven conditions and band 14 at 0.57 V, but sample 6 of the pump then
  failed in its third static run.

The outcome moved from sample to sample, so the convergence of the bias
core at this crossing is marginal. The last nodeset is kept in
``bench/bias_nodeset.sp``, which the ring and cml decks include after their
bias, and with it both benches solve every operating point at every
crossing (section 38.4).

The pump deck takes no nodeset. Without one, bench ``pump`` at slow and
-40 C solved its static, power-up and ripple runs and all 20 samples, and
only its four ring gain runs failed, once the ring was enabled. Those runs
alone now set gmin to 1e-11 S after each reset, against the default
1e-12 S, which solved them in scratch runs where a nodeset or source
stepping did not. The added conductance is 10 pA at 1 V on each junction,
and the static runs and samples, which give the static phase error, keep
the default. The buffer deck passed every crossing without a change, and
bench ``model`` builds its own decks and solved every crossing by gmin
stepping, so neither was changed.

38.2 Supply steps of the pushing runs at slow and -40 C
-------------------------------------------------------

With the nodeset, bench ``ring`` ran through at slow and -40 C, but the
four pushing runs that step vdd by 5 mV still failed source stepping and
were solved by the transient fallback. That fallback left the ring about 2%
fast in both runs of each pair: 3.570 and 3.558 GHz in band 3, where the
vcc runs read 3.499 GHz, and 4.084 and 4.072 GHz in band 2 against 3.996
GHz. The bench read +1.27 MHz a mV from vdd at 4.0 GHz, where bench
``model`` at the same crossing reads -0.051. Nodesets of pb and pt at 0.68
V, at 0.63 V and at vdd - 0.45 V did not help (scratch operating points of
band 2 at 0.6276 V and vdd of 1.135 and 1.145 V), and gmin stepping with
the nodeset solved each of them. The vdd-stepped runs now start from gmin
stepping at every temperature, and the vcc-stepped runs keep source
stepping below 100 C. The bench then reads -0.046 MHz a mV from vdd and
-0.122 from vcc at 4.0 GHz there, and every one of its 101 operating points
solves without the fallback.

Gmin stepping costs more than source stepping, so it is kept to the vdd
steps. The eight pushing runs at tt took 25.1 CPU seconds with source
stepping, 38.4 s with gmin stepping in all of them and 29.2 s with gmin
stepping in the four vdd runs alone (scratch copies of the bench's runs on
one core each, run in turn), which adds about 4 s a corner to the landing
check's ring bench.

38.3 Changed decks at the corners
---------------------------------

The ring, cml and pump decks were run again at tt with the final changes to
show what they move there. Bench ``cml`` printed its 22 figures unchanged
against the same bench on the tree before the change. Bench ``ring``
printed every figure as the landing check did except three pushing
figures, which moved by 0.0001 MHz a mV (vdd -0.0272 and +0.0622 at 3.5
and 4.0 GHz, vcc -0.0537 at 3.5 GHz). Bench ``pump --samples 20`` printed
all 20 samples unchanged, and in its nominal run the larger gmin of the
gain runs moved f_band_ghz from 3.49079 to 3.4908, K_VCO from 1.54783 to
1.54784 GHz/V and the spur from -57.198 to -57.1979 dBc. The drawn ring's
own bench (``signoff/ring.toml``) printed the same figures at tt, slow and
fast with the first nodeset. No row figure moved.

38.4 Figures at the crossings
-----------------------------

``make crossings`` runs bench ``tspc``, ``cml``, ``buffer``, ``ring``,
``model`` and ``pump`` (20 samples for the buffer and pump) at slow and
-40 C, fast and 125 C with low supplies, rc_slow and rc_fast, each into
its own folder, and writes ``doc/crossings.rst`` from them. slow_cold and
fast_hot are corners of ``signoff/crossings/rotor.toml`` now, with the
supplies that the former ``--at`` runs used. Every bench ran at every
crossing, every row of the specification was met, and the ring and cml
decks solved every operating point without the transient fallback. The
misses are all of design budgets and rules, listed in the next table
(runs of ``make crossings``, extracted ring where the bench holds one).

==========================================  ===========  ===========  =========  =========
Figure                                      slow, -40 C  fast, 125 C  rc_slow    rc_fast
==========================================  ===========  ===========  =========  =========
TSPC largest lv MOS voltage (V), 1.32       1.500        1.335        1.554      1.387
pushing from vdd at 4.0 GHz (MHz/mV), 0.1   -0.046       0.177        -0.048     0.572
pump nominal static error (ps), 25          24.8         9.6          48.3       39.9
pump largest of 20 samples (ps), 70         74.1         34.2         83.8       72.0
==========================================  ===========  ===========  =========  =========

None was mended here. The TSPC figure is the charge-injection spike of note
2.4. The pushing comes from the vdd-fed input mirror and fixed shares of
section 28. At rc_slow, as at fast, the nominal error at 0.84 V (-48.3 ps)
has the opposite sign to its pulse-current mismatch (+2.8%), so it is not
set by the sources, and rc_fast follows slow (39.9 ps at 0.57 V against
32.8 ps). The spec's static_phase_error of 100 ps holds in every sample.
bandwidth_high at fast and 125 C reads 4.898 MHz, within 0.1 MHz of its
limit.

38.5 Run time of the crossings
------------------------------

The runs took 116.6 CPU minutes by the benches' own ``cpu_seconds`` and
``cpu_minutes``: ring 22.4, model 38.4, pump with samples 37.3, buffer
with samples 6.3, tspc 6.3 and cml 5.8. They were run three at a time with
``-j 1`` each on a machine loaded by other work, through the same
``signoff sim`` command lines as the make target, and the table was
written by the target's last step.

38.6 Raised gmin failed the slow corner's gain run
-------------------------------------------------

The first landing check with the decks of section 38.3 stopped the pump
bench at slow. One of its ring gain runs, with gmin at 1e-11 S, ended in
"timestep too small" and then failed its operating point, so
reference_spur gave no value there. The gain runs now take their gmin from
the parameter ring_gmin, 1e-12 S by default as before section 38.3, which
``signoff/crossings/rotor.toml`` sets to 1e-11 S at the four crossings.
Bench ``pump`` then solved at slow (-57.7606 dBc) and tt (-57.198 dBc), and
at slow and -40 C it gave the crossing table's figures exactly (-52.2921
dBc, static error 24.811 ps at 0.57 V) (``signoff sim``, nominal runs).

39. Charge injection in the TSPC dividers
=========================================

39.1 Where the spikes come from
-------------------------------

The post script of bench ``tspc`` takes, at every written time point, the
spread between the highest and lowest of the four terminals of each lv MOS
device, bulk included, in the divider by 7 during the top run and in the
divider by 4 and the receiver during the low run. The other moduli and the
370 MHz run of the divider by 4 are not checked. The rule is given for any
two terminals and makes no exception for short events, so a spike of a few
picoseconds counts as much as a DC level. The kit notes say nothing about
it. The kit's SG13G2 Process Specification (section 2, Process Control
Parameters) heads its lv NMOS and PMOS tables with VGS of at most 1.65 V at
125 C and gives a drain breakdown of at least 2.0 V, with no transient
allowance. The 1.32 V is therefore the project's own margin below the kit's
figures, and it is applied as written, to the transient peak.

Because every NMOS bulk is on vss and every PMOS bulk on vdd, no node on an
NMOS may rise above 1.32 V, and no node on a PMOS may fall below
vdd - 1.32 V, which is -0.06 V at fast, -0.12 V at tt and -0.18 V at slow.
Most nodes touch both kinds, so at fast a node may overshoot either rail by
at most 60 mV.

The waveforms of the branch point at fast (bench ``tspc``, ``signoff sim``,
schematic) show the sources in the next table. Every excursion comes from a
gate edge coupling, through overlap or channel charge, into a node whose
devices are all off at that moment.

==================  ========================================================  ===========
Node                Event                                                     At fast (V)
==================  ========================================================  ===========
b, evaluate stack   ck falls with x low, Xn3's channel charge and x's fall    -0.30
                    pull b down while y is precharged, until the next rise
a, input stack      d rises while ck is high, Xp1's overlap lifts the         +0.23 over
                    isolated node                                             vdd
i, length select    in /7 the mod1b device is off, so qb0's edges pull i      -0.24
                    down while d2 is high
qb0                 held low during ck low, pulled down by ck through Xn5     -0.19
                    and by d0's fall through the feedback gate
y                   x falls during ck high and Xn2's channel charge goes      -0.18
                    into y held low, ck rising lifts a held-high y            +0.09 over
                                                                              vdd
x                   d and ck fall together at the end of ck high              -0.16
f, feedback stack   isolated while q3 and q2 are high, lifted by their        +0.17 over
                    rising edges                                              vdd
q0 to q3, d0, d2    Miller overshoot of the static gates                      +0.05 to
                                                                              +0.08
clk_7               the bench's kit inverter that stands for the converter's  +0.06 over
                    output stage, which puts Xnc1 at 1.322 V                  vdd
kit flip-flop       internal stack node at the first edge after the           -0.17
in tspc_div4        operating point, and its clock inverter output            +0.12 over
                                                                              vdd
==================  ========================================================  ===========

Each attempt below was first screened on a scratch deck that holds the
divider by 7 (or all four moduli) and the divider by 4 with the bench's
sources, loads, runs and step limits, and that writes every node. Its worst
voltage for the branch point at fast is 1.556 V against 1.554 V in the
bench.

39.2 Attempt: clamp on the evaluate node and a capacitor on the input stack
----------------------------------------------------------------------------

An NMOS of 1 um from b to vss is gated by the flop's d. While d is high, x
is low or being pulled low, so the clamp never fights the precharge, and it
holds b through the fall of ck. A cap_cmim of 2.3 by 2.3 um (7.9 fF) from a
to vdd absorbs Xp1's kick. The worst voltage fell from 1.556 to 1.510 V at fast and to 1.455 V at
tt, and b and a left the list of the worst devices (scratch deck, /7). Where
d and ck fall together in the ramp, the clamp turns off before x rises, and
b can still fall to about -0.18 V.

39.3 Attempt: transmission-gate length select and a static copy of qb0
-----------------------------------------------------------------------

The length select became two transmission gates on the static mod1 and
mod1b, which leaves no stack node to float. The feedback's qb0 term is taken
from an inverter on q0, so that the dynamic qb0 drives only its own output
inverter. The clock buffer's second stage was halved to 2 and 1 um. The worst
voltage of the divider by 7 fell to 1.361 V at tt and 1.432 V at fast, and
no divider exceeded 1.297 V at slow. The half-size clock buffer cut the
current of the divider by 5 at slow from 247 to 230 uA, but the dividers by
5 and 6 then failed in the ramp just above 1.83 GHz at slow, where the
branch point reaches about 1.99 GHz (scratch deck, all four moduli).

39.4 Attempt: capacitors on the dynamic nodes of the flop
---------------------------------------------------------

On top of section 39.3, the changes in the next table were added one at a
time at tt. The clock buffer was set between its two former sizes to pay for
the current of the capacitor on y.

========================================  =====================================
Change                                    Reason
========================================  =====================================
cap_cmim 1.9 by 1.9 um (5.4 fF) on x      d and ck falling together
cap_cmim 1.5 by 1.5 um (3.4 fF) on b      the clamp's late release
cap_cmim 0.7 by 0.7 um (0.7 fF) on y      y held low as x falls
cap_cmim 1.6 by 1.6 um (3.8 fF) on f, g   isolated feedback stack nodes
Xn2 2 to 1 um, Xn3 2 to 1.5 um            less channel charge into y and b
Xp3 1 to 0.7 um                           less lift of a held-high y
clock buffer 2.4 and 1.2 um               current of the y capacitor
========================================  =====================================

Together with the flop of section 39.5 the result was run through bench
``tspc`` at the three corners (``signoff sim``, schematic). The figures are
given in the next table, against the branch point.

=========================================  =================  =================  =================
Figure, branch point and attempt           tt                 slow               fast
=========================================  =================  =================  =================
every modulus correct                      yes, yes           yes, no            yes, yes
largest lv MOS voltage (V)                 1.484, 1.358       1.387, 1.245       1.554, 1.418
of which the divider by 7 (V)              1.484, 1.317       1.387, 1.245       1.554, 1.385
rate reached, tspc_fmax_ghz (GHz)          2.912, 2.608       1.83, 0            3.279, 3.279
delay, clock to output at /7 (ps)          341.5, 354.1       472.1, 477.9       269.2, 268.2
current of the divider by 7 (uA)           246.9, 243.5       227.3, 219.6       269.1, 263.6
current of the divider by 4 (uA)           27.5, 14.8         25.8, 14.3         29.7, 16.5
cpu_seconds                                86.1, 87.6         82.1, 86.8         93.5, 94.6
=========================================  =================  =================  =================

The divider by 7 met the rule at tt and slow. At slow the divider by 5
counted one period of 6 at 1.83 GHz, the second after the start, and 5
after it, so the row fails there, while the scratch deck had divided
correctly. The capacitors on
x and f slow the feedback path into flop 0, and at slow that path had no
margin left above 1.83 GHz at the branch point either. At fast the divider
by 7 still reached 1.385 V, with a held-low y at -0.09 V under a clock that
overshoots to 1.29 V, a held-high y at 1.33 V and f at 1.38 V. Not kept.

39.5 Attempt: static transmission-gate flop in the divider by 4
---------------------------------------------------------------

The kit's ``sg13g2_dfrbp_1`` was replaced by a master-slave flop of our own
with transmission gates and weak feedback inverters, so that no stack node
floats, and with its own two clock inverters. It divided correctly at 370
and 50 MHz at every corner and drew 14.8 uA at tt against 27.5 uA. Its worst
voltage was 1.358 V at tt, 1.242 V at slow and 1.418 V at fast, against
1.403, 1.321 and 1.429 V for the kit flop, all at the first clock edge after
the operating point, where the master's weak feedback inverter output
overshoots and its local clock inverters overshoot the rails by up to 0.1 V.
Not kept, because it misses tt and fast.

39.6 Attempt: slower clock edges and larger capacitors
------------------------------------------------------

On the version of section 39.4, the clock buffer's second stage was cut to
1.2 and 0.6 um, which held ck's overshoot to 8 mV in place of 33 mV and cut
the current of the divider by 7 at fast from 263 to 249 uA. The worst
voltage at fast fell only from 1.385 to 1.381 V, set by f and by y, which
the clock edge does not reach. A first stage twice as large loaded the
converter's stand-in more and brought its peak from 1.319 to 1.309 V, but
its own lightly loaded output ckb then rose to 1.316 V and Xnc1 stayed at
1.323 V (scratch deck at fast, /7).

With the slower buffer and every capacitor of section 39.4 about doubled in
area (a, x, b, f and g, and y from 0.7 to 1.5 fF), the worst voltage at fast
was 1.356 V and the current of the divider by 7 rose to 274 uA. The held-high
qb and the static q outputs then reached 1.35 V, and at slow every modulus
miscounted at 1.83 GHz (scratch deck, /7 at fast and all four moduli at
slow). Not kept.

39.7 Attempt: transmission-gate divider
---------------------------------------

The four TSPC flops were replaced by dynamic master-slave flops of two
transmission gates (0.3 um a device) and two inverters each, clocked by ck
and ckb of the existing buffer, and the feedback became a chain of
transmission-gate multiplexers (d0 = q3 ? 0 : w, w = odd ? qb2 : y,
y = q2 ? q0 : 1), so that no stack node is left. The divider then holds only
two kinds of node, inverter outputs and nodes behind a transmission gate.
The next table gives the versions tried (scratch deck, schematic).

======================================  ===========  =============  ==================
Version                                 Worst at     Current of     Top rate at slow
                                        fast (V)     /7 at fast     (GHz, /5 to /8)
                                                     (uA)
======================================  ===========  =============  ==================
no added capacitance                    1.426        99             1.83 to 1.99
cap_cmim 2.9 fF on the latch nodes,     1.368        110            miscounts at 1.83
2.2 fF on the multiplexer nodes
4.9 and 3.4 fF, multiplexers with       1.353        127            not run, 1.99 at
driven inputs, 3.8 fF on ckb                                        fast
======================================  ===========  =============  ==================

The divider without added capacitance counts every modulus at 1.83 GHz at
the three corners at less than half the current of the TSPC divider (99
against 269 uA at fast), and reaches 2.6 GHz at tt. A latch node that a
closing gate leaves alone still takes that gate's channel charge, up to
0.14 V at fast. As a node's capacitance grows, its kick falls in the same
proportion as its charging time rises, so every capacitor that lowered the
kick at fast cost the same share of speed at slow. Slower clock edges (a
second stage of 0.8 and 0.4 um with 7.3 fF on ckb) did not change this, and
the multiplexer node y, whose select and its complement arrive one inverter
apart, stayed the worst at 1.386 V. Not kept.

39.8 Attempt: static transmission-gate flops and driven logic nodes
-------------------------------------------------------------------

The flops of section 39.7 got a feedback transmission gate and inverter on
each latch, clocked opposite to its input gate, so that a latch node is
handed from one gate to the other and never left alone. The NOR of the
feedback was rebuilt so that its pull-up runs from an inverter output in
place of a series PMOS (d0 = NOR of q3 and z, pulled up through a PMOS on z
from qb3, and v = q2 and qb0 pulled up through a PMOS on q0 from q2), which
leaves no node of the divider floating in any state. The versions are given
in the next table (scratch deck, schematic, /7 at slow).

=========================================  ===========  ==========  ====================
Version                                    Worst at     Current of  Divider by 7 at slow
                                           fast (V)     /7 at fast
                                                        (uA)
=========================================  ===========  ==========  ====================
feedback gates only                        1.426        120         not run
and the driven NOR                         1.359        121         counts at 1.83 GHz,
                                                                    stops near 2.0 GHz
and 1.5 fF on the latch and logic nodes,   1.321        144         stops at once, ckb
ck and ckb from separate paths with 1.5                             no longer falls
to 2.9 fF                                                           below 0.16 V
ck and ckb paths sized again, no data      1.342        144         counts at 1.83 GHz
capacitors
and 1.0 fF on mf, qb and d0                1.335        147         counts 8
=========================================  ===========  ==========  ====================

With the driven NOR every modulus counted to 3.6 GHz at fast, and the
latch nodes became the worst at about 0.1 V over vdd. Their kicks come in
the window between the edges of ckb and ck, where the gates on ckb have
moved and those on ck have not, so the kicks do not cancel. With ck and ckb
from two separate paths the window shrank at fast, but at slow it stayed
near 60 ps, long enough for both latches to be open together, and every
small capacitor that lowered the kicks at fast then made the flop miscount
at slow. A two-phase clock with a controlled gap at every corner would be
needed, and it was not built. Not kept.

39.9 Result
-----------

No attempt met the rule at fast, and none was kept, so the dividers and the
bench are unchanged and the row stands in ``signoff/pending`` with the branch
point's figures. Holding or loading every dynamic node brings the TSPC
divider by 7 under 1.32 V at tt and slow (section 39.4), at the cost of the
last speed margin at slow. At fast a node may leave a rail by only 60 mV.
The static gates of the divider and the kit's own inverters already
overshoot a rail by 50 to 120 mV there, and the clock that the bench brings
to the divider's input reaches 1.32 V by itself. The nearest version, the
static transmission-gate divider of section 39.8, reached 1.321 V at fast
at about half the current of the TSPC divider, and stopped counting at
slow. Each step that lowered the worst voltage at fast cost speed at slow.
A divider that meets the rule at every corner needs, at the least, a
two-phase clock with a controlled gap and a clock input whose driver does
not overshoot, and such a design is the next step.

40. Supply pushing from vdd at 4.0 GHz
======================================

40.1 Pushing by group on the drawn ring
---------------------------------------

A scratch copy of the ring bench's circuit, with the extracted ring, the bias,
the V-to-I and the three tap loads, gave the bias, the V-to-I and the band
switches a vdd source each. Each source was stepped by 5 mV either way with
vctrl held, and the ring was read over 6 periods after 1 ns. The band and
vctrl are those that bench ``ring`` picks for 4.0 GHz. The fast corner at
125 C with vdd at 1.14 V and vcc at 1.425 V is called fast-hot below. The sum
of the three groups lies within 0.005 MHz a mV of the bench at every case, as
the next table shows (MHz a mV).

==========  ====  ======  ======  ========  ========  ======  ======
Case        Band  vctrl   Bias    V-to-I    Switches  Sum     Bench
==========  ====  ======  ======  ========  ========  ======  ======
tt          3     0.563   -0.043  +0.293    -0.187    +0.063  +0.062
slow        0     0.585   -0.016  +0.411    0         +0.395  +0.395
fast        6     0.552   -0.093  +0.230    -0.188    -0.051  -0.051
rc_fast     3     0.567   -0.047  +0.853    -0.232    +0.574  +0.572
fast-hot    4     0.535   -0.040  +0.449    -0.237    +0.172  +0.177
==========  ====  ======  ======  ========  ========  ======  ======

The band switches slow the ring in every band with a bit set and do nothing in
band 0, which is the band for 4.0 GHz at slow alone. The V-to-I's own term is
positive at every case. It is largest at the three cases with vdd at 1.14 V
and 125 C, and at rc_fast it doubles, because the bias current is highest
there and the signal share has only 0.26 V across it, near the edge of
saturation. For the budget the V-to-I's term must lie between +0.13 and +0.33
at tt, between -0.08 and +0.12 at slow, and between +0.18 and +0.38 at fast,
rc_fast and fast-hot.

The ring's gains on the drawn ring are given in the next table, from a current
of 5 uA stepped either way into tail_s and tail_l and 5 uA into the reference
resistor of the V-to-I (same scratch deck).

=====================================  ======  ======  ======  =======  ========
Gain (MHz/uA)                          tt      slow    fast    rc_fast  fast-hot
=====================================  ======  ======  ======  =======  ========
into tail_s                            +3.05   +3.21   +2.69   +2.68    +2.80
into tail_l                            -7.41   -6.87   -7.69   -6.03    -6.22
into the reference resistor            -49.3   -46.5   -49.8   -40.6    -41.4
=====================================  ======  ======  ======  =======  ========

Stepped alone, the vdd-side diode and its resistor give -2.6 to -3.6 MHz a mV
and the fixed shares +3.5 to +4.0, which leaves +0.35 to +0.92 between them,
and the cascode gate of the vcc-side mirror gives -0.05 to -0.12. The steps of
the bias's rail alone at tt took the transient's initial solution to a second
state, with tail_s 80 mV low and the ring at 3.59 GHz, in the step up. That
group is read from the step down alone at tt. The bench steps every rail
together and did not show this state.

40.2 Attempt: wider share units
-------------------------------

The vdd-side diode and the fixed shares were given units of 4/1 um in place of
2/1 um, at the same 0.15 V of degeneration, which lowers their V_SG by about
80 mV at slow and rc_fast. A version that cut the degeneration to 0.08 V
instead gave the V-to-I's term within 0.02 MHz a mV of this one at every case,
and it was not taken further because the 0.15 V drop holds down the share
noise (note 16.2). The next table gives the V-to-I's term and the sum of the
three groups (scratch deck of note 40.1 with its switch term, MHz a mV).

==========  ========  ======
Case        V-to-I    Sum
==========  ========  ======
tt          +0.260    +0.032
slow        +0.306    +0.294
fast        +0.214    -0.066
rc_fast     +0.492    +0.230
fast-hot    +0.326    +0.056
==========  ========  ======

Bench ``ring`` gave +0.311 at slow in band 0 and -0.022 at fast-hot, where the
ring now runs about 2% faster and the bench picks band 5. The ring rows hold
at slow (1.518 to 4.537 GHz, 63.5% overlap), and the least swing at slow fell
from 139.7 to 136.7 mV. The fast-hot crossing meets the budget, tt and fast
keep it, and slow and rc_fast miss it. The term left at slow comes from the
output conductance of the mirrors and shares, which note 40.3 takes on. Not
kept, because slow and rc_fast still miss the budget.

40.3 Attempt: cascoded mirror lines and a replica drain
-------------------------------------------------------

The lv NMOS output conductance hardly falls with length in this kit (gds/I_D
of 0.35, 0.21 and 0.17 per volt at 1, 4 and 8 um, with 0.4 V of drain at tt),
so a longer mirror does not help and both NMOS mirror lines were cascoded. The
input current passes 6.2 kohm of rppd (0.14 V) to the mirror's gate node, and
the node above the resistor biases a cascode of 4/0.5 um on the input diode
and on both lines, with the mirror units widened to 4/1 um. The mirror drains
then sit at 0.16 to 0.20 V. The vdd-side diode drives its drain through 20
PMOS units whose gate is on vss and whose bulk is their source, so the diode's
drain sits at one V_SG above ground, near the tail voltage, and its V_SD
follows vdd as the shares' V_SD does. The next table gives the V-to-I's term,
the bias's and the sum of the three groups (scratch deck, MHz a mV).

==========  ========  ======  ======
Case        V-to-I    Bias    Sum
==========  ========  ======  ======
tt          +0.095    -0.029  -0.121
slow        +0.238    -0.005  +0.233
fast        +0.064    -0.081  -0.205
rc_fast     +0.757    -0.041  +0.484
fast-hot    +0.262    -0.028  -0.003
==========  ========  ======  ======

The cascodes took 0.17 to 0.20 MHz a mV off every case but rc_fast, where they
took 0.10, and tt and fast then lost the share term that had offset their band
switches. At rc_fast the shares' gate line sits at 0.333 V, which leaves the
vdd line's cascode 0.15 V above its mirror drain at 0.18 V, so both stay near
the edge of saturation. Not kept.

40.4 Attempt: cascodes with the share headroom
----------------------------------------------

The cascodes of note 40.3 were combined with 0.08 V of degeneration on the vdd
side, and in a second version with the 4/1 um units of note 40.2. The next
table gives the sums (scratch deck, MHz a mV) and the figures of bench
``ring`` on the first version.

==========  ===================  ===================  ===========
Case        Sum, 0.08 V          Sum, 4/1 um units    Bench ring
==========  ===================  ===================  ===========
tt          -0.121               -0.128               -0.122
slow        +0.156               +0.147               +0.158
fast        -0.200               -0.207               -0.203
rc_fast     +0.066               +0.057               +0.066
fast-hot    -0.093               -0.105               not run
==========  ===================  ===================  ===========

With the V-to-I's own term down to +0.06 to +0.17 outside rc_fast, the band
switches set the sign at tt, fast and fast-hot, and slow keeps +0.15 from the
vdd-side mirror and shares. In the cascoded versions the vdd line's mirror
still gains 0.010% a mV over its input at slow (DC sweep), more than a cascode
should leave, and the cause was not found. The split of the tails spans 0.679
to 0.939 over vctrl from 0 V to vdd at tt, slow and fast, against 0.684 to
0.938, and the V-to-I draws about 2% less from vdd and vcc, because the
cascoded mirrors no longer gain current from the higher drains of the old ones
(DC sweeps). The ring rows hold in bench ``ring``, with 1.822 to 5.563 GHz and
62.6% overlap at tt, 1.476 to 4.446 GHz and 63.7% at slow, and 2.239 to
6.895 GHz and 64.2% at fast. The least swing fell from 172.2 to 168.2 mV at tt
and from 194.2 to 184.3 mV at fast with the ring current, so a version to keep
would scale the mirror back up. Not kept, because tt and fast, which met the
budget, then miss it.

40.5 Why the V-to-I can't meet the budget alone
-----------------------------------------------

With the bias as it is, the V-to-I's own term must give +0.23, +0.02, +0.28,
+0.28 and +0.28 MHz a mV, each within 0.1, at tt, slow, fast, rc_fast and
fast-hot. The switch term sets that pattern, and the V-to-I sees neither the
band nor the switches. It can reach the ring in three ways, whose gains come
from the table of note 40.1, as the next table shows (MHz a mV).

==========================================  ======  ======  ======  =======  ========
Handle                                      tt      slow    fast    rc_fast  fast-hot
==========================================  ======  ======  ======  =======  ========
total tail current, 0.01% a mV              +0.063  +0.068  +0.044  +0.059   +0.067
0.1 uA a mV moved from tail_l to tail_s     +1.05   +1.01   +1.04   +0.87    +0.90
0.01 uA a mV into the reference resistor    -0.49   -0.47   -0.50   -0.41    -0.41
==========================================  ======  ======  ======  =======  ========

None of these is small at slow and large at the other four cases. With any one
or two of them, each of one size at every case, the best worst case is
0.14 MHz a mV, with slow at +0.14 and rc_fast and fast-hot at -0.14, and 0.17
with the total current alone (linear fit on these figures). All three together
reach 0.099 only with terms of 1.5, 18 and 20 MHz a mV that cancel, which no
spread of the corners would hold. A term that grows with the bias current or
with a shortage of headroom, like the shares' of note 40.1, can favour rc_fast
but not fast, which has the most headroom, against slow.

So the V-to-I was left as it was, and the budget stays missed at slow, rc_fast
and fast-hot. It can be met once the band switches' term is cut. With that
term at two thirds of its present size, a V-to-I and bias term of +0.08 MHz a
mV, within 0.02 at every case, would meet it. The cascodes and headroom of
note 40.4 bring the V-to-I's own term to +0.06 to +0.17 outside rc_fast, and
the bias's tap for the reference gives -0.07 to -0.14 of its own (the DC slope
of vref against vdd times the gain of note 40.1), so both would then need
trimming as well. Bench ``model`` was not run on any attempt, so their jitter
is not known, and the plant cases and the pump table were not refreshed.

41. Packaged loop model
=======================

41.1 scipy's matrix exponential slowed by BLAS threads
------------------------------------------------------

The plant's hand-written Pade exponential was replaced by
``scipy.linalg.expm``. On this machine, with a load of about 15 on eight
cores, one 7 by 7 exponential took 15 ms in scipy against 46 us in the
hand-written one, because the OpenBLAS that scipy ships ran every call on
eight threads. Held to one thread, scipy takes 12 us. The plant now
holds BLAS to one thread when it is imported (threadpoolctl), and the model
bench at tt took 8.6 CPU minutes against 9.0 before the change, with every
figure it prints unchanged (``signoff sim signoff/rotor.toml model --corner
tt``, model on the extracted ring and the schematic blocks).

41.2 Quoted numbers accepted in a plant file
--------------------------------------------

numpy reads a string such as ``"1.2"`` as a number, so a plant file with a
quoted vdd or pole loaded without an error, and ``true`` read as 1. The
reader now refuses any value that is not a JSON number, naming the file and
the key (``tests/test_package.py``).

41.3 Example bench keeps band 7 at 3.0 GHz and tt
-------------------------------------------------

The example cocotb bench (``examples/phy_bench``), which drives the logic
without the logic bench's sampling of the clock crossings, keeps band 7 at
3.0 GHz and tt, where the model's own sequence and the logic bench keep band
8. The two bands' fine counts lie 4.1 and 4.6 cycles from the target, so the
quantised count decides by the ring's starting phase (design notes, 35.2),
and both bands hold the rate. The bench checks lock and its time, not the
band, so nothing was changed.

The same bench shows the logic's lock flag 6.29 to 6.49 us after the release
of pd at the four rates, where the model's flag comes at 7.29 to 7.43 us
(example bench, Icarus, plant file of tt). The search ends within two cycles
of the model's (release at cycle 656 against 655 at 3.5 GHz), and the gap is
in acquisition, 130 cycles in the logic against 256 in the model: the
logic's meter keeps counting from the fine step into acquisition, so its
first running count is ready about one count window after the release,
while the model's sequence waits for two count windows that start at the
release. The model's lock time is therefore about 1 us longer than the
logic's. The sequencer was left as it is in this change.

42. Area and power by block
===========================

42.1 Block power run without the kit's models
---------------------------------------------

The first run of ``bench/power.py`` stopped in ngspice at the bias's rsil,
whose model comes from the kit's OSDI files. The deck runs outside
``signoff``, so no ``.spiceinit`` lay beside it, and the kit's own
``.spiceinit`` names its files through the variable PDK, which is set to
another kit's name on this machine. The script now writes a ``.spiceinit``
beside the deck with the OSDI lines of the kit and the kit's path written
out. The run then gave 14.65, 11.98 and 18.35 mW at tt, slow and fast,
against 14.64, 11.97 and 18.35 mW in the loop bench's transistor run.

42.2 One layout factor for every MOS block
------------------------------------------

The first estimate of ``bench/area.py`` put one factor of 3.0 on the bias,
V-to-I, pump, receiver, detector and TSPC dividers. Most of the device area of
the bias, V-to-I and pump is MIM, rppd and the bias core's npn13G2 array,
while the detector and dividers are small logic, so the blocks were split into
a logic kind (2.3, the core-to-cell ratio of the stock flow) and a mixed kind
(the mean of the passive and drawn-ring factors, 3.32). The analog total moved
from 196690 to 208533 um2.

42.3 Area over the architecture's budget
----------------------------------------

The estimated area is about 0.28 mm2 with the logic's die, against the
architecture's core budget of 0.07 mm2 (``make area``, datasheet section 9).
The budget is missed even before any layout factor, because the devices of
the analog blocks sum to 0.073 mm2, of which the filter's C1 and C2 take
0.025 mm2. The budget took C1 as 0.023 mm2 but set aside nothing for the
V-to-I's 12 kHz filters and start-up timer (0.010 mm2 of MIM and 0.007 mm2 of
rppd), the pump's trim path (0.008 mm2 of MIM) and the bias core's 136
npn13G2 emitters (0.0065 mm2). Nothing was changed in the design.

43. Area against the core budget
================================

The estimate of section 42.3 is 285273 um2 with the logic's die from the flow
on the present logic (208533 um2 of analog blocks from ``make area`` and a die
of 76740 um2), against the architecture's core budget of 70000 um2. The three
changes below were tried without easing a row of the specification or a
design budget. Every total in this section is ``make area`` on the netlists of
the change with the logic's die from bench ``flow``.

43.1 Control logic at a higher utilization
------------------------------------------

The flow placed the logic at CORE_UTILIZATION 40 and PLACE_DENSITY 0.65, so
the core held 2.3 times the area of its cells. Copies of the flow were run at
70, 80, 90 and 95% with place densities of 0.80, 0.90, 0.96 and 0.98, one
after another, each in a scratch folder through the flow's own bench script.
At 95% global placement stopped at a utilization of 104.6% once the resizer's
buffers were in, and every other setting met the three flow rows. The densest
of those, 90% with a place density of 0.96, gives the smallest die, but its
flow takes twice the CPU time, so 70% with a place density of 0.80 is taken in
``flow/config.mk``. The figures are given in the next table against the other settings on the same
logic (bench ``flow``, ``signoff sim`` for 90%, the scratch runs for the
rest, setup slacks from the flow's slack report).

==================================  ==========  ==========  ==========  ==========
Figure                              40%         70%         80%         90%
==================================  ==========  ==========  ==========  ==========
Routing and antenna violations      0           0           0           0
Worst slack at slow (ns)            0.261       0.254       0.264       0.266
Worst slack at fast (ns)            0.108       0.105       0.110       0.111
Setup slack at slow (ns)            2.546       2.040       2.136       1.905
Setup slack at fast (ns)            3.911       3.713       3.747       3.657
Standard cells                      1496        1496        1495        1493
Standard-cell area (um2)            24709       24709       24701       24685
Core area (um2)                     57497       33095       28341       25529
Die area (um2)                      76740       47502       42492       38551
Power at slow, fast (mW)            2.19, 3.35  2.18, 3.33  2.20, 3.36  2.27, 3.47
CPU minutes                         4.55        5.21        6.71        9.44
==================================  ==========  ==========  ==========  ==========

The worst slacks are the hold slacks at every setting, and the setup slack
at slow fell by 0.64 ns at 90%. At 90% the flow takes 9.44 CPU minutes against
4.55, about 4.9 more in a landing check whose models configuration was already
within 6 CPU minutes of its 150, so the densest setting was not taken. 70% adds
0.7 CPU minutes and takes 29245 um2 off the die. The die keeps the platform's
margin of about 18 um on every side of the core. Bench ``flow`` at 70% gave 0
violations, 0.254 and 0.105 ns of worst slack at slow and fast, 1496 cells,
24708 um2 of cells in a core of 33095 um2, and 4.84 CPU minutes (``signoff
sim``). ``bench/area.py`` now takes the logic factor from the core over the
cells of that run (1.34 in place of 2.33) and prints the logic's die and the
total. Its three flow figures are copied by hand, so they must be copied again
after every change of the logic or its floorplan. The total falls from 285273
to 255488 um2.

43.2 V-to-I filter capacitors as MOS capacitors
-----------------------------------------------

The V-to-I's filters and start-up timer held 10378 um2 of cap_cmim. Its three
filter resistors (XRf, XRv and XRr, 987 um2) were already rhigh, so they were
left as they were. The rest of its resistor area, 6425 um2 of rppd, is the
degeneration of the mirrors, shares and tails and the vref resistor, which all
carry the tail currents. The kit gives rhigh about 11 times the flicker
coefficient of rppd (kfn of 5.2e-10 against 4.6e-11) and a temperature
coefficient of -2300 ppm/K against +170, and vref must stay a ratio of rppd
to the bias's rsil, so none of these was changed.

Each filter node was taken at tt, slow and fast and at vctrl of 0, 0.30,
0.57, 0.84 and 1.14 V (operating points of the ring bench's circuit, scratch
deck), and a MOS capacitor's capacitance and gate current were read at the
same voltages on the kit's models (AC at 100 kHz, scratch deck). No filter
node moves by more than 3 mV over vctrl. The capacitors are listed in the
next table with the voltage across each at tt, slow and fast.

======  ================  ===================  ====================  ==================  ====
Device  Node              Voltage (V)          MOS capacitor         C over the corners  Kept
======  ================  ===================  ====================  ==================  ====
XCr     vref_f            0.575, 0.576, 0.589  NMOS, 7 of 10/10 um   7.7 to 8.7 pF       yes
Xcrr    vref              0.575, 0.576, 0.588  NMOS, 5/10 um         0.55 to 0.62 pF     yes
XCv     vdd to pgate_vdf  0.765, 0.765, 0.748  PMOS, 2 of 10/10 um   2.3 to 2.5 pF       yes
XCf     ibias_f           0.513, 0.549, 0.481  none                                      no
XCt     timer             0 to vdd             none                                      no
======  ================  ===================  ====================  ==================  ====

The thin oxide leaks. A capacitor on a node fed through R moves that node by
its gate current times R, and for a given pole this offset is the gate
current over the capacitance, divided by 2 pi times the pole frequency, whatever
R and C are. For an NMOS at 0.51 V that ratio is about 420 V/s at tt and 690
V/s at fast, so ibias_f with its 12 kHz pole would sit 5.6 mV below ibias at
tt and about 6 mV at fast, and every mirror fed from it would lose several
percent of its current. XCf therefore stays a MIM. The timer's voltage runs
from 0 V to vdd in each count, so a MOS capacitor there would leave inversion
and change the bypass time, and XCt stays a MIM too.

The offsets of the three capacitors that were changed were read in the same
operating points. pgate_vdf sits 3.6, 1.7 and 5.4 mV above pgate_vdd at tt,
slow and fast, against 0.7, 0.4 and 1.0 mV before, and vref_f sits 2.5, 1.2
and 5.3 mV below vref, against less than 0.1 mV before. The loop takes the
vref offset up in vctrl, which rose by 2 to 4 mV at the 3.5 GHz lock point.
Every terminal of the new devices stays between vss and vdd, so no lv MOS
sees more than 1.26 V. In ``netlist/v2i.sp`` the change is the lines of XCv,
Xcrr and XCr, with a comment line added above each.

The ring bench's figures before and after are given in the next table (bench
ring, ``signoff sim``, drawn ring, before from the landing check on the same
tree, whose tt run was repeated here with identical figures).

====================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                                tt before    tt after     slow before  slow after   fast before  fast after
====================================  ===========  ===========  ===========  ===========  ===========  ===========
Lowest frequency (GHz)                1.8329       1.8287       1.4775       1.4761       2.2634       2.2579
Highest frequency (GHz)               5.5842       5.5778       4.4464       4.4443       6.9305       6.9238
Least band overlap (%)                62.01        62.24        63.62        63.71        62.82        63.14
vctrl at 3.5 GHz (V)                  0.6046       0.6083       0.6473       0.6489       0.5269       0.5303
K_VCO/f at 3.5 GHz (1/V)              0.4382       0.4399       0.3871       0.3878       0.4982       0.5011
Ring swing (mV)                       172 to 214   171 to 213   140 to 196   139 to 195   194 to 235   192 to 233
Ring current (mA)                     2.803        2.786        2.404        2.398        3.368        3.338
Largest lv MOS voltage (V)            1.2104       1.2103       1.1513       1.1513       1.2712       1.2710
Pushing from vdd at 4.0 GHz (MHz/mV)  0.0623       0.0577       0.3950       0.3914       -0.0507      -0.0544
Pushing from vcc at 4.0 GHz (MHz/mV)  -0.0298      -0.0303      0.0395       0.0380       -0.1346      -0.1339
CPU seconds                           280.2        276.1        295.9        331.0        351.4        365.5
====================================  ===========  ===========  ===========  ===========  ===========  ===========

The model's figures at tt are given in the next table (bench ``model``,
``signoff sim``, drawn ring and schematic blocks, before from the landing
check).

====================================  ==============  ==============
Figure                                Before          After
====================================  ==============  ==============
Loop bandwidth, least and most (MHz)  3.600, 4.411    3.624, 4.437
Least phase margin (deg)              57.93           57.88
Integrated jitter (ps)                5.500           5.539
V-to-I share of the jitter (ps)       3.360           3.400
Lock time (us)                        7.432           7.368
Pushing from vdd (MHz/mV)             0.0596          0.0552
CPU minutes                           7.90            8.27
====================================  ==============  ==============

Every row holds. The V-to-I's share of the jitter rose by 1.2%, with the
noise on vctrl at 20 MHz up from 33.9 to 34.8 nV/sqrt(Hz), and the gain
from ib_v2i fell from 26.2 to 25.6 MHz/uA with the lower share current.
The plant cases were not refreshed. They would move a little, because the
band curves shift by 2 to 4 mV in vctrl and K_VCO at 3.5 GHz rose by 0.2 to
0.6% at the three corners. Bench ``pump`` at tt with this change alone gave
the pump's figures of the landing check unchanged (static phase error 14.98
ps, spur -57.16 dBc). It takes 6315 um2 off the V-to-I's devices. The change
was not taken into the design, because the crossings, the plant files and the
pump table were measured without it, and taking it needs ``make
plant-cases``, ``make pump-table`` and ``make crossings`` again.

43.3 Pump capacitors as MOS capacitors
--------------------------------------

The pump holds 8007 um2 of cap_cmim, and the trim path's Miller capacitor XCc
(8 pF, 5329 um2) is most of it. XCc lies between rgz and rep, whose
difference is 0.53, 0.24 and -0.04 V at out of 0.30, 0.57 and 0.84 V at tt,
0.49 to -0.08 V at slow and 0.61 to 0.04 V at fast (operating points of the
pump at code 8 and at rest, scratch deck). A MOS capacitor there would fall
to a third or less of its inverted value near the top of the vctrl range and
change the trim path's time constant by as much, so XCc stays a MIM. XCr,
which holds the charge dumped on rep for about 1 ns, also stays a MIM. The
kit's MOS model is quasi-static and would not show whether the channel
delivers its charge that fast. The filter's C2 is a MIM of 1.75 pF (1163
um2) on vctrl. As an NMOS it would vary from 0.81 to 1.06 of its value over
vctrl of 0.30 to 0.84 V, which the model's filter, fitted at one vctrl, does
not hold, and its gate would draw about 17 nA at 0.84 V and fast, about 4.5
ps of static phase error at code 8. It would save about 1000 um2 of the
estimate, so C2 was not changed.

The capacitors of the rsn and osn filters (XCf and XCo, 0.5 pF each) and the
replica's zero capacitor XCx (2.0 pF) sit at out's voltage. They were changed
to NMOS capacitors 10 um wide and 4.3 um long, sized to the MIM's value at
0.57 V and tt, and they read 0.94 and 1.06 of that value at slow and fast and
0.81 to 1.06 of it over vctrl of 0.30 to 0.84 V. The length is half that of
the V-to-I's units. At 0.30 V, near threshold, the channel's charge takes
about 5 ns to spread over half of a 4.3 um gate, against about 29 ns for 10
um, and the replica's zero lies near 4 MHz. rsn and osn sit at the same
voltage, so the two filters stay equal at every vctrl. The figures of bench
``pump`` are given in the next table (``signoff sim``, nominal runs, before
at tt with the change of section 43.2 alone, before at slow and fast from
the landing check).

====================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                                tt before    tt after     slow before  slow after   fast before  fast after
====================================  ===========  ===========  ===========  ===========  ===========  ===========
Static error at 0.30 V (ps)           0.22         0.22         19.40        19.38        -11.69       -11.68
Static error at 0.57 V (ps)           11.35        11.43        32.78        32.81        -7.38        -7.18
Static error at 0.84 V (ps)           -14.98       -14.42       7.16         7.39         -32.44       -31.14
Largest pump mismatch (%)             1.783        1.768        4.080        4.094        2.932        2.934
Reference spur (dBc)                  -57.16       -57.17       -57.76       -57.76       -57.06       -57.00
Ripple on vctrl (mV)                  2.054        2.055        1.503        1.500        2.825        2.827
Drift at rest (mV a cycle)            0.0351       0.0351       0.0146       0.0171       0.0318       0.0322
Largest lv MOS voltage (V)            1.2510       1.2510       1.1850       1.1850       1.3137       1.3137
CPU seconds                           97.0         98.1         114.0        108.7        116.2        122.3
====================================  ===========  ===========  ===========  ===========  ===========  ===========

The reference spur row holds at every corner, and the static error keeps
within the 100 ps limit. The nominal budget of 25 ps was already missed at
slow and 0.57 V and at fast and 0.84 V, and the change moves those figures by
0.03 and 1.3 ps. The trim path's dynamics moved. XCc and its resistor are
unchanged, but the path's input filters now sit 6% below their tt value at
slow where the MIM rose by 10%, and 6% above it at fast where the MIM fell by
10%, and the drift at rest at slow rose from 0.0146 to 0.0171 mV a cycle.
Bench ``model`` at tt gave the figures in the next table (``signoff sim``,
drawn ring and schematic blocks, with the change of section 43.2 in both
columns).

====================================  ==============  ==============
Figure                                Before          After
====================================  ==============  ==============
Trim gain                             0.0188          0.0186
Trim rest charge (aC)                 287.1           284.3
Filter branch at out (kohm, pF)       142.7, 0.533    144.8, 0.542
Pump gain at code 8 (uA)              28.727          28.697
Loop bandwidth, least and most (MHz)  3.624, 4.437    3.619, 4.433
Least phase margin (deg)              57.88           57.93
Integrated jitter (ps)                5.539           5.542
Lock time (us)                        7.368           7.368
CPU minutes                           8.27            8.32
====================================  ==============  ==============

Bench ``model`` was then run at slow and fast with both changes, against the
landing check, and gave the figures in the next table (``signoff sim``).

====================================  ==============  ==============  ==============  ==============
Figure                                slow before     slow after      fast before     fast after
====================================  ==============  ==============  ==============  ==============
Trim gain                             0.0288          0.0282          0.0210          0.0184
Filter branch at out (kohm, pF)       155.0, 0.647    159.7, 0.573    125.9, 0.459    121.8, 0.536
Loop bandwidth, least and most (MHz)  3.468, 4.201    3.485, 4.222    3.187, 4.303    3.197, 4.330
Least phase margin (deg)              57.07           56.91           57.29           57.55
Integrated jitter (ps)                6.085           6.136           5.257           5.251
Lock time (us)                        7.432           7.440           7.368           7.344
CPU minutes                           7.71            7.87            10.49           10.21
====================================  ==============  ==============  ==============  ==============

Every row holds at the three corners. The trim state and the fitted filter
that the model measures at every pump moved by about 1% at tt, 2% and 11% at
slow, and 12% and 17% at fast, so the plant cases must be rerun (``make
plant-cases``) before they stand for this pump. It takes 1703 um2 off the
pump's devices. The change was not taken into the design, for the reason of
section 43.2.

43.4 Area after the three changes
---------------------------------

The estimate after each change is given in the next table (``make area``,
with the logic's die from bench ``flow``). The last three rows were made with
the logic at 90% and are not the design's. The design stands at
255488 um2, with the logic at 70% and neither capacitor change.

=======================  =============  ================  ==========  ==========
Change                   Devices (um2)  Analog (um2)      Logic die   Total
=======================  =============  ================  ==========  ==========
None                     72719          208533            76740       285273
Logic at 70% (design)    72719          207986            47502       255488
Logic at 90% (43.1)      72719          207813            38551       246364
V-to-I filters (43.2)    66405          186851            38551       225402
Pump filters (43.3)      64702          181197            38551       219748
=======================  =============  ================  ==========  ==========

The budget of 70000 um2 is out of reach in this architecture. The logic's die
at 90% and C1 alone take about 62000 um2 of it, and the analog devices with no layout
factor at all sum to 64702 um2. What remains is held in place by the rows of
the specification. C1 and R set the loop's zero and its noise, and a
thin-oxide C1 would draw about 0.34 uA from vctrl at 0.84 V and fast, some 90
ps of static phase error at code 8. The bias core's 136 npn13G2 emitters (6478
um2) set the V_T ln K current that holds the swing over the corners. The
V-to-I's remaining MIM is the 12 kHz filter, where gate leakage rules out a
MOS capacitor, and the timer, whose voltage sweeps the whole supply. The
pump's Miller capacitor carries a voltage that changes sign over the vctrl
range. The estimate itself rests on the mixed kind's factor of 3.32, which is
not calibrated on any drawn block, so a drawn V-to-I or pump would give the
next real figure.

44. V-to-I reference at power-up
================================

44.1 vref_f short at the start of the search
--------------------------------------------

A power-up run of the bias, V-to-I, pump and filter from the release of pd,
with the filter discharged, preset and hold high, pump code 0 and band 0 as
the logic holds them, and the ring's three stages loading the tails, showed
vref_f far below its operating point when the band search starts, 192
reference cycles (1.536 us) after the release. The steering pair compares
vctrl with vref_f, so the ring runs as if vctrl were that much higher, and
the shortfall decays with XRr and XCr's 3.2 us. The next table gives the
opening of the bypass and the shortfall (bench ``model``, start-up run, at tt
and slow; scratch copies of its deck with ``method=gear`` at the others,
because the deck with trap stopped on a bias HBT at 0.14 us at fast).

==========================  =========  =========  =========  =========  =========  =========
Figure                      tt         slow       fast       rc_slow    fast_hot   rc_fast
==========================  =========  =========  =========  =========  =========  =========
bypass opens (us)           0.44       0.60       0.31       0.43       0.36       0.47
short at 1.536 us (mV)      133.0      127.9      139.5      164.5      123.6      99.6
short at 3 us (mV)          90.5       90.3       85.5       128.8      61.9       49.9
short at 7 us (mV)          31.7       34.8       22.5       66.0       9.4        7.6
==========================  =========  =========  =========  =========  =========  =========

The loop model with this offset on the ring's control input reads a lock
time of 9.06 to 9.34 us at tt, 9.12 to 10.00 us at slow, 7.82 to 8.11 us at
fast and 13.25 to 14.74 us at rc_slow (bench ``model`` at tt and slow, and
the model on the landed plant files with the scratch runs' offsets at fast
and rc_slow), against 7.29 to 7.43 us without it. The lock flag still comes
at 7.3 to 7.4 us, but the loop follows the decaying offset with a phase
error of (C1 + C2)(dV/dt)T_ref/I_CP, tens of ps that fall off over several
us. At tt and 2.5 GHz the search keeps band 12 where it kept band 11.

44.2 Cause
----------

vref was 18 uA into 31 kohm, and through the bypass it also charged XCr's
8.0 pF, a time constant near 0.27 us plus the bypass switch's 15 kohm at
0.57 V. The bypass ran on a timer sized when XCr was 3.0 pF, and it opened
0.3 to 0.6 us after the release with vref_f at about 0.38 V of its 0.57 V.
The rest then charged through XRr's 0.4 Mohm.

The benches passed because the model ran the bias and V-to-I at their
operating point from the release, and each power-up run stopped 64 cycles
after the lock flag and took its final phase from those same cycles, so a
phase still moving read as settled. The tails' start-up of section 29.7 was
measured before the reference had its filter.

44.3 Attempts
-------------

A scratch copy of the start-up deck (the ring's thirty tail units a side with
their drains held at 0.55 V in place of the held stages, the shortfall taken
against the run's value at 16 us) gave the next table at tt. The timer
capacitor XCt is given by its side, the reference current as a multiple of
18 uA with the resistor scaled to keep vref, and the bypass switch Xnbr by
its width.

=================================================  ==============  =====================
Change                                             Bypass opens    Short at 1.536 us
=================================================  ==============  =====================
none (XCt 32 um, 1 times, Xnbr 1 um)               0.45 us         125.1 mV
XCt 45 um                                          0.67 us         64.4 mV
4 times the current                                0.47 us         18.1 mV
8 times the current                                0.50 us         11.7 mV
4 times, XCt 45 um                                 0.70 us         3.8 mV
2 times, XCt 45 um, Xnbr 8 um                      0.68 us         9.1 mV
4 times, XCt 45 um, Xnbr 8 um                      0.70 us         1.0 mV
4 times, XCt 45 um, Xnbr 4 um                      0.70 us         0.9 mV
4 times, XCt 32 um, Xnbr 4 um, Xptm 3 um long      0.90 us         0.3 mV
=================================================  ==============  =====================

A longer bypass alone leaves vref's own 31 kohm against XCr, and a larger
current alone leaves the 1 um switch's 15 kohm in the path. With both and a
4 um switch the shortfall left is what vref lacks when the bypass opens. The
last row lengthens the timer by its PMOS, 3 um long in place of 1 um, which
costs no area, where a 45 um XCt adds 1000 um2 of MIM. The last row opens the
bypass 0.63, 1.23, 0.88, 1.16, 0.73 and 0.90 us after the release at fast,
slow, rc_slow, slow and -40 C, fast_hot and rc_fast, and leaves 0.3 to 0.4 mV
at all of them.

44.4 Fix
--------

The reference now takes 73 uA from sixteen units of the bias tap (XMo8) into
7.8 kohm of rppd, 48.14 um long so that vref stays within 1 mV of its value
before at tt, the bypass switch Xnbr is 4 um wide, and the timer's PMOS Xptm
is 3 um long, so the timer runs on 1.4 uA in place of 4 uA. The reference
draws 66 uW more at tt. The next table gives the start-up figures after the
fix (bench ``model``, start-up run, ``make plant-cases`` at the corners and
``make crossings`` at the temperature crossings).

==========================  =======  =======  =======  =========  =========  =========  =========
Figure                      tt       slow     fast     slow_cold  fast_hot   rc_slow    rc_fast
==========================  =======  =======  =======  =========  =========  =========  =========
bypass opens (us)           0.88     1.22     0.62     1.15       0.72       0.86       0.89
short at 1.536 us (mV)      0.66     0.50     0.96     0.81       0.69       0.92       0.75
short at 3 us (mV)          0.41     0.31     0.56     0.62       0.31       0.68       0.34
short at 7 us (mV)          0.14     0.10     0.13     0.32       0.04       0.32       0.05
==========================  =======  =======  =======  =========  =========  =========  =========

The jitter at 4.0 GHz reads 5.498, 6.084 and 5.255 ps at tt, slow and fast
against 5.500, 6.085 and 5.26 ps before, and the V-to-I's share 3.358 and
3.049 ps at tt and slow against 3.360 and 3.049 ps (bench ``model``). The
pump table chosen again from the new plant files moved band 8 from code 8
to 9 (``make pump-table``).

44.5 Lock time in the model
---------------------------

Bench ``model`` now runs the start-up deck at its corner and writes the
shortfall from the release of pd, every 50 ns over 20 us, into the
parameters, and the plant runs the ring as if vctrl were higher by it after
each release of pd. A power-up run goes on after the lock flag until the
mean phase error and mean vctrl of two blocks of 64 cycles agree within 1 ps
and 50 uV, and the final value is taken from the last block. A ramp is
followed with a fixed phase error, which the phase alone would read as
settled, so vctrl is checked too. With the fix the model locks from power-up
in 7.27 to 7.42 us at tt, 7.31 to 7.48 us at slow, 6.22 to 7.33 us at fast,
7.29 to 7.34 us at rc_slow and 7.28 to 7.38 us at rc_fast (model on the new
plant files with the new pump table), and the lock flag is the later of the
two at every rate.

44.6 Decks that the fix moved
-----------------------------

With sixteen units on the bias tap, the whole loop's plain operating point at
fast failed in gmin and source stepping on a bias HBT (bench ``loop``, its
transistor run), and at slow and -40 C the pump deck's power-up stopped on a
tap load's HBT at 11 ns and its mismatch sample 17 found no operating point
in its static runs (``make crossings``). Both are numerical cases of the
marginal bias core of section 38.1. The loop deck now takes the bias nodeset
on the bias inside the loop, which solved the failed operating point by
source stepping (scratch copy of its deck). The pump deck's operating points
at the crossings moved from run to run with every setting tried, as in
section 38.1. With the ring and cml decks' nodeset and 1e-11 S of gmin,
sample 17 at slow and -40 C solved, but sample 11 at slow and sample 2 at
rc_fast then failed. Without the nodeset, at slow and -40 C 3e-12 S solved
the power-up and sample 17 and lost samples 1 and 3, 2e-12 S lost sample 7,
2.5e-12 S lost sample 3, and 1.5e-12 S solved all four in scratch copies
and lost sample 11 in the crossing run. At rc_fast the gain runs failed at
1e-11 S and solved at 3e-12 S. The pump deck therefore takes no nodeset, its
static, power-up and ripple runs take gmin at op_gmin and its gain runs at
ring_gmin, both the default 1e-12 S at the corners, where the deck is the
one before, and set at each crossing (3e-12 and 1e-11 S at fast_hot and
rc_slow, 3e-12 and 3e-12 S at rc_fast, with which the nominal run and all
20 samples solve, and 1.5e-12 and 1e-11 S at slow and -40 C, where sample 11
does not). The case at slow and -40 C stands in ``signoff/pending``, and
``make crossings`` stops at it, so ``doc/crossings.rst`` was not generated
again. The 23 other crossing runs of this tree ran through, and the model's
and ring's figures at the crossings are those of section 44.4 and of the
datasheet.

The loop bench at fast reads model_peak 22.8% and model_settling 11.4%,
against 20.1 and 7.1% before (bench ``loop``, ``signoff sim`` at fast). The
settling run overshoots by 37.0 ps against 35.6 ps and the model by 28.6 ps
against 28.5 ps. The bias's ib_pump into the settling run is the same within
0.002% with the old and new bias and V-to-I (scratch operating points of its
deck), and the model's block parameters at fast within 0.1%. The cause of the
settling run's move was not found.

In the whole ``signoff run`` of the fixed tree on eight cores, bench
``model`` took 19 minutes at tt and slow and did not finish within its 20
minutes at fast, and bench ``flow`` took 14 minutes against its 20. Both
allowances were raised, to 40 and 30 minutes. The model bench's own start-up
run costs 17 to 21 CPU seconds a corner of its 20 to 27 CPU minutes on this
machine, where the bench before the fix took 16.1 CPU minutes at tt.
