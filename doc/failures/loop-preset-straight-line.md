# Loop presets guessed the band from a straight line

The loop bench's first stepped preset run on the changed ring probed bands 0 and 63 at tt (811 and 202 MHz) and took
the period as a straight line in the band code, which put 500 MHz near band 13. Bands 11 to 15 ran at 518 to 665 MHz
between 0.7 and 1.1 V, so no band reached 500 MHz and the bench stopped. The bank's period grows faster than
linearly with the code. The bench now probes four bands (0, 21, 42 and 63), interpolates between them, and moves
its five-band window towards the target until a band brackets it. At tt it then chose band 19 at 0.910 V in the
next run (loop bench at tt).
