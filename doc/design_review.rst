.. ==============================================================================
.. design_review.rst                      Faults found in the plan, and cover
.. ==============================================================================

=============================
Rotor-stack design review
=============================

1. Findings
===========

The plan was read against the specification before design work started, and
again for a second and a third set of cases. Each finding below is a failing
case worked through the plan, and L1 was found in the landed design. The table
gives its severity, the fix now in the design and the test or run that covers
it. A cover marked *not built* stands in ``signoff/pending`` until its part
exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A two-level HBT latch needs two VBE and a tail, 1.84 V at typical and
       1.95 V at fast, on a 1.5 V supply. Clocked from the ring, the clock pair
       saturates and the divider stops.
     - blocks sign-off
     - One HBT level over an lv NMOS clock pair and tail. The clock is coupled
       through cap_cmim into gates biased near 0.7 V, with identical networks
       on all three ring taps.
     - Bench ``cml`` at tt, slow and fast, and at the four crossings
       (``make crossings``, ``doc/crossings.rst``), prints the least
       collector-base margin and the largest lv MOS voltage, and the highest
       frequency divided.
   * - R2
     - With kit flip-flops up and dn are both high for about 0.55 ns after
       each reference edge in lock, so a lock detector sampling at 300 ps
       never sees lock, and one sample misses fb leading.
     - blocks sign-off
     - A phase window of two kit flip-flops, each input sampled by the other
       delayed by about 0.6 ns. Lock also needs the count within one.
     - Bench ``pump`` prints ``window_ok``, which needs in_window high at
       fb leading and lagging by 20 to 60 ps and low at 2 ns, at every
       corner. Logic case ``override_fast_fb`` (fb 0.7% fast under band
       override) must not lock.
   * - R3
     - The kit's corner spread moves the ring's RC by -21% and +23%, so a
       2.0 GHz bottom band becomes 2.52 GHz at fast and range_low fails.
     - blocks sign-off
     - A code ratio of 3.0, 1.85 to 5.55 GHz at typical, bands at least 20%
       wide, dividers good to 7.3 GHz.
     - Bench ``ring`` at the three corners and at the crossings (rows
       range_low, range_high, band_overlap). The extracted ring is *not
       built*.
   * - R4
     - 1.5 us of closed loop at 50 steps a cycle is 43 minutes a corner, over
       the 30 minutes allowed.
     - blocks sign-off
     - Start from the searched band with vctrl preset to its locked value and
       run 0.6 us. The two-run form serves at any corner that still needs
       more than 30 minutes.
     - Bench ``loop`` prints ``cpu_minutes`` at each corner. The whole run
       took 45 CPU minutes at tt, so every corner uses the two-run form in
       CI and the whole run is bench ``loop_full``, which locked at tt.
   * - R5
     - The search can end a full band step off, overrun its time on the slow
       4.0 GHz end band, hang on a stalled divider and flag reachable rates.
     - costs lock time
     - Steps capped on the reference clock, the nearer of the last two bands
       kept, cal_fail only when an end band cannot reach the rate.
     - Bench ``model`` prints ``lock_time_us`` at every corner, worst of
       the four rates. Logic cases ``slow_end_band``, ``unreachable_slow``,
       ``unreachable_fast`` and ``stalled_divider``.
   * - R6
     - The loop was budgeted on crossover, but the closed-loop -3 dB bandwidth
       is 1.5 times larger and misses 5 MHz at the top of the spread.
     - costs bandwidth_high
     - The rows use the closed-loop bandwidth with the detector's T_ref/2 lag
       and the V-to-I pole. Crossover moves to 2.1 MHz (30 uA, 10 kohm,
       35 pF, 1.75 pF).
     - A second-order loop against its closed form in ``tests/test_model.py``,
       and the rows bandwidth_low, bandwidth_high and phase_margin of bench
       ``model`` at every corner, rate and kept band.
   * - R7
     - Static phase error was budgeted with a 150 ps reset pulse, but the kit
       flip-flops give 0.5 to 0.9 ns, so 10% pump mismatch gives up to 88 ps.
     - costs margin
     - Budget from the measured reset pulse and hold up and down within 5%
       over vctrl 0.30 to 0.84 V with a replica-biased pump.
     - Bench ``pump``, row static_phase_error with 20 mismatch samples at each
       corner. It is missed at slow and stands in ``signoff/pending``.
   * - R8
     - A lost reference leaves dn set for good, vctrl falls 0.29 V in 10 ns,
       and lock stays asserted.
     - wrong state
     - A watchdog in the fb_div4 domain clears lock, sets loss_of_lock and
       asserts the preset.
     - Logic case ``reference_lost``. See also R12.
   * - R9
     - At the slow corner and 4.0 GHz the last two bands run at about 4.51
       and 3.97 GHz at the preset. The slower one would count 129 against a
       step that ends at 128, so it always reads too slow and the 11% band is
       kept, which needs vctrl 0.26 V.
     - costs lock
     - The last two counts run to 150 reference cycles before they time out,
       and 44 cycles (0.35 us) are added to the lock-time budget, which
       becomes 6.85 us against 8 us.
     - Logic case ``slow_end_band`` (the slower band counted 133, under the
       150 cap) and ``lock_time_us`` of bench ``model``.
   * - R10
     - Reset sets pd. If pd drove the receiver's enable, ref_clk would stop,
       and the register write that clears pd could never be clocked.
     - blocks start-up
     - The receiver stays enabled in power-down. ``netlist/pll.sp`` ties its
       enable high.
     - The loop netlist. The logic case that clocks the registers through the
       receiver from reset is logic case ``registers_from_reset``.
   * - R11
     - K_VCO/f follows mobility times R, 0.54 per volt at -40 C and 0.24 at
       125 C. A band kept cold half a step below the rate runs out of vctrl
       range when the die warms, and nothing repeats the search.
     - costs lock in the field
     - Size K_VCO/f and the band steps so that a band kept at either
       temperature limit holds lock at the other with vctrl in range.
     - Bench ``ring`` at tt and -40 and 125 C: every band kept at one limit
       reaches each rate at the other with vctrl 0.53 to 0.79 V. The model
       ramp over the process corners runs outside CI as ``make
       temperature-hold``.
   * - R12
     - In lock fb_div4 has exactly twice the period of a ref_clk toggle, so a
       watchdog sampling that toggle reads a constant and trips after 128 ns
       on a healthy loop.
     - breaks lock
     - Synchronise a 4-bit Gray count of ref_clk edges into the fb_div4
       domain and watch it for change. It advances by 4 a sample in lock.
     - Logic cases ``reference_lost`` and ``coincident_edges``, and every
       case checks that the watchdog never trips while the reference runs.
   * - R13
     - Both model and transistor loop start at a 200 ps error, so their peak
       errors agree whatever the loop gain, and 0.6 us leaves about 11 ps of
       the slow pole unsettled.
     - hides a model error
     - The peak is the overshoot beyond the final phase error. The loop bench
       prints ``settling_run_overshoot_ps`` and
       ``settling_run_final_error_ps`` beside the peak.
     - The settling run lasts 1.2 us, and bench ``loop`` prints
       ``peak_error_pct`` against the model (row model_peak). The row is
       missed at every corner with the pump's slow trim path, which the
       model does not hold, and stands in ``signoff/pending``.
   * - R14
     - At fast the ten-cycle transistor run starts with dn set. vctrl falls
       from its preset of 0.6179 V to 0.5636 V before the first reference
       edge, the ring runs 3% slow, and the right upward correction of 62 mV
       is read as the wrong sign.
     - blocks lock_every_corner
     - The detector has a hold input that keeps it reset. The transistor run
       drives hold alone for at least two feedback periods before the first
       reference edge, with the preset low.
     - Bench ``loop`` prints ``transistor_run_vctrl_start_error_mv``, vctrl
       at the first reference edge against the locked value, at every
       corner, beside the sign and count checks.
   * - R15
     - The settling run at fast ends at -52.8 ps and still drifts 0.3 ps a
       cycle after 0.6 us. Its fb passes a receiver copy driven by sharper
       edges than the reference's.
     - blocks lock_every_corner
     - Both detector inputs pass matched receivers driven with matched edges,
       and the run lasts at least 1.2 us.
     - Bench ``loop`` prints ``settling_run_final_error_ps`` and
       ``settling_run_drift_ps`` over the last 32 cycles at every
       corner.
   * - R16
     - Pulse-current mismatch of 5.8, 9.2 and 5.1% nominal and a down-current
       sigma of about 1 uA at 30 uA (sources near gm/ID 15). 8 of 60
       mismatch samples exceed 100 ps.
     - blocks static_phase_error
     - Strong-inversion sources sized for their mismatch, the reference
       mirror included, and a slow trim path that holds the dump node on
       out at rest (design notes, sections 18 and 21).
     - Bench ``pump`` with 20 samples at each corner, printing the
       pulse-current mismatch beside the error (row static_phase_error).
       Every sample is within 82.3 ps. The design budget of 25 ps nominal
       and 70 ps a sample is missed at slow and fast and stands in
       ``signoff/pending``.
   * - R17
     - Every tail follows a beta-multiplier current in moderate inversion, so
       the ring swing runs from 77 mV (slow, -40 C) to 256 mV.
     - costs jitter and CML margin
     - Tails from a delta-V_BE reference on rsil, with the product
       I_CP R K_VCO/f kept within 4.1% over the corners (design notes,
       section 14).
     - Benches ``ring``, ``cml`` and ``buffer`` print swing and current at
       the three corners and both crossings: ring swing 134 to 239 mV and
       CML swing 137 to 209 mV over the operating range of vctrl
       (datasheet, section 2). Row jitter at every corner (bench
       ``model``).
   * - R18
     - K_VCO is 1.3 to 1.5 times the plan, so code 8 nears 5 MHz of
       bandwidth at fast.
     - costs bandwidth_high
     - The pump table is chosen from the measured gain, one code a band for
       all three corners.
     - Bench ``model`` prints the bandwidth and phase-margin rows over every
       rate and kept band, with the table it used, at every corner.
   * - R19
     - The slow corner leaves 14% above 4.0 GHz at the top band, and
       extraction can slow a ring by 20 to 55%.
     - costs range_high once drawn
     - The ring is drawn (``layout/ring.py``), and its fixed capacitor is
       given up for the measured wiring of about 39 fF a node, from 55 to
       32 fF. The extracted top band reaches 5.584, 4.446 and 6.931 GHz at tt,
       slow and fast.
     - Row range_high_drawn of ``signoff/ring.toml`` on the C-only extraction
       at every corner, with DRC and LVS. The models configuration runs its
       ring, model and loop benches on the same extraction (datasheet,
       section 9).
   * - R20
     - The divider was judged at a fixed 7.3 GHz, not at the ring's top band
       at that crossing.
     - false pending row
     - Each corner and crossing judges the divider at its own top band.
     - Bench ``cml`` (``make cml``, outside CI because no row reads it)
       drives the chain from the ring's bottom to its top band at its own
       corner or crossing.
   * - R21
     - CI's CPU time does not fit a 2-core machine once the model is added.
     - blocks landing
     - CI is held to 45 minutes on 8 cores and 180 CPU minutes. The pump's
       mismatch runs are shortened, and the model and loop benches run
       their independent decks side by side.
     - The landing check prints its CPU time, and each command bench prints
       ``cpu_minutes``. The last clean-clone run on a machine to itself took
       42.0 minutes and 276 CPU minutes. The CPU budget is missed and stands
       in ``signoff/pending``.
   * - R22
     - A detector hold tied to the preset pulls vctrl towards vdd/2 during the
       transistor run's run-up, 12 mV at fast.
     - blocks the lock rows
     - hold is its own input of ``netlist/pll.sp``. The logic drives hold
       and preset together.
     - Bench ``loop``, as R14. The logic bench checks hold and preset
       together in every case.
   * - R23
     - A band kept at one temperature end can't be held at the other at
       slow's top bands.
     - wrong state
     - Loss of lock restarts the sequence from the search, as a rate write
       does, and loss_of_lock stays set.
     - Logic case ``drift_loss``. The model's temperature ramp,
       ``make temperature-hold``, runs outside CI.
   * - R24
     - The watchdog needs the ring to run while a stuck dn drains vctrl to
       0 V, and no bench showed that it does.
     - wrong state
     - The V-to-I bounds the split, so the ring runs at every vctrl.
     - Bench ``ring`` prints the frequency at vctrl of 0 V and vdd at every
       corner, and the model's plant uses those points.
   * - R25
     - A swing proportional to temperature leaves the cold swing under
       120 mV at today's current.
     - costs margin and power
     - Centre the swing near 175 mV at 27 C, or flatten it with a V_BE/R
       share. The delta-V_BE bias of R17 flattens it.
     - Benches ``ring``, ``cml`` and ``buffer`` print swing at every corner
       and crossing, as for R17. Bench ``loop`` prints power at tt: 13.63
       mW against 12.86 mW with the first bias.
   * - R26
     - Three clean-clone runs of the landing check took 276 to 293 CPU
       minutes, so on a two-core machine it would run past CI's 120 minutes.
     - blocks landing
     - Every bench was measured run by run and cut where its row figures
       held: band curves one deck a band, shorter divider, window, ring and
       buffer runs, operating points by source stepping, the pump's static
       runs by alter. The settling run keeps its 20 ps cap, because four
       phase-domain forms moved its edges by 5 to 99 ps (design notes,
       section 23).
     - ``.ci/run`` prints the CPU minutes of every bench by corner. The
       datasheet's section 8 gives the figures and the rows before and after.
       The last clean-clone run took 123.5 CPU minutes and 19.5 minutes on
       eight cores.
   * - R27
     - The loop bench drove pump code 8 at every corner, while the logic loads
       the table's 9 for the bands kept at slow and fast.
     - rows judge a loop that never runs
     - The loop bench takes the code from the pump table for the band its
       search keeps, in both runs and in the model's step, and prints it.
     - Test ``test_pump_code_is_the_table_entry``. Bench ``loop`` prints
       ``pump_code`` at every corner.
   * - R28
     - The model held the pump's offset fixed through a phase step and fitted
       the filter without the pump's branch on out, so model_peak read 21.9
       to 28.0%.
     - model_peak missed
     - The filter is fitted from the admittance at out with the pump at rest,
       and the pump's slow trim path is a second-order state fitted to the
       charge of every balanced cycle after a one-sided drive in a trim run
       at the corner (design notes, sections 27 and 31). The second-order
       fit was refused at a crossing and with the planted pump fault, so the
       trim state is now a kernel of one value a reference cycle, with the
       dumped charge of rep in its first two lags (design notes, section
       34). On the drawn ring model_peak reads 14.9, 7.6 and 20.1%, missed
       at fast.
     - Rows model_settling and model_peak at every corner, trim tests in
       ``tests/test_model.py``. Benches ``model`` and ``loop`` print the least
       phase margin with and without the trim state. The miss at fast stands
       in ``signoff/pending``.
   * - R29
     - vref of the V-to-I is 0.474 vdd, so vdd pushes the ring by about
       -0.48 MHz a mV.
     - costs jitter next to noisy logic
     - vref is a bias tap of 18 uA into 31 kohm of rppd, behind the same
       12 kHz filter and start-up bypass as the tails' bias. The model has vdd
       and vcc inputs through the pushing measured at 4.0 GHz. The vdd-fed
       mirror and fixed shares still push by +0.37 MHz a mV at slow, where
       band 0 serves 4.0 GHz (design notes, section 28), so the budget is
       missed there.
     - Bench ``ring`` prints ``push_vdd_mhz_per_mv`` and
       ``push_vcc_mhz_per_mv`` in the bands for 3.5 and 4.0 GHz at every
       corner, and bench ``model`` the supply's jitter and sideband. Tests
       in ``tests/test_measure.py`` and ``tests/test_model.py``. The miss
       stands in ``signoff/pending`` (supply-pushing).
   * - R30
     - The V-to-I's share of the jitter is referred to vctrl through a gain
       that no bench measured.
     - the jitter row may be wrong either way
     - The ring's frequency is measured against a current step into each
       tail and into the bias, and every noise source is referred through
       its own gain. The bias into the mirrors and vref is filtered at
       12 kHz with a start-up bypass, the intermediate mirrors run at four
       times the input, the steering tails are degenerated and the output
       stage carries twice the current (design notes, section 29).
     - Bench ``model`` prints the share both ways at every corner, and the
       jitter row reads the measured one. Tests in ``tests/test_referral.py``.
   * - R31
     - Loss of lock restarts the search while the preset still pulls vctrl.
     - wrong band after a relock
     - Loss of lock goes back through the start-up wait, in the logic and
       the model, and the wait is 192 reference cycles, 1.7 time constants
       of the preset at slow (design notes, section 30).
     - Logic cases ``far_loss_slow_rate0_top``, ``far_loss_slow_rate1_top``
       and ``far_loss_fast_rate2_bottom``, which failed on the logic before
       the change, and ``test_loss_of_lock_waits_for_the_preset``.
   * - R32
     - The temperature hold was shown on the first V-to-I and reaches 0.90 V
       at fast.
     - false cover of R11 and R23
     - The hold was run again on the released blocks, plant cases and pump
       table. It held lock with no relock at every corner, with vctrl up to
       0.828, 0.853 and 0.776 V at tt, slow and fast. The pump's static and
       spur runs were repeated at those levels, the ripple run starting from
       a level of its own (vstart) in place of the preset's vdd/2. The spur
       is -53.7, -50.7 and -56.6 dBc, and the static error -15.2, 7.2 and
       -34.0 ps.
     - ``make temperature-hold`` and ``make pump-hold`` at every corner
       (datasheet, section 6). The static error at fast stands in
       ``signoff/pending`` (pump-error-budget).
   * - R33
     - The model's K_VCO was a five-point spline's slope, 2.4 to 9.4% above
       the ring's local gain at the loop's lock point.
     - model_peak and the bandwidth rows
     - Each band curve is splined against the V-to-I's split, read by a DC
       sweep in the same deck, with a sixth point at 0.625 vdd.
     - Bench ``model`` prints, at the 3.5 GHz lock point of the kept band,
       the curve's slope beside a two-point slope 8 mV wide and their
       difference. Tests in ``tests/test_model.py``.

   * - L1
     - vref_f was 0.10 to 0.16 V short when the search started, and the model
       ran the V-to-I settled.
     - lock_time
     - 73 uA reference into 7.8 kohm, 4 um bypass switch, longer timer.
     - Row startup_offset and the model's power-up with the offset.

2. Sound on review
==================

The filter's zero, pole and phase-margin arithmetic, K_VCO/N held across the
four rates, the spur estimate, the power sum, the Gray-code crossing,
acquisition under 1 us and the headroom of the ring's single HBT level were
worked through and found sound.
