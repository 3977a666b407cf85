# Model and transistors part after a few cycles

The loop bench compares the ten transistor cycles with the settling run on the ring model from the same first error,
each as a change from its own start, against the model's step to its settled error (`loop.step_error_pct`, at most
20%). Three attempts, all at 500 MHz, schematic, `signoff sim` runs of the loop bench:

1. Ring model with the default 23 ps tap edge and the law from the three preset points 0.2 V apart, its frequency from
   the open run 8 to 40 ns after fire: 53.1% at tt. The sampled edge of sample_out was 19.5 V/ns in the model against
   13.4 V/ns on transistors, because the ring's tap 0 rises in 87.5 ps (10 to 90%), not 51 ps.
2. Tap edge fitted from tap 0's rise in the open run (rerun of the model alone on the same transistor cycles): 34.2%.
   The model's tap 0 then moved 40.5 ps in ten cycles where the transistors' moved 27.5 ps. A fit of each tap 0
   record against the integral of its vtune gives Kv/f 0.51 per volt for the transistors and 0.435 for the model, and
   a frequency offset that differs by about 230 ppm.
3. Local law from the chosen point and 25 mV either side, the frequency from the open run's last whole reference
   cycle (40 to 60 ns): 30.4% at tt, 72.6% at ss_hot. At tt the two agree within 1.2 ps for five cycles, then the
   model runs on to its settled error of -8.95 ps while the transistors slow near -2 ps, close to the -3.3 ps at which
   the 0.7 µs transistor run of the earlier loop bench settled. At ss_hot the transistor error first grows from 15.8
   to 19.4 ps over three cycles, as if the ring ran about 150 ppm slow after the loop closes, and then falls at about
   1 ps a cycle.

A ring run alone at the same band and vtune (tt band 19, ss_hot band 8, vtune through 1 kΩ, 300 ns) holds its period
within 0.01 ps from 20 ns on, so the difference does not come from the ring settling after fire. The lock points
differ by about 6 ps at tt and 11 ps at ss_hot between the model and the earlier transistor runs, which points at the
sampler's zero seen through the ring's own tap edge and its kickback into tap 0, neither of which the ideal tap
sources of the ring model carry. The transistor run's vtune also carries about 1 mV of ripple at the ring frequency
(`doc/plots/lock.png`), drawn by the ring's own vtune devices, where the model's vtune input draws nothing. In the CI
rehearsals the figure was 29.0%, 49.0% and 27.2% at 62c9868, and 21.8%, 47.3% and 30.5% at 3c1d055 (tt, ss_hot,
ff_cold), where the start guesses changed the first errors by a few picoseconds, and 20.1%, 48.9% and 18.0% at
8ca8a7f, with the controller in the transistor cycles and the pump's longer dead zone. The row stays in
`signoff/pending` with these figures.

## Ring model from whole-IP points

The ring model now takes its gain from two whole-IP open runs at least 2.5 mV apart around the start vtune (Kv/f
0.331 at tt and 0.433 at ss_hot in run 1, 0.486, 0.313 and 0.474 at tt, ss_hot and ff_cold in run 2), its frequency
from the transistor run's first cycle taken back to the start vtune, and its vtune node carries the ring's line and
tune gates as a capacitor measured from the charge of a 20 mV step while the ring runs (106.7 fF at tt, 124.2 fF at
ss_hot in run 1; 101.3, 86.2 and 111.9 fF in run 2). In run 1 (loop bench with `signoff sim`, schematic, close at 39
ns) step_error_pct was 26.7% at tt and 13.1% at ss_hot; at tt the transistor errors slowed near +4 to +8 ps while
the model ran on to its settled -10.7 ps. The model's first cycle still ran 127 ppm (tt) and 129 ppm (ss_hot) below
the transistors', about the fire kick's tail that the model does not carry. Run 2 (close at 59 ns) stopped before
the settling run at every corner, and run 3 with the model's frequency trimmed to the first cycle did not converge,
so no figure at ff_cold or with the later close exists. The row stays pending.

## Model started at the transistors' first cycle

The bench of 80a7ac5 closes the loop at 59 ns and starts the ring model at the transistor ring's first closed cycle,
taken back to the start vtune with the fitted gain, in one shot. Runs of the loop bench with `signoff sim`
(schematic): at tt the transistor errors ran 23.2 to -21.8 ps and the model's 22.5 to -10.5 ps, a step error of
32.7%; at ss_hot 19.7 to -2.9 ps against 19.4 to -1.3 ps, 9.1%. In the CI rehearsal at 7b431bb the row was met at
ss_hot and ff_cold and missed at tt (32.7%). The two agree within about 1 ps for the first three cycles at tt; from
the third cycle on the transistor errors fall about 1.5 times as fast as the model's. At N = 8 (`loop_400` of the
sweeps at 7b431bb) the figure was 10.5%, 2.7% and 16.9% at tt, ss_hot and ff_cold, met at every corner.

With the attempts above (53.1%, 34.2% and 30.4% at tt, then 26.7% in run 1 and 32.7% now) the row has three recorded
attempts and stays in `signoff/pending` with its figures until the whole specification is built. Not yet tried: a
loop gain fitted from the transistor cycles themselves, which would test whether the faster fall comes from the
sampler's gain at the transistor ring's own tap edge (a steeper S) rather than from the ring.

At N = 13 (`loop_650` of the sweeps recorded at f04744c, schematic) the figure was 35.9% at tt and 14.5% at ss_hot;
ff_cold has none (failure note "Loop bench at 650 MHz ff_cold stops in its open runs"). In the 1 µs run at 650 MHz
at tt (`make loop-long`, long loop record) the transistor error settles near -7 ps from about cycle 25 on, while the
model overshoots to -17.6 ps at cycle 21 and comes back to -7.5 ps only at cycle 50 (67.7% over 50 cycles): the model
rings more than the transistors at 650 MHz, where at 400 MHz the two agree within 11.1% over 50 cycles.

The loop bench's cheaper presets (settled 5 ns window means at 20 ps steps, levels that bracket the target, open runs
stopped once two reference-cycle means agree) moved the figure at tt again. Side by side with the bench at ddc5b56
(`signoff sim` at tt, schematic) the bench at a3b1682 gave 51.4% against 32.7%, and at 81cbe37, run alone, 56.9% at
tt, 9.5% at ss_hot and 9.1% at ff_cold. Both versions end their open runs within 50 ppm of the target (-1.2 against
+12.0 ppm at tt), but the transistor ring's first closed cycle, from which the model starts, sat at -61.3 against
+0.5 ppm. So at tt the figure moves by about 20 points with a start that lies within the bench's own 50 ppm: the
model's agreement there depends on where inside that window the loop closes, which a repair has to take up. At
N = 13 at ff_cold (`loop_650` of the sweeps by `signoff sim` at 81cbe37) the figure is 20.29%, 0.3 points over the
limit.

