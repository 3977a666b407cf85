# Band lines slower than the idle hold

The first tuning bench run that restarted every band under the idle hold read band 32 at tt as 405.7 MHz at vtune
0.5 V and 298.4 MHz at 0.9 V. The first revolution after the restart was fast because the band_b lines, each driven
by a 0.42/0.84 um inverter into up to 500 fF of switch gates in twelve gates, took several nanoseconds to settle, so
bank units were still being connected while the pulse ran.

The band inverters in the ring are now sized with the weight of their bit, and the bench skips the first revolution
after each restart. Every window of the next tt run then gave a lower frequency at 0.5 V than at 0.9 V.
