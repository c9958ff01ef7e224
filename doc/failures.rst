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

3. Benches and tables
=====================

3.1 Divider miscount at coarse steps
------------------------------------

At 200 ps steps a divider stage mis-latched in simulation and the divider by
5 counted a period of 6 at tt. The low-rate run of bench ``tspc`` now keeps
50 steps a clock cycle.

3.2 Sizing tables read the wrong gate capacitance
-------------------------------------------------

The PSP operating-point value ``cgg`` leaves out the overlap capacitances, and
fT from it came out three to four times too high. The tables use ``cgg`` plus
both overlap terms, which matches the model's own unity-gain frequency and an
AC run of the current gain.

3.3 npn13G2 sweep past quasi-saturation
---------------------------------------

The collector current of the first npn13G2 sweep flattened and fell at the
top of the base-voltage sweep, from quasi-saturation and self-heating, and the
inversion of the sweep failed. Only the rising part of the sweep is inverted
now.

3.4 Behavioural phase integrator started far from zero
------------------------------------------------------

``u(time)`` is 0.5 at time zero in ngspice, so the behavioural phase started
near 1.75e12 cycles and the time step collapsed. The integrator uses
``time > 0`` instead.
