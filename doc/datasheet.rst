.. ==============================================================================
.. datasheet.rst                      Rotor-stack datasheet on the extracted ring
.. ==============================================================================

=======================
Rotor-stack datasheet
=======================

Rotor-stack is an integer-N charge-pump PLL on IHP SG13G2 that gives the PHY
of a stacked-memory interface a full-rate clock of 2.5, 3.0, 3.5 or 4.0 GHz
from a 125 MHz reference. The oscillator is a three-stage npn13G2 ring. Sixteen
bands of switched cap_cmim set its coarse frequency, and a V-to-I converter
tunes it by steering a fixed tail current between each stage's signal pair and
its cross-coupled pair, so the swing holds while the delay changes and K_VCO
stays proportional to the frequency in every band. Control logic on the
reference clock runs the start-up sequence, the band search, lock detection
and the registers.

The ring is drawn (``layout/ring.py``), and every bench simulates its C-only
extraction. The other analog blocks are schematics with estimated wire loads,
simulated with ngspice 45 on the kit's models, and the control logic is taken
through the kit's stock OpenROAD flow. Each figure names the bench that made it
and says whether it comes from the loop model, the schematic or the extracted
layout. Unless a table says otherwise, the figures are those of the ``signoff
sim`` runs of the last clean-clone landing check at tt, slow and fast.

1. Overview
===========

The loop is shown in the next diagram. Blocks on vcc are marked [vcc], and
all others are on vdd.

::

   ref_in -> receiver -> detector -> pump -> filter -> V-to-I -> ring [vcc] -> buffer [vcc] -> clk_p, clk_n
                            ^                                     |    ^ b0..b3
                            |                                     v    |
                         fb_clk <- TSPC /5..8 <- CML-to-CMOS <- CML /2 <- CML /2 [vcc]
                            |
                            +-> TSPC /4 -> fb_div4 -> control logic (search, lock, registers)

   bias (delta-V_BE core on rsil, with start-up) feeds the pump, V-to-I, CML tails, tap load and buffer

The ring's three taps drive the output buffer (stage 2), the first CML
divider (stage 3) and a dummy tap load (stage 1) through identical tap
amplifiers, so every stage carries the same load. The feedback divider is two
CML dividers by 2, a CML-to-CMOS converter and a TSPC divider by 5 to 8, so N
is 20, 24, 28 or 32. A second TSPC stage divides fb_clk by 4 for the band
search. Every tail current derives from one bias, a delta-V_BE core of npn13G2
pairs on an rsil resistor, so each swing is a ratio of resistors times a
nearly flat current.

The corners of the landing check are given in the next table. The crossings
of passives against transistors (rc_slow and rc_fast) are defined in section
18, and the figures at the crossings are given in section 8.

======  =======  =======  ======================  ===========  ======  =======
Corner  MOS      HBT      rppd, rsil, cap_cmim    Temperature  vdd     vcc
======  =======  =======  ======================  ===========  ======  =======
tt      typical  typical  typical                 27 C         1.20 V  1.500 V
slow    ss       wcs      wcs                     125 C        1.14 V  1.425 V
fast    ff       bcs      bcs                     -40 C        1.26 V  1.575 V
======  =======  =======  ======================  ===========  ======  =======

2. Ports
========

The analog top level is ``netlist/pll.sp``. Its ports are listed in the next
table. The control inputs are static during a run and are driven by the
control logic from flip-flops on ref_clk, except that the watchdog in the
fb_div4 domain can force preset and hold.

