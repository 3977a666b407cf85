# False spur at half the LO frequency

The loop bench run at ss_hot with the 50 kohm filter (schematic) reported a spur of -29.8 dBc at the fifth reference harmonic, above
the -32 dBc limit, while the LO0 edges held no more than 0.24 ps of alternation between neighbours (-68 dBc).

Cause: the spur fit took every harmonic below half the measured clock frequency. With N = 10 and the clock 9 ppm
fast, the fifth harmonic just qualified, and its sine column, sampled at the edges, was nearly zero. The least-squares
fit turned timing noise into a large coefficient on it.

Fix: the harmonic within a quarter of f_ref of half the clock now gets the alternating column alone, the only pattern
that edge times can show there. Two tests hold it: a clock 10 ppm fast with 0.2 ps of noise and a known first
sideband, and a pure alternation of known level. The same loop bench runs (schematic) then gave -58.2 dBc (tt), -53.3 dBc (ss_hot) and
-61.8 dBc (ff_cold), each at the first harmonic.
