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
     - Coming: ``model`` cold_start at every corner for N = 12 and 18, and logic cases with end-band
       tables (open in ``signoff/pending``).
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
       bench enables the pump between reference edges. Coming: ``model`` relock_ns.
   * - R6
     - The R1 C1 zero moves down at ss, so relock took 380 to 460 ns there, and leakage drift over a
       longer standby pushed it past 500 ns.
     - Margin on relock
     - New filter. Pump and hold-gate leakage onto the filter 1 nA or less in total.
     - ``pump`` leakage_na; coming: ``model`` relock_ns with the wake phase swept.
   * - R7
     - A stopped FB left the controller waiting for a count that never returns.
     - Breaks the logic and loss of lock
     - A free-running Gray counter on FB, sampled in the REF domain, so a stopped FB reads as 0.
     - Coming: ``logic`` case with FB stopped during search and while locked.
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
     - ``loop`` at tt with a 1.5 ps step. Each frequency figure of ``oscillator`` and the 4.5 GHz
       ratios of ``prescaler`` are repeated with the step halved inside the bench. Coming: ``cycles``
       at every corner.
   * - R10
     - A phase-spacing budget of 0.3 + 3 x 0.9 ps met the 3 ps limit exactly, and the worst-of-eight
       estimate reads high.
     - Breaks phase spacing
     - Sigma of each adjacent spacing 0.65 ps or less, with more fins on starving and buffer devices.
     - Coming: ``phases`` at every corner.
   * - R11
     - A halving time taken at reference edges is quantised to a cycle, so model agreement could flip.
     - Makes agreement flip
     - The phase error is interpolated between reference edges.
     - ``tests/test_measure.py`` tests the interpolated halving time; coming: ``cycles`` agreement_pct.
   * - R12
     - R3 of 12 kohm put 1.4 ps of jitter on VTUNE at ss.
     - Margin on jitter
     - R3 3 kohm with C3 0.3 pF.
     - Coming: ``noise`` jitter_ps by source.
   * - R13
     - LOCK rises on two exact counts while the phase error is still 0.3 to 1.1 ns.
     - Minor
     - The datasheet states that LOCK means frequency lock with no slip.
     - Coming: datasheet text.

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
     - Open, with durix_ctrl: a ``logic`` case with a target just outside the window.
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
     - Scratch divider runs at tt with releases at four points of the clock period. Open: a short
       transistor wake run, with durix_ctrl.
   * - C4
     - At ss and 125 °C, 1 nA on about 12.6 pF moves VTUNE 79 mV in 1 ms, which is 6 % of 4 GHz, and
       relock from that takes about 700 ns. The relock bench wakes after only 10 µs.
     - Breaks relock after a long standby
     - Refresh the filter during standby by a brief resynchronisation and relock with the phases gated.
       The pump and hold gate leak far less than the budget (``pump`` leakage_na, 0.03 nA at ss).
     - Open, with durix_ctrl: a ``model`` wake after a long standby, and one during a refresh.
