# A stopped reference was never seen

The whole controller but the divided-cycle counter runs on the reference, so with ref_clk stopped its outputs froze:
held low for 200 µs while div_clk ran, locked stayed 1 with dz_en and sspd_en on, and the behavioural helper, whose
detector saw only divided edges, ran the fine tune to its 8% rail (design review, finding K4; logic bench case
`k4_reference_stops_and_returns` at tt at 25216f7, behavioural loop). On silicon the helper would rail vtune.

A watchdog on div_clk now counts divided cycles without a reference edge and after 16 sets ref_lost, which clears
locked, switches dz_en and sspd_en off and holds vtune at v_preset through preset, past the frozen reference domain.
When the reference returns, the controller starts up again and the status register keeps ref_lost until you clear it.
At b5c6985 locked clears 21 cycles after the stop, the fine tune is back at v_preset from 4 µs on, and the loop locks
again 13.24 µs after the reference returns. The fine tune still reaches its rail in the model in the cycles before the
watchdog trips, since the model's helper moves it by up to 2% a cycle.
