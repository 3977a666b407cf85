# Settled ring reads lost to the time step

At ff_cold the loop bench's ring runs at 20 ps steps read no two successive reference cycles within 50 ppm at band
52 (0.713 V: -91 and -90 ppm, 0.763 V: -67 and -93 ppm), and the bench stopped. A 300 ns run of band 52 at 0.763 V
showed why: at 20 ps steps the reference-cycle means wandered by 70 to 140 ppm either way with no trend, at 10 ps
steps they agreed within 1 ppm, and the period moved from 2081.15 to 2078.83 ps (ring runs at ff_cold, schematic,
mean of the twelve taps). The wander is the solver's, not the ring's. The loop bench's ring runs now take 10 ps
steps, and its whole-IP open runs, which keep the closed run's 20 ps step, read the mean of all twelve taps.
