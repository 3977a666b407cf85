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
and guesses the others from the measured bands around them, runs two simulations at a time, and lets ngspice bypass
unchanged devices in the band runs. That simulates 6 to 7% fewer time points (36,570 against 38,891 at tt) and makes a
time point about a fifth cheaper. At a431c50 it took 466, 298 and 370 CPU-seconds, while the bench before it, run
beside it on the same models and cells, took 620, 410 and 482. The same run of the bench before it took from 482 to
881 CPU-seconds at ff_cold with the load of the machine, so only runs side by side compare two benches, and at the
load of the rehearsal at 3c1d055 (739 CPU-seconds at tt) the cut bench would take about 555 CPU-seconds at tt.

The rehearsal at 8ca8a7f, with the cut tuning bench and the controller in the loop bench's transistor runs, spent
164.4 CPU-minutes, and the tuning bench took 438, 309 and 462 CPU-seconds at tt, ss_hot and ff_cold, inside the 480 a
corner of the plan.

The rehearsal at 91935a3, on the gate reset three stages on, the LO stage and its matched tap inverters, with the new
start-up cases and the fire and loop fit benches, spent 254.0 CPU-minutes against the 150 that CI may spend as a
rehearsal measures it: loop 115.9, blocks 50.0, tuning 27.0, start-up 19.1, trim 16.4, quadrature 14.0, loop fit
8.9, fire 0.5, logic and reset 0.8. The wall time was 65.5 minutes on 8 cores. Every run of the loop bench took 1.5 to
2 times as long as the same kind of run two hours before it (open run 185 against 93 s, settling run 887 against about
550 s, closed run 633 against 443 s at tt). A ring run of the quadrature bench side by side with copies that carry the
earlier tap and LO buffers took 12.45 s against 10.53 s, so the new cells cost about 18% and the rest came with the
machine's load. The cuts made this time (the typical peaking and fire latch faults on short benches, the tuning bench
on the bands that reach 400 to 650 MHz, one restart fewer in the start-up bench, KLU in the settling run, band guesses
that hit in the first run) did not make up for it. Next: take the LO stage out of the decks that never read it (the
tuning, start-up and blocks ring runs and the settling run, with the stage's input load in its place), and measure
the settling run's length against its lock decision.

The rehearsal at f8d4500, with the start-up bench's idle steps back at 0.25 ns and the buffer noise fill, spent 204.4
CPU-minutes in 51.7 minutes on 8 cores: loop 89.9, blocks 40.2, tuning 21.1, start-up 18.9, trim 12.4, quadrature
12.1, loop fit 7.6, fire 0.5, logic and reset 0.7. The same benches took a fifth less than at 91935a3, with the
machine less loaded, and are still over the 150.

Since then the ring runs that read no LO phase carry the LO stage's input load in place of the stage (a tuning run at
tt took 16% less CPU time for a period 150 ppm away), the loop bench's presets start from the corner's band guess
without a probe run, and its start runs stop within 10 ps of the start error. A closed transistor run as its own
first try was dropped again, since on the repaired gate the first placement missed by up to 31 ps and the closed run
would have run three times. Bypassing unchanged devices took 17% off a closed run at tt but moved its sampled errors
by up to 16 ps, and a settling run with steps of 40 or 60 ps ran longer than with 20 ps, so neither is used. The
rehearsal at e0d2d97, on the gate repaired for the top of ss_hot (larger devices, 35 of them), with the start-up
bench's 20 ps steps through each launch, spent 228.2 CPU-minutes in 55.9 minutes on 8 cores: loop 99.5, blocks 39.2,
start-up 27.1, quadrature 20.2, tuning 18.6, trim 15.9, loop fit 5.2, fire 0.8, logic and reset 0.7. Its first
twenty minutes shared the machine with three loop bench runs outside it. Against the same benches at f8d4500, the
tuning and blocks benches took less time and the start-up, quadrature and loop benches more, with the larger gate.

At 228.2 CPU-minutes a 2-core machine needs about 115 minutes for the benches alone, near the 120 that CI allows, so
the budget is not met and the row stays pending.

