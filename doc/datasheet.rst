.. ==============================================================================
.. datasheet.rst                      Rotor-stack schematic-level datasheet
.. ==============================================================================

=======================
Rotor-stack datasheet
=======================

Every figure here is from the schematic with estimated wire loads, run with
ngspice 45 on the IHP SG13G2 models through ``signoff sim`` at the named
corner. No figure comes from the loop model or from an extracted layout,
since neither exists yet.

1. Top level
============

``netlist/pll.sp`` joins the blocks. Its ports are listed below. The control
inputs are static during a run and come from the control logic, which is not
built yet, so the benches drive them.

.. list-table::
   :header-rows: 1

   * - Port
     - Supply
     - Function
   * - ref_in
     - vdd
     - 125 MHz CMOS reference
   * - ic0 to ic3
     - vdd
     - pump current code, 3.75 uA a step
   * - b0 to b3
     - vdd
     - band code, 0 is the fastest band
   * - mod0, mod1
     - vdd
     - TSPC modulus, N = 4 (5 + 2 mod1 + mod0)
   * - preset
     - vdd
     - holds vctrl at vdd/2 and disables the pump
   * - pd
     - vdd
     - powers down the bias (the receiver stays on)
   * - bypass
     - vdd
     - selects ref_clk at the output buffer
   * - clk_p, clk_n
     - vcc
     - CML clock output, 100 fF a side
   * - fb_clk, fb_div4
     - vdd
     - feedback clock and its division by 4 for the band search
   * - ref_clk, in_window
     - vdd
     - received reference and the phase-window flag
   * - vctrl
     - vdd
     - control voltage, for test
   * - vdd, vcc, vss
     -
     - 1.2 V, 1.5 V and ground

2. Oscillator
=============

