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

## Bracketing presets and open runs that run on until settled

The loop bench now reads each band of its search at 0.5, 0.9 and 1.3 V and places the target only between levels
that it has read (`measure.bracketed_root`), and its preset check moves its three levels until they bracket the
target (`measure.bracketing_levels`), so no preset is extrapolated. Each whole-IP open run pauses after every
reference cycle from the one that holds the loop's first sample on and stops once two successive reference-cycle
means agree within 50 ppm, with nine reference cycles in place of five as its limit. The open runs keep the closed
run's 20 ps step: an open run at 10 ps would read the ring about 0.1% faster than the closed run at 20 ps sees it, so
10 ps steps were not tried there.

In `loop_650` at ff_cold on the bench at 81cbe37 (`signoff sim` of the sweeps, schematic) the band search read
bands 43 and 44 and chose band 43 (650 MHz near 0.894 V against 0.952 V for band 44). The preset check read 634.8,
649.5 and 667.0 MHz at 0.844, 0.894 and 0.944 V and placed 650 MHz at 0.8951 V, inside its levels. The open runs
read -427.0 ppm at 0.89211 V, +20.8 ppm at 0.89297 V (both from reference cycles 0 and 1), and -2,309.0 ppm at
0.88797 V for the gain, which settled only in reference cycles 5 and 6 (drift left +24.8 ppm, run stopped at 164
ns), past the five cycles of the earlier runs. The results of that run:

| Figure | Value |
|---|---|
| locked | 1 |
| controller_held_lock | 1 |
| step_error_pct (model agreement, at most 20) | 20.29 |
| spur_dbc | -63.33 |
| transistor errors | 19.9 to -1.8 ps over the ten cycles |
| settling run | locked after 22 reference cycles, 14.2 ppm, spread 2.16 ps |
| CPU | 2,279 CPU-seconds, of which open runs 840 |

So the bench now runs through at 650 MHz at ff_cold; lock, the controller's hold and the spur are met there in
this run, and the model agreement misses its limit by 0.3 points. Not run: the other corners of `loop_650` on this
bench.
