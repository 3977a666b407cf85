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
     - Fire reaches gate 0 through a latch in ``pulse_ring`` that gate 0's own output closes (see G5), so a level
       held high launches one pulse at any band.
     - ``startup`` bench at every corner, with fire from a flip-flop edge and then held high at bands 0, 31 and 63.
       The row ``startup_one_pulse`` requires exactly one pulse.
   * - R2
     - The sampler reads a buffer whose slope does not follow the ring frequency, while an on-time of T/4 does. The
       loop-gain product then spans 0.45 to 2.09 and the bandwidth leaves 1 to 4 MHz.
     - serious
     - The transconductor is on for a fixed time from a delay chain of the sampler buffer's own inverters, so slope
       times on-time holds over frequency and corners.
     - ``blocks`` bench at every corner, which measures S, τ and Kv/f near 400, 500 and 650 MHz and prints the
       bandwidth and peaking rows from them (bandwidth at 650 MHz at ss_hot is 0.86 MHz and pending).
   * - R3
     - With the dead zone on the raw UP and DN pulses, the PFD's common reset pulse adds to the handover offset. At
       ss_hot and 400 MHz the helper then pumps more charge than the sampler and pulls the edge off its linear range.
     - serious
     - ``charge_pump`` acts only on the difference pulses (UP and not DN, DN and not UP), each passed only after a
       delay of t_dz, a res_high_po resistor discharging an NMOS gate capacitor.
     - ``blocks`` bench at every corner, which measures the pump's charge against phase offset (largest charge below
       2 ns printed as dz_leak_fc), with the rows ``pump_dead_zone`` (t_dz above 2.5 ns) and ``pump_dead_zone_max``
       (below 6 ns), and the ``loop`` bench, which runs with the dead zone on and prints the divider offset.
   * - R4
     - A successive approximation can end a whole step from the target, plus the count error. At ss_hot and N = 13 the
       ring ends 7.2% fast against a fine-tune reach of 6%.
     - serious
     - The controller counts one more window on the neighbouring code and keeps the nearer one. The fine-tune reach
       must be at least 6% at every corner.
     - ``tuning`` bench prints the fine-tune reach of every band that serves the range at every corner. ``logic``
       bench cases ``r4_fast_end_counts_high``, ``r4_fast_end_counts_low``, ``r4_slow_end_counts_high``,
       ``r4_slow_end_counts_low`` and ``r4_search_ends_a_step_fast``.
   * - R5
     - no_band was judged on the last window, which measured the previous code, with a threshold inside the count
       error.
     - serious
     - no_band is decided from the helper: four windows without a count of exactly 32 at code 0 or 63, or eight
       windows without a handover.
     - ``logic`` bench cases ``band_unreachable_fast_end``, ``band_unreachable_slow_end`` and
       ``helper_beyond_reach_alternating``.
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
     - ``blocks`` bench noise budget at every corner, which prints the ring's phase noise at 1 MHz and the jitter
       through the fitted loop (pending at ff_cold, where .noise gives NaN at one bias point).
   * - R8
     - The lock-time table was short by about 4 us.
     - moderate
     - 32-cycle helper windows from helper enable, adaptive search windows, trim during the lock declaration.
     - ``blocks`` bench cold start at every corner, the controller's RTL through Verilator and d_cosim on the fitted
       behavioural loop.
   * - R9
     - The loop bench ran the blocks, the transistor loop and the model in series, past 30 minutes.
     - moderate
     - Presets come from a few short ring runs. The loop then runs in the two runs that the check allows where
       the transistor loop would pass 30 minutes: a settling run with the ring and divider models fitted at the
       corner and every other block on transistors, and ten reference cycles on transistors alone from the same
       start error.
     - ``loop`` bench, which prints the transistor run's simulated and CPU time, the settling run's length, the
       model's speed against the transistors and ``step_error_pct``.
   * - R10
     - The input pair's 2/gm adds 10 to 16 kohm to R_deg, which moves Gm times R.
     - minor
     - Bias the pair so that 2/gm stays under 2% of R_deg.
     - ``blocks`` bench prints 2/gm as a share of R_deg at every corner. It is 2.2% at tt and 2.8% at ss_hot, over
       the 2% of the fix, and is carried in the fitted loop.
   * - R11
     - Five flags leave too few bits for the state.
     - minor
     - The state has its own register.
     - ``logic`` bench case ``register_reads``, which reads every register.
   * - C1
     - After a supply step the sampler and the helper can balance at the dead-zone edge. The LO wanders by 0.5 ns
       while every window still counts 32, so locked stays high.
     - serious
     - Any pump pulse delivered while the dead zone is on after handover counts as a wrong count: locked clears, the
       transconductor and the dead zone switch off, and the helper reacquires.
     - ``logic`` bench case ``c1_pump_pulse_after_handover``. ``charge_pump`` brings out ``pump_pulse`` for it,
       and the ``loop`` bench runs the controller through d_cosim in its ten transistor cycles at every corner, where
       the row ``loop_controller_holds_lock`` asks that no pump pulse and no wrong count clear locked.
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
     - ``blocks`` bench prints the large-signal Gm over the held swing at every corner, which the fitted model
       carries. ``handover`` bench in the sweeps outside CI, with the row ``handover_from_rail``, runs the whole IP
       on transistors at 400 MHz from a held 0 V for 60 reference cycles. It fails (pending). At tt the edge
       overshoots past tap 0's pulse and slips one cycle, at ff_cold it slips and then stands 681 ps off against
       the helper, and at ss_hot it does not slip but still stands 204 ps off after 1.24 us (schematic, handover
       bench at every corner). A second attempt with complementary input pairs stopped the slips and captured at
       ff_cold, but the loop bench then missed lock at ss_hot, so it was not kept (failure note on the handover
       from a held 0 V). On the present gate (handover bench of the sweeps run at e60a85a, schematic, sweeps record) tt and ss_hot no longer slip
       but end 229 and 52.5 ps off after 60 cycles, and ff_cold still slips one cycle.
   * - C4
     - The pulse width is trimmed once. A later temperature rise closes the gap and the LO phases overlap.
     - serious
     - While locked, the controller reads gap_short at intervals and moves the trim one code at a time.
     - ``tracking`` bench at tt, which trims at 27 C and applies the tracking rule at 85 C, with the rows
       ``trim_tracking_gap_min`` and ``trim_tracking_gap_max``. ``logic`` bench cases
       ``replay_tracking_bench_tracking_tt_400`` and ``replay_trim_bench_search_tt_400``, with the other
       ``replay_`` cases, run the recorded transistor sequences through ``trim_search``, all passing.
   * - C5
     - A target just beyond the last band gives repeated false locks and never raises no_band.
     - serious
     - Each loss of lock counts as a failed reacquisition, cleared only after a long hold.
     - ``logic`` bench case ``c5_false_locks_beyond_last_band``.
   * - C6
     - Gap rows are measured without mismatch while the quadrature allowance alone exceeds the gap budget.
     - serious
     - Run the trim bench with fixed-seed mismatch at 400 and 650 MHz and report the worst gaps.
     - ``trim`` bench with three mismatch samples at every corner, rows ``lo_gap_min_mismatch`` and
       ``lo_gap_max_mismatch``. The gaps spread beyond the window under mismatch (pending).

