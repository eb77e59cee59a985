Design review
=============

The plan was reviewed before design work began, by working concrete cases through it: operation at the
worst corner with real loads, limits and mode changes, and the budgets. Each finding below is a failing
case that the review could show, with the fix that the design carries and the bench or run that covers it.
A case whose part is not built yet names its coming bench and stays open in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The extreme targets sat on the extreme band centres at VMID, so a 1 % shift gave a calibration
       failure at ss with N = 18 and at ff with N = 12, and the binary search never counted band 0.
     - Breaks cold start and lock
     - Band centres span about 1.5 to 6.7 GHz at typical, so each target is at least one band inside.
       The search ends by counting the resulting band and the next one. Calibration fails only when an
       end band misses by more than its half-span.
     - Logic cases cal_fail_n18_band15_far, cal_fail_n18_band15_near, cal_fail_n12_band0_above and
       end_band_within_reach_n18. Open: ``model`` cold_start at every corner.
   * - R2
     - At ss, band 15 slows only with the devices and runs near 5.5 GHz. The band search visits it for
       N = 17 and 18, and a divider held only to 4.5 GHz overruns, counts low and steers the loop the
       wrong way.
     - Breaks lock at ss
     - The prescaler and counters must divide correctly at the ring's fastest frequency at each corner
       (band 15, top of the control window).
     - ``divider`` ratio_errors at every corner, fed by the ring at 4.5 GHz and at band 15 with VTUNE at
       the top of the window.
   * - R3
     - A binary bank with cscale on the switched capacitors only made the top step 25 % at ss, and with
       a fixed 0.20 to 0.50 V window the top pair overlapped by 17 %.
     - Breaks band overlap
     - Graded thermometer capacitors give equal frequency steps, and the window is VMID ± 0.13 V at
       every corner.
     - ``oscillator`` overlap_min_pct at every corner.
   * - R4
     - Binary capacitors make Kvco proportional to frequency, so with the pump current proportional to
       N the bandwidth grew 1.5 times from N = 12 to 18.
     - Breaks bandwidth
     - The V-to-I's tuning legs follow the band code, so Kvco is about 3 GHz/V in every band. The filter
       is R1 10 kohm, C1 10 pF, C2 0.25 pF, R3 3 kohm, C3 0.3 pF.
     - ``oscillator`` kvco_ghz_per_v now; coming: ``model`` bw_min_mhz, bw_max_mhz and pm_min_deg for
       N = 12 to 18 at every corner.
   * - R5
     - In standby REF keeps clocking the PFD while FB is stopped, so UP stays set and wake enables the
       pump into a whole period of UP.
     - Breaks relock
     - The PFD is held in reset while the pump is tri-stated.
     - ``pfd`` rst_leak_pulses (no UP or DN pulse while RST is high, with FB stopped); the ``loop``
       bench enables the pump between reference edges; ``model`` relock_ns at every corner, with
       ``durix_ctrl`` through d_cosim raising PUMP_EN on every wake.
   * - R6
     - The R1 C1 zero moves down at ss, so relock took 380 to 460 ns there, and leakage drift over a
       longer standby pushed it past 500 ns.
     - Margin on relock
     - New filter. Pump and hold-gate leakage onto the filter 1 nA or less in total.
     - ``pump`` leakage_na; ``model`` relock_ns at every corner, after the drift of 10 µs of standby
       and with the ring turned by 0, 0.25, 0.5 and 0.75 of a period before each wake.
   * - R7
     - A stopped FB left the controller waiting for a count that never returns.
     - Breaks the logic and loss of lock
     - A free-running Gray counter on FB, sampled in the REF domain, so a stopped FB reads as 0.
     - Logic case loss_of_lock_fb_stopped, with FB stopped during the search and while locked.
   * - R8
     - Four pseudo-differential stages with a crossed closure do not invert the common mode, so with
       weak keepers a supply ramp from 0 V latches the ring.
     - Breaks cold start
     - Keepers sized for a common-mode loop gain below 1.
     - ``oscillator`` startup_ns from a VDD ramp with every node at 0 V, at every corner.
   * - R9
     - The fast stages need steps of 1 to 2 ps, so a whole transistor loop takes about 40 minutes a
       corner, over the 30-minute budget.
     - Breaks the CI budget
     - The whole loop runs at typical only. At every corner the ``cycles`` bench stands in.
     - ``loop`` at tt. Each frequency figure of ``oscillator`` and the 4.5 GHz ratios of ``prescaler``
       are repeated with the step halved inside the bench. ``cycles`` at every corner; its halved-step
       run (``make cycles-halfstep``) has not been made yet.
   * - R10
     - A phase-spacing budget of 0.3 + 3 x 0.9 ps met the 3 ps limit exactly, and the worst-of-eight
       estimate reads high.
     - Breaks phase spacing
     - Sigma of each adjacent spacing 0.65 ps or less, with more fins on starving and buffer devices.
     - ``phases`` spacing_3sigma_ps at every corner. The phase buffers now have eight times their input
       fins. The ring's starving devices still need about five times theirs, so the row is open at tt
       and ff.
   * - R11
     - A halving time taken at reference edges is quantised to a cycle, so model agreement could flip.
     - Makes agreement flip
     - The phase error is interpolated between reference edges.
     - ``cycles`` agreement_pct at every corner; ``tests/test_cycles.py`` tests the interpolated
       halving time on known exponentials.
   * - R12
     - R3 of 12 kohm put 1.4 ps of jitter on VTUNE at ss.
     - Margin on jitter
     - R3 3 kohm with C3 0.3 pF.
     - ``noise`` at ss: the filter resistors give 0.77 ps (estimate from device noise and simulated
       sensitivities).
   * - R13
     - LOCK rises on two exact counts while the phase error is still 0.3 to 1.1 ns.
     - Minor
     - The datasheet states that LOCK means frequency lock with no slip.
     - ``doc/controller.md`` states it; the datasheet will too.