Since then: the settling run keeps only the tap buffer paths from taps 0 and 6, the two taps that it drives, with
the LO stage's input load on those two (`spice.cut_taps`). Side by side at ss_hot, a 440 ns settling run took 288
against 396 CPU-seconds and its sampled errors moved by at most 0.4 ps. The blocks bench's sampler run takes the same
cut, its band survey is sized on the corner's band guess (the tt guess scaled for ss_hot had made its segments 1.7 to
2.3 times too long at tt and ff_cold), the start-up bench's idle steps are up to 1 ns again behind the launch marks
(19% fewer time points at ss_hot), and the loop bench's start runs accept a first error of 15 to 45 ps. The quadrature
bench's runs last one LO0 cycle more, since the phases are read past the start-up from idle. Steps of at most 30 or
40 ps in place of 20 ps took no CPU time off a closed transistor run at ss_hot (about 590 CPU-seconds each when
stopped short of the end, against 667 for the whole 20 ps run): the ring's own edges set the steps.

The rehearsal at e60a85a spent 319.7 CPU-minutes in 79.1 minutes on 8 cores: loop 124.3, blocks 55.5, start-up 43.4,
quadrature 33.0, tuning 29.9, trim 22.0, loop fit 7.6, fire 1.5, logic and reset 0.9. The machine ran slower than at
e0d2d97: the trim bench at tt made the same 15 runs with the same time points in 456 against 246 CPU-seconds, the
closed transistor run at tt took 841 against 582, and the unchanged tuning and trim benches together took 1.50 times
as long. Scaled by that factor the run would have spent about 213 CPU-minutes at the speed of e0d2d97, still over the
150. The loop bench's two runs that the check requires, ten transistor cycles and the settling run, cost about 600
CPU-seconds each a corner at that speed, about 60 CPU-minutes for the three corners, so the rest of CI would have to
fit in about 90 minutes against about 150 now. The row stays pending.

Where the time went at tt in the rehearsal at e60a85a (wall seconds of each run, one ngspice thread each): the loop
bench's 2,332 CPU-seconds went to the settling run (922), the closed transistor run (859), the open run (208), one
start run (136), the model's open and start runs (131) and the preset runs (110); the blocks bench's 1,025 to the
three tuning gain runs (355), the kick run and its plan (240), the edge runs (121), the band survey (81), the sampler
(32) and the pump (29); the tuning bench's 585 to its two fill runs (273) and the band, middle and extension runs; the
trim bench's 456 to 15 runs of 32 to 43 s each, one run for each step of the successive search at two frequencies.

CPU time moves with the machine and its load. The trim bench at tt made the same 15 runs in 246 CPU-seconds in the
rehearsal at e0d2d97, in 456 in the rehearsal at e60a85a and in 50.8 in a `signoff sim` at tt on e713373. So `.ci/run`
now first runs a fixed calibration deck (`make calibrate`), a frozen copy of the pulse ring with its tap buffers, LO
stage and gap detector at tt, band 38, trim 47 and vtune 0.934 V for 150 ns in one thread with KLU, and fails when the
deck cannot run or does other work than recorded (a period of 2496.50 ps in 7942 time points). The CPU report prints
each bench, the total and the whole run also in units of that deck's CPU time, so that rehearsals on differently
loaded machines compare. On this machine, beside other simulations at a load average of 2.5 to 2.8, four runs of the
deck took 31.8 to 33.0 CPU-seconds (three of them `make calibrate` at e713373, schematic), which puts the trim bench's
50.8 CPU-seconds at 1.5 to 1.6 units, though the two did not run side by side. No rehearsal has run with the deck yet,
so the 319.7 CPU-minutes at e60a85a have no figure in units.

The loop bench's settling run now stops once its own lock decision holds, checked every two reference cycles through
interactive ngspice, with 60 cycles as the limit. In run 1 of the loop bench on e713373 with that change (schematic,
close at 39 ns) it stopped after 22 cycles at tt in 41 CPU-seconds and after 20 at ss_hot in 36 CPU-seconds. The
side-by-side run of the same deck to 60 cycles was not made, so the saving is not measured; by simulated time the
run is about a third of the full length. The settled preset reads cost more than before: band search 86 to 93 and
check 43 to 46 CPU-seconds at 10 ps steps, and two to four whole-IP open runs of 105 ns at 32 to 65 CPU-seconds each.

