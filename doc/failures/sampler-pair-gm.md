# Sampler input pair: 2/gm above 2% of R_deg

The blocks bench at tt (schematic) measured the gm of the sampler's input device at 0.43 mS during the transconductor
window, so 2/gm is 2.17% of the 208.5 kohm degeneration, against the 2% that the budget allows for Gm · R. The
measured Gm · R_deg is 1.10 (Gm 5.27 uS over a 0.525 ns window), so Gm does not sit at 1/R_deg either. The pair's
bias sets its gm. The same bench gives 2.86% at ss_hot and 1.63% at ff_cold. The rows two_over_gm_pct and gm_r_deg
show it at every corner.

The fix came with the complementary pairs of the failure note on the handover from a held 0 V. Each pair now has
580 kohm of degeneration at the same 20 uA a side, so 2/gm is 0.80% (n pair) and 1.20% (p pair) of it at tt, and the
weighted figure is 1.00% at tt, 1.18% at ss_hot and 0.81% at ff_cold (blocks bench at each corner, schematic).
Gm · R_deg, with the two pairs' 290 kohm in parallel, is now 1.47 at tt, 1.27 at ss_hot and 2.00 at ff_cold, against
1.05, 1.02 and 1.12 before, so Gm follows the resistors less closely than it did. At ff_cold the charge zero sits at
a held 1.2 V, where the p tails begin to drop out and the charge steepens (177% of the small-signal Gm within 0.2 V
of the zero), and that spread is still open.