Cases of the second review
--------------------------

A second reading of the plan and the specification found four more cases. Each held for the plan as
written. Three concern the controller, which is not built yet, so their rules are carried here and in
``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - LOCK counts only FB edges. With VTUNE at its limit and the ring 0.5 % slow, about five windows in
       six still count 32, so LOL and a quick reacquisition alternate and the band search never runs,
       while the clock slips through every phase.
     - Breaks loss of lock
     - LOCK also needs short UP and DN pulses through both count windows, and a repeated LOL restarts
       the band search.
     - Logic case drift_after_lock, which ends in one new search and LOCK in another band.
   * - C2
     - Releasing the PFD at the first FB edge consumes that edge, so a 100 ps lead turns into about
       3.9 ns of UP.
     - Breaks relock
     - The PFD is released and the pump enabled together at the REF falling edge after the first aligned
       REF and FB pair, so the PFD sees both edges of the next pair.
     - The ``loop`` bench enables the pump a quarter period ahead of the reference edge of its first
       pair. Open, with durix_ctrl: ``model`` relock_ns.
   * - C3
     - The prescaler had no reset and ran freely through standby, so the first FB edge after wake was
       uncertain by four VCO periods, not one.
     - Breaks relock
     - The prescaler parks under RST with the counters, through its own MUX, and restarts on the first
       clock edge after release, so the first FB edge follows a fixed count for each N (5 to 13 input
       edges, listed in ``doc/failures/divider.md``). The release delay for each N belongs to the
       controller.
     - ``divider`` wake_count_errors at every corner, and ``make loop-wake``: the whole transistor loop
       through standby and the controller's release sequence at tt, whose first FB edge came on prescaler
       edge 1, 0.48 VCO periods after the reference edge (``doc/bringup.md``).
   * - C4
     - At ss and 125 °C, 1 nA on about 12.6 pF moves VTUNE 79 mV in 1 ms, which is 6 % of 4 GHz, and
       relock from that takes about 700 ns. The relock bench wakes after only 10 µs.
     - Breaks relock after a long standby
     - No refresh is built. The pump and hold gate leak far less than the budget (``pump`` leakage_na,
       0.03 nA at ss), and the datasheet gives the longest standby after which relock holds, with recal
       for a longer one. A refresh by a brief resynchronisation with the phases gated stays open.
     - ``make standby``: relock within 500 ns up to at least 4.25 ms of standby at tt and ff and up to
       4.25 ms at ss (model).

Findings on the first landing
-----------------------------