The rehearsal at 7b431bb (a fresh clone with an empty HOME, 8 cores) spent 58.6 CPU-minutes in the whole run, 116.5
units of the calibration deck, which took 30.2 CPU-seconds at its start: loop 22.1, blocks 11.0, quadrature 9.2,
tuning 7.7, start-up 3.6, trim 2.4, loop fit 1.6, logic and reset 0.2, fire 0.1 (benches 57.9). It took 14.4 minutes
of wall time. Against the rehearsal at e713373 (207.7 CPU-minutes) most of the difference is the machine: the trim
bench made the same runs in a third to a ninth of the CPU time of earlier rehearsals, and no deck ran side by side
with both. The cuts of this change (the settling run stopping at its lock decision; the presets' settled reads and
the open runs added) are therefore not measured one against the other. In units, the budget of 150 CPU-minutes is
about 298 units at this machine's speed, and the rehearsal used 116.5. A 2-core machine whose calibration deck takes
up to about 77 CPU-seconds would finish these benches within the 150, and its wall time would be about half the CPU
time; the budget is met as measured, and the row left `signoff/pending`.

The same calibration deck took 121.5 CPU-seconds at the start of the rehearsal at 60531a7 on this machine with a load
average near 1, and 168.1 and 172.7 CPU-seconds at the start of two earlier attempts that shared the machine with the
sweeps. At 121.5 CPU-seconds a unit, the 116.5 units of the rehearsal at 7b431bb come to about 236 CPU-minutes, so
the budget of 150 CPU-minutes holds only while the host runs as fast as it did at 7b431bb, and the row is back in
`signoff/pending`. The next cuts belong to the loop bench's presets (band search and check, 130 CPU-seconds a corner
at the faster speed) and its whole-IP open runs.

On this host the calibration deck took 119.2 CPU-seconds with the machine idle (21:18 UTC, load average 0), 144.0
later at a load average near 1, and 158.3 to 194.1 beside other simulations (load average 3 to 6), so the host now
runs about four times slower than at 7b431bb, whatever the load. Reading the kit's models and the cells costs about 8
CPU-seconds a ngspice process here (a deck with the quadrature bench's header and cells and one resistor), and the
rehearsal at 60531a7 started about 370 ngspice processes. The cuts of this round, each measured side by side with the
bench at ddc5b56 on this host (`signoff sim`, schematic, one ngspice a side unless said):

| Bench | Cut | CPU-seconds, new against old | Figures |
|---|---|---|---|
| quadrature | band search and read run of a sample in one interactive ngspice with KLU (`ring_runs.Session`), so the models are read once; every run keeps its deck's time points | 336.9 against 408.3 (six samples, two a corner) | the same phases to the last digit |
| trim | the windows of each frequency in one session with KLU | 217.5 against 298.7 at tt, 284.8 against 393.2 at ff_cold | same at tt; at ff_cold gap_max 24.71 against 24.64 ps, the 400 MHz gaps by up to 1.4 ps, where they move 3.4 ps from cycle to cycle |
| start-up, fire | launch marks every 50 ps (ngspice's steps stay within the 20 ps planned, where 20 ps marks gave 2 to 8 ps steps), KLU and bypass | 297.9 against 528.4 (four runs); fire 17.4 against 38.4 | one pulse in every start; periods within 0.3% |
| tuning | 0.9 V only on bands that may serve the range, a drifting window rerun alone, a late 0.9 V period from the band's own ends | 892 against 951 at tt, 639 against 827 at ss_hot, 976 against 1,388 at ff_cold | least overlap 12.06, 8.54 and 18.64% against 12.02, 8.53 and 18.65%; top of the range at ff_cold 1617.02 against 1615.95 MHz |
| blocks | KLU in the tuning gain runs, the 400 and 650 MHz sampler sweeps stopped after 30 of 40 cycles | 1,195 against 1,266 at tt, 1,100 against 1,187 at ff_cold | the same, but for the sampler rows that the fit's tie fix moves (failure note on the sampler fit and equal offsets) |
| loop_fit | bands 0, 21 and 42 surveyed, no next band, the short sweep | 183 against 269 at tt | the same |
| loop | band search at 0.5, 0.9 and 1.3 V in one run a band, presets from 5 ns window means within 0.1% at 20 ps steps, levels that bracket the target, open runs stopped once two reference-cycle means agree | 1,932 against 2,416 at tt (presets 148 against 813, open runs 560 against 497) | lock and the controller's hold met in both; model agreement 51.4 against 32.7% (failure note on model agreement) |

Tried and rejected in this round: bypass in the quadrature read runs (5% off, an LO phase moved 0.028 degree against
the 0.02 that the step allows), bypass in the trim windows (flipped one short decision), a 40 ps step limit, gear
integration and trtol=14 in a tuning deck (no CPU saved, or periods moved 0.66 to 1.2%), two rings in one deck, bypass
in the blocks bench's gain run (frequency moved 730 ppm), KLU in its survey, pump and sampler runs (no saving, or no
operating point), a coarser step in the model cold start, and in the loop bench the start try run on as the closed
run (a pause moved tap 0 edges by 0.5 to 1 ps). The closed transistor cycles and the settling run alone took 551 to
976 CPU-seconds a loop corner, and the tuning bench's windows need 860 to 960 ns of simulation a corner (about one
CPU-second a nanosecond here), so at this host's speed the benches cannot come near 150 CPU-minutes without reading
fewer bands, cycles or samples than their figures need.

