# Sampler input pair: 2/gm above 2% of R_deg

The blocks bench at tt (schematic) measured the gm of the sampler's input device at 0.43 mS during the transconductor
window, so 2/gm is 2.17% of the 208.5 kohm degeneration, against the 2% that the budget allows for Gm · R. The measured
Gm · R_deg is 1.10 (Gm 5.27 uS over a 0.525 ns window), so Gm does not sit at 1/R_deg either. The pair's bias sets
its gm, and no change to the sampler was made here. The same bench gives 2.86% at ss_hot and 1.63% at ff_cold. The rows two_over_gm_pct and gm_r_deg show it at every
corner.

Complementary input pairs of 580 kohm each, tried for the handover from a held 0 V, brought the weighted 2/gm to 1.00,
1.18 and 0.81% at tt, ss_hot and ff_cold (blocks bench, schematic) and Gm · R_deg to 1.47, 1.27 and 2.00. That sampler
was not kept, because the loop missed lock at ss_hot with it (failure note on the handover from a held 0 V).