The first landing, with every block but the ring, was read from its cells, benches and CI logs, and
the changed wake and lock rules were read once more against the built divider. Each finding below
carries its fix in this release or stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A divider that counts 15 at P = 4, S = 0 locks the loop at 3.75 GHz with a small hold error,
       and an FB-based frequency reads 4.000 GHz.
     - Lets lock_typical pass a wrong N
     - The loop bench counts PH0 rising edges in every reference period of the hold window and fails
       unless each holds exactly N. fout comes from PH0. The probe and its gate are gone (L5).
     - ``loop`` hold_counts_min; ``tests/test_measure.py`` fails a period one edge short and a loop
       at 15 edges a period.
   * - L2
     - durix_pll instantiates ``inverter``, which was in neither the library's cells nor the loop
       bench's list, so signoff could not build the loop deck.
     - Breaks lock_typical and power
     - ``inverter`` is in both lists.
     - ``tests/test_levels.py`` resolves every instance of the hand-written levels against each
       bench's cells and levels, by name and pin count.
   * - L3
     - Icp x R1 goes as T (242, 333 and 193 mV at tt, ss and ff), and Kvco followed the devices (3.6,
       2.0 and 6.3 GHz/V at tt, ss and ff), so the loop gain was 24 % low at ss and 38 % high at ff.
     - Breaks bandwidth_high at ff
     - The V-to-I's tuning current is the same in bands 6 to 15, so that Kvco follows the frequency that
       the band search lands on rather than the band, and the corner's speed no longer moves the loop
       gain. R1 is 9 kohm, so that the widest bandwidth at ff stays under 15 MHz
       (``doc/failures/oscillator.md``).
     - ``model`` loop_gain_spread_pct and bw_max_mhz at every corner.
   * - L4
     - Only code 16 ran in the pump bench, so a wrong leg in bits 0 to 3 passed.
     - Hides a bandwidth error
     - The pump bench runs codes 12, 15, 16 and 18 and takes current error and matching as the worst
       over codes.
     - ``pump`` current_error_pct (project row pump_current) and mismatch_pct at every corner.
   * - L5
     - The whole loop took 3681 s plus a 330 s probe, against 40 minutes planned, and CI runs it twice.
     - Threatens CI's time
     - The reference starts from the second FB edge after release, so no probe runs, and the bench
       ends 150 ns after the first reference edge, at a 2 ps maximum step.
     - ``loop`` cpu_s at tt, recorded in the README; ``make loop-halfstep`` at 1 ps.
   * - L6
     - After DIV_RST the first FB edge followed a fixed count that is not N, so at wake FB landed up
       to 1.5 ns from the reference edge.
     - Breaks relock
     - FB is taken from the count after a load, so it rises on the first prescaler edge after the
       release and N input edges after that. Each counter flip-flop parks at its own level under RST,
       so nothing in the count moves when RST falls.
     - ``divider`` wake_count_errors (project row divider_wake) at every corner.
   * - L7
     - The ring had about a quarter of its budgeted power, and the ring_noise bench at ss estimated
       6.94 ps for the ring, with the bias reaching VBN through the V-to-I at 11.8 ps.
     - Breaks jitter
     - The V-to-I is scaled by 24, a new device removes the offset share that carried the bias's noise,
       and the ring level draws about 4.4 mW. The scaled V-to-I first failed the transistor loop, because
       the tuning curves were read while VMID still recovered from the start of their transient and put
       the preset 1 % off. They now settle 20 ns first (``doc/ring_noise.md``).
     - ``ring_noise`` ring_jitter_ps at ss (project row ring_jitter); ``noise`` jitter_ps at ss.
   * - W1
     - The parked prescaler puts its output edges 1 + 3a + 4b input edges after release, so exactly N
       input edges to the first FB edge can't be built.
     - Breaks L6 and relock
     - As L6: the first FB edge comes on the first prescaler edge after release.
     - ``divider`` wake_count_errors; the logic bench's wakes, 21 of them, each check the first FB
       edge and the pump enable.
   * - W2
     - Sampling UP and DN at the reference falling edge sees only errors over 2 ns, so a slowly slipping
       loop holds LOCK. A single sampler 200 ps after REF then missed every lead, because DN has fallen
       by then, and a 100 ps lag set it at ff.
     - Leaves C1 open
     - Two flip-flops, one taking UP on REF delayed by six inverters (233 to 433 ps over corners) and
       one taking DN on REF delayed by four, with LATE their OR. A hit blocks LOCK for its window and
       sets LOL while locked.
     - ``pfd`` late_errors at ±100 and ±400 ps, both signs, every corner (project row late_sampler);
       ``loop`` late_in_hold; logic case drift_after_lock.
   * - W3
     - A band search during standby reads a stopped FB as 0 and ends in cal_fail.
     - Breaks relock after a mode change
     - The search, window counts and LOCK and LOL are frozen while the divider is in reset, and an N
       write, a recal or an interrupted search marks the band stale, so the wake takes the cold-start
       path.
     - Logic cases standby_write_n_wake and standby_during_search.
   * - W4
     - At N = 18 with band 15 a little short, the search could return band 15 for ever.
     - Breaks the can't-calibrate case
     - The end-band test scales with N, and a second search since the last LOCK that returns the same
       band and fails sets cal_fail and keeps HOLD.
     - Logic cases cal_fail_n18_band15_near, cal_fail_n18_band15_far and cal_fail_n12_band0_above.