Review of the first loop and of the changed pulse gate
------------------------------------------------------

The first transistor loop showed two faults in the pulse gate's reset path (F1, F2). A changed gate was then planned
and reviewed by hand (G1 to G11). The gate that was built departs from that plan where the schematic runs showed a
better cure: its reset starts from the next gate's rising output instead of a timer on its own output, so the width
is one stage delay plus the reset path and follows the band, vtune and the corner without a width bank. The table
says where each finding stands in the built gate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A fixed reset hold set the period of the fast bands, so ss_hot stopped at 621 MHz and vtune moved band 0 by
       0.4%.
     - serious
     - The reset lasts as long as the next gate's pulse, which scales with the band, and a wide precharge with a
       keeper restores the bank within it.
     - ``tuning`` bench at every corner, which prints the fine-tune reach of every band that serves the range.
   * - F2
     - The width was the same at every band, so the trim could not reach the gap window at both 400 and 650 MHz.
     - serious
     - The width follows the stage delay. The trim is six binary gate capacitors on the reset node.
     - ``tuning`` bench prints the LO0 high time at trim 0 and 63 at the bands nearest 400, 500 and 650 MHz. The
       trim span is still short of the window at some corners (padpulsering guide, section Pulse ring).
   * - F3
     - The loop bench ran at trim 28 on the first gate, 542 ps of width against a 500 ps quarter period, so the four
       LO phases overlapped in every locked run.
     - moderate
     - The loop bench runs at trim 20 on the changed gate, which leaves gaps of 30 to 35 ps at tt (open-loop run of
       the whole IP). The controller's own search does not run in the transistor loop yet.
     - ``loop`` bench prints ``lo_gap_min_ps`` and ``lo_gap_max_ps`` over its last five reference cycles and its trim
       code.
   * - F4
     - CI spent about 400 CPU-minutes, past what a 2-core machine finishes in 120 minutes.
     - serious
     - Stepped runs in the tuning, start-up and loop benches, saved vectors only, the loop in the two runs that the
       check allows (ten transistor cycles and a settling run on the fitted ring model), four benches at a time, and
       the trim with mismatch and the tracking moved to ``make sweeps``.
     - ``.ci/run`` prints each bench's CPU time and the total: 164.4 CPU-minutes in the rehearsal at 8ca8a7f on an
       earlier ring, 228.2 in the rehearsal at e0d2d97 and 319.7 in the one at e60a85a, on a machine that ran the
       same benches 1.5 times slower (failure note "CI past its CPU budget", row L9).
   * - F5
     - The last ten sampled errors spread 2.58 ps of the 3 ps allowed at tt, a slow tail after the handover.
     - moderate
     - On the changed ring the loop gain is higher (Kv/f about 0.5 per volt at the lock point). The loop bench's
       settling run lasts 60 reference cycles.
     - ``loop`` bench at every corner, which prints ``error_spread_ps`` of the settling run: 0.37, 0.85 and 0.20 ps
       at tt, ss_hot and ff_cold in the rehearsal at 8ca8a7f on an earlier ring, 0.40, 1.75 and 0.39 ps in the
       rehearsal at e0d2d97 and 0.63, 1.14 and 0.41 ps in the rehearsal at e60a85a (model settling run).
   * - G1
     - An extracted ring may run at 0.45 of its schematic, so the schematic's top at ss_hot may not be enough.
     - serious
     - Later work on the drawn ring: extract one gate with its bank line, measure the factor and size the top from
       it.
     - Not built yet (layout).
   * - G2
     - A crit detector cannot trip near the rail, so the reset could release with crit at 1.0 to 1.3 V.
     - serious
     - No detector: the reset lasts the next gate's whole pulse, and a keeper gated by out finishes the bank's
       recharge between pulses.
     - ``tuning`` bench (a stranded crit shows as a fast band that breaks the line of the bank).
   * - G3
     - A width-bank switch in series with r1 acts over only 0.1 V.
     - serious
     - No width bank. The trim capacitors have their gate on the reset node and their source and drain switched to
       ground.
     - ``tuning`` bench widths at trim 0 and 63.
   * - G4
     - Layout slows crit but not r1, so the width no longer follows the band.
     - moderate
     - The width is taken from the next gate's own delay, so it follows any slowing of crit by construction.
     - Extracted trim bench, later work.
   * - G5
     - A held fire relaunches gate 0 once its reset ends.
     - serious
     - Fire passes through a latch that gate 0's own output closes, so a held fire launches one pulse at any band.
     - ``startup`` bench with a held fire at bands 0, 31 and 63, nominal and three mismatch samples.
   * - G6
     - A band bit changed while the ring runs can launch a second pulse.
     - moderate
     - Band changes only under the idle hold, then fire again. The tuning bench does so for every band, and the
       controller does the same for every band change.
     - ``tuning`` bench counts the pulses in every window (``wrong_pulse_windows``). ``logic`` bench case
       ``g6_band_change_under_idle_hold``, whose behavioural ring launches a second pulse on a band change outside
       the hold.
   * - G7
     - One gap sensed at threshold leaves another overlapping.
     - serious
     - Gap detector and controller, outside the ring.
     - ``trim`` bench, which measures all four gaps after the search at 400 and 650 MHz.
   * - G8
     - Mismatch of a small set device spreads the width.
     - moderate
     - No set device: the reset starts at the NOR's input, a 2 um device on a fast edge.
     - ``trim`` bench with three mismatch samples at every corner (rows ``lo_gap_min_mismatch`` and
       ``lo_gap_max_mismatch``).
   * - G9
     - A trim step of 6 ps at tt becomes 8.6 ps at ss_hot.
     - minor
     - The trim step is 2.2 to 2.3 ps at tt and at most 2.8 ps at ss_hot.
     - ``tuning`` bench prints the step at each corner.
   * - G10
     - Idle on r2 fights the clear pair.
     - minor
     - Idle is an input of the reset NOR, in series with the pull-up, so nothing fights.
     - ``startup`` bench.
   * - G11
     - A sweep of every band costs 30 to 70 minutes a corner.
     - moderate
     - The bench measures only the bands that can serve 0.8 x 400 to 1.2 x 650 MHz at its corner, plus both end
       bands, with both vtune ends and 0.9 V inside one restart.
     - ``tuning`` bench prints its CPU time.

