# Handover from a held 0 V overshoots and slips

The handover bench (schematic, whole IP on transistors, 400 MHz, N = 8) started the sampler with its held node at
0.028 V at tt and 0.020 V at ss_hot, the ring edge 946 and 893 ps after the sampling edge. At tt the edge overshot
the sampling edge past the end of tap 0's 538 ps pulse, where the correction changes sign, and slipped one cycle at
800 ns, after which the divider stood 3.94 ns from the reference and the helper delivered 5 pump pulses. At ss_hot
nothing slipped, but the edge overshot to -368 ps and still stood at -204 ps after 60 cycles (1.24 us). At ff_cold
the edge slipped at 660 ns and then stood still at +681 ps with the held node at 0.04 V, held there against the
sampler by the helper, whose divider stood 2.72 ns off and which delivered 22 pump pulses. No corner captured the
edge. The cause is the transconductor's asymmetry over the held swing: with the held node at 0 V vtune rises 0.72 mV
a cycle at tt and 0.78 mV at ss_hot and ends the pull-in 9 to 10 mV above lock, while near the upper rail it falls
only 0.1 to 0.2 mV a cycle. The fix that the design review's case C3 names (a held swing limited to the pair's
linear range, or complementary pairs) is not made, so the row handover_from_rail stays pending.

The second attempt gives the sampler a p input pair beside the n pair, the complementary pairs that the design
review's case C3 names, each with 580 kohm of degeneration and 20 uA tails. Near either rail one pair's tail drops out
and adds about half its current, so the sampler sweep deck (schematic, tt) now gives +5.7 fC a cycle at a held 0.15 V
and -5.8 fC in tap 0's pulse, where the single pair gave +6.1 and -1.6 fC. In the handover bench (schematic, 60
cycles) no corner slips any more. The edge overshoots inside tap 0's pulse to -330 ps at tt, -276 ps at ss_hot and
-399 ps at ff_cold, comes back, and ends at -45.8, -70.5 and -31.0 ps. Only ff_cold is captured, because at tt and
ss_hot the edge still creeps towards the sampling edge at 0.6 to 1.5 ps a cycle just beyond the ramp (42.4 and 53.7
ps after the edge), where the vtune step of the closed run shows only about 0.3 to 0.4 fC a cycle from the sampler, so
handover_from_rail stays pending.

That sampler was not kept. The loop bench with it (schematic, whole IP with the controller, the pump with the longer
dead zone) locked at tt and ff_cold with step errors of 16.4 and 16.2%, but at ss_hot the ten transistor cycles
started 10.4 ps late, ran down to -29.8 ps against the settling run's -10.9 ps, and vtune moved the wrong way for the
start error, so the loop was not declared locked there (step error 103.6%). The design with both pairs is in the
project's history (commit b133373) for the next attempt, which must also hold the loop at ss_hot.

On the present gate (handover bench of the sweeps run at e60a85a, schematic, sweeps record) the edge no longer slips
at tt and ss_hot, but the pull-in carries the error past the edge with the held node at the upper rail: at tt to
-377 ps and back to -229 ps by cycle 60, at ss_hot to -52.5 ps. At ff_cold it slips one cycle and ends at -811.5 ps.
The row stays pending; no fix was tried on this gate.