Findings of the controller's layout
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The FB synchroniser samples on the REF falling edge, so its count reaches the sequencer's
       rising-edge registers in half a period. On RVT cells alone the slow corner missed setup by 245 ps
       after placement.
     - Breaks flow_setup
     - LVT cells are loaded beside RVT, so that repair can swap them in. A rising-edge register after the
       synchroniser would give the path a whole period at the cost of one cycle of latency.
     - ``flow`` setup_slack_ns.
   * - F2
     - The stock flow's timing repairs have no iteration limit, so under a constraint that can't be met
       the flow runs on for a long time.
     - Threatens CI's time under a fault
     - One repair after the clock tree, limited to 1000 iterations, replaces the stock repairs.
     - The ``sdc_period_in_ns`` fault, run by hand in 1213 s of wall time.


Findings of the corner, margin and crossing runs
------------------------------------------------

These come from the cycles, phases, model and standby benches, the doubled-wire runs in
``doc/margins.md`` and the crossings in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The cycles bench's transistors start from a supply ramp that kicks VTUNE by about 20 mV, so the
       filter is still 0.3 to 1 mV off and the phase error still drifting when the 30 ps step comes. The
       model started in its own lock and saw the step alone, so the halving times differed by 24 %.
     - Breaks model_agreement
     - The model's step run starts from the transistors' filter state and first phase error. A start
       of the transistors without the ramp's kick would be cleaner and is not made.
     - ``cycles`` agreement_pct; ``doc/attempts/model_agreement_1.md``.
   * - A2
     - The band fit from the window's ends misses the ring by 1 to 5 MHz at the lock point.
     - Breaks model_agreement
     - The cycles bench measures the lock band at its estimated lock point and shifts the fit onto it.
       The model bench keeps the fit from the ends.
     - ``cycles`` agreement_pct; ``doc/attempts/model_agreement_2.md``.
   * - A3
     - The lock band's quadratic through the window ends has 3 to 4 % less slope than the ring at the
       lock, and the model's oscillator at 2 ps runs 0.84 MHz slow with its phase errors in steps of
       about 2 ps, so the model's loop gain and lock differ from the transistors' (22.0 % at ff).
     - Breaks model_agreement
     - Met by 0.08 % at ff on the 1440-fin cells (11.87, 3.29, 19.92 %). A lock band fitted through
       three settled points 15 mV apart around the lock, with the model at 0.5 ps, gave 13.7 % at ff on
       the 96-fin cells on a branch, and is not in the release until it has run at every corner.
     - ``cycles`` agreement_pct at ff; ``doc/attempts/model_agreement_3.md``.
   * - P1
     - Each stage's unequal pull-up and pull-down starving currents move the even phases against the odd
       ones, which gave about 1 ps of the sigma of a spacing with 96-fin starving devices.
     - Breaks phase_spacing
     - Starving devices of 1440 fins, with the V-to-I's references at 8640 to keep the 6:1 mirror.
       1920 fins met the row too, but the model then lost lock at ss (row L1).
     - ``phases`` spacing_3sigma_ps; ``doc/attempts/phase_spacing_1.md``, ``_2.md`` and ``_3.md``.
   * - V1
     - With the V-to-I's tuning legs stuck on, band 15 at the window's bottom gave fewer than two edges in
       its window, so the model bench stopped instead of judging the design.
     - Hides a planted fault
     - A short band end is measured again over 8 and then 32 periods.
     - The ``vtoi_legs_at_band0`` fault.
   * - M1
     - The loop bench's 150 ns ends inside the tail of the filter zero (58 to 130 ns). The fitted linear
       loop, started from the same error, reads 5.5 ps at tt over the same window, so the 2.97 ps of the
       transistor loop depends on its start error.
     - Margin on lock_typical
     - Open. ``make loop-wire2x`` settles 250 ns; CI keeps 150 ns for its time.
     - ``tools/settling.py`` on the loop runs.
   * - M2
     - With doubled wire load band 15 reaches only 4.143 GHz at ss.
     - Loses 4.5 GHz with parasitics
     - Open: about 8 % less capacitance on a ring node in band 15, or 9 % more ring current there.
     - ``make wire2x``, oscillator.
   * - M3
     - With doubled wire load the PFD's reset pulse is 58.94 ps at ss and LATE's delay 535 ps, so a 400 ps
       lag is missed.
     - Breaks pfd_reset_pulse and late_sampler with parasitics
     - Open: a reset delay and LATE delay that spread less over corners.
     - ``make wire2x``, pfd.
   * - X1
     - At ss and -40 °C the bias starves the ring, band 15 centres at 3.77 GHz, and N = 18 ends the band
       search in cal_fail, so LOCK never rises.
     - Breaks cold_start and relock at a crossing
     - Open: a starving current that does not fall with temperature, or bands with headroom above 4.5 GHz.
     - ``make crossing-A-model``.
   * - X2
     - The tuning windows assumed a slow ring at 0.8 of typical, so at ss and -40 °C a window held one edge.
     - Stops the oscillator and model benches at a crossing
     - Windows sized for 0.45 of typical at ss below 0 °C; the decks at tt, ss and ff are unchanged.
     - ``tests/test_tuning.py``; ``make crossing-A-oscillator``.
   * - B1
     - VMID reaches 1 % of its final value 515, 635 and 344 ns after the supply ramp (tt, ss, ff), behind
       the filter's 10 pF through the clamp, against the controller's 256 ns bias wait.
     - The band search starts with VMID up to 10 % low
     - Open: a start-up path for VMID, or a longer bias wait.
     - ``make bias-startup``.
   * - L1
     - With 1920-fin starving devices the model's logic at ss saw no REF edge for 92 to 108 ns while FB
       stayed on the reference grid, so the FB counter wrapped, the window counted 38 and LOL rose.
     - Makes relock read 560 ns in the model
     - Open. The edges are lost in the d_cosim link, and what drops them is not found. The 1440-fin
       cells show no gap at ss and ff. A check that the logged REF edges are 4 ns apart would make the
       model bench fail instead of printing a wrong figure, and is not built.
     - ``model`` at ss, the run's event log; ``doc/attempts/phase_spacing_3.md``.
   * - T1
     - The whole CI run of commit 61596be ran over CI's 120 minutes. The loop with doubled wire load is
       queued behind every other corner's bench, and with five faults on eight workers each fault got
       one, so the model bench's three corners ran one after the other.
     - Nothing lands
     - Presets at the benches' own 2 ps step, the oscillator's half-step check in its own bench, the
       V-to-I fault in release runs only, and twelve workers, so that each of CI's four faults gets three.
     - A whole ``.ci/run`` on a clean clone; ``doc/failures/ci_time.md``.
   * - T2
     - The CI run of commit 746091b, with twelve workers, also ran over 120 minutes. The loop with doubled
       wire load still waited for fourteen runs to end, then shared its core with the benches queued
       behind it.
     - Nothing lands
     - Every run of the spec phase starts at once (36 workers), and every bench but the transistor loops
       runs at nice 19, so the five loop runs keep a core each.
     - The whole ``.ci/run`` of commit 7f46fe1 on a clean clone, 95 minutes; ``doc/failures/ci_time.md``.