The rehearsal at d10f86d, with these cuts, on a fresh clone with an empty HOME and 8 cores, ended green (`SIGNOFF
OPEN`, spec 39 of 43, faults 3 of 3, pytest 531 passed) in 60.0 minutes and spent 250.3 CPU-minutes, 117.2 units of
its 128.1 CPU-second calibration deck: loop 87.7, blocks 46.9, tuning 39.7, quadrature 39.1, start-up 12.1, trim 11.0,
loop fit 5.9, logic and reset 2.6, fire 0.4. Against the rehearsal at 60531a7 (156.2 units, calibration deck 121.5
CPU-seconds) the same work took a quarter fewer units: quadrature 18.3 against 27.8, tuning 18.6 against 24.4, loop
41.1 against 55.8, start-up 5.7 against 9.0, blocks 22.0 against 25.5. At this host's speed the budget is still
missed by about 100 CPU-minutes, and the row stays in `signoff/pending`. What is left a corner is mostly what the
figures need: the loop bench's ten transistor cycles and settling run (406 to 655 and 237 to 274 CPU-seconds), the
tuning bench's windows, the blocks bench's gain runs and noise budget, and one read run a quadrature sample.


The rehearsal at a086390 added the drawn loads bench (28.0 units) and ended green in 26.9 minutes with 115.8
CPU-minutes, 128.2 units of a 54.2 CPU-second calibration deck, on a host more than twice as fast. That is within the
150 CPU-minutes there, but at the speed of the rehearsal at d10f86d the same units would take about 274, so the row
stays in `signoff/pending`.

The rehearsal at ab2b420, with the same benches, ended green in 42.3 minutes and spent 179.4 CPU-minutes, 115.5 units
of a 93.2 CPU-second calibration deck: loop 33.7, drawn loads 24.7, blocks 16.9, quadrature 14.7, tuning 12.4,
trim 4.6, start-up 3.4, loop fit 1.7, logic and reset 0.8, fire 0.2. The units are within the spread of the earlier
rehearsals, but the host ran the deck 1.7 times slower than at a086390, so the budget is missed there by about 30
CPU-minutes and the row stays in `signoff/pending`.

The rehearsal at 1452b42, with the drawn loads bench's gain runs read as the blocks bench's (two means of three cycles
after three, in place of four after eight), ended green in 38.6 minutes and spent 161.1 CPU-minutes, 104.0 units of a
92.9 CPU-second calibration deck: loop 36.2, blocks 17.7, drawn loads 15.5, quadrature 13.1, tuning 10.0, trim 3.3,
start-up 3.1, loop fit 1.8, logic and reset 0.9, fire 0.1. The drawn loads bench took 15.5 against 24.7 units at
ab2b420 on a host as fast (calibration deck 92.9 against 93.2 CPU-seconds); the loop bench took 36.2 against 33.7.
The budget is still missed by about 11 CPU-minutes, and the row stays in `signoff/pending`.
