# CI past its CPU budget

The landed CI spent about 400 CPU-minutes, three quarters of them in 128 separate 40 ns ring runs a corner of the
tuning bench (5,797 CPU-seconds at tt). The tuning bench now restarts the ring for each band under the idle hold
inside four long runs and measures only the bands that can serve the range (442 to 913 CPU-seconds a corner). The
start-up bench runs its three bands in one run (122 CPU-seconds at tt), and the run without the idle hold is the
make target `startup-hazard`. The loop bench finds its presets in two stepped runs, saves only the vectors it reads,
and runs the closed loop for 0.7 us (the 1 us run on the changed ring took 2,183 CPU-seconds at tt). The trim search
with mismatch samples and the trim tracking moved to `make sweeps`, whose results are recorded in the sweeps record.
`.ci/run` prints the CPU time of each bench and of the whole run.
