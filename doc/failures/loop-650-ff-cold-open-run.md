# Loop bench at 650 MHz ff_cold stops in its open runs

In the sweeps run recorded at f04744c (`loop_650` at ff_cold, schematic) the preset check read band 44 at 612.0,
625.0 and 639.9 MHz at 0.800, 0.850 and 0.900 V, so the quadratic through them met 650 MHz at 0.930 V, 30 mV
beyond the levels read. The first whole-IP open run there ran at 647.31 MHz (-4,145 ppm) and the secant's second at
649.81 MHz (-289 ppm); in the third no two successive reference-cycle means agreed within 50 ppm (drifts -232, +139
and -71 ppm), and the bench stopped with that message. The rows m6_lock_650, m6_model_agreement_650,
m6_controller_holds_lock_650 and m6_spur_650 therefore have no figure at ff_cold and stay in `signoff/pending`.

Not yet tried: a preset check that moves its three levels until they bracket the target, as the blocks bench accepts
a lock only within half a step of its levels (failure note "Blocks bench placed a lock far outside its levels"), and
an open run at 10 ps steps at this corner, where the ring runs about 40 time steps a period at 20 ps.
