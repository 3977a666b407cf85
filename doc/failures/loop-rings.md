# Loop rang after start: preset from a finer time step

With the sampler buffer sized for the tracking sampler, the 1 us loop runs (loop bench, schematic) rang with a slowly decaying swing of
about 350 ns period. At tt the sampled error went from 24.5 ps to 86 ps before it turned, and the last ten errors
still spread over 7.7 ps, against the 3 ps that the lock decision allows.

Cause: the loop bench took the ring's frequency for the vtune preset from an open-loop run with a 10 ps time step,
and ran the closed loop with a 20 ps step. The coarser step alone made the ring period 3.3 ps longer (2003.5 ps
against 2000.2 ps at the same vtune), so the loop started about 0.17% slow. The error grew by 23 ps a cycle, far
outside the sampler's linear range, and the loop recovered slowly through the transconductor's uneven large-signal
gain.

Fix: the open-loop and start runs now use the closed run's step. The tt loop bench run (schematic) then pulled in from 24.8 ps without
overshooting the sampler's range, but its error still fell 8 ps past the lock point (the type-II tail of the zero at
0.31 MHz) and had not come back within 3 ps by 1 us (3.2 ps spread). The filter's R went from 40 to 50 kohm, which
raises the damping, and C2 from 0.65 to 0.52 pF, which keeps the third pole at 6.1 MHz.
