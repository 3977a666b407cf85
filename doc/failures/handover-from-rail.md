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
