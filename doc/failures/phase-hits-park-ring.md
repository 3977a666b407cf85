# Phase hits parked the ring

Every wrong count after the handover counted as a failed reacquisition, and only 4096 locked cycles cleared the count.
Three reference edges 5 ns late, 300 cycles apart, each relocked in 132 cycles, yet the third raised no_band and parked
the ring in feedback mode, at manual band 23 (N = 10) and at band 0 (N = 8) alike (design review, finding K1; logic
bench case `k1_phase_hits_relock` at tt at 25216f7, behavioural loop). A parked controller then stayed parked until a
restart, a new N or disable: case `k1_parked_controller_retries` never left the no band state in 40000 cycles after the
ring's supply had brought band 0 within reach.

A wrong count in the locked state now only starts a reacquisition; a failure is a loss in the declare state, where the
helper handed over and the loop did not reach lock, and lock clears the count. The third failure in a row still restarts
the search or raises no_band at a bank end or in manual mode, the case of false locks beyond the last band (case c5,
still passing). A parked controller starts up again every 16384 cycles (328 µs), with no_band set until lock. Both
cases pass at b5c6985: each hit relocks in 132 cycles with no failure counted, and the parked controller locks 16894
cycles after parking.
