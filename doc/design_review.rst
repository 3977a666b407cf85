Design review
=============

The plan was reviewed before any block was designed. The reviewers had no part in the plan and were given only the
requirements and the plan. They worked concrete cases by hand and reported faults only where they could show the failing
case. A second review of the plan later added cases C1 to C6. Every fix below is in the blocks or in the plan of the
blocks not yet built. No limit of the specification was eased.

The last column names the bench or test that covers each finding. Where that bench belongs to later work, the finding
is listed as not built yet and keeps a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The controller holds fire high for a whole reference cycle, which is 8 to 13 ring periods. Gate 0 fires again
       after every reset, so several pulses run, opposite LO phases are high together and start-up repeats forever.
     - serious
     - Fire reaches gate 0 through a one-shot in ``pulse_ring``. The fire device sits on the gate's foot, which the
       reset cuts, so a level held high cannot fire the gate twice.
     - ``startup`` bench at every corner, with fire from a flip-flop edge and then held high. The row
       ``startup_one_pulse`` requires exactly one pulse.
   * - R2
     - The sampler reads a buffer whose slope does not follow the ring frequency, while an on-time of T/4 does. The
       loop-gain product then spans 0.45 to 2.09 and the bandwidth leaves 1 to 4 MHz.
     - serious
     - The transconductor is on for a fixed time from a delay chain of the sampler buffer's own inverters, so slope
       times on-time holds over frequency and corners.
     - Not built yet. The ``blocks`` bench and its bandwidth rows are pending.
   * - R3
     - With the dead zone on the raw UP and DN pulses, the PFD's common reset pulse adds to the handover offset. At
       ss_hot and 400 MHz the helper then pumps more charge than the sampler and pulls the edge off its linear range.
     - serious
     - ``charge_pump`` acts only on the difference pulses (UP and not DN, DN and not UP), each passed only after a
       res_high_po and MIM delay of t_dz.
     - ``loop`` bench, which runs with the dead zone on and prints the divider offset. The pump's charge against
       phase offset at every corner is pending with the ``blocks`` bench.
   * - R4
     - A successive approximation can end a whole step from the target, plus the count error. At ss_hot and N = 13 the
       ring ends 7.2% fast against a fine-tune reach of 6%.
     - serious
     - The controller counts one more window on the neighbouring code and keeps the nearer one. The fine-tune reach
       must be at least 6% at every corner.
     - Not built yet (controller and model). The ``tuning`` bench prints the fine-tune gain of three bands.
   * - R5
     - no_band was judged on the last window, which measured the previous code, with a threshold inside the count
       error.
     - serious
     - no_band is decided from the helper: four windows without a count of exactly 32 at code 0 or 63.
     - Not built yet (controller).
   * - R6
     - The trim step was too coarse and only one of the four gaps was sensed.
     - serious
     - Four arbiters on the adjacent pairs, ORed, six trim bits, equal loads on every LO output.
     - ``trim`` bench, which runs the controller's trim search at 400 and 650 MHz and measures all four gaps, with
       the rows ``lo_gap_min`` and ``lo_gap_max``. Both frequencies are not yet in the window (pending).
   * - R7
     - The ring's noise was cut off at the crossover. Through 1/(1 + G) the total reaches 12 ps.
     - serious
     - The ring must reach -100 dBc/Hz at 1 MHz at the worst corner.
     - Not built yet (noise budget in the ``blocks`` bench).
   * - R8
     - The lock-time table was short by about 4 us.
     - moderate
     - 32-cycle helper windows from helper enable, adaptive search windows, trim during the lock declaration.
     - Not built yet (model cold start).
   * - R9
     - The loop bench ran the blocks, the transistor loop and the model in series, past 30 minutes.
     - moderate
     - Presets come from a few short ring runs, then the transistor loop runs for 1 us.
     - ``loop`` bench, which prints its simulated and CPU time.
   * - R10
     - The input pair's 2/gm adds 10 to 16 kohm to R_deg, which moves Gm times R.
     - minor
     - Bias the pair so that 2/gm stays under 2% of R_deg.
     - Not built yet (``blocks`` bench).
   * - R11
     - Five flags leave too few bits for the state.
     - minor
     - The state has its own register.
     - Not built yet (controller).
   * - C1
     - After a supply step the sampler and the helper can balance at the dead-zone edge. The LO wanders by 0.5 ns
       while every window still counts 32, so locked stays high.
     - serious
     - Any pump pulse delivered while the dead zone is on after handover counts as a wrong count: locked clears, the
       transconductor and the dead zone switch off, and the helper reacquires.
     - Not built yet (controller).
   * - C2
     - Released from feedback mode, every gate sits near mid-rail. A mismatched gate fires by itself and launches a
       travelling pulse, so a chip may never start.
     - serious
     - A new idle input holds every gate's reset on, which parks crit high and cuts the evaluate foot. The sequence
       is feedback mode, idle, feedback off, idle off, fire.
     - ``startup`` bench, also run without the idle hold for comparison, and the row ``startup_one_pulse_mismatch``
       with three mismatch samples at every corner.
   * - C3
     - With the held node at a rail the transconductor's tail collapses and the handover slips at 400 MHz.
     - serious
     - Limit the held swing to the pair's linear range or use complementary pairs, and fit the model over the
       whole swing.
     - Still open and listed. The transistor loop starts 25 ps from lock and does not show it.
   * - C4
     - The pulse width is trimmed once. A later temperature rise closes the gap and the LO phases overlap.
     - serious
     - While locked, the controller reads gap_short at intervals and moves the trim one code at a time.
     - ``tracking`` bench at tt, which trims at 27 C and applies the tracking rule at 85 C, with the rows
       ``trim_tracking_gap_min`` and ``trim_tracking_gap_max``. The controller's RTL of the rule is not built yet.
   * - C5
     - A target just beyond the last band gives repeated false locks and never raises no_band.
     - serious
     - Each loss of lock counts as a failed reacquisition, cleared only after a long hold.
     - Not built yet (controller).
   * - C6
     - Gap rows are measured without mismatch while the quadrature allowance alone exceeds the gap budget.
     - serious
     - Run the trim bench with fixed-seed mismatch at 400 and 650 MHz and report the worst gaps.
     - ``trim`` bench with three mismatch samples at every corner, rows ``lo_gap_min_mismatch`` and
       ``lo_gap_max_mismatch``. The gaps spread beyond the window under mismatch (pending).
