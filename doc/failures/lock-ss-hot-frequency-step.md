# Lock at ss_hot lost to a frequency step at loop close

On the gate of commit c92d657 the loop bench's ten transistor cycles at ss_hot started at 25.2 ps and fell by 12 to 14
ps a cycle for five cycles, to -68.3 ps at cycle 10, where the fall had slowed to 3.4 ps a cycle (`signoff sim` of
the loop bench at ss_hot, schematic, band 22 at 0.841 V). That is the ring running about 650 ppm fast from the moment
the sampler closes the loop, although the open run had set vtune to within a few ppm of 500 MHz, and the loop has not
taken it out within ten cycles. The error therefore ends further from the model's settled point than it started, so
the right-sign check fails and the row lock_corners misses at ss_hot. At tt the same run falls by 4 to 8 ps a cycle
(17.6 to -27.3 ps) and at ff_cold by about 1 ps (26.7 to 14.8 ps). On the earlier gate the fall at ss_hot was about
5 ps a cycle (CI rehearsal at f8d4500). The step at close is the effect of finding P3 of the design review (the ring's
own vtune devices and the sampler disturb vtune when the loop closes), which has grown on this gate; it belongs to the
model and loop repairs, and the cause is not yet isolated.

In the loop bench of the CI rehearsal at e60a85a (schematic), whose start runs accept a first error of 15 to 45 ps, the ss_hot transistor cycles
started at 35.8 ps and fell to -72.6 ps, with LO0 running 1,082 ppm above 500 MHz in the first cycle and 109 ppm
in the tenth; lock_corners stays pending there.

## Presets from the settled ring

The loop bench now reads every preset level from settled reference-cycle means, corrects vtune by the secant on
whole-IP open runs until the ring lies within 50 ppm of the target, and closes the loop at 59 ns (failure notes on
the open runs, the ring reads and the right-sign check). Runs of the loop bench with `signoff sim` (schematic, on
e713373 with these changes):

| Run | Corner | Open runs, last offset | Transistor errors, cycle 0 to 10 | Right sign | Locked |
|---|---|---|---|---|---|
| 1, close at 39 ns | tt | 2, +38.4 ppm | 23.4 to 3.7 ps | 0 | 0 |
| 1, close at 39 ns | ss_hot | 2, -7.9 ppm | 20.4 to -7.8 ps | 0 | 0 |
| 2, close at 59 ns | tt | 2, +12.0 ppm | 23.2 to -21.8 ps | not reached | not reached |
| 2, close at 59 ns | ss_hot | 4, -27.9 ppm | 19.7 to -2.9 ps | not reached | not reached |
| 2, close at 59 ns | ff_cold | 3, +34.8 ppm | 27.0 to -18.1 ps | not reached | not reached |

The frequency step at close is gone: the ss_hot transistor run's first cycle ran +68.7 ppm from 500 MHz in run 2
(+1,082 ppm before), its counts were 10 in every cycle and the controller held lock at every corner. Run 2 stopped in
the model's start runs (a stop time short of the first whole cycle), so lock_corners has no verdict with the later
close, and a third run with a model start that trimmed the model's frequency to the transistors' first cycle did
not converge. The row stays pending until the bench runs through at every corner.

The bench of 80a7ac5 starts the ring model from the transistors' first cycle and so runs through at every corner.
Its runs with `signoff sim` (schematic) locked at tt (23.2 to -21.8 ps) and at ss_hot (19.7 to -2.9 ps), with the
right sign, counts of 10 in every cycle and the controller holding lock; the CI rehearsal at 7b431bb met
lock_corners at every corner, and the row left `signoff/pending`.
