# Ring runs read slow and noisy at their time step

Against runs at a 2.5 ps step, the tuning bench's 20 ps step reads the period 0.29% long at band 32 at tt, 0.9 to
1.2% long at band 0 at tt and 0.7 to 2.0% long at band 0 at ff_cold, and the error falls about linearly with the
step (ring runs of the tuning bench's deck, schematic). In the LO runs at 100 steps a cycle the LO phases wandered
by up to 0.15 degree between means over four cycles at tt, so the first settled quadrature run failed 4 of its 20
mismatch samples, and the gaps at 400 MHz at ff_cold changed by up to 3.4 ps from one cycle to the next (trim bench,
signoff sim at ff_cold). The quadrature bench now reads its phases at 200 steps a cycle, which came within 0.02
degree of 400 steps. The tuning and trim benches keep their steps: their figures carry this error, and a step of
about a 400th of the period would be needed to read the period to 0.1%.
