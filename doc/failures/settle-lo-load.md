# Settling run with the earlier LO stage's load

The settling run carried 4 fF on each LO tap, the first stage of the LO buffers before the ring and LO repair, while
the LO stage that replaced them puts a start inverter and two NAND inputs (N 10.4 and P 12 um of gate) on each tap.
The tap buffer's edge into the sampler's buffer was therefore faster in the model run than in the transistor run.
A copy of the settling run of the CI rehearsal at f8d4500 at tt, with the stage's input load in place and the same
fire time, gave a first error of 40.8 ps where the run without it gave 25.8 ps, and took 13% more CPU time (schematic
blocks around the ring model). The settling run now carries that load (`benches/decks/lo_load.cir`), and the bench
places its fire time on the model's own first sample as before, so model_agreement is measured again on it.
