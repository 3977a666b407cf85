# CI past its CPU budget

The landed CI spent about 400 CPU-minutes, three quarters of them in 128 separate 40 ns ring runs a corner of the
tuning bench (5,797 CPU-seconds at tt). The tuning bench now restarts the ring for each band under the idle hold
inside four long runs and measures only the bands that can serve the range (442 to 913 CPU-seconds a corner). The
start-up bench runs its three bands in one run (122 CPU-seconds at tt), and the run without the idle hold is the
make target `startup-hazard`. The loop bench finds its presets in two stepped runs, saves only the vectors it reads,
and runs the closed loop for 0.7 us (the 1 us run on the changed ring took 2,183 CPU-seconds at tt). The trim search
with mismatch samples and the trim tracking moved to `make sweeps`, whose results are recorded in the sweeps record.
`.ci/run` prints the CPU time of each bench and of the whole run.

The CI rehearsal at 55cb28a still spent 230.3 CPU-minutes, 98 of them in the loop bench. The loop bench now runs ten
reference cycles on transistors and a settling run on the fitted ring model in place of the 0.7 us closed run, as the
check allows where the transistor loop would pass 30 minutes (closed run 418 to 517 CPU-seconds a corner). With the two
circuit faults added, the rehearsal at 62c9868 spent 224.0 CPU-minutes with eight benches at a time. With four benches
at a time and one loop start run fewer at two corners, the rehearsal at 3c1d055 spent 184.3 CPU-minutes, and every
bench that it shares with the one before took less CPU time (quadrature 14.3 against 18.7 minutes for the same 60
runs).

Run alone with `signoff sim`, the tuning bench at ae10984 took 745, 577 and 881 CPU-seconds at tt, ss_hot and ff_cold.
It now probes the end bands from the ring runs' band guesses, measures every eighth band on the straight-line guess
and guesses the others from the measured bands around them, and runs two simulations at a time. Run alone at 43aa0e5
it took 569, 402 and 700 CPU-seconds, but it simulates only 6 to 7% fewer time points (36,542 against 38,891 at tt),
and most of the rest was the load of the machine. Run side by side on the same models and cells, the two benches took
610 against 613 CPU-seconds at tt, 438 against 486 at ss_hot and 656 against 717 at ff_cold. What remains is one
restart per band with its first cycle skipped and one cycle per vtune level, so tt and ff_cold stay above the 480
CPU-seconds of the plan unless fewer bands or levels are measured.
