.. ==============================================================================
.. ring_temperature.rst          Ring tuning over temperature and crossings
.. ==============================================================================

=====================================================
Ring oscillator over temperature and at the crossings
=====================================================

1. Runs
=======

Every figure in this document comes from the ring testbench (bench ``ring``)
on the schematic of bias, v2i, ring and tap_load with estimated wire loads,
run with the first bias, a beta multiplier in moderate inversion. The ring on
the delta-V_BE bias has been run at the three corners and the two crossings
(datasheet, section 2), and not again at the other temperature ends.
The testbench sweeps all 16 bands at vctrl of 0.30, 0.435, 0.57, 0.705 and
0.84 V. The runs are listed in the following table, and the later tables
name them in their column headings.

===================  ======  =========  ========  =======  =======  ===========
Run                  Corner  MOS        RES, CAP  vdd (V)  vcc (V)  Temperature
                                        and HBT
===================  ======  =========  ========  =======  =======  ===========
typical              tt      mos_tt     typ       1.20     1.500      27 C
typical cold         tt      mos_tt     typ       1.20     1.500     -40 C
typical hot          tt      mos_tt     typ       1.20     1.500     125 C
slow cold            slow    mos_ss     wcs       1.14     1.425     -40 C
fast hot low supply  fast    mos_ff     bcs       1.14     1.425     125 C
===================  ======  =========  ========  =======  =======  ===========

The crossing runs keep their corner's process and passives and change only
the temperature, and for the fast corner also both supplies.

2. Tuning gain over temperature
===============================

With the first bias, the V-to-I gain and the ring's tail current derive from
one beta-multiplier current and rppd resistors, so K_VCO/f follows mobility times R and falls as
the die warms. K_VCO is taken as the slope between vctrl of 0.435 and
0.705 V, and K_VCO/f divides it by the band's frequency at 0.57 V.
The following table gives both for each run.

===================  ===============  ==============  ===============
Run                  K_VCO band 15    K_VCO band 0    K_VCO/f, least
                     (GHz/V)          (GHz/V)         to greatest (/V)
===================  ===============  ==============  ===============
typical cold         1.333            2.692           0.527 to 0.626
typical              1.033            2.056           0.409 to 0.487
typical hot          0.748            1.436           0.291 to 0.353
slow cold            1.239            2.484           0.579 to 0.695
fast hot low supply  0.942            1.703           0.284 to 0.356
===================  ===============  ==============  ===============

At typical process and supplies K_VCO/f is 1.8 times higher at -40 C than at
125 C.

3. Band kept at one temperature and run at the other
=====================================================

The band search runs with vctrl held at the preset, vdd/2 (0.60 V), and
keeps the band whose frequency there is nearest the rate. The loop then has
to reach the rate in that band with vctrl between 0.30 and 0.84 V. A band
kept on a cold die is checked here on a hot die, and the reverse. Each
tuning curve is interpolated linearly between its five measured points, both
to find the frequency at the preset and to find the vctrl that the rate
needs.

The following table gives the kept band and the vctrl it needs, from the
runs typical cold (-40 C) and typical hot (125 C).

======  =====  ==============  ==============  =====  ==============  ==============
Rate    Kept at -40 C (typical cold)           Kept at 125 C (typical hot)
------  -------------------------------------  -------------------------------------
(GHz)   Band   vctrl at -40 C  vctrl at 125 C  Band   vctrl at 125 C  vctrl at -40 C
======  =====  ==============  ==============  =====  ==============  ==============
2.5     12     0.629 V         0.694 V         11     0.542 V         0.543 V
3.0      8     0.603 V         0.656 V          8     0.656 V         0.603 V
3.5      6     0.648 V         0.742 V          5     0.563 V         0.541 V
4.0      4     0.666 V         0.786 V          3     0.557 V         0.527 V
======  =====  ==============  ==============  =====  ==============  ==============

Every kept band reaches its rate within the vctrl range at the other
temperature. The least margin is band 4 kept at -40 C for 4.0 GHz, which
needs 0.786 V at 125 C, 54 mV below the top of the range. At 125 C band 4
reaches 4.077 GHz at 0.84 V, 1.9% above the rate.

4. Crossings
============

The slow corner was run at -40 C (slow cold), and the fast corner at 125 C
with vdd of 1.14 V and vcc of 1.425 V (fast hot low supply). The following
table holds their figures against the limits, beside the typical runs at
both temperature ends.

=====================  ==========  =========  =============  =========  =========
Figure                 Limit       slow cold  fast hot low   typical    typical
                                              supply         cold       hot
=====================  ==========  =========  =============  =========  =========
f_low_ghz              <= 2.5      1.483      2.415          1.800      1.931
f_high_ghz             >= 4.0      5.001      6.509          5.852      5.342
overlap_min_pct        >= 20       78.15      59.90          75.30      57.31
swing_min_mv           >= 120      77.3       210.4          108.6      207.0
swing_max_mv           <= 260      113.5      256.0          139.8      247.4
cb_margin_min_v        >= 0        0.184      0.042          0.159      0.051
mos_v_max_v            <= 1.32     1.144      1.158          1.205      1.215
ring_current_ma        no limit    1.390      3.742          1.822      3.294
=====================  ==========  =========  =============  =========  =========

At the typical run (27 C) the swing is 143.5 to 177.4 mV and the ring
draws 2.347 mA.

5. Results
==========

The frequency range, band overlap, collector-base margin and lv MOS voltage
limits are met at both crossings and at both temperature ends of the typical
corner. Every band that the search keeps at one end of the temperature range
still reaches its rate at the other end within 0.30 to 0.84 V.

The single-ended swing limit of 120 mV is not met on a cold die. At slow cold
both outputs swing 77.3 to 113.5 mV, and at typical cold the least swing is
108.6 mV. The swing follows the ring's supply current, which falls from
3.742 mA at fast hot low supply to 1.390 mA at slow cold.

Three met figures lie close to their limits at fast hot low supply. The lowest
band starts at 2.415 GHz, 3.4% below the 2.5 GHz limit. The largest swing is
256.0 mV against 260 mV, and the collector-base margin is 0.042 V.