Findings of the review of the second landing
--------------------------------------------

The landed design was read as a whole, once for faults between the blocks and once for figures that measure
something other than their rows. S1 to S4, S6, S7 and S12 are mended, and S8 is mended in part. The others stay open in
``signoff/pending`` under the case named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The lock rows printed the largest deviation of the last 16 phase errors from their own mean. A
       150 ns transistor run ended in the tail of the R1 C1 zero, with errors from -17.6 to -9.1 ps, and
       read 4.27 ps.
     - Passes lock on a loop that has not settled
     - Mended. hold_error_ps and settle_hold_ps are the largest absolute error over the last 16 cycles,
       with the static offset printed apart. The transistor loop starts over 30 ps off, timed from the
       first FB period, and settles for 260 ns. The model's settling run lasts 800 ns at 0.25 ps steps and
       reads REF and FB where they enter its PFD.
     - ``tests/test_measure.py`` (a tail from -12.6 to -7.1 ps fails, 2 ps with 1 ps ripple passes);
       ``tests/test_reference_start.py``; ``loop`` and ``cycles``; ``make loop-start150``.
   * - S2
     - Relock ended at the first of 32 errors within 4 ps of their own mean, so a wake that settled 10 ps
       off read as relocked.
     - Passes relock early
     - Mended. Relock ends where the absolute error last exceeds 5 ps, with 16 reference edges after it.
       Both edges are timed within 0.25 ps near lock, and the logic no longer loses REF edges.
     - ``tests/test_model.py`` (a wake settling 10 ps off fails); ``model`` relock_ns.
   * - S3
     - The typical loop gain was a typed value from older cells, so tt read 1.22 % and ff was off by a
       point.
     - Hides a loop-gain change
     - Mended. The value is retaken from a tt run of these cells, which is named beside it, and the row
       loop_gain_typical holds tt within 1 %.
     - ``model`` at tt, loop_gain_typical.
   * - S4
     - The linear loop had no sampling delay, which costs about 6 degrees near 8 to 10 MHz.
     - Overstates the margin
     - Mended. The open loop carries e^(-sT/2). It raised the widest bandwidth to 14.84 MHz at tt and
       14.95 MHz at ss, so R1 is now 8 kohm and C1 12 pF.
     - ``tests/test_model.py`` (margin with and without the delay against a hand calculation); ``model``.
   * - S5
     - The jitter estimate leaves out the phase and tap buffers and sums correlated paths as if they were
       uncorrelated.
     - Understates jitter
     - Open, with the phase buffer's redraw.
     - ``case.jitter_all_devices``.
   * - S6
     - The prescaler ratio was a mean over periods, so 2, 4, 2, 4 read 3. The flow's violations left out
       unrouted and open nets.
     - Lets a wrong divider or an open net pass
     - Mended. Each ratio is the mode's own only if every period holds it, and the flow counts unrouted
       and open nets in the final database.
     - ``tests/test_measure.py``; ``tests/test_flow.py``; ``prescaler``; ``flow``.
   * - S7
     - HOLD clamps VTUNE to a VMID that C1 can pull, and VMID also sets the V-to-I's fixed branch.
     - Breaks relock after a restart
     - Mended. The clamp ties VCTRL and C1 itself to a 1 kohm / 1 kohm divider of its own, and the V-to-I
       takes VMID from the bias's divider, which nothing pulls. The V-to-I's fixed branch no longer
       follows VMID.
     - ``hold_restart`` row (transistors, ss in CI, ``make hold-restart`` at tt, ss and ff);
       ``bias_ready`` row.
   * - S8
     - Nothing tracks temperature after calibration.
     - Loses lock in service
     - Partly mended. The V-to-I's fixed branch copies a 0.4 mA Vgs-over-R reference, which falls by
       about 16 % from -40 to 125 °C (T2 below), so a calibrated band holds its target over 98.6 to
       122.4 °C of the 165. The project row for that span stands in ``signoff/pending``.
     - ``drift`` bench, ``temperature_span`` row at tt, ss and ff.
   * - S9
     - PH_EN gates the phases with a plain AND, asynchronously to them.
     - Runts into the lanes
     - Open.
     - ``case.phase_gate``.
   * - S10
     - If REFCLK stops, LOCK stays high and the pump stays on.
     - Silent loss of clock
     - Open.
     - ``case.ref_watchdog``.
   * - S11
     - The memory of a first LOL is cleared only by a band search.
     - Needless outage
     - Open.
     - ``case.lol_memory``.
   * - S12
     - At ss and -40 °C the ring stops after four edges and N = 18 ends in cal_fail.
     - Dead part inside the specification
     - Rows at ss and -40 °C run the oscillator and model benches there. The Vgs-over-R starving current of
       S8 puts band 15 well above 4.5 GHz there, and the oscillator bench sizes its start-up run from its
       own table and the controller's bias wait, so it runs at any legal point.
     - ``oscillator`` and ``model`` at ss, -40 °C; ``doc/crossings.md``.
   * - S13
     - CI takes about 95 minutes and 580 CPU-minutes on 8 cores.
     - Blocks landing on a small machine
     - Open. The benches were cut (``doc/failures/ci_time.md``) and simulations share the cores in slots.
       The CI run of commit 6235455 took 59 minutes and 355 CPU-minutes with the faults on a machine that
       gives unchanged benches 1.42 to 1.52 times the CPU time of the one before, about 243 CPU-minutes
       there by that ratio; the two transistor loops, 48 minutes of CPU each here, hold the time.
     - ``case.bench_time``.

