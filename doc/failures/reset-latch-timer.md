# Width timer and reset latch too slow for the fast bands

The first gate of the changed plan timed the width on its own output: a weak NMOS let r1 fall, a PMOS set a reset
latch on r2, and a pair gated by r1 and a crit detector cleared it. In a schematic ring run at tt (band 0, trim 32)
r1 fell at only 1.2 mV/ps under the trim, width bank and set-device load, the set PMOS fought the latch's keeper
until r1 was near 0.7 V, and the width came out at 1.1 ns. The ring ran at 566 MHz at band 0 and 282 MHz at band 63,
its period set by the width and the reset again, as in the first loop.

A single timer node that drove the precharge and the foot directly did no better: it never returned to the rail
between pulses and gave 638 ps of width at band 0 (748 MHz, tt). The gate now starts its reset from the next gate's
rising output instead (the note on the reset taken from the next gate says how that fared).
