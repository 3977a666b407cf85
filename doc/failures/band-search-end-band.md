# Band search stopped at the end of the bank

On the gate of commit 03791c6 the trim bench at ff_cold stopped with an overflow error: 400 MHz guessed band 63, the
only band measured, and the secant's first slope came from the band guesses at 63 and 64, which the guess table clamps
to the same period, so the slope was zero (`signoff sim` of the trim bench at ff_cold, schematic). The first slope
now comes from the guessed step towards the inside of the bank (`ring_runs.guess_slope`, with tests at both ends and
outside the bank), and the trim bench at ff_cold then ran its search at band 62 on the repaired bank (CI rehearsal at e0d2d97).