===================  =========  =========================  ===========================================================
Port                 Direction  Supply, domain             Description
===================  =========  =========================  ===========================================================
ref_in               in         vdd                        125 MHz CMOS reference, 100 to 500 ps edges from 50 ohm
ic0 to ic3           in         vdd, ref_clk               pump current code, 3.75 uA a step (logic's icode)
b0 to b3             in         vdd, ref_clk               band code, 0 is the fastest band (logic's band)
mod0, mod1           in         vdd, ref_clk               TSPC modulus, N = 4 (5 + 2 mod1 + mod0) (logic's mod)
preset               in         vdd, ref_clk or fb_div4    holds vctrl at vdd/2 and disables the pump
hold                 in         vdd, ref_clk or fb_div4    keeps the detector reset, driven together with preset
pd                   in         vdd, ref_clk               powers down the bias (the receiver stays on)
bypass               in         vdd, ref_clk               selects ref_clk at the output buffer
clk_p, clk_n         out        vcc                        CML clock output, 100 fF a side
fb_clk               out        vdd                        feedback clock, 125 MHz in lock
fb_div4              out        vdd                        fb_clk divided by 4, for the band search and the watchdog
ref_clk              out        vdd                        received reference, clocks the control logic
in_window            out        vdd, ref_clk               phase-window flag of the detector
vctrl                in, out    vdd                        control voltage on the filter, for test
vdd                  supply                                1.2 V, CMOS blocks, bias, pump and V-to-I
vcc                  supply                                1.5 V, ring, CML dividers, tap loads and output buffer
vss                  supply                                ground
===================  =========  =========================  ===========================================================

The control logic is ``rtl/rotor_ctrl.sv``. Its loop outputs drive the ports
of the same name on the analog top level, and ref_clk, fb_div4 and in_window
come back from it. rst_n and the register port come from the PHY. The logic's
ports are listed in the next table.

===================  =========  ==================  ============================================================================================================
Port                 Direction  Domain              Description
===================  =========  ==================  ============================================================================================================
ref_clk              in         clock               received reference, clocks the registers and sequencer
fb_div4              in         clock               clocks the Gray edge counter and the watchdog
rst_n                in         asynchronous        reset, active low, released on ref_clk, and in the fb_div4 domain through a two-flop synchroniser on fb_div4
in_window            in         asynchronous        phase-window flag, through a two-flop synchroniser
reg_address[4:0]     in         ref_clk             register address
reg_write            in         ref_clk             write strobe, taken on the rising edge of ref_clk
reg_write_data[7:0]  in         ref_clk             write data
reg_read_data[7:0]   out        ref_clk             read data of the addressed register, from the address
band[3:0]            out        ref_clk             band code to b0 to b3
icode[3:0]           out        ref_clk             pump code to ic0 to ic3, 0 while the pump is disabled
mod[1:0]             out        ref_clk             TSPC modulus, mod = N/4 - 5
pd, bypass           out        ref_clk             power-down and bypass fields of the ctrl register
preset, hold         out        ref_clk or fb_div4  driven together, forced high by a watchdog trip
lock                 out        ref_clk or fb_div4  lock flag, cleared at once by a watchdog trip
loss_of_lock         out        ref_clk or fb_div4  sticky loss of lock, set at once by a watchdog trip
cal_fail             out        ref_clk             the search or the lock failed
===================  =========  ==================  ============================================================================================================

3. Registers
============

The registers sit on a synchronous port on ref_clk. A write is taken on the
rising edge of ref_clk that carries reg_write, and reg_read_data follows the
address with no wait. rst_n sets every field to its reset value, so the IP
comes out of reset powered down. The fields are given in the next table
(``rtl/rotor_pkg.sv``, ``rtl/rotor_regs.sv``). Bits not listed read 0 and
ignore writes, and so do the addresses 0x04 to 0x0F.

=========  ================  =====  ======  ==========  ======================================================================
Address    Field             Bits   Access  Reset       What a write does
=========  ================  =====  ======  ==========  ======================================================================
0x00       pd                [0]    RW      1           1 powers the loop down and 0 starts the sequence, a change restarts
0x00       bypass            [1]    RW      0           1 puts ref_clk on the output buffer and 0 the ring, no restart
0x00       rate              [3:2]  RW      0           N = 20, 24, 28 or 32 for codes 0 to 3, a change restarts
0x00       band_override_en  [4]    RW      0           1 skips the search and uses band_override, a change restarts
0x01       band_override     [3:0]  RW      0           band used with the override on, a new value restarts while it is on
0x02       lock              [0]    R       0           none
0x02       loss_of_lock      [1]    R, W    0           any write clears it, but a loss in the same cycle wins
0x02       cal_fail          [2]    R       0           none
0x02       state             [5:3]  R       0           none, reads POWER_DOWN (0) to FAILED (6)
0x03       band              [3:0]  R       0           none, reads the band in use
0x10-0x1F  pump_table        [3:0]  RW      pump table  code of band (address - 0x10), loaded at the next release on that band
=========  ================  =====  ======  ==========  ======================================================================

A write of ctrl carries every field, so a write meant for bypass alone must
repeat pd, rate and band_override_en to avoid a restart. The reset value of
the pump table is the table chosen on the drawn ring, whose codes are given in
section 18 and in ``rotor/constants.py``.

4. Modes and start-up timing
============================

The rate field sets the feedback modulus N to 20, 24, 28 or 32, so the output
runs at N times 125 MHz. A change of pd, rate or the band override restarts
the sequence, with the pump disabled and preset and hold asserted before the
modulus changes. A write that changes only bypass does not restart it.

The sequence follows the release of pd. Preset and hold are asserted for 192
reference cycles (1.536 us), 1.7 time constants of the preset at slow, so that
vctrl is back near the preset from either end of its range before the first
count. The search then starts at band 8 and takes coarse steps of 4, 2 and 1
bands, each counting fb_div4 periods for 64 reference cycles from an fb_div4
edge. The band reached and its neighbour across the target are counted
finely, as the reference cycles that 32 fb_div4 periods take, stopped at 150,
and the band whose count is nearer 128 is kept. The pump table's code for that
band is loaded, and preset and hold are released together. Lock is declared
after 64 consecutive cycles in the phase window with the running count within
one of 128. It is lost after 4 cycles out of the window or a count off by 2 or
more, which sets loss_of_lock and goes back through the same start-up wait
before the search. cal_fail is set when an end band is kept beyond its reach
from the preset (band 0 with a fine count above 140, band 15 with one below
112), when no fb_div4 edge comes during a fine count, or when lock is not
declared within 500 cycles of the release. A watchdog in the fb_div4 domain
asserts preset and hold and clears lock when 4 fb_div4 periods pass without a
reference edge.

A band that has locked is retained together with its rate. When the start-up
wait ends at the same rate, as after a power-down, the pump table's code for
that band is loaded and preset and hold are released with no search. A loss
of lock, a watchdog trip, the override or a new search clears the retained
band. A retained band that does not lock within 500 cycles goes back through
the start-up wait to the search, and cal_fail is not set.

The longest lock time from power-up, the row lock_time of section 5, comes at
4.0 GHz at slow. A release on a retained band takes the start-up
wait and the acquisition alone, and a retained band that no longer locks adds
its 500 cycles and a second start-up wait ahead of the search (bench
``logic``, section 16). With the band override on, the sequence
releases the loop straight after the start-up wait and locks in about 3.6 us
at tt (model on the drawn ring's plant file of tt, seed 1). The
bands kept at each rate and corner, the effect and timing of every register
write, the phases of the start-up by rate and corner, the status read in each
phase and the failure cases are given in the PHY mode document
(``doc/phy_modes.rst``, generated by ``make deliverables`` from the loop model
on the drawn ring's plant files and from the logic).

5. Electrical figures by corner
===============================

The rows of the specification are given in the next table at tt, slow and
fast, with the bench that measured each and the form of the ring in it. The
landing check's own table labels every row of the models configuration as
schematic, because only ``signoff/ring.toml`` is of kind analog. The ring in
those benches is nevertheless the C-only extraction of the drawn ring, and
the other blocks are schematics. The loop bench runs the specification's
two-run form at every corner: a settling run of 1.2 us with the transistor
receivers, detector, pump and filter around a behavioural ring and divider
fitted to the extracted ring, and ten reference cycles of the whole transistor
loop started at the locked vctrl with a 200 ps phase error.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - range_low (GHz)
     - at most 2.5
     - 1.833
     - 1.478
     - 2.263
     - bench ring, extracted ring
   * - range_high, range_high_drawn (GHz)
     - at least 4.0
     - 5.584
     - 4.447
     - 6.930
     - bench ring of both configurations, extracted ring
   * - band_overlap (%)
     - at least 20
     - 62.0
     - 63.6
     - 62.8
     - bench ring, extracted ring
   * - bandwidth_low, bandwidth_high (MHz)
     - 2 to 5
     - 3.60, 4.41
     - 3.47, 4.20
     - 3.19, 4.30
     - bench model, model on the extracted ring
   * - phase_margin (deg)
     - at least 55
     - 57.9
     - 57.1
     - 57.3
     - bench model, model on the extracted ring
   * - jitter (ps rms), estimate
     - at most 10
     - 5.50
     - 6.08
     - 5.26
     - bench model, model on the extracted ring
   * - jitter_stretch (ps rms), estimate
     - at most 8, stretch
     - 5.50
     - 6.08
     - 5.26
     - bench model, model on the extracted ring
   * - lock_time (us)
     - at most 8
     - 7.42
     - 7.48
     - 7.33
     - bench model, model on the extracted ring with the V-to-I's start-up
   * - startup_offset (mV), the design's own row
     - at most 2
     - 0.66
     - 0.50
     - 0.96
     - bench model, start-up run, schematic
   * - reference_spur (dBc)
     - at most -32
     - -57.2
     - -57.8
     - -57.1
     - bench pump, schematic, extracted ring in the gain run
   * - static_phase_error over 20 samples (ps)
     - at most 100
     - 11.4 to 54.5
     - 14.2 to 68.3
     - 10.7 to 64.6
     - bench pump, schematic, mismatch
   * - duty_cycle over 20 samples (%)
     - 45 to 55
     - 49.0 to 50.9
     - 49.2 to 51.0
     - 48.9 to 50.8
     - bench buffer, schematic, mismatch
   * - lock_typical, lock_every_corner
     - 1
     - 1, 1
     - 1
     - 1
     - bench loop, both runs, extracted ring
   * - power (mW)
     - at most 16 at tt
     - 14.71
     -
     -
     - bench loop, transistor run, extracted ring
   * - power_stretch (mW)
     - at most 10 at tt, stretch
     - 14.71, missed
     -
     -
     - bench loop, transistor run, extracted ring
   * - model_settling (%)
     - at most 20
     - 8.9
     - 7.8
     - 11.4
     - bench loop, model against the settling run
   * - model_peak (%)
     - at most 20
     - 15.0
     - 7.5
     - 22.8, missed
     - bench loop, model against the settling run
   * - logic_cases, logic_bench, logic_reset
     - at least 6, 0, 0
     - 31, 0, 0
     -
     -
     - bench logic, Icarus around the model on the extracted ring's plant files
   * - flow_violations
     - 0
     - 0
     -
     -
     - bench flow, stock OpenROAD flow
   * - flow_slack_slow, flow_slack_fast (ns)
     - at least 0
     - 0.2535, 0.1065
     -
     -
     - bench flow, routed with the flow's extracted parasitics

The power row is set at tt and 3.5 GHz, and the logic and flow rows have no
analog corner, so their other columns are empty. The figures come from a whole
``signoff run`` of this tree, and the model and loop rows at fast from
``signoff sim`` runs of the same tree, because in that run the model bench at
fast overran its time allowance and the loop's operating point at fast had
not yet its nodeset (design notes, section 44.6). startup_offset is a row of
``signoff/rotor.toml``, not of the specification, and holds vref_f's shortfall
at the start of the search to 2 mV, about 0.1% of the ring's frequency
against the fine count's 0.8% step. model_peak at fast stands in
``signoff/pending`` with its reason (section 14), and the stretch row for
power is printed and gates nothing.

6. Jitter by source
===================

Jitter is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The ring's impulse sensitivity function comes from 20 kicks of
2 fC on stage 1 of the band for 4.0 GHz, at 200 steps a cycle. Its device
noise comes from ``.noise`` at eight bias points of one period, with the
stage's inputs and outputs held at their values from the transient. White
noise takes the rms of the ISF and flicker its mean, and the three stages are
summed as uncorrelated. The V-to-I and bias come from ``.noise`` of the two
tail voltages, device by device, each referred to frequency through the
ring's own gains. One deck steps a current into each tail and into the
V-to-I's bias input and reads the ring's frequency in the band for 4.0 GHz.
The filter, the pump (on for the reset pulse, off for the rest of the cycle),
the receiver and the first stage of the dividers each come from ``.noise`` at
their operating point. The CML dividers and the TSPC are not counted.

The jitter from 100 kHz to 62.5 MHz at 4.0 GHz is given by source in the next
table (bench ``model`` of a whole ``signoff run`` of this tree at tt and slow
and of ``make plant-cases`` at fast, model on the extracted ring and the
schematic blocks, in the band that the search keeps at 4.0 GHz).

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - tt
     - slow
     - fast
   * - band at 4.0 GHz
     - 3
     - 0
     - 7
   * - ring
     - 4.18
     - 5.13
     - 3.78
   * - V-to-I and bias, through the ring's measured gains
     - 3.36
     - 3.05
     - 3.44
   * - V-to-I and bias, through the split's gain
     - 3.40
     - 3.06
     - 3.49
   * - filter
     - 0.73
     - 0.73
     - 0.71
   * - pump
     - 0.97
     - 0.93
     - 1.00
   * - receiver
     - 0.009
     - 0.011
     - 0.007
   * - dividers
     - 0.035
     - 0.062
     - 0.025
   * - total, against 10 (stretch 8)
     - 5.50
     - 6.08
     - 5.26

At the crossings of passives against transistors the total is 5.70 ps at
rc_slow (ring 4.21, V-to-I 3.62) and 5.54 ps at rc_fast (ring 4.56, V-to-I
2.92), from bench ``model`` at the crossings (``make plant-cases``), recomputed
with the product's pump table (model on the extracted ring).

The jitter row and the 8 ps stretch row are met at every corner, and the ring
is the largest share. The V-to-I's bias is filtered at 12 kHz and its
reference at 50 kHz, far below the loop bandwidth. A bypass shorts the
filters from the release of pd until 0.62 to 1.22 us after it, and the
reference's 73 uA into 7.8 kohm settles through it, so that vref_f is within
1 mV of its operating point when the search starts at 1.536 us (row
startup_offset, section 5). Its intermediate mirrors run at four times the input, the steering
tails carry 0.06 V of degeneration, and the output stage carries twice the
current of an earlier landing, because the loop's high-pass leaves V-to-I
noise in full above the loop bandwidth (design notes, section 29). The shares
through the split's gain and through the measured gains agree within 1.4%
with these filters, while the earlier V-to-I gave 7.90 and 6.68 ps at tt.

The same sources on the schematic ring, before the ring was drawn, are given
in the next table (bench ``model``, ``signoff sim`` runs of the netlists of
that landing, model on schematic blocks).

.. list-table::
   :header-rows: 1

   * - Source (ps rms), schematic ring
     - tt
     - slow
     - fast
   * - ring
     - 4.38
     - 5.22
     - 3.80
   * - V-to-I and bias, through the ring's measured gains
     - 3.52
     - 3.36
     - 3.76
   * - V-to-I and bias, through the split's gain
     - 3.52
     - 3.37
     - 3.71
   * - filter
     - 0.78
     - 0.78
     - 0.75
   * - pump
     - 1.06
     - 1.01
     - 1.08
   * - receiver
     - 0.008
     - 0.011
     - 0.007
   * - dividers
     - 0.033
     - 0.059
     - 0.023
   * - total
     - 5.77
     - 6.34
     - 5.50

The phase noise by source at fast is plotted in
``doc/plots/model_phase_noise_fast.png`` (``make model-plots``, from the plant
file of fast under ``rotor/plants/``).

7. Supply pushing
=================

The V-to-I's reference is a bias tap of 73 uA into 7.8 kohm of rppd, behind a
filter of 0.4 Mohm and 8.0 pF (50 kHz), so it follows neither rail. The ring
still follows vdd through the vdd-fed input mirror and fixed shares of the
V-to-I, whose drains move with vdd, and vcc through the steering tails and the
band switches. The budget at 4.0 GHz is at most 0.1 MHz a mV of pushing from
vdd and 0.2 MHz a mV from vcc, at every corner, which holds the jitter from
100 nV/sqrt(Hz) on each rail under 0.45 ps.

The ring bench holds vctrl at the level that puts the band nearest each rate
on it and steps each rail by 5 mV either way. Its pushing on the drawn ring
is given in the next table (bench ``ring``, extracted ring, the landing check
at tt, slow and fast, ``make crossings`` at the crossings).

.. list-table::
   :header-rows: 1

   * - Pushing (MHz a mV)
     - tt
     - slow
     - fast
     - rc_slow
     - rc_fast
     - fast, 125 C, low supplies
     - Budget
   * - vdd, band nearest 3.5 GHz
     - -0.027 (band 5)
     - +0.139 (band 2)
     - -0.043 (band 8)
     -
     -
     -
     -
   * - vcc, band nearest 3.5 GHz
     - -0.054
     - -0.049
     - -0.131
     -
     -
     -
     -
   * - vdd, band nearest 4.0 GHz
     - +0.062 (band 3)
     - +0.395 (band 0), missed
     - -0.051 (band 6)
     - -0.048
     - +0.572, missed
     - +0.177, missed
     - at most 0.1
   * - vcc, band nearest 4.0 GHz
     - -0.030
     - +0.040
     - -0.135
     - -0.104
     - +0.034
     - +0.059
     - at most 0.2

The model takes vdd and vcc as inputs through the pushing that bench
``model`` measures at the vctrl it locks at, in the band it keeps at 4.0 GHz,
and refers supply noise to the output through the loop's error transfer. Its
figures are given in the next table (bench ``model`` of the landing check,
model on the extracted ring). They are not part of the jitter row.

.. list-table::
   :header-rows: 1

   * - Figure at 4.0 GHz
     - tt
     - slow
     - fast
     - Budget
   * - band and vctrl
     - 3, 0.565 V
     - 0, 0.584 V
     - 7, 0.660 V
     -
   * - pushing from vdd (MHz a mV)
     - +0.060
     - +0.388, missed
     - -0.126, missed
     - at most 0.1
   * - pushing from vcc (MHz a mV)
     - -0.031
     - +0.037
     - -0.144
     - at most 0.2
   * - jitter from 100 nV/sqrt(Hz) white on vdd, on vcc (ps rms)
     - 0.23, 0.12
     - 1.51, 0.15
     - 0.49, 0.56
     -
   * - sideband from a 1 mV tone at 10 MHz on vdd (dBc)
     - -49.2
     - -32.9
     - -42.7
     -

The vdd budget is missed at slow, where only band 0 reaches 4.0 GHz and the
vdd-fed shares carry the most current, and at the crossings rc_fast and fast,
125 C and low supplies (design notes, sections 28 and 40). The band switches
alone give -0.19 to -0.24 MHz a mV from vdd in every band with a bit set and
none in band 0, so the V-to-I can't meet the budget at every corner on its own
(scratch runs on the drawn ring). Wider share units and cascoded mirror lines
in the V-to-I were tried and not kept. The best of them, cascodes with 0.08 V
of degeneration on the vdd side, read -0.122, +0.158, -0.203 and +0.066 MHz a
mV at tt, slow, fast and rc_fast (bench ``ring``, extracted ring), which meets
the budget at rc_fast alone. At fast the ring bench's band 6 meets it with
-0.051, while the model's band 7 at a higher vctrl reads -0.126. The vcc
budget is met everywhere. The vdd budget stands in ``signoff/pending``. The
model's rc_slow and rc_fast runs gave 0.19 and 2.11 ps from vdd, 0.40 and 0.12
ps from vcc, and sidebands of -51.0 and -29.6 dBc (bench ``model`` on the
plant files of the crossings).

The pushing of the schematic ring, before the ring was drawn, is given in the
next table (bench ``ring``, ``signoff sim`` runs of the netlists of that
landing, schematic).

.. list-table::
   :header-rows: 1

   * - Pushing (MHz a mV), schematic ring
     - tt
     - slow
     - fast
     - Budget
   * - vdd, band for 3.5 GHz
     - -0.071 (band 6)
     - +0.158 (band 2)
     - -0.131 (band 10)
     -
   * - vcc, band for 3.5 GHz
     - -0.110
     - -0.029
     - -0.184
     -
   * - vdd, band for 4.0 GHz
     - -0.049 (band 4)
     - +0.375 (band 0)
     - -0.085 (band 7)
     - at most 0.1
   * - vcc, band for 4.0 GHz
     - -0.121
     - -0.003
     - -0.194
     - at most 0.2

The model's figures on the schematic ring are given in the next table (bench
``model`` of the same landing, model on schematic blocks).

.. list-table::
   :header-rows: 1

   * - Figure at 4.0 GHz, schematic ring
     - tt
     - slow
     - fast
   * - band and vctrl
     - 4, 0.660 V
     - 0, 0.548 V
     - 7, 0.551 V
   * - pushing from vdd and vcc (MHz a mV)
     - -0.056, -0.137
     - +0.377, -0.008
     - -0.098, -0.207
   * - jitter from 100 nV/sqrt(Hz) white on vdd (ps rms)
     - 0.22
     - 1.49
     - 0.38
   * - jitter from 100 nV/sqrt(Hz) white on vcc (ps rms)
     - 0.54
     - 0.03
     - 0.80
   * - sideband from a 1 mV tone at 10 MHz on vdd (dBc)
     - -49.9
     - -33.3
     - -44.8

8. Crossings
============

The figures of the blocks at the crossings of passives against transistors,
and at the ends of the temperature and supply ranges, are given below. The
table was generated by ``make crossings`` before the V-to-I's present
reference. On the present tree every crossing run but one ran through and
met every row, with the figures of the model's start-up given in design
notes, section 44.4. At slow and -40 C the pump bench solved 19 of its 20
mismatch samples (13.8 to 74.1 ps of static phase error, nominal 24.8 ps),
so ``make crossings`` stops there and the table was not generated again
(``signoff/pending``, crossing-pump-slow-cold).

.. include:: crossings.rst

9. Area
=======

The ring is the only drawn analog block. Its layout (``layout/ring.py``,
``make layout``) is 158.5 by 62.5 um, or 9906 um2. The control logic's area
comes from the stock flow at a core utilization of 70%. Bench ``flow`` gives
1493 cells and 25032 um2 of standard cells in a core of 33356 um2, and the
flow's die is 48079 um2 (bench ``flow`` in a whole ``signoff run`` of the
present logic; design notes, section 43.1).

The other analog blocks are estimated by ``bench/area.py`` (``make area``),
which reads every netlist under ``netlist/`` and sums the drawn area of each
device. A MOS counts its gate area w·l, where w is the total width of its
fingers, and its drain and source areas. cap_cmim, rppd, rsil and rhigh count
w·l. An npn13G2 counts the kit's cell (6.70 by 7.11 um) once for each emitter,
because that cell has one emitter, and a kit standard cell counts its LEF
size. Plain capacitors are the estimated wire loads and count nothing. The sum
of each block is multiplied by the layout factor of its kind, given in the
next table.

==================  ===============================================  ======  ===========================================================
Kind                Blocks                                           Factor  Source
==================  ===============================================  ======  ===========================================================
oscillator and CML  ring, tap load, buffer, CML dividers, converter  5.44    drawn ring, 9906 over its device sum of 1821 um2
logic               receiver, detector, TSPC dividers                1.33    core over cell area of the stock flow, 33356 over 25032 um2
passive             filter                                           1.20    set by hand for MIM and rppd arrays
mixed analog        bias, V-to-I, pump                               3.32    mean of the passive and oscillator factors
==================  ===============================================  ======  ===========================================================

Only the first two factors are calibrated, the first on the drawn ring and the
second on the flow's placement of the control logic. The area of every block
is given in the next table (``make area`` on the netlists of this tree, with
the logic from bench ``flow``).

==========================  =============  ======  ==============  ==========================
Block                       Devices (um2)  Factor  Area (um2)      Source
==========================  =============  ======  ==============  ==========================
ring                        1821                   9906            drawn
tap load                    737            5.44    4011            estimate
output buffer               2266           5.44    12327           estimate
CML dividers, two           3899           5.44    21210           estimate
CML-to-CMOS converter       590            5.44    3208            estimate
bias                        7375           3.32    24483           estimate
V-to-I                      19287          3.32    64026           estimate
pump                        11558          3.32    38369           estimate
filter                      24549          1.20    29458           estimate
receiver                    14             1.33    19              estimate
detector                    352            1.33    469             estimate
TSPC divider by 5 to 8      76             1.33    101             estimate
TSPC divider by 4           127            1.33    169             estimate
analog blocks               72651                  207756          drawn ring and estimates
control logic               25032                  48079           die of the stock flow
total                                              255835
==========================  =============  ======  ==============  ==========================

The total is about 0.256 mm2, and the architecture's core budget of 0.07 mm2
is missed (``signoff/pending``, core-area). MOS capacitors in the V-to-I's and
pump's filters would take about 0.027 mm2 more off the estimate, and were
measured at the three corners but not taken (design notes, section 43). The devices alone sum to 0.073 mm2 before the logic, with no layout
factor, and the filter's capacitors take 0.025 mm2 of that. Most of the rest
of the analog area is MIM and rppd in the V-to-I's and pump's filters and the
bias core's 136 npn13G2 emitters. The estimate rests mostly on the factor of
the mixed kind, which carries 127000 um2, and a factor of 1.2 there would
lower the total by about 81000 um2.

10. Power by block
==================

The supply power of each block is measured in the loop bench's transistor
run, split by block. ``bench/power.py`` (``make power CORNER=...`` after
``make loop``) rebuilds ``netlist/pll.sp`` with the vdd and vcc pins of every
block on a source of its own, starts it from the loop bench's operating point
with the same band, pump code, modulus and locked vctrl, holds the detector
reset for the first 4 ns with the reference running, and averages each source
over 8 to 40 ns (four reference cycles and one fb_div4 period). A current that
passes from one block to another, such as a bias output, is counted in the
block whose supply delivers it. The figures are given in the next table
(``bench/power.py`` on the loop folders of the runs of section 5, extracted
ring, schematic blocks, one ngspice run a corner on one thread, 327, 337 and
447 CPU seconds at tt, slow and fast). The bias includes the V-to-I's
reference current of 73 uA at tt.

============================  ======  ========  ========  ========
Block (power, mW)             Supply  tt        slow      fast
============================  ======  ========  ========  ========
ring                          vcc     4.21      3.44      5.30
output buffer                 vcc     3.15      2.59      3.89
first CML divider             vcc     2.10      1.72      2.62
second CML divider            vcc     2.11      1.72      2.64
tap load                      vcc     0.75      0.63      0.92
V-to-I                        vdd     0.75      0.62      0.93
V-to-I                        vcc     0.48      0.39      0.59
CML-to-CMOS converter         vdd     0.40      0.26      0.67
pump                          vdd     0.26      0.22      0.28
bias                          vdd     0.26      0.23      0.31
TSPC divider by 5 to 8        vdd     0.14      0.12      0.16
detector                      vdd     0.08      0.07      0.09
receiver                      vdd     0.012     0.011     0.014
TSPC divider by 4             vdd     0.011     0.010     0.013
all blocks on vdd             vdd     1.92      1.54      2.47
all blocks on vcc             vcc     12.80     10.49     15.96
all blocks                            14.71     12.03     18.43
loop bench, transistor run            14.71     12.03     18.43
============================  ======  ========  ========  ========

The output buffer draws 0.004 mW from vdd, and the converter no measurable
power from vcc, which the rows above leave out. The filter has no supply.

The sum agrees with the loop bench's transistor run within 0.01 mW at every
corner. The loop bench averages its last two reference cycles, and its deck
carries a second receiver of about 0.01 mW that measures the receiver's
delay, while the power run averages four cycles from 8 ns and carries no such
probe. The ring and the output buffer also have figures of their own benches.
The ring bench's mean ring current over its band and vctrl sweep (2.803, 2.404
and 3.368 mA) gives 4.20, 3.43 and 5.30 mW, within 0.3% of the power run. The
buffer bench's 20 mismatch samples at 2.5 and 4.0 GHz draw 2.05 to 2.39, 1.79
to 2.02 and 2.41 to 2.87 mA from vcc, and the power run's 2.10, 1.82 and
2.47 mA lie inside those spreads. No other block has a supply figure in the
landing check's outputs.

The control logic is not in the transistor loop. The stock flow reports
2.21 mW at slow and 3.39 mW at fast at its default switching activity with
fb_div4 at its constrained 98.8 MHz (bench ``flow``, the run of section 9),
and has no typical corner. These are upper estimates, because fb_div4 runs at
31.25 MHz in lock and the activity was not taken from a simulation of the
logic. Added to the loop they would bring the IP to about 14.2 mW at slow and
21.8 mW at fast.
The power row holds the transistor loop alone at tt, as the specification
sets it, and no run gives the logic's share at tt.

11. Oscillator
==============

The ring bench sweeps every band at five vctrl points from 0.30 to 0.84 V.
The drawn ring's figures are given in sections 5 and 18. The figures of the
schematic ring, before the ring was drawn, are given in the next table (bench
``ring``, ``signoff sim`` runs of the netlists of that landing, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - lowest frequency (GHz)
     - 1.911
     - 1.531
     - 2.378
     - at most 2.5
   * - highest frequency (GHz)
     - 5.793
     - 4.537
     - 7.314
     - at least 4.0
   * - least band overlap (%)
     - 68.1
     - 69.4
     - 68.9
     - at least 20
   * - K_VCO/f (1/V)
     - 0.40 to 0.48
     - 0.38 to 0.46
     - 0.42 to 0.51
     -
   * - single-ended swing, 0.30 to 0.84 V (mV)
     - 174 to 213
     - 141 to 194
     - 198 to 234
     - 120 to 260
   * - least HBT collector-base margin (V)
     - 0.074
     - 0.095
     - 0.048
     - at least 0
   * - largest lv MOS voltage (V)
     - 1.210
     - 1.151
     - 1.271
     - at most 1.32
   * - ring current (mA)
     - 2.79
     - 2.40
     - 3.35
     -
   * - band and vctrl for 3.5 GHz
     - 6, 0.628 V
     - 2, 0.577 V
     - 10, 0.622 V
     -

Every tail derives from one bias, a delta-V_BE core of npn13G2 pairs (eight
instances a side, ratio 8) on an rsil resistor, so each swing is a ratio of
resistors times a nearly flat current. The pump takes three quarters of its
current from a branch on rppd and a quarter from the core, which keeps
I_CP·R·K_VCO/f at 3.5 GHz within 4.1% over the three corners. The bias's
figures at the corners and crossings are given in the next table (benches
``ring``, ``cml`` and ``buffer``, schematic, no mismatch samples, all with
the first V-to-I, which moves K_VCO/f by 1.4 to 1.7% and the swing by 2 mV or
less against the V-to-I of section 6). The ring at tt, slow, fast and slow
-40 C was run with the released pump and bias; the ring at fast, 125 C and
low supplies and every cml and buffer figure come from the runs made when
the bias was built, on the same blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, low supplies
   * - ring current (mA)
     - 2.80
     - 2.40
     - 3.37
     - 2.12
     - 3.37
   * - ring swing, 0.30 to 0.84 V (mV)
     - 176 to 214
     - 143 to 193
     - 200 to 239
     - 134 to 178
     - 184 to 231
   * - ring swing at vctrl of 0 V and vdd (mV)
     - 143 to 225
     - 103 to 203
     - 166 to 254
     - 118 to 188
     - 145 to 241
   * - ib_pump (uA)
     - 18.8
     - 19.3
     - 18.9
     - 14.2
     - 25.1
   * - I_CP·R·K_VCO/f at 3.5 GHz
     - 0.0869
     - 0.0905
     - 0.0892
     - 0.0839
     - 0.0950
   * - CML divider current (mA)
     - 1.41
     - 1.22
     - 1.66
     - 1.04
     - 1.77
   * - CML divider swing (mV)
     - 171 to 185
     - 137 to 160
     - 187 to 209
     - 139 to 152
     - 181 to 205
   * - output buffer current (mA)
     - 2.24
     - 1.92
     - 2.65
     - 1.73
     - 2.73

The ring and CML swings stay within 120 to 260 mV over the operating range of
vctrl at every corner and crossing. At the ends of vctrl, where only a stuck
pump leaves it, the ring swing falls to 103 mV at slow and the ring keeps
running. The loop bench's power at tt rose from 12.86 to 13.63 mW with this
bias (design notes, 14.12).

The ring must keep running at the ends of vctrl, because the watchdog relies
on fb_div4 while a stuck dn drains the filter to 0 V. The ring bench also runs
the end bands and the band nearest each rate at vctrl of 0 V and vdd. The
frequencies there are given in the next table (bench ``ring`` with the first
V-to-I, the runs of the bias table above, read from their end-point
waveforms). Every band runs at both
ends at every corner, and the model's plant takes its band curves from 0 V to
vdd.

.. list-table::
   :header-rows: 1

   * - Figure (GHz)
     - tt
     - slow
     - fast
   * - band 0 at 0 V and at vdd
     - 4.157, 6.537
     - 3.362, 5.067
     - 5.120, 8.432
   * - band for 3.5 GHz at 0 V and at vdd
     - 2.656, 4.527 (band 6)
     - 2.874, 4.497 (band 2)
     - 2.708, 4.986 (band 9)
   * - band 15 at 0 V and at vdd
     - 1.684, 2.949
     - 1.397, 2.334
     - 2.052, 3.829

The tuning curves of the drawn ring at tt are plotted in
``doc/plots/ring_tuning_tt.png`` (section 18). The
ring at the temperature limits and at the crossings is described in
``doc/ring_temperature.rst``, from runs with the first bias, whose swing
fell to 77 mV at slow process and -40 C.

12. Dividers and output buffer
==============================

The divider chain bench drives the tap amplifier, both CML dividers, the
converter and the TSPC divider by 5. The chain must count at every frequency
that any band reaches at the same corner or crossing, so the deck first runs
its own ring at band 15 with vctrl at 0 V and at band 0 with vctrl at vdd, and
then drives the chain at those two frequencies and at 2.5 and 4.0 GHz. The
figures are given in the next table (``make cml CORNER=...``, schematic,
nominal runs; the bench feeds no row, so CI does not run it).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow, -40 C
   * - driven from and to (GHz)
     - 1.636 to 6.312
     - 1.636 to 6.577
     - 1.907 to 7.930
     - 1.274 to 6.619
   * - divides at both ends, 2.5 and 4.0 GHz
     - yes
     - yes
     - yes
     - yes
   * - delay at 4 GHz, ring tap to converter output (ps)
     - 349
     - 463
     - 258
     - 640
   * - current, first and second divider (mA)
     - 1.42, 1.43
     - 1.59, 1.62
     - 1.38, 1.38
     - 0.81, 0.81
   * - converter current (mA)
     - 0.34
     - 0.23
     - 0.53
     - 0.11
   * - least HBT collector-base margin (V)
     - 0.116
     - 0.067
     - 0.138
     - 0.193
   * - largest lv MOS voltage (V)
     - 1.255
     - 1.196
     - 1.311
     - 1.189

At slow, and at slow and -40 C, the deck's own ring reaches 6.58 and 6.62 GHz
at its top, above the 5.11 GHz of the ring bench at slow. The cause of the
difference has not been found. The chain divides at those higher frequencies,
so it covers the ring's whole reach at every corner and at the cold crossing,
and the earlier miss at a fixed 7.3 GHz is no longer a pending row.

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
4.0 GHz with 100 fF a side, with 20 mismatch samples at each corner. Its duty
cycle is the row duty_cycle of section 5, and its other figures over the 20
samples are given in the next table (bench ``buffer`` of the landing check,
schematic).

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples
     - tt
     - slow
     - fast
   * - output swing (mV)
     - 283 to 339
     - 253 to 299
     - 307 to 375
   * - bypass follows ref_clk
     - yes
     - yes
     - yes
   * - bypass swing (mV)
     - 187 to 219
     - 181 to 206
     - 197 to 234
   * - bypass delay (ps)
     - 170 to 183
     - 202 to 218
     - 142 to 152
   * - buffer current from vcc (mA)
     - 2.05 to 2.39
     - 1.79 to 2.02
     - 2.41 to 2.87

The first run of the bench, on the first bias, read an output swing of 280 to
322, 345 to 384 and 237 to 283 mV and a buffer current of 2.00 to 2.25, 2.30
to 2.49 and 1.90 to 2.20 mA at tt, slow and fast.

13. Detector and pump
=====================

Both sources of the pump run into a dump node (rep) between pulses, and a
one-stage complementary buffer holds rep on out, so the sources see the same
voltage whichever way they are steered. Through that buffer's output of 4 to
7 kohm the sources' rest-current difference moved rep by several mV, at about
5 ps of static phase error a millivolt. A slow two-stage trim path beside it
holds rep within about 2 mV of out at rest. It reads rep and out through equal
100 kohm and 0.5 pF filters and drives rep with 5 uA, compensated by 8 pF, so
it leaves the charge of each pulse to the fast path (design notes, section
21). The trim path costs about 45 uA from vdd and 5700 um2 of MIM capacitor.

The pump bench drives the detector and pump from kit inverters at 125 MHz with
fb offset by a set of small delays, holds out at 0.30, 0.57 and 0.84 V and
integrates the net charge a cycle. The detector is held reset through the
operating point and the first nanosecond, as the logic holds it at start-up.
The static phase error is the zero of a line through the net charge of the
cycles at -50 and +50 ps. The spur run measures K_VCO on the transistor ring
at the band nearest 3.5 GHz and takes the ripple of vctrl on the real filter.
The nominal figures are given in the next table (bench ``pump``, schematic,
nominal run of ``signoff sim ... pump --samples 20`` at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - static phase error at 0.30, 0.57, 0.84 V (ps)
     - 0.2, 11.3, -15.0
     - 19.4, 32.8, 7.2
     - -11.7, -7.4, -32.4
     - magnitude at most 100
   * - reference spur at 3.5 GHz (dBc)
     - -57.0
     - -57.3
     - -56.9
     - at most -32
   * - reset pulse (ps)
     - 350
     - 496
     - 254
     -
   * - pulse-current mismatch at 0.57 V (%)
     - -0.86
     - 3.61
     - -2.93
     -
   * - largest pulse-current mismatch over vctrl (%)
     - 1.78
     - 4.08
     - 2.93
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
     - 11.4 to 54.2
     - 14.2 to 68.3
     - 10.7 to 64.6
     - at most 100
   * - sigma of the static phase error (ps)
     - 10.7
     - 14.4
     - 14.1
     -
   * - pulse-current mismatch at 0.57 V, sigma (%)
     - 1.60
     - 1.45
     - 2.01
     -

The row static_phase_error is met in every sample at every corner, and every
sample is within the design budget of 70 ps. The samples were drawn again
when the bias gained the reference's tap, and the last landing's draw had
three samples at slow over 70 ps (82.3, 73.6 and 71.6 ps). The nominal budget
of 25 ps is missed at slow, where the error at 0.57 V is 32.8 ps, and at
fast, where it is -32.4 ps at 0.84 V. About
half of the remaining spread is the delay mismatch of the detector's kit
flip-flops (design notes, sections 18.2 and 22). The budget stands in
``signoff/pending``.

The pump bench was also run once at the two crossings, with
``signoff sim ... pump --corner slow --at temp=-40`` and ``--corner fast --at
temp=125 --at vdd=1.14 --at vcc=1.425`` (nominal runs, no samples).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 125 C, low supplies
   * - static phase error at 0.30, 0.57, 0.84 V (ps)
     - 0.2, 24.8, -17.0
     - 9.6, 2.9, -1.7
   * - reference spur (dBc)
     - -52.2
     - -57.8
   * - reset pulse (ps)
     - 478
     - 328
   * - largest lv MOS voltage (V)
     - 1.199
     - 1.179
   * - phase window reads lead and lag
     - yes
     - yes

14. Closed loop
===============

The loop bench finds the band nearest 3.5 GHz at vctrl = vdd/2 with the
transistor ring and its real tap loads, then the vctrl that gives 3.5 GHz in
that band. The whole transistor loop needs about 27 ms a time point, so every
corner runs the specification's two-run form. The settling run puts the
transistor receivers, detector, pump and filter around a behavioural ring and
divider fitted to the transistor ring at that corner, with the pump's bias
current held at the value the bias gives it there. Both detector
inputs pass identical receivers driven through 50 ohm with the same 200 ps
edges, the detector is held until 2 ns, and the run lasts 1.2 us after a
200 ps phase error. The transistor run is the whole loop on transistors. It
starts from a plain operating point's node voltages with vctrl at its locked
value, holds the detector with hold alone (preset low) over three fb edges,
releases hold half an fb period before the next fb edge and places the
reference 200 ps after it, then runs ten reference cycles. ``locked`` is 1
when the settling run holds every fb edge of its last 32 reference cycles
within 50 ps with no slip, and the transistor run starts with vctrl within
2 mV of its locked value, pairs every edge and corrects in the right
direction. Power is taken over the last cycles of the transistor run. The
same bench then measures the blocks that the model's step needs at that
corner and runs the model's 200 ps step from the same start. The settling
time is to within 20 ps of the final error, and the peak is the overshoot
beyond the final error. The figures of the loop on the schematic ring, before
the ring was drawn, are given in the next table (bench ``loop``, ``signoff sim
signoff/rotor.toml loop --corner C --samples 0`` on the netlists of that
landing, schematic). The loop on the drawn ring is given in sections 5 and
18.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - band, pump code and vctrl for 3.5 GHz
     - search
     - 6, 9, 0.635 V
     - 2, 8, 0.583 V
     - 10, 9, 0.633 V
   * - K_VCO at the lock point (GHz/V)
     - search
     - 1.61
     - 1.44
     - 1.76
   * - locked
     - both
     - 1
     - 1
     - 1
   * - final phase error, fb minus ref (ps)
     - settling
     - -8.0
     - +15.2
     - -21.7
   * - drift of the error over the last 32 cycles (ps)
     - settling
     - -1.5
     - -0.1
     - -0.6
   * - receiver skew between the two inputs (ps)
     - settling
     - 0.71
     - 0.25
     - -0.09
   * - settling time to within 20 ps of the final error (ns)
     - settling
     - 349
     - 373
     - 327
   * - overshoot beyond the final error (ps)
     - settling
     - 33.8
     - 33.7
     - 35.3
   * - vctrl at the first reference edge against locked (mV)
     - transistor
     - +0.002
     - +0.011
     - -0.026
   * - fb edges under hold before the release
     - transistor
     - 3
     - 3
     - 3
   * - phase error after ten cycles, from about -199 ps (ps)
     - transistor
     - -54.7
     - -57.0
     - -62.8
   * - vctrl change over ten cycles (mV)
     - transistor
     - -3.64
     - -4.70
     - -2.94
   * - power from vdd and vcc (mW)
     - transistor
     - 14.75
     - 12.06
     - 18.58
   * - model settling time (ns)
     - model
     - 304
     - 368
     - 304
   * - model overshoot beyond its final error (ps)
     - model
     - 28.2
     - 31.3
     - 28.0
   * - model phase margin at the loop's band, with and without the trim state (deg)
     - model
     - 58.1, 58.1
     - 58.1, 58.1
     - 58.7, 58.9
   * - settling time, model against settling run (%)
     - both
     - 13.6
     - 2.1
     - 7.3
   * - overshoot, model against settling run (%)
     - both
     - 16.8
     - 7.2
     - 20.6
   * - CPU time of the bench (minutes)
     - all
     - 15.2
     - 15.2
     - 17.7

The loop locks at every corner in the two-run form, so the rows lock_typical
and lock_every_corner are met. Both runs and the model's step drive the pump
table's code for the band that the search keeps, 9 for band 6 at tt, 8 for
band 2 at slow and 9 for band 10 at fast, as the logic loads it. The model
agrees with the settling run within 13.6% on the settling time at every
corner, so the row model_settling is met. On the overshoot it agrees within
16.8% at tt and 7.2% at slow, and at fast it overshoots by 28.0 ps where the
settling run overshoots by 35.3 ps, 20.6% apart, so the row model_peak is
missed at fast and stands in ``signoff/pending``. The last landing met it at
fast with 18.2%, from a trim state whose fit followed the simulator's step
scatter (design notes, section 31). The model's ring takes the search's local
gain in the step, as the settling run's ring does. The settling run keeps
its behavioural ring and dividers at a 20 ps step cap, and its divider acts
as a loop delay of 4 ns where the transistor chain has 0.69 ns at tt. With
that delay in the model, the model follows the settling run within 1.2 ps
over its first 100 ns (design notes, 23.6 and 27.3). The figures above come
from ``signoff sim`` runs of the released decks, and the CPU times were taken
with other benches running on the machine.

The search reads each ring run from a plain operating point with a short
current kick, and stops within 0.03% of 3.5 GHz. It read the ring from an
``.ic`` on the taps before, which started the bias core off its running value
while the V-to-I's filtered mirrors take about 150 ns to follow. It then
found a vctrl 3 mV too high, the transistor run started about 5 MHz fast and
left -113.5, -116.1 and -108.2 ps of the step (design notes, section 20).
The power at tt is 14.75 mW, of which the pump's trim path takes about
0.05 mW and the V-to-I 0.7 mW more than in the last landing.

The whole transistor loop was run once at tt for 0.6 us at 50 points a ring
cycle outside CI, with the drawn ring extracted, the repaired pump and the
product's pump table (bench ``loop_full``, ``make plots``, 32.7 CPU minutes).
It kept band 5 with code 9 and locked, with every fb edge of its last 32
reference cycles within 22.9 ps. From a 200 ps step it overshot by 23.0 ps
and came within 20 ps of its final error of +9.7 ps in 270 ns, still drifting
by -16.3 ps over those 32 cycles as the pump's trim path settles, and drew
14.64 mW. The lock transient is plotted in ``doc/plots/lock_transient_tt.png``.
That run was made before the V-to-I's present reference (design notes,
section 44) and was not made again.
The run before the pump repair, on the schematic ring, had settled in 93.3 ns
with 19.5 ps of overshoot.

15. Loop model
==============

The package ``rotor`` is an edge-by-edge model of the loop. Between edges the
filter and the ring phase advance in closed form. It holds the detector with
its reset pulse and dead zone, the up and down pump currents against vctrl,
the V-to-I pole, the ring from its measured band curves, the dividers with
their delay, the pump's edge jitter T_ref/K_P sqrt(var(i_out)/2), and the
same search and lock sequence as the logic with the same constants. The
filter is fitted from the admittance at out with the pump attached and at
rest, so the pump's own branch on out (the slow path's input filter and its
gates) is a state of the model, and the pump's slow trim path is a
second-order state whose gain, natural frequency and damping are fitted to
the charge of every balanced cycle after a one-sided drive of 200 ps in a
trim run at the corner, at a 50 ps time step (design notes, section 31). Each band curve is
splined against the V-to-I's output split, which a DC sweep in the same deck
reads, because a spline in vctrl carried the split's bend near 0.8 vdd into
the lock region as a slope up to 9% high (design notes, sections 26 and 27).
Bench
``model`` measures every one of these on the transistor blocks at its corner,
writes them to ``parameters.json`` in its run folder and runs the model. The
linear loop adds the detector's T_ref/2 lag and the V-to-I pole, and the
bandwidth is the closed-loop -3 dB bandwidth from reference phase to output
phase. Bandwidth and phase margin are taken over every rate and every band
that the search can keep there, with the pump table below. Lock time runs
from the release of power-down with the filter discharged, and ends at the
later of the phase settling within 50 ps of its final value and the lock
flag. After the lock flag the run goes on in blocks of 64 cycles until the
mean phase error and the mean vctrl of two blocks in a row agree within 1 ps
and 50 uV, and the final value is the mean of the last block, so a phase that
still follows a drift is not read as settled. A run still drifting 25 us
after the release counts as unsettled. From the release the plant runs the
ring as if vctrl were higher by the V-to-I's start-up offset, vref_f's
shortfall against its operating point, which bench ``model`` measures at its
corner in a power-up run of the bias, V-to-I, pump and filter loaded by the
ring's three stages (section 5, row startup_offset). The model's rows on the
drawn ring are given in section 5.

The model is split by part into ``rotor/parameters.py`` (block parameters),
``plant.py``, ``linear.py``, ``noise.py``, ``sequencer.py`` and
``figures.py``, and it installs with pip together with the plant files of
every corner under ``rotor/plants/``. It takes its matrix exponential from
``scipy.linalg.expm``, its band-curve splines from
``scipy.interpolate.CubicSpline`` and three root searches from
``scipy.optimize.brentq`` in place of the hand-written forms. Bench ``model``
at tt printed the same 118 figures before and after that change, in 8.6 CPU
minutes against 9.0 before (``signoff sim``, model on the extracted ring,
design notes, 41.1).

The PHY team's example cocotb bench (``examples/phy_bench``) drives the logic
through ``ROTOR_RTL`` around the installed package alone, and ``make test``
runs it from a clean install in a fresh venv (``examples/clean_install.py``).
At the four rates at tt the logic locks 6.27 to 6.40 us after the release of
pd, where the model's own sequence locks at 7.27 to 7.42 us. The model's
sequence waits for two count windows that start at the release, while the
logic's first running count is ready about one window after it, so the
model's lock time is about 1 us longer than the logic's (example bench,
Icarus, plant file of tt, design notes, 41.3).

The model's figures on the schematic ring, before the ring was drawn, are
given in the next table (bench ``model``, ``signoff sim signoff/rotor.toml
model --corner C --samples 0``, model on schematic blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - closed-loop bandwidth, least and greatest (MHz)
     - 3.28, 4.56
     - 3.53, 4.24
     - 3.31, 4.33
     - 2 to 5
   * - least phase margin, with and without the trim state (deg)
     - 57.8, 57.9
     - 57.0, 57.0
     - 58.1, 58.9
     - at least 55
   * - lock time from power-up, worst rate (us)
     - 7.33
     - 7.42
     - 7.35
     - at most 8
   * - band kept at 2.5, 3.0, 3.5, 4.0 GHz
     - 12, 8, 6, 4
     - 7, 4, 2, 0
     - 15, 13, 10, 7
     -
   * - K_VCO at the 3.5 GHz lock point, curve and two points 8 mV apart (GHz/V)
     - 1.606, 1.604
     - 1.423, 1.431
     - 1.728, 1.737
     -
   * - pump gain at code 8, settled cycles (uA)
     - 28.7
     - 28.9
     - 29.4
     -
   * - reset pulse (ps)
     - 553
     - 782
     - 401
     -
   * - divider delay (ps)
     - 693
     - 977
     - 496
     -
   * - V-to-I pole, single pole of the same phase lag at 100 MHz (MHz)
     - 656
     - 502
     - 815
     -
   * - filter at out with the pump at rest: R, C1, C2
     - 10.00 kohm, 35.07 pF, 2.02 pF
     - 11.21 kohm, 38.59 pF, 2.25 pF
     - 8.93 kohm, 31.57 pF, 1.80 pF
     -
   * - pump branch on out: R, C, misfit of the fit
     - 143 kohm, 0.53 pF, 3.8%
     - 155 kohm, 0.65 pF, 3.0%
     - 126 kohm, 0.46 pF, 4.0%
     -
   * - trim path: gain, natural frequency, damping
     - 0.019, 1.35 MHz, 0.20
     - 0.029, 0.89 MHz, 0.10
     - 0.016, 1.78 MHz, 0.15
     -
   * - CPU time of the bench (minutes)
     - 6.9
     - 6.8
     - 7.9
     -

The pump table holds one code a band and is the same at every corner. It is
the register's reset value in the logic. The table below is the one chosen on
the schematic ring; the product's table, chosen on the drawn ring at the
three corners and both crossings, is given in section 18. For each band it is the highest code
that keeps every band the search can keep within 2.2 to 4.6 MHz and 57 deg at
all three corners at once (``make pump-table``). It is given in the next
table. It was chosen again from the plant cases of the V-to-I with filtered
bias and reference, because the table before it left 55.6 deg in band 1 at
4.0 GHz and slow.

.. list-table::
   :header-rows: 1

   * - Band
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - Code
     - 9
     - 8
     - 8
     - 10
     - 8
     - 7
     - 9
     - 8
     - 7
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9

The model's lock from power-up at tt is plotted in
``doc/plots/model_lock_tt.png`` (``make model-plots``, from the plant file of
tt under ``rotor/plants/``). The jitter by source is given in section 6.

A band kept at one temperature end must hold lock at the other. ``make
temperature-hold`` measures the band curves of each process corner at -40 and
125 C and runs the model locked at 4.0 GHz through a ramp from -40 to 125 C
and back. On the released blocks, plant cases and pump table it held lock
with no loss and no relock at every corner, on bands 4 (tt), 2 (slow) and 7
(fast), with vctrl between 0.556 and 0.828 V at tt, 0.584 and 0.853 V at slow
and 0.551 and 0.776 V at fast (``make temperature-hold``, model on schematic
band curves). The pump's static and spur runs were repeated once at the
highest vctrl of the hold at each corner (``make pump-hold``, bench ``pump``,
nominal, the static runs with vhold and the ripple run starting from vstart at
that level). The spur is read with the gain of the band nearest 3.5 GHz at
that vctrl, and every figure is within the rows.

The table gives the pump at the hold's highest vctrl.

======  =======  ==============  ==============  =========  ===========
Corner  vctrl    Static error    Spur            Band       K_VCO
======  =======  ==============  ==============  =========  ===========
tt      0.828 V  -15.2 ps        -53.7 dBc       8          2.02 GHz/V
slow    0.853 V  7.2 ps          -50.7 dBc       4          2.31 GHz/V
fast    0.776 V  -34.0 ps        -56.6 dBc       12         1.73 GHz/V
======  =======  ==============  ==============  =========  ===========

The static error at fast and 0.776 V misses the pump's design budget of 25 ps
nominal, as at 0.84 V, and stands with it in ``signoff/pending``.

16. Control logic
=================

``rtl/rotor_ctrl.sv`` and its modules hold the start-up sequencer, the band
search, lock and loss-of-lock detection, the watchdog and the registers. All
flops are on ref_clk or fb_div4. The fb_div4 edge count crosses into the
reference domain as a Gray count through two flip-flops, in_window through a
two-flop synchroniser, and a Gray count of ref_clk edges crosses into the
fb_div4 domain for the watchdog. The fb_div4 domain takes its reset from a
two-flop reset synchroniser on fb_div4. rst_n clears it at once, and the
domain's 23 flip-flops leave reset on the second fb_div4 edge after the
release, so they stay in reset while fb_div4 is stopped. Verilator's lint and
Yosys (``read_slang``, ``synth``) read it with no warning once the waivers of
``rtl/lint.rst`` are applied (``make lint``, also run by the tests). Its
ports, registers and sequence are given in sections 2 to 4.

The cocotb bench (``bench/logic.py``, run in Icarus) drives the logic with the
loop model as its plant, from the plant files of tt, slow and fast under
``rotor/plants/``, which ``make plant-cases`` writes. Its cases are given in
the next table. Every case also checks that the watchdog never trips while
the reference runs, and that the modulus changes only while preset, hold and
code 0 are applied. A separate reset test checks that no output is unknown
after reset and that the fb_div4 domain is released on the second fb_div4
edge. Bench ``logic`` (``signoff sim``) gave 31 cases with the reset test, 0
failures and 0 unknown outputs in 0.84 CPU minutes, and the same on the merged
tree in 0.65 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - power_up_CORNER_rateR, 12 cases
     - lock from power-up at each rate on each corner's parameters
   * - unreachable_slow, unreachable_fast
     - a rate that no band reaches ends in cal_fail, never in lock
   * - band_override, override_fast_fb
     - override on and off, and fb 0.7% fast under override never locks
   * - rate_change
     - a rate write while locked restarts the sequence cleanly
   * - power_down
     - a power-down while locked releases on the retained band at the same
       rate, with no search
   * - power_down_rate_change
     - a rate written in power-down runs the search at the new rate
   * - power_down_band_lost
     - a retained band that no longer locks falls back to the search after
       500 cycles
   * - reference_lost
     - lock cleared, loss_of_lock set, preset and hold asserted
   * - drift_loss
     - a band drifted out of reach restarts the search after the start-up
       wait, loss_of_lock kept
   * - far_loss_slow_rate0_top, far_loss_slow_rate1_top,
       far_loss_fast_rate2_bottom
     - lock lost with vctrl where the pump's weaker side falls to half the
       other (1.080 V at slow, 0.043 V at fast) relocks after the start-up
       wait on the band that a power-up search keeps
   * - slow_end_band
     - the slower band of the last pair at slow and 4.0 GHz gets its count
   * - registers_from_reset
     - the write of pd 0 starts the IP through the receiver's clock
   * - stalled_divider
     - no fb_div4 ends the search in cal_fail
   * - bypass
     - bypass reaches the output and does not restart the sequence
   * - coincident_edges
     - fb_div4 edges on reference edges, with changing bits sampled at random

At tt and 3.0 GHz, power_down keeps band 7 before and after the power-down and
locks 329 cycles (2.63 us) after pd is written 0, against 811 cycles (6.49 us)
with the logic from before the band was retained, which searched again (lock
cycles from a scratch copy of the case that prints them, design notes, 37.2,
on the present plant files). power_down_band_lost runs the ring 5%
faster than the target at the bottom of the pump's reach in the band that
locked, and locks after 1484 cycles (11.87 us) in band 13. That is past the
8 us budget only because a band that had locked no longer reaches the rate,
and its ring moved by 29%, beyond the temperature hold that a kept band must
meet.

The fault ``tests/faults/logic_sync_binary.patch`` feeds the synchroniser with
the binary count. The bench fails with the logic fault applied (27 failed
checks), which the landing check's faults check runs. The row logic_bench and
the logic fault are met.

The control logic goes through the kit's stock OpenROAD flow on ihp-sg13g2
(``flow/run.sh``, bench ``flow``, ``make flow``), timed at the kit's slow and
fast Liberty corners with a 5% derate. ref_clk is constrained at 8 ns and
fb_div4 at 10.12 ns, its fastest period during the band search (the drawn
ring's top band at fast over N = 20 and 4). The Gray counts into the
synchronisers carry an 8 ns max delay, and the other crossings of the two
domains are false paths. rst_n reaches the fb_div4 domain through its reset
synchroniser alone. Only the paths from rst_n to the synchroniser's own two
flops are false, and the release from the synchroniser to the domain is
timed as recovery and removal on fb_div4 (design notes, 36.2).

The flow's rows are given in section 5, its area in section 9 and its power in
section 10. Its other figures are given in the next table (routed layout with
the flow's extracted parasitics). The setup slack comes from the flow's slack
report of the same run, which the bench does not print, the flip-flop count
from its netlist, and the recovery and removal slacks from a scratch OpenSTA
report on the routed layout at 40% of the logic before band 8's reset code
changed. The design's floorplan is 70%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack at slow and at fast (ns)
     - 2.462 and 3.877, where the rows take the hold slack
   * - recovery and removal slack at slow (ns)
     - 8.40 and 0.56
   * - recovery and removal slack at fast (ns)
     - 9.45 and 0.22
   * - flip-flops
     - 214 of the 1493 cells
   * - CPU time
     - 14.7 minutes at 70%, one thread, in the landing check of section 17

The flow's GDS has not been through the kit's
DRC or LVS, and the flow's own LVS is not used.

17. Verification time
=====================

Every run of a bench prints its own CPU time, and the landing check prints
them by bench and corner (``bench/cpu_time.py``). A deck copies the stat line
of its own ngspice process at its end, and its post script prints the user
and system time from it with its own (``cpu_seconds``), because ngspice
reports only elapsed time. The command benches print the user time of their
simulations (``cpu_minutes``). The budget is 30 minutes on 8 cores and 180
CPU minutes for the whole check, at most 150 of them for the models
configuration, so that it also finishes on two cores. The landing check also
runs ``make test``, whose example bench from a clean install (section 15)
adds 25 to 28 CPU seconds with an empty pip cache, about half of it for the
venv and pip's download.

The first clean-clone landing check of the drawn ring with the pump fault at
tt alone took the CPU minutes of the next table (``bash .ci/run`` with an empty
HOME, 27.3 minutes on eight cores, 145.9 CPU minutes in all against 180). The
pump fault runs bench ``model`` at tt alone on the faulted copy and on a clean
one, because the check before it ran the fault at all three corners and took
159.9 CPU minutes by bench (design notes, 35.4).

=============================  =====  =====  =====  =====
Bench                          tt     slow   fast   Total
=============================  =====  =====  =====  =====
ring                           4.6    5.1    6.0    15.7
buffer, 20 samples a corner    1.3    1.4    1.3    3.9
pump, 20 samples a corner      9.1    9.0    9.5    27.7
model                          8.0    7.8    10.6   26.4
loop                           15.2   15.9   18.2   49.2
logic                          0.7                  0.7
flow                                                3.8
pump fault, faulted and clean                       15.5
logic fault                                         0.7
drawn ring's configuration                          0.2
=============================  =====  =====  =====  =====

The landing check before the V-to-I's present reference printed the CPU minutes of the next
table (``bench/cpu_time.py`` on its output folders of both configurations),
144.7 CPU minutes for the benches in all.

=============================  =====  =====  =====  =====
Bench                          tt     slow   fast   Total
=============================  =====  =====  =====  =====
ring                           4.6    4.9    5.9    15.3
buffer, 20 samples a corner    1.3    1.4    1.3    4.0
pump, 20 samples a corner      8.8    9.2    9.4    27.4
model                          7.9    7.7    10.5   26.1
loop                           15.8   16.4   18.7   50.9
logic                          0.7                  0.7
flow                                                4.1
pump fault, faulted and clean                       15.4
logic fault                                         0.8
drawn ring's configuration                          0.2
=============================  =====  =====  =====  =====

The clean-clone landing check of the present tree (``bash .ci/run`` with an
empty HOME) ran on the machine used for the V-to-I's reference (design notes,
section 44). It took 73.0 minutes on eight cores and 399.0 CPU minutes in
all, and printed 392.6 CPU minutes by bench in the next table. That exceeds
the budget of 180 CPU minutes for the whole check and of 150 for the models
configuration on that machine. The benches are the same as in the table above,
except for the model bench's start-up run of about 20 CPU seconds a corner.
The machine itself is slower: on it, the model bench of the tree before the
change took 16.1 CPU minutes at tt against 7.9 in the table above, and its
ring bench took 13.0 against 4.6 at tt. The table is ``bench/cpu_time.py`` on
that check's output folder.

=============================  =====  =====  =====  =====
Bench                          tt     slow   fast   Total
=============================  =====  =====  =====  =====
ring                           13.3   14.2   16.7   44.2
buffer, 20 samples a corner    3.2    3.3    3.3    9.9
pump, 20 samples a corner      23.8   24.7   25.7   74.3
model                          26.6   24.1   29.4   80.0
loop                           41.3   42.6   47.0   130.8
logic                          1.7                  1.7
flow                                                14.7
pump fault, faulted and clean                       35.6
logic fault                                         1.4
drawn ring's configuration                          0.5
=============================  =====  =====  =====  =====

The benches were measured run by run and cut where every figure that a row
reads held within its tolerance. The next table gives each bench's CPU
minutes over tt, slow and fast before and after, each pair run side by side
on the same machine, and the largest change of a row figure that the cuts
made alone (design notes, sections 23 to 26). The loop bench's decks did not
change apart from the model's filter and trim runs, because none of the
phase-domain forms of its settling run held the fb edges (design notes,
section 23), and its figures before and after differ by the machine's load
alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CPU min)
     - After (CPU min)
     - Largest change of a row figure
     - Tolerance
   * - ring
     - 16.6
     - 10.9
     - 0.009% in f_low and f_high, 0.007 points of overlap
     - 0.02%, 0.05 points
   * - buffer, 20 samples a corner
     - 8.9
     - 6.9
     - 0.019 points of duty in any sample
     - 0.05 points
   * - cml
     - 5.7
     - 5.0
     - no row
     -
   * - tspc
     - 8.7
     - 7.3
     - no row
     -
   * - pump, 20 samples a corner
     - 34.4, 40.1
     - 37.4, 31.5
     - 0.0006 ps of static error in any sample, spur unchanged
     - 0.5 ps, 0.1 dB
   * - model, at tt
     - 6.4
     - 5.1
     - 0.46% in bandwidth, 0.02 deg, 0.13% in lock time, 0.70% in jitter
     - 0.5%, 0.1 deg, 0.5%, 1%
   * - loop, at tt
     - 18.4
     - 13.1, 21.5
     - none from run time, its decks are unchanged
     -

The pump's two pairs were run with loads of 6 to 13 on the eight cores, so
the machine moved its totals by more than the changes, which take 9 to 11%
off a sample run in turn at a load of about 2 (design notes, 24.7). The
model bench's change of figure is that of its cuts alone, with its band
curves still splined in vctrl. The band curves against the V-to-I's split,
the pump's branch on out and the trim state then moved the model rows on
purpose, as sections 14 and 15 give.

The rows' figures before and after the cuts and the model's repair are given
in the next table, before from the landing check ahead of them and after
from ``signoff sim`` runs of the decks of that landing. The V-to-I and
reference of sections 6 and 7 have moved several rows since, and section 5
gives today's figures. The rows that moved beyond their tolerance moved
through a change of the design or of the model, which the last column names.

.. list-table::
   :header-rows: 1

   * - Row
     - Before, tt, slow, fast
     - After, tt, slow, fast
     - Cause of a change
   * - range_low (GHz)
     - 1.908, 1.550, 2.349
     - 1.908, 1.550, 2.349
     -
   * - range_high (GHz)
     - 5.778, 4.546, 7.270
     - 5.778, 4.547, 7.270
     -
   * - band_overlap (%)
     - 67.86, 68.11, 69.38
     - 67.86, 68.10, 69.38
     -
   * - bandwidth_low (MHz)
     - 3.59, 4.09, 3.47
     - 3.43, 3.77, 3.37
     - K_VCO from the split curves, pump branch on out
   * - bandwidth_high (MHz)
     - 4.52, 4.59, 4.58
     - 4.44, 4.36, 4.41
     - as bandwidth_low
   * - phase_margin (deg)
     - 60.7, 59.5, 61.1
     - 58.1, 56.7, 58.1
     - pump branch on out
   * - jitter (ps)
     - 9.19, 8.45, 9.56
     - 9.13, 8.53, 9.50
     - K_VCO from the split curves
   * - lock_time (us)
     - 6.30, 6.39, 6.34
     - 6.30, 6.39, 6.34
     -
   * - reference_spur (dBc)
     - -56.9, -57.2, -56.8
     - -56.9, -57.2, -56.8
     -
   * - static_phase_error, worst of 20 samples (ps)
     - 44.9, 82.3, 53.5
     - 44.9, 82.3, 53.5
     -
   * - duty_cycle over 20 samples (%)
     - 48.4 to 51.1, 48.7 to 51.0, 48.4 to 51.0
     - 48.5 to 51.1, 48.7 to 51.0, 48.4 to 51.0
     -
   * - lock_typical, lock_every_corner
     - 1, 1, 1
     - 1, 1, 1
     -
   * - power (mW)
     - 14.07
     - 14.07
     -
   * - model_settling (%)
     - 18.7, 10.4, 9.1
     - 10.4, 9.7, 2.6
     - pump table's code, trim state, pump branch, local gain
   * - model_peak (%)
     - 25.7, 21.9, 28.0
     - 13.9, 15.5, 18.2
     - as model_settling
   * - logic_cases, logic_bench, logic_reset
     - 26, 0, 0
     - 26, 0, 0
     -

Three clean-clone runs of the landing check (``bash .ci/run`` with an empty
HOME) give the whole cost. The first two, on the commits before the V-to-I
of sections 6 and 7, took 21.4 minutes and 130.7 CPU minutes on an idle
machine (its pump fault stopped with an error) and 33.3 minutes and 152.4
CPU minutes with three other simulation jobs on the machine. The third, on
the commit with the V-to-I of sections 6 and 7 and the trim state of section
15, ran on an otherwise idle machine and took 19.5 minutes and 123.5 CPU
minutes (children, user and system), within the budget. Its pump fault
stopped in the model bench at every corner after the block runs, when the
trim fit refused the faulted pump, so those three runs printed no CPU figure
and are inside the total alone, and the faults check failed on it
(``signoff/pending``). A fourth run, on the commit that lists that fault as
pending, gave SIGNOFF OPEN in 19.3 minutes and 122.2 CPU minutes with the
same bench figures within 1.3 CPU minutes. The third run's benches printed
the CPU minutes in the next table.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Runs
     - Total (CPU min)
   * - buffer
     - 1.3
     - 1.4
     - 1.3
     - 60
     - 4.0
   * - logic
     - 0.8
     -
     -
     - 1
     - 0.8
   * - loop
     - 14.7
     - 14.9
     - 17.9
     - 3
     - 47.5
   * - model
     - 6.0
     - 6.1
     - 8.0
     - 3
     - 20.1
   * - pump
     - 7.0
     - 6.9
     - 7.4
     - 63
     - 21.2
   * - ring
     - 2.4
     - 2.7
     - 3.1
     - 3
     - 8.3
   * - fault logic_sync_binary, logic
     - 0.9
     -
     -
     - 1
     - 0.9
   * - fault pump_bit3_weight, model
     - no figure
     - no figure
     - no figure
     - 3
     -
   * - all benches that printed one
     -
     -
     -
     - 134
     - 102.8

18. Drawn ring
==============

The ring is drawn by ``layout/ring.py`` (``make layout``, GDS under
``build/gds``). The three stages sit side by side, each with its two node
columns, and each column holds its node's rppd load, its two collectors, its
fixed capacitor and its band bank of 15 unit cap_cmim and 15 switch units.
The HBTs are the kit's npn13G2 cell, and the MOS, rppd and cap_cmim devices
are the kit's KLayout PCells. The six node columns are one drawing moved along
x, and each node runs a full-width track at a 2 um pitch with a vss shield
beyond the end tracks, so every node carries the same wiring whatever stage
it drives. The layout is plotted in ``doc/plots/ring_layout.png`` (``make
layout-plot``).

The drawn ring is signed off on its own in ``signoff/ring.toml`` (kind
analog), for which the landing check gave SIGNOFF PASS. Its area is given in
section 9 and its row range_high_drawn in section 5. Its other figures are
given in the next table (``signoff run signoff/ring.toml``, C-only
extraction).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, kit deck
     - no error (antenna rules not run)
   * - LVS
     - 144 devices and 14 ports matched
   * - wiring capacitance, whole ring
     - 541 fF
   * - wiring capacitance a node
     - 38.9 to 39.2 fF, about 5.0 fF of it to each neighbouring track and
       4.2 fF to the node's bit-3 bottom plate

The schematic's fixed 55 fF a node stood for the wiring of a ring not yet
drawn. It is now 32 fF (4.6 um a side), chosen on the extracted ring so that
band 0 keeps about 11% above 4.0 GHz at slow and band 15 about 11% below 2.5
GHz at fast (design notes, 33.3). The ratio of the extracted ring's frequency
to the schematic's is given in the next table, against the same netlist bare
(no wire loads, 32 fF) and against the schematic with 55 fF and the estimated
loads of the schematic ring's figures in sections 11 to 15.

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt
     - slow
     - fast
   * - band 0 at 0.84 V, against the bare netlist
     - 0.705
     - 0.726
     - 0.686
   * - band 15 at 0.30 V, against the bare netlist
     - 0.864
     - 0.869
     - 0.856
   * - highest frequency, against the schematic with estimated loads
     - 0.964
     - 0.980
     - 0.948
   * - lowest frequency, against the schematic with estimated loads
     - 0.959
     - 0.965
     - 0.952

The band table of the drawn ring is given next, at vctrl of 0.30 and 0.84 V
(bench ``ring`` of ``signoff/rotor.toml``, extracted, in GHz).

=====  ==============  ==============  ==============
Band   tt              slow            fast
=====  ==============  ==============  ==============
0      4.548 - 5.584   3.612 - 4.446   5.629 - 6.931
1      4.193 - 5.209   3.339 - 4.157   5.192 - 6.478
2      3.822 - 4.799   3.052 - 3.840   4.728 - 5.974
3      3.572 - 4.514   2.856 - 3.616   4.421 - 5.626
4      3.256 - 4.147   2.611 - 3.332   4.022 - 5.165
5      3.053 - 3.906   2.452 - 3.143   3.771 - 4.868
6      2.866 - 3.677   2.302 - 2.959   3.540 - 4.583
7      2.716 - 3.494   2.183 - 2.813   3.356 - 4.357
8      2.534 - 3.268   2.040 - 2.635   3.128 - 4.072
9      2.405 - 3.108   1.937 - 2.508   2.969 - 3.872
10     2.268 - 2.936   1.828 - 2.371   2.798 - 3.656
11     2.171 - 2.813   1.750 - 2.272   2.679 - 3.504
12     2.074 - 2.688   1.671 - 2.171   2.560 - 3.348
13     1.985 - 2.576   1.600 - 2.081   2.451 - 3.209
14     1.902 - 2.470   1.533 - 1.994   2.349 - 3.076
15     1.833 - 2.381   1.478 - 1.923   2.263 - 2.965
=====  ==============  ==============  ==============

The ring rows on the drawn ring at tt, slow and fast are given in section 5,
its pushing in section 7, and its least single-ended swing there is 172.2,
139.7 and 194.2 mV (bench ``ring``, extracted). The same figures at the
crossings are given in the next table (bench ``ring``, extracted, ``make
crossings``). rc_slow puts rppd and cap_cmim at wcs with MOS ff and HBT bcs at
-40 C and high supplies, and rc_fast the reverse at 125 C and low supplies, in
``signoff/crossings/rotor.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - rc_slow
     - rc_fast
     - fast, 125 C, low supplies
   * - lowest frequency (GHz)
     - 1.641
     - 2.005
     - 2.129
   * - highest frequency (GHz)
     - 5.656
     - 5.435
     - 5.966
   * - least band overlap (%)
     - 60.9
     - 68.0
     - 61.7
   * - least single-ended swing (mV)
     - 179.8
     - 143.9
     - 182.5

The loop was designed again from the drawn ring. Its block parameters were
measured at the three corners and at both crossings (``make plant-cases``,
bench ``model`` on the extracted ring), and the pump table was chosen from
all five (``make pump-table``): [10, 9, 8, 9, 8, 9, 7, 8, 9, 9, 9, 9, 8, 9, 5,
9] for bands 0 to 15, in ``rotor/constants.py`` and ``rtl/rotor_pkg.sv``. The
plant files of the V-to-I's present reference moved band 8 from code 8 to 9
(design notes, section 44). The table of the schematic ring held tt, slow and
fast, but read 5.46 MHz at rc_fast (design notes, 35.1). The filter is unchanged. The model's rows with
that table at tt, slow and fast are those of section 5, and its jitter and
supply figures are given in sections 6 and 7. Its rows at the crossings are
given in the next table (model, from the plant files under ``rotor/plants/``,
which the model bench writes, recomputed with the table). Every rate and band
that the search can keep is included in the least and most bandwidth and the
least phase margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - rc_slow
     - rc_fast
     - Limit
   * - bandwidth, least and most (MHz)
     - 3.31, 4.45
     - 3.41, 4.60
     - 2 to 5
   * - phase margin, least (deg)
     - 57.1
     - 57.6
     - at least 55
   * - lock time (us)
     - 7.34
     - 7.38
     - at most 8
   * - band kept at 4.0 GHz
     - 3
     - 3
     -

The trim state of the pump is a kernel of one value a reference cycle,
measured from the pump's trim run at each corner, with the dumped charge of
rep in its first two lags (design notes, section 34). The second-order fit
that it replaces refused the pump at rc_slow and with the planted pump fault.

The loop bench on the drawn ring runs the two-run form with the table's code
for the band that the search keeps. Its rows are given in section 5 and its
power at every corner in section 10, and its other figures in the next table
(bench ``loop`` of a whole ``signoff run`` of this tree at tt and slow, and of
``signoff sim`` at fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band and pump code
     - 5, 9
     - 2, 8
     - 9, 9
   * - vctrl at lock (V)
     - 0.608
     - 0.653
     - 0.634
   * - local K_VCO (GHz/V)
     - 1.561
     - 1.419
     - 1.725
   * - overshoot, settling run and model (ps)
     - 34.5, 29.4
     - 32.9, 30.4
     - 37.0, 28.6

The pump bench takes the drawn ring's gain in its spur run, and its rows on
the drawn ring are those of section 5. The cml bench now drives the divider
chain up to the drawn ring's top band, and the buffer and tspc benches do
not include the ring.

The planted pump fault (code-8 sources at half weight) now fails
bandwidth_low on the drawn ring, at 1.875 MHz at tt and 1.980 MHz at fast
(bench ``model`` on a patched copy, ``signoff sim``). Two faults come with the
drawn ring in ``signoff/ring.toml``, and LVS catches both: one band switch's
drain left off its capacitor in ``layout/ring.py``, and the band-3 switch
written with one unit in the schematic. Every bench simulates the drawn ring,
so a slip in the schematic alone reaches no bench row.