Review of the logic, model and corners, ring and LO part
--------------------------------------------------------

After the controller, the fitted model and the corner benches landed, a review reran the benches and traced the
missed LO rows to the way the LO phases were formed and to the ring's headroom (L1 to L4, L6, L9). The plan changed,
and a fresh review of the change added P1 to P5. N1 was met while the change was built. The LO phases now come from ring edges through a non-overlap stage,
each gate is reset from the gate three stages downstream, and the trim moved from the gate to the LO stage. The rows
below cover the ring and LO part; the model findings of the same review (M1 to M6, L5, L7, L8, P3) and its
controller findings (K1 to K6) follow in the next section.

The non-overlap stage is a third change from the source oscillator besides the two that the specification names
(the stage delay in place of the transmission line, and the capacitor bank in place of supply tuning). In the
source design each LO phase is an amplifier's own pulse. Here each phase rises with its tap's rising edge and falls
with the next LO tap's rising edge less a trimmed gap, so the quarter period comes from three matched ring stages
and the gap from a delay difference inside one buffer block. Its effect in simulation is in the trim and quadrature
rows of the padpulsering guide (section Results). No limit of the specification is eased by it; the tap buffers stay
inverters on every stage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Each LO phase was one gate's own pulse, one stage delay plus the reset path wide, where a quarter period is
       three stage delays. At 650 MHz the narrowest width was 382 ps at tt against a window of 335 to 375 ps, and at
       400 MHz ff_cold the widest 526 ps against 575 to 615 ps.
     - serious
     - LO_i = tap(3i) and not tap(3i+3) in ``lo_buffers``, with six trim bits on the skew between the path that ends
       LO_i and the one that starts LO_i+1. The gate's own pulse only has to lie between T/4 + 60 ps and
       3T/4 - 60 ps, which a reset from the gate three stages downstream gives by construction.
     - ``trim`` bench at 400 and 650 MHz at every corner, rows ``lo_gap_min`` and ``lo_gap_max``. ``tuning`` bench
       rows ``ring_width_low``, ``ring_width_high`` and ``ring_rearm`` over every band that serves the range at both
       ends of vtune.
   * - L2
     - Under mismatch the four LO widths of one chip differed by up to 121 ps, because each came from a reset chain
       of 0.42 um devices, and a trim common to all gates could not even them out.
     - serious
     - The gap is a delay difference inside one buffer block, fed by one ring edge, so the gate's mismatch no
       longer reaches it.
     - ``trim`` bench with three mismatch samples at every corner in ``make sweeps`` (rows
       ``lo_gap_min_mismatch`` and ``lo_gap_max_mismatch``), recorded in the sweeps record whether met or not. On
       the present gate (``signoff run`` of the sweeps at e60a85a, schematic) the gaps after the search lie within 13.19 to 28.34
       ps over all nine samples, met; after the tracking at 85 °C, 13.23 to 15.74 ps at tt.
   * - L3
     - Untrimmed quadrature error 3.42, 5.64 and 2.14 degrees at tt, ss_hot and ff_cold (20 samples), mostly from
       the first stages of the tap and LO buffers (0.6 and 0.7 um).
     - serious
     - Tap and LO paths sized for an edge mismatch sigma of at most 1.5 ps at ss_hot, with every tap inverter
       equal (P4).
     - ``quadrature`` bench, 20 samples at every corner, which prints the ring's own share from taps 0, 3, 6 and 9
       beside the LO's error. In the rehearsal at e0d2d97 (schematic) it gave 2.04, 2.19 and 1.84 degrees, read in
       the second LO0 cycle while the ring still sped up from idle (failure note "Quadrature over 2 degrees on the
       gate with every bank bit precharged"). Read in the third cycle it gives 1.722, 1.953 and 1.955 degrees, met
       at every corner, with the ring's share at 1.294, 1.727 and 1.387 degrees (rehearsal at e60a85a, schematic).
   * - L4
     - The top of ss_hot was 662 MHz at band 0, so 650 MHz sat at vtune 1.19 V with Kv/f 0.16 per volt and a
       bandwidth of 0.86 MHz, and a drawn ring runs slower than its schematic.
     - serious
     - No trim on the reset node, a lighter crit, and targets for the schematic from a drawn gate (P1).
     - ``tuning`` bench at every corner, with the project rows ``ring_headroom_top`` at ss_hot and
       ``ring_headroom_bottom`` at ff_cold, and ``ring_reach`` for the fine-tune reach of every band that serves
       the range.
   * - L6
     - At ss_hot a band change from 15 to 0 under a 12 ns idle hold came back with more than one pulse, and the
       tuning bench's width runs counted no pulses.
     - serious
     - The case could not be rebuilt on the earlier or the present gate (failure note "Band change under a long
       idle hold"). Every start now counts its pulses, and the start-up bench changes the band under the
       controller's own holds.
     - ``startup`` bench cases ``l6_slow_to_fast_shortest``, ``l6_fast_to_slow_shortest``,
       ``l6_slow_to_fast_longest`` and ``l6_fast_to_slow_longest`` at every corner, in the rows
       ``startup_one_pulse`` and ``startup_one_pulse_mismatch``. The tuning bench counts the pulses in every window.
   * - N1
     - Found while the start-up cases were built: feedback mode turned on while band 63 ran at ss_hot left the
       pulse running for all 80 ns, since the 0.42 um feedback gates lose to the output inverter. Feedback mode only
       parks a ring that carries no pulse, as at power-up.
     - moderate
     - The controller's restart holds idle after feedback mode, and the idle hold stops the pulse (failure note
       "Feedback mode does not stop a running pulse").
     - ``startup`` bench cases ``l6_fast_to_slow_longest`` and ``l6_slow_to_fast_longest``, which restart from
       feedback mode and the idle hold on a running ring.
   * - L9
     - A clean-clone rerun of the CI took 219.1 CPU-minutes where the rehearsal of the same benches measured 164.4,
       since CPU time moves by a third with the machine's load.
     - serious
     - The rehearsal must stay within 150 CPU-minutes. The tuning bench lost its trim width runs, the settling run
       uses KLU, the noise budget takes the blocks bench's band, and the filter fault reruns the short ``loop_fit``
       bench instead of the whole blocks bench. Ring runs that read no LO phase carry the LO stage's input load in
       place of the stage, and the loop bench's presets need no probe run. The settling run and the sampler run
       keep only the tap buffer paths from the taps that they drive.
     - ``.ci/run`` prints each bench's CPU time and the total. The rehearsal at e0d2d97 spent 228.2 CPU-minutes and
       the one at e60a85a 319.7, where the unchanged tuning and trim benches took 1.50 times as long, so about 213 at
       the earlier speed; over the limit either way. The rehearsal at 7b431bb spent 58.6 CPU-minutes, within the
       limit (V5 below; failure note "CI past its CPU budget").
   * - P1
     - A headroom target from an assumed layout factor cannot be trusted.
     - serious
     - One gate is drawn with its bank slice, tap wire and reset wire, checked and extracted, and the ratio of its
       extracted to its schematic stage delay sets the targets with 3% to spare.
     - ``make gate-ratio`` (layout guide, section Delay ratio): 1.336 at band 0 and 1.3 V at ss_hot, 1.412 at band
       63 and 0.5 V at ff_cold on the gate of c92d657, so the ``tuning`` rows ``ring_headroom_top`` (at least 895 MHz
       at ss_hot, met at 919.3 MHz in the rehearsal at e0d2d97, schematic) and ``ring_headroom_bottom`` (at most 547 MHz at ff_cold, met at 353.0 MHz).
       The gate that first set these targets reached 793.9 MHz (failure note "Schematic top at ss_hot short of the
       drawn gate's ratio").
   * - P2
     - An upper width bound of T/2 - 60 ps fails by construction above 676 MHz at ss_hot and protects nothing.
     - moderate
     - W < 3T/4 - 60 ps and a reset that ends 60 ps before the gate's next input. The start-up check stays on the LO
       outputs.
     - ``tuning`` rows ``ring_width_high`` and ``ring_rearm``.
   * - P4
     - 2 ps per edge and the ring's share (0.5 degrees sigma from two samples) leave a probability near 0.3 that
       one of 60 values exceeds 2 degrees.
     - moderate
     - 1.5 ps per LO edge at ss_hot, and the ring's share measured on all 20 samples.
     - ``quadrature`` bench, which prints the ring's share beside the LO's error (figures at L3).
   * - P5
     - The specification names two changes of the port, and the LO stage is a third.
     - moderate
     - The tap buffers stay inverters on every stage. This document and the port note say what the LO stage
       changes and show its effect in simulation. No limit is eased.
     - ``trim`` and ``quadrature`` benches. The port note is not written yet (pending row ``port_note``).

Review of the logic, model and corners, model part
--------------------------------------------------

The same review found that the fitted loop model missed the transistor loop (L5, M1 to M6, P3) and that the loop bench
could run one N only and could not place 650 MHz at ss_hot (L7, L8). The rows below say where each stands. The
controller findings K1 to K6 of that review follow in the controller part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The sampler's 30 fF hold shares charge with the held node, so each cycle moves only about 0.60 of the way to
       the new sample, a pole that neither model carried (phase margin 56.2 against 61.9 degrees at 500 MHz tt).
     - serious
     - The blocks bench fits two shares from the sampler run at each corner and frequency: the hold's share of the
       held node (``hold_share``, a) and the share of a new sample that the window sees (``window_share``, b). Both
       go into the linear loop's G(z) and the behavioural sampler (loop model guide). On the schematic a lies within
       0.70 to 0.76 and b within 0.42 to 0.82 (blocks bench by ``signoff sim`` at each corner, tree of 695cf91).
     - ``blocks`` bench rows ``loop_margin_400``, ``loop_margin_500`` and ``loop_margin_650`` and the bandwidth and
       peaking rows, which rest on the fitted loop; ``loop_fit`` bench (``model_peaking_typical``);
       ``tests/test_loop_linear.py``.
   * - M2
     - The noise budget's linearity repeats sit on the keeper plateau, away from the phases that carry the noise.
     - moderate
     - Not built yet: it belongs to the noise at the LO outputs, after the drawn ring.
     - Not built yet.
   * - M3
     - One sampler slope, fitted at 500 MHz, served 400 and 650 MHz, where sample_out rises in 98.7 and 85.3 ps
       against 92.3 ps: about -6% and +8% on the bandwidth.
     - moderate
     - The blocks bench runs the sampler at 400, 500 and 650 MHz, tap 0's edges and width taken from the ring at
       each, and the loop at each frequency takes its own S, a and b.
     - ``blocks`` bench figures ``slope_400_v_per_ns``, ``slope_500_v_per_ns`` and ``slope_650_v_per_ns`` at every
       corner, and the rows at M1.
   * - M4
     - The LO buffers lie outside the loop and outside the noise budget.
     - moderate
     - Not built yet: it belongs to the noise at the LO outputs, after the drawn ring.
     - Not built yet.
   * - M5
     - Gm was read while the held node still moved (0.9094 to 0.9042 V in the window), and Gm·R_deg came to 1.052
       where the half-scale mirror allows at most 0.979.
     - minor
     - The sweep samples each offset twice and fits the charge against the held voltage before the share, once the
       held node has settled on a sample. Gm·R_deg then comes to 1.074, 1.065 and 0.997 at tt, ss_hot and ff_cold
       (blocks bench by ``signoff sim``, schematic), still over the bound, so the settling was not the whole cause:
       inside the window the current is mostly the steering switches' kicks. The loop takes only the product of Gm
       and the on-time, which the fit carries (failure note "Sampler Gm above the mirror's bound after the settled
       read"). Open.
     - ``blocks`` bench figure ``gm_r_deg`` at every corner.
   * - M6
     - At N = 13 tt the transistors left 53% of the step at cycle 10 where the model left 11%, and at N = 8 ff_cold
       the transistors overshot by 48%.
     - serious
     - The loop bench takes N and its number of transistor cycles from the environment (``LOOP_N``,
       ``LOOP_TRANSISTOR_CYCLES``), and the model carries M1, M3, the ring's gain from whole-IP open runs, the
       ring's vtune load and its start at the transistors' first cycle (V1, P3).
     - Benches ``loop_400`` and ``loop_650`` of the sweeps at every corner, recorded cycle by cycle with the model
       beside the transistors in the sweeps record (at f04744c; ``loop_650`` at ff_cold stopped in its open runs
       there and ran through by ``signoff sim`` at 81cbe37 on presets that bracket the target: locked, controller
       held lock, spur -63.33 dBc, model agreement 20.29%, pending); ``make loop-long`` (50 transistor cycles, 1 µs,
       at N = 8 and 13 at tt), recorded in the long loop record.
   * - L5
     - The ten-cycle comparison was taken against the model's own settled point, and the model's ring ran about
       150 ppm off after the loop closed.
     - serious
     - The comparison takes each trajectory as a change from its own start against the model's step to its settled
       error, and the model's ring is fitted to the whole-IP open runs and started at the transistors' first cycle
       (V1, P3).
     - ``loop`` bench, spec row ``model_agreement`` at every corner.
   * - P3
     - At ss_hot the transistor error first grew over three cycles, as if the ring ran 150 ppm slow; the ring's vtune
       devices draw charge that the model's input did not.
     - moderate
     - The model's vtune node carries the ring's vtune line and tune gates as a capacitor measured from the charge
       of a 20 mV step while the ring runs (86 to 124 fF), and the model's ring starts at the transistor ring's first
       closed cycle, taken back to the start vtune with the fitted gain.
     - ``loop`` bench at every corner (figures ``first_cycle_ppm`` and ``step_error_pct``).
   * - L7
     - The pre-roll never wrote the divide register, so the controller in the transistor cycles always held N = 10.
     - minor
     - The pre-roll writes N from the bench's one N (``controller_run.stimulus``).
     - ``tests/test_controller_divide.py``; ``loop_400`` and ``loop_650`` of the sweeps, whose transistor cycles
       count N ring cycles each (``counts_right``).
   * - L8
     - The presets searched 0.7 to 1.1 V only, so no band bracketed 650 MHz at ss_hot, and the bench stopped with a
       Python error instead of its own message.
     - minor
     - The presets search the 0.5 to 1.3 V span of the blocks bench and stop with the bench's own message when no
       band brackets the target.
     - ``loop_650`` of the sweeps at ss_hot.

Review of the ring and LO repair
--------------------------------

After the LO stage, the gate reset from three stages on and the start-up repairs landed, a review reran CI on a fresh
clone, made whole-IP loop runs at ss_hot and ring runs at settings that no bench used, and read the ring, the LO stage
and the drawn gate (V1 to V8). A fresh reviewer of the planned repair added Q1 to Q4. The rows below cover the loop
and CI part. V3, V4 and Q4 (the gap's margin) and V6 to V8 and Q3 (the drawn ring) are not built yet; their rows
follow with that work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The loop's preset check read its lowest level in the ring's second revolution after fire, 0.4% slow at
       ss_hot, so its law gave 214 MHz/V where whole-IP points give 157 MHz/V. The ring closed 452 to 466 ppm fast,
       the ten transistor cycles ran 35.8 to -72.6 ps and lock_corners failed at ss_hot; the ring model took the same
       law and started 800 ppm from the transistors.
     - serious
     - No preset level is read before the ring has settled, and the bench prints the windows it read and the drift
       left (``measure.settled_period``). At 80a7ac5 each level was read once two successive reference-cycle means
       agreed within 50 ppm at 10 ps steps; the ring runs about 0.1% slower at 10 ps than at the whole-IP runs' 20
       ps step, which set the first open run up to 1,504 ppm from the preset's point, so the 50 ppm read bought no
       accuracy at the close. Since 81cbe37 the levels are read at 20 ps as two successive 5 ns window means of the
       twelve taps within 0.1% (at 20 ps the solver alone moves reference-cycle means by 70 to 140 ppm), the check's
       levels bracket the target, and the 50 ppm hold sits on the whole-IP open runs: vtune is corrected by the
       secant (``measure.secant_next``) on open runs, each stopped once two successive reference-cycle means agree
       within 50 ppm, until the ring lies within 50 ppm of the target; the ring model's gain comes from two of those
       runs at least 2.5 mV apart, and its vtune node carries the ring's load. In the bench's runs at 81cbe37
       (``signoff sim``, schematic) the secant ended within 2 to 35 ppm after 3 to 4 open runs, lock and the
       controller's hold were met at every corner, and model agreement was met at ss_hot (9.5%) and ff_cold (9.1%)
       and missed at tt (56.9%; 32.7% at 80a7ac5).
     - ``loop`` bench, spec rows ``lock_corners`` and ``model_agreement`` at every corner (``model_agreement`` at tt
       pending, failure note "Model and transistors part after a few cycles"); ``tests/test_settled.py``,
       ``tests/test_loop_presets.py`` (presets that bracket the target, the open runs' pulse count); failure note
       "Loop presets read at a finer step than the whole-IP runs".
   * - V2
     - The tuning bench skipped only the first revolution after each restart, and the blocks bench's Kv/f at the lock
       point (0.49 per volt at 650 MHz ff_cold) disagreed with the tuning bench's 0.23 to 0.35.
     - moderate
     - Each ring bench reads its figure from revolutions that have settled to the accuracy that figure needs, and
       prints the drift left (README, section Which cycles each bench reads). The blocks bench's gain runs skip
       three cycles and take two 3-cycle means that agree within 50 ppm; its Kv/f at 650 MHz ff_cold became 0.458,
       which the local slope of the curve there explains (failure note "Fine-tune gain falls outside the budget").
       A gain run whose means drift further apart runs once more at 5 ps steps, which must meet the 50 ppm, since
       a settled ring's periods can beat with the 10 ps step (failure note "Gain runs' means beat with the time
       step"); the drawn loads bench reads its gain runs the same way.
     - ``tuning``, ``trim``, ``quadrature``, ``startup``, ``blocks`` and ``drawn_loads`` benches at every corner;
       ``tests/test_blocks_gain_step.py`` (the second run at 5 ps, the stop when both drift); pending row
       ``ring_kv_spread``.
   * - V5
     - ``.ci/run`` on a fresh clone of e713373 spent 207.7 CPU-minutes against 150.
     - serious
     - The settling run stops once its own lock decision holds (60 reference cycles at most), and a fixed calibration
       deck is timed first so that rehearsals on differently loaded machines compare (failure note "CI past its CPU
       budget").
     - ``.ci/run``'s CPU report (``scripts/cpu_report.py``, ``tests/test_cpu_report.py``). The rehearsal at 7b431bb
       spent 58.6 CPU-minutes, 116.5 calibration units; the rehearsal at d10f86d, after the cuts listed in the failure
       note, 250.3 CPU-minutes, 117.2 units, on a host four times slower: still over 150, pending
       (``ci_cpu_budget``).
   * - Q1
     - Two single periods can agree while the ring still drifts 20 ppm a period, and a 50 ppm test on them reads the
       ring about 300 ppm off.
     - serious
     - vtune at the close and the model fit are judged on two successive reference-cycle means of the whole-IP open
       runs within 50 ppm, and the drift left is printed at each corner. Since 81cbe37 the preset levels, which only
       choose the band and start the secant, are judged on two successive 5 ns window means of the twelve taps
       within 0.1% (finding V1).
     - ``loop`` bench at every corner; ``tests/test_settled.py`` (a ring that drifts 20 ppm a period is refused
       where two single periods would pass).
   * - Q2
     - Reading every figure at 50 ppm would take the quadrature and tuning benches to about 39 and 60 CPU-minutes.
     - serious
     - 50 ppm only for the loop's open runs and model fit and the blocks bench's gain; about 0.1% for the loop's
       preset levels, range and overlap; the quadrature bench's phases within 0.05 degree between two pairs of LO0 cycles.
     - ``.ci/run``'s CPU report: tuning 7.7, quadrature 9.2 and trim 2.4 CPU-minutes in the rehearsal at 7b431bb.

Review of the logic, model and corners, controller part
-------------------------------------------------------

The same review wrote throw-away cases around the controller's RTL, synthesised it and timed the unplaced netlist
(K1 to K6). Each fault now has a logic bench case named after it, which failed on the RTL before the repair (logic
bench at tt at 25216f7) and passes after it (``signoff sim`` of the logic bench at tt at b5c6985 and again at cc2c709,
RTL with the behavioural loop). The controller guide gives the rules and each case's figures (section Review cases).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Three reference phase hits 300 cycles apart each relocked in 132 cycles, but the third set no_band and parked
       the ring in feedback mode, at band 23 (manual) and band 0 (N = 8).
     - serious
     - A loss of lock in the locked state only reacquires; a failure counts only where the lock declaration fails,
       and a declared lock clears the count. A parked controller starts again every 16384 reference cycles.
     - Logic bench cases ``k1_phase_hits_relock`` (relocked after 132 cycles each time, no_band 0) and
       ``k1_parked_controller_retries`` (leaves the park 16384 cycles later and locks); ``c5`` cases still pass.
   * - K2
     - N = 13 written during the first band-change hold after N = 8 was dropped: the search ended at band 32, 35.7%
       from 650 MHz, and lock came 68.3 µs after the write.
     - serious
     - A new N restarts the band search from every state.
     - ``k2_new_n_during_band_change_hold`` (band 12, -0.67%, lock 11.92 µs after the write) and
       ``k2_new_n_in_each_state`` (lock within 11.92 to 13.20 µs of the write in every state).
   * - K3
     - The moved flag survived a lock, so a later drift back towards the first band gave no_band at cycle 4004.
     - serious
     - Lock clears the moved flag.
     - ``k3_moved_flag_cleared_on_lock`` (locked on band 1 at cycle 1791 on cc2c709).
   * - K4
     - With ref_clk held low for 200 µs while div_clk ran, locked stayed 1 with the dead zone and the sampler on.
     - serious
     - A reference watchdog on div_clk (``rtl/reference_watchdog.sv``) raises ref_lost after 16 divided cycles
       without a reference edge: locked, dz_en and sspd_en clear and preset holds vtune at v_preset through one gate,
       ref_lost is read in the status register, and the start-up runs again when the reference returns.
     - ``k4_reference_stops_and_returns`` (locked cleared 21 cycles after the stop, locked again 13.24 µs after the
       reference returns), and the k7 cases of the fresh review below.
   * - K5
     - Leaving manual mode (N = 11, manual trim 33, locked) set the trim to 63 in one cycle.
     - moderate
     - The trim rule holds the manual trim, so leaving manual mode starts from it.
     - ``k5_leaving_manual_mode_keeps_trim`` (trim 33, then one code a window).
   * - K6
     - The falling-edge synchroniser through the Gray decoder and the search compare took 15.1 ns in a 9.7 ns half
       cycle at ss_100C_1v60 (setup -5.45 ns, 95 endpoints), and the div_clk and pump_pulse counters took rst_n
       without a synchronised release.
     - serious
     - The decoded count is registered on the rising edge, with only a flip-flop-to-flip-flop wire left in the half
       cycle, and each counter releases its reset on its own clock.
     - ``make timing`` (``scripts/timing_unplaced.py``, ``tests/test_timing_unplaced.py``): setup met at
       ss_100C_1v60 and ff_n40C_1v95 on the unplaced netlist, worst half-cycle slack 9.05 ns; ``k6_`` cases of
       ``tests/test_clock_domains.py``. The flow's placed and routed timing is not built yet.

Fresh review of the controller repair
-------------------------------------

After the controller's repair for K1 to K6 and V4, a fresh reviewer was given the specification and the changed
controller plan only, and worked cases by hand and with small scripts of its own; it read no RTL and ran no bench.
Each finding has a logic bench case named k7, which ran on the RTL before the repair (``signoff sim`` of the logic
bench at tt at 5b73795) and after it (at 2b19f45, with the controller's parameter RaisedGap = 1), both with the behavioural
loop. R20-1 was written
against a watchdog that samples ref_clk itself; the RTL's watchdog already carried a toggle of the reference domain,
and the case found the toggle blind at a half and a quarter of the reference instead. The controller guide gives the
rules and each case's figures (section Fresh review cases).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20-1
     - In lock div_clk runs at the reference's rate, so a watchdog that samples the reference on div_clk sees no edge
       and raises ref_lost; a 1-bit toggle is blind wherever div_clk is a half or a quarter of the reference.
     - serious
     - A 3-bit Gray count of reference edges, carried into div_clk through two flip-flops; ref_lost after 16 divided
       cycles without a change of it (failure note "The reference watchdog was blind at a half and a quarter of the
       reference").
     - ``k7_watchdog_locked_hold``: lock held 200 µs without ref_lost at N = 8, 10 and 13 with div_clk 3 ns before,
       at and 3 ns after the reference edge, before and after. With div_clk held at 25 and 12.5 MHz the toggle raised
       ref_lost 30 and 25 times in 6000 cycles; the Gray count never. The clock-domain test's
       ``k7_watchdog_divided_submultiples`` (Icarus, div_clk rising with the reference edge too) agrees.
   * - R20-2
     - With the reference stopped, the frozen reference domain keeps locked and the enables, and vtune rails.
     - moderate
     - ref_lost already cleared locked, dz_en and sspd_en and raised preset through one gate. Its latency was 20
       divided edges against a limit of 16; now 18, the limit and the synchroniser's 2 (failure note "The reference
       watchdog cleared lock four divided cycles past its limit").
     - ``k7_watchdog_ref_stop``: stops of 0.1 to 50 µs at N = 8 and 13. locked fell on the 20th divided edge before,
       the 18th after; a search and lock 12.18 to 13.78 µs after the return, and stops shorter than the limit relock
       through the helper in 3.26 µs; ``k7_watchdog_stop_limit`` in the clock-domain test gives 20
       and 18 edges as well.
   * - R20-3
     - One missing or extra reference edge in the first acquisition ends the helper at a band whose neighbour is out
       of reach, or at a bank end, and no_band parks the ring for 328 µs.
     - moderate
     - The first move out of the bank or back to the code it came from is made anyway; no_band comes when the helper
       leaves that band the same way again. A bank end searches once more on failed reacquisitions (failure note
       "One reference disturbance raised no_band").
     - ``k7_noband_transient``, helper at 4% of the model's gain: no_band after 8, 21 and 22 of 51 disturbances
       before; none after, with lock within 11.42, 19.42 and 17.54 µs of the disturbance at worst.
   * - R20-4
     - Tracking never climbs past the code that called short at the search, so a gap that opens with temperature
       stays open until the next lock declaration.
     - moderate
     - After 16 clean windows under the ceiling, one window at the gap detector's raised threshold (gap_raise: one
       trim step and a noise margin higher); a clean one moves up a code without applying an untried code. The
       detector's raised threshold is not built yet, so the controller is built with it off (parameter RaisedGap =
       0) and the finding stays open on the circuit (failure note "Tracking could not follow a gap that opens").
     - ``k7_track_noisy_short``: -40 to 85 to -40 C with the detector right always, half the time and one window in
       20. The largest gap reached 61 ps before; at most 49.1 ps after, the shortest at least 11.0 ps, and no window
       after a move onto a code under the threshold. ``k7_tracking_raised_rule`` holds the RTL to
       ``tracking_raised`` in ``benches/trim_rules.py``.
   * - R20-5
     - Leaving manual mode in lock tracks from the manual trim one code a window, tens of microseconds from a far code.
     - minor
     - The trim slews one code a cycle from the manual code to the short boundary, so it never jumps, which the case
       of K5 requires (failure note "Leaving manual mode at a far trim took tens of microseconds").
     - ``k7_manual_exit_trim``: from trim 0 and 63 the gap was not within 10 to 50 ps in 20 µs before; within it
       after 0.58 and 0.92 µs after.
   * - R20-6
     - Manual mode conflicts with the search, no_band and the park: a new N out of the manual band's reach parks
       the ring.
     - minor
     - Manual mode holds the sequencer at the manual band: no search, no no_band, no park; the helper retries there
       (failure note "Manual mode parked the ring").
     - ``k7_manual_new_n`` and ``k7_manual_enter_mid_search``: no_band and the park before; after, the helper retries
       at the manual band and locks 2.76 µs after a band within reach is written.
   * - R20-7
     - A new N while parked would wait for the retry.
     - minor
     - None needed: a new N already ends the park and starts up at once.
     - ``k7_new_n_parked`` passed before and after: lock 13.20 µs after the write, no later retry in 400 µs.
   * - R20-8
     - Any write of the divide register would restart the search.
     - minor
     - None needed: only an accepted N that differs from the present one restarts it.
     - ``k7_divide_write_same_or_bad`` passed before and after: lock held through writes of 10, 14, 7, 0 and 255.
   * - R20-9
     - pump_pulse clocks a counter, and a runt pulse at the start of a dead-zone walk may be shorter than the
       flip-flops' minimum pulse width.
     - minor
     - The pulse stays a clock: an asynchronously set flag has the same minimum width on its set pin and needs a
       handshake; the release pulses already count and the count crosses as Gray code. The pump must stretch its
       pulse to the minimum width at the source, which is not built yet.
     - ``k7_deadzone_walk`` passed before and after: every pulse from 0.05 ns wide is one pump event, lock cleared 2
       cycles after the first; zero-delay simulation, so the minimum width itself is not tested.

Review of the loop gain on the drawn gate's loads
-------------------------------------------------

L10 was found with the drawn gate's extraction in the ring. The sampler's window now follows the band, which changes
the plan, so a fresh reviewer was given the specification and the changed plan alone and worked cases through it
(B1 to B7). No simulation was run for the review; its figures come from the plan's tables and the reviewer's own
linear loop.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - Drawn gate's loads: 650 MHz at ss_hot locks on band 1, Kv/f 0.118 per volt, 0.70 MHz and 3.1 dB.
     - serious
     - Sampler window 2.4 times longer on bands 0 to 7, 1.5 times on bands 8 to 15.
     - ``drawn_loads`` bench, rows ``l10_bw_*`` and ``l10_peaking_*``.
   * - B1
     - The model is fitted to the schematic ring, which runs 26% above the drawn ring's bandwidth at ss_hot and
       500 MHz, and never locks 650 MHz at ss_hot on the longest window, so the model's agreement and jitter hold for
       the schematic alone.
     - serious
     - None in this change. The ring's extracted netlist goes back into the loop, with the model fitted to it, when
       the ring is drawn.
     - Not built yet: the pending row ``layout``.
   * - B2
     - At ss_hot the drawn gate's band 0 runs 662.4 MHz at 0.9 V and 685.3 MHz at 1.15 V, 1.9% and 5.4% above
       650 MHz, and the ring's own wiring is still an estimate.
     - serious
     - None in this change, which leaves the ring alone. ``ring_headroom_top`` holds the schematic to the drawn
       gate's ratio, and the drawn loads bench prints the drawn ring's survey at each corner.
     - ``tuning`` bench row ``ring_headroom_top``; the whole drawn ring is the pending row ``layout``.
   * - B3
     - With the longer window on bands 0 to 7 alone, band 8 at 550 MHz at ss_hot locks near 0.72 V with Kv/f 0.179
       per volt and about 1.0 MHz.
     - minor
     - A middle window, 1.5 times longer, on bands 8 to 15.
     - ``drawn_loads`` at ss_hot with ``DRAWN_TARGETS=450,550,600`` (a086390, run once outside CI): 1.772, 2.100
       and 2.551 MHz on bands 17, 10 and 6.
   * - B4
     - The bench reads each target on one band, while the search can end on two to five; at ss_hot 500 MHz on band
       12 would lock near 0.78 V with Kv/f 0.208.
     - minor
     - None yet.
     - Not built yet: the pending row ``l10_search_bands``.
   * - B5
     - The spur is read at 500 MHz alone, on the short window; a longer window injects its edges' charge over more
       of the cycle, about 6.8 dB more at 2.2 times.
     - minor
     - None yet; a dummy that cancels the injection if a reading lacks margin.
     - Not built yet: the pending row ``spur_long_window``.
   * - B6
     - A deeper window gate lengthens the short window too, which moves every corner's loop at bands 16 to 63.
     - minor
     - The stack and its pull-up pairs are sized, and stop_b's MIM trimmed, so that the short window stays within
       1.5% of its old length (0.528, 0.763 and 0.376 ns against 0.521, 0.757 and 0.381 ns at tt, ss_hot and
       ff_cold, in a deck of the sampler alone).
     - ``blocks`` bench, ``tau_ns`` and the loop rows at every corner: 0.530, 0.765 and 0.377 ns in the rehearsal
       at a086390 against 0.525, 0.761 and 0.380 ns before (``signoff sim`` at b409e47).
   * - B7
     - The drawn loads bench adds 18 to 24 CPU-minutes to CI.
     - minor
     - None; the bench is what the rows need. Its CPU time is printed with every other bench's.
     - CI's CPU report: 25.2 CPU-minutes, 28.0 units, in the rehearsal at a086390; the pending row
       ``ci_cpu_budget``.