The ring bench sweeps every band at five vctrl points from 0.30 to 0.84 V.
Its figures at the three corners are given in the next table (bench ``ring``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - lowest frequency (GHz)
     - 1.862
     - 1.598
     - 2.221
     - at most 2.5
   * - highest frequency (GHz)
     - 5.608
     - 4.565
     - 7.006
     - at least 4.0
   * - least band overlap (%)
     - 68.3
     - 63.4
     - 73.8
     - at least 20
   * - K_VCO/f (1/V)
     - 0.41 to 0.49
     - 0.32 to 0.39
     - 0.49 to 0.58
     -
   * - single-ended swing (mV)
     - 144 to 177
     - 163 to 212
     - 135 to 166
     - 120 to 260
   * - least HBT collector-base margin (V)
     - 0.121
     - 0.087
     - 0.132
     - at least 0
   * - largest lv MOS voltage (V)
     - 1.208
     - 1.153
     - 1.266
     - at most 1.32
   * - ring current (mA)
     - 2.35
     - 2.63
     - 2.35
     -
   * - band and vctrl for 3.5 GHz
     - 5, 0.551 V
     - 2, 0.502 V
     - 8, 0.531 V
     -

The tuning curves at tt are plotted in ``doc/plots/ring_tuning_tt.png``. The
ring at the temperature limits and at the crossings is described in
``doc/ring_temperature.rst``. The swing there falls to 77 mV at slow process
and -40 C, which misses the 120 mV floor.

3. Dividers and output buffer
=============================

The divider chain bench drives the tap amplifier, both CML dividers, the
converter and the TSPC divider by 5 at 1.5, 2.5, 4.0, 5.55 and 7.3 GHz
(bench ``cml``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - divides from 1.5 to 7.3 GHz
     - yes
     - yes
     - yes
   * - delay at 4 GHz, ring tap to converter output (ps)
     - 349
     - 463
     - 258
   * - current, first and second divider (mA)
     - 1.42, 1.43
     - 1.59, 1.62
     - 1.38, 1.38
   * - converter current (mA)
     - 0.34
     - 0.23
     - 0.53
   * - least HBT collector-base margin (V)
     - 0.116
     - 0.067
     - 0.137
   * - largest lv MOS voltage (V)
     - 1.255
     - 1.196
     - 1.311

The TSPC divider bench counts every modulus at 1.83 GHz and 0.35 GHz, and the
divider by 4 at 370 and 50 MHz (bench ``tspc``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - every modulus correct
     - yes
     - yes
     - yes
   * - delay, clock to output at /7 (ps)
     - 341
     - 472
     - 269
   * - receiver delay (ps)
     - 276
     - 363
     - 212
   * - receiver duty (%)
     - 49.8
     - 49.8
     - 49.7
   * - largest lv MOS voltage (V)
     - 1.484
     - 1.387
     - 1.554

The largest MOS voltage of the TSPC stacks misses the 1.32 V rule. It is a
spike of tens of picoseconds on a switched-off device and stands in
``signoff/pending``.

The buffer bench drives the buffer through its tap amplifier at 2.5 and
4.0 GHz with 100 fF a side, with 20 mismatch samples at each corner (bench
``buffer``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - duty cycle over 20 samples (%)
     - 49.2 to 51.1
     - 49.3 to 50.9
     - 49.2 to 51.0
     - 45 to 55
   * - output swing (mV)
     - 280 to 322
     - 345 to 384
     - 237 to 283
     -
   * - bypass follows ref_clk
     - yes
     - yes
     - yes
     -
   * - buffer current (mA)
     - 2.00 to 2.25
     - 2.30 to 2.49
     - 1.90 to 2.20
     -

4. Detector and pump
====================

The pump bench drives the detector and pump from kit inverters at 125 MHz with
fb offset by a set of small delays, holds out at 0.30, 0.57 and 0.84 V and
integrates the net charge a cycle. The static phase error is the zero of a
line through the net charge of the cycles at -50 and +50 ps. The spur run
measures K_VCO on the transistor ring at the band nearest 3.5 GHz and takes
the ripple of vctrl on the real filter. The nominal figures are given in the
next table (bench ``pump``, schematic, nominal run of ``signoff sim ... pump
--samples 20`` at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - static phase error at 0.30, 0.57, 0.84 V (ps)
     - -10.6, 16.7, 2.5
     - 13.4, 44.9, 37.1
     - -25.0, -6.8, -13.8
     - magnitude at most 100
   * - reference spur at 3.5 GHz (dBc)
     - -56.6
     - -58.4
     - -55.9
     - at most -32
   * - reset pulse (ps)
     - 350
     - 495
     - 254
     -
   * - pulse-current mismatch at 0.57 V (%)
     - -1.70
     - 2.53
     - -4.07
     -
   * - largest pulse-current mismatch over vctrl (%)
     - 2.16
     - 3.96
     - 4.07
     -
   * - dead zone (ps)
     - 0
     - 0
     - 0
     -
   * - phase window reads lead and lag
     - yes
     - yes
     - yes
     -
   * - largest lv MOS voltage (V)
     - 1.251
     - 1.185
     - 1.314
     - at most 1.32

The mismatch figures over 20 samples at each corner are given in the next
table (same runs). A sample run holds out at the three vctrl points with two
cycles at 0.30 and 0.84 V and four at 0.57 V, and reads the bias from its
operating point.

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples
     - tt
     - slow
     - fast
     - Limit
   * - static phase error, least to largest magnitude (ps)
     - 14.5 to 45.0
     - 17.9 to 70.2
     - 13.6 to 56.6
     - at most 100
   * - pulse-current mismatch at 0.57 V, mean and sigma (%)
     - -0.98, 1.72
     - 3.14, 1.78
     - -1.83, 2.22
     -

The row static_phase_error is met at every corner. The design budget of
25 ps nominal is missed at slow (44.9 ps at 0.57 V, 37.1 ps at 0.84 V), and
the 70 ps budget for every sample by one sample at slow (70.2 ps). These two
budgets stand in ``signoff/pending``. The DC pulse-current mismatch is about
1.2% sigma, so the sources are not what spreads the error. Most of it came
from the out-side NMOS switch, whose threshold mismatch acts while a heavily
loaded nsrc settles within the pulse. Narrower mirror units cut that load.
The remaining nominal offset is positive at slow and negative at fast.

The pump bench was also run once at the two crossings, with
``signoff sim ... pump --corner slow --at temp=-40`` and ``--corner fast --at
temp=125 --at vdd=1.14 --at vcc=1.425`` (nominal runs, no samples).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 125 C, low supplies
   * - static phase error at 0.30, 0.57, 0.84 V (ps)
     - -20.1, 22.9, 3.6
     - 4.1, 17.8, 33.2
   * - reference spur (dBc)
     - -52.9
     - -59.8
   * - reset pulse (ps)
     - 477
     - 328
   * - phase window reads lead and lag
     - yes
     - yes

5. Closed loop
==============

The loop bench finds the band nearest 3.5 GHz at vctrl = vdd/2 with the
transistor ring and its real tap loads, then the vctrl that gives 3.5 GHz in
that band. The whole transistor loop needs about 28 ms a time point, and
0.6 us at 50 points a ring cycle had not finished after 40 minutes at tt, so
every corner runs the specification's two-run form. The settling run puts
the transistor receiver, detector, pump, filter and bias around a behavioural
ring and divider fitted to the transistor ring at that corner, and runs
0.6 us after a 200 ps phase error. The transistor run is the whole loop on
transistors for ten reference cycles, started at the searched band and vctrl
with the same error. ``locked`` is 1 when the settling run holds every fb
edge of its last 32 reference cycles within 50 ps with no slip, and the
transistor run pairs every edge and corrects in the right direction. Power is
taken over the last cycles of the transistor run. The figures at tt are
given in the next table (bench ``loop`` in the landing check's sign-off run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - band and vctrl for 3.5 GHz
     - search
     - 5, 0.557 V
     - 2, 0.514 V
     - 9, 0.618 V
   * - K_VCO at the lock point (GHz/V)
     - search
     - 1.62
     - 1.19
     - 1.99
   * - locked
     - both
     - 1
     - 1
     - 0
   * - settling time to within 20 ps of the final error (ns)
     - settling
     - 91.6
     - 181.8
     - not settled
   * - peak phase error (ps)
     - settling
     - 188.6
     - 427.4
     - 189.3
   * - overshoot beyond the final error (ps)
     - settling
     - 18.7
     - 403.4
     -
   * - final phase error, fb minus ref (ps)
     - settling
     - -5.8
     - 24.0
     - about -53
   * - phase error after ten cycles, from about -198 ps (ps)
     - transistor
     - -32.6
     - -51.5
     - +223.4
   * - vctrl change over ten cycles (mV)
     - transistor
     - -2.9
     - -6.5
     - +61.9
   * - power from vdd and vcc (mW)
     - transistor
     - 12.88
     - 13.64
     - 13.49
   * - CPU time of the bench (minutes)
     - all
     - 12.9
     - 13.4
     - 16.4

The whole transistor loop was run once at tt for 0.6 us at 50 points a ring
cycle outside CI (bench ``loop_full``, 45 CPU minutes). Its figures are given
in the next table, beside the settling run of the two-run form at the same
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - whole transistor loop
     - settling run
   * - locked
     - 1
     - 1
   * - largest error over the last 32 cycles (ps)
     - 14.8
     - 7.4
   * - settling time to within 20 ps of the final error (ns)
     - 93.3
     - 91.6
   * - overshoot beyond the final error (ps)
     - 19.5
     - 18.7
   * - final phase error, fb minus ref (ps)
     - +6.5
     - -5.8
   * - power (mW)
     - 12.88
     -

The lock transient of the whole transistor loop at tt is plotted in
``doc/plots/lock_transient_tt.png``.
At tt the transistor run follows the settling run closely over its ten
cycles. At slow the settling run swings to 427 ps before it settles, which
the transistor run does not show over its ten cycles, and the cause is not
known yet. At fast the settling run ends with fb 52.7 ps ahead of the
reference, outside the 50 ps window, because of the pump's static phase
error there, and the transistor run corrects the wrong way, so the row
lock_every_corner stands in ``signoff/pending``. The whole transistor run,
bench ``loop_full``, runs outside CI with ``make loop-full``.
