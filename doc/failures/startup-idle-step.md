# Start-up bench with long idle steps

With steps of up to 1 ns allowed while the ring was held idle, the start-up bench at tt gave the same pulse counts
and periods within 0.06% of the run with 0.25 ns steps, for a quarter less CPU. In the CI rehearsal at 91935a3 the
same setting lost the launch at band 63 after the controller's shortest and longest holds in mismatch sample 2 at
ss_hot (no tap rose after fire), so the row startup_one_pulse_mismatch failed. The same deck with steps of up to
0.25 ns launched one pulse at every start of that sample, so the bench keeps 0.25 ns. The setting had been checked at
tt alone, nominal, and a change of a bench's time step is now checked at every corner with its mismatch samples.

Since the launch marks (failure note "Start-up bench lost a slow launch to its long steps at ff_cold") hold the steps
at 20 ps for 3 ns after every fire edge, the idle steps of up to 1 ns no longer reach a launch. With them the bench
ran one pulse in every start at ss_hot and ff_cold, nominal and in all three mismatch samples (`signoff sim` of the
start-up bench, schematic), on 19% fewer time points at ss_hot (6,068 against 7,505), so the bench takes 1 ns again.