Findings of the review of the third landing
-------------------------------------------

The landing with absolute lock, the first CPU cut and the Vgs-over-R reference was read for faults across the loop,
with short runs of the bias and V-to-I alone. T1 and T3 are mended, and T5 is cut in part. The others stay open in
``signoff/pending`` under the row or case named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The loop bench placed REFCLK 36 ps ahead of the third FB edge but judged the error at the PFD, after
       the reference buffer's 10.4 ps at tt, so the loop started 25.8 ps off, under the bench's 30 ps
       floor, and lock_typical, lock_wire2x and power had no figure.
     - Leaves three binding rows unmeasured
     - Mended. The loop and cycles benches measure REF's path (buffer, PFD and LATE sampler loads) at the
       corner and place REFCLK earlier by its delay, and the start circuit takes out its own 3.5 ps of
       bridge delay. The loop started 40.2 ps off at tt and 41.0 ps with doubled wire load, and held
       3.32 ps and 4.57 ps (signoff sim on the tree of commit 8b45b07). The 30 ps floor stays.
     - ``tests/test_reference_start.py`` (a 12 ps stand-in path puts REF within 0.25 ps of the asked
       lead); ``loop`` at tt with both wire loads.
   * - T2
     - The Vgs-over-R reference falls 16 % from -40 to 125 °C while the ring at a fixed current speeds up
       by about 7 %, so a band picked at -40 °C for 4.0 GHz at tt holds only to 58.6 °C.
     - Loses lock in service
     - Open. A PTAT share from the beta multiplier, behind the filter of T3.
     - ``temperature_span`` row in ``signoff/pending``.
   * - T3
     - The bias gives 3.06 ps of the 4.56 ps jitter at ss. Its reference runs in weak inversion, where
       white current noise is 2qI whatever the fin count.
     - Eats the jitter margin
     - Mended. R3 (200 kohm) and C1 (20 pF to VDD) of the V-to-I put a 40 kHz pole before its
       fixed-branch mirror, which also filters M9 and the V-to-I's diode, and M61 and M62 bypass R3 while
       HOLD is high. A pole of a few hundred kHz let the resistor's own noise through near the loop
       bandwidth (``doc/noise.md``, Reference filter). The bias gives 0.68 ps and the total is 3.30 ps at ss;
       bias_ready reads 67.60 ns at ss and hold_restart 0.193 counts (signoff sim on the tree of commit
       90cdd7f).
     - ``noise`` at ss with the bias and the ring's groups printed; ``bias_ready``; ``hold_restart``.
   * - T4
     - The reference follows 1/R while the band steps follow C, so at ss with R and C at -20 % the
       smallest band overlap is 14.14 % against 30 %.
     - Breaks band_overlap inside the specification
     - Open. The locked rows range_high_rc_low, band_overlap_rc_low and band_overlap_rc_high now hold
       the oscillator there. The first and third are met.
     - ``band_overlap_rc_low`` row in ``signoff/pending``.
   * - T5
     - The sign-off took 523 CPU-minutes of spec benches and 97 minutes on 8 cores, and could not finish
       on 2 cores within CI's 120 minutes.
     - Blocks every landing on a small machine
     - In part. hold_restart counts the first search window from each rail at 3 ps, with the two-window
       2 ps form as ``make hold-restart-long``. Decks that several benches run at a corner run once
       (``durix/sim.py``, shared runs: the 48-point band run, the model's block runs, the presets), the
       divider's releases run at 3 ps, and the core slots count the cores less the loops running now, so
       that two cores never idle. The loop and cycles benches at 3 ps and five locked cycles were run and
       not taken. The run on two cores was stopped at 70 minutes on a machine that gives the same decks
       1.6 to 2.4 times the CPU (``doc/failures/ci_time.md``, attempt 6). The run of commit e090169 took
       47 minutes and 313 CPU-minutes with the faults on 8 cores. On two cores, on a machine that gives
       the same decks about 0.7 times that CPU, commit f6a6006 took 115 minutes and 225 CPU-minutes, and
       was red only because bias_startup at ss waited past its 30-minute time-out for a core slot (now
       120 minutes); commit 4548e5e then ran green on two cores in 121 minutes and 237 CPU-minutes, over
       CI's 120.
     - ``case.bench_time``; CPU table of the whole ``.ci/run``.
   * - T6
     - The pump unit is a 4-fin and a 2-fin copy of weak-inversion devices, about 24 % sigma in Icp with
       15 mV at one fin, while the smallest bandwidth is 6.70 MHz at ss and -40 °C.
     - Breaks bandwidth at 3 sigma
     - Open after four recorded attempts. The project row pump_icp_spread measures it: 123.50 % at three
       sigma on the pump as drawn (pump bench at tt, 60 seeds, tree of commit 73b85ec). The fourth
       attempt met the row at 7.60 % with a 0.05 uA-a-fin bias core, a 64-unit IPUMP and 3 to 6 um legs
       of 120 and 144 fins a unit (commit f1322c8), but the model bench on those cells missed relock at
       ss and at ss and -40 °C through a static phase offset near -5.8 ps, not yet traced, so it was not
       kept.
     - ``pump_icp_spread`` row in ``signoff/pending``; notes "Pump current spread, attempt 1" to 4.

Findings of the review of the fourth landing
--------------------------------------------

The landing with the reference filter, the two-core cut and the pump's mismatch row was read for faults across
the loop and for figures that measure something other than their rows. U3 to U5 are mended. U1 and U2 stay open
in ``signoff/pending`` under the row or case named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - Up and down pump currents differ by about 20 % sigma from mismatch, so on real parts the loop settles
       at a static phase offset of several picoseconds, which lock_typical, lock_corners and relock do not
       allow for since they judge the absolute error against 5 ps. No row measured it.
     - Breaks lock and relock on real parts
     - Open. A row for the three-sigma zero-charge offset of PFD and pump over fixed seeds, and a pump
       sized for matching.
     - ``case.pump_offset`` in ``signoff/pending``.
   * - U2
     - pump_icp_spread reads 123.50 % against 10 %, so bandwidth leaves its limits at one sigma at ss and
       -40 °C and at ff.
     - Breaks bandwidth on real parts
     - Open. The fourth sizing attempt's bias core, with the pump input mirror's area at long length.
     - ``pump_icp_spread`` row in ``signoff/pending``.
   * - U3
     - The loop bench's hold window lay on the loop's own decaying tail, and the static offset it printed
       was the window's mean.
     - Figure conservative, label wrong
     - Mended. The loop bench fits an exponential to the last 24 reference cycles and prints its asymptote
       as the static offset, with the time constant, the window's slope in ps a cycle and its mean beside
       hold_error_ps, which is unchanged. At tt it reads -0.22 ps with a 95.6 ns tail, and the window's
       slope is +0.115 ps a cycle (signoff sim of the loop bench at tt on the tree of commit e8e077f). The
       run settles for 260 ns, 30 ns more than before, since lock_wire2x read 5.09 ps at 230 ns with a
       slope of 0.16 ps a cycle on the cells with the V-to-I's transmission-gate legs (CI run of commit
       b003820).
     - ``tests/test_measure.py`` (a 100 ns tail either side of its asymptote gives it within 0.1 ps and
       the slope's sign); ``loop`` at tt.
   * - U4
     - Benches shared runs: ``durix/sim.py`` kept each deck's results in ``build/shared_runs`` and handed
       them to any bench that ran the same deck, so a bench's log was not the whole record of its rows.
     - Breaks a rule of the sign-off
     - Mended. The store is gone, and every bench runs its own decks. ``benches/characterise.py`` measures
       the blocks once at tt, ss and ff and gives the ring's range and pushing, the model's rows and the
       transistor cycles. The oscillator and model benches are the same script without the cycles, at ss
       and -40 °C and with R and C against the process. The clean-clone ``.ci/run`` of commit 5b286f5 took
       273 CPU-minutes on 8 cores and left no ``build/shared_runs``; on two cores it does not finish
       (``case.bench_time``).
     - ``tests/test_sim.py`` (a deck asked for twice runs twice and writes only its bench's folder);
       the CPU table of the whole ``.ci/run`` (``doc/failures/ci_time.md``).
   * - U5
     - The drift bench stopped at ff on a singular matrix at the reference filter's bypass, and the
       relock stretch miss was printed without being written as a miss.
     - A row without a figure, a miss not written down
     - Mended. The tuning decks' nodeset presets the bypass gate's inverse (holdb) with HOLD, and the drift
       bench reads 98.55, 122.37 and 114.98 °C at tt, ss and ff in the clean-clone ``.ci/run`` of commit
       5b286f5 (still under its 165 °C). The stretch miss stands in the results tables and in
       ``signoff/pending`` as ``case.relock_stretch``.
     - ``drift`` at tt, ss and ff in CI.

Finding after the fourth landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At ff, Kvco at N = 12's lock point ran 16 % above its band's fit, and bandwidth reached 16.3 MHz
       at ff and 125 °C.
     - Breaks bandwidth_high
     - Mended: lock-point Kvco, transmission-gate legs, less PTAT pump.
     - ``bandwidth_high_hot``
