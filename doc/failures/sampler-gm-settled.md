# Sampler Gm above the mirror's bound after the settled read

Gm was read on the held voltage's mean over the window while the held node was still sharing charge with the hold
capacitor, and Gm · R_deg came to 1.125, 1.115 and 1.137 at tt, ss_hot and ff_cold (blocks bench at e713373,
schematic), above the 0.979 that the half-scale mirror and 2/gm allow. The sweep now samples each offset twice and
fits the charge against the held voltage before the share and the new sample, so Gm is the charge per volt once the
held node has settled on a sample. That gives 1.074, 1.065 and 0.997 (`signoff sim` at each corner, schematic), still
above the bound, so the held node's settling is not the whole cause. The held node still moves 11 to 20 mV inside the
window near the zero. Within the window the current is mostly the steering switches' kicks, so the charge per cycle
cannot be split into a Gm and an on-time from this run. The loop takes only their product, which the fit carries. An
earlier form of the sweep, pairs 20 ps apart read within 45 ps of the zero, moved S at 400 MHz from 7.04 to 7.47 V/ns
between two runs at tt and was replaced by pairs 10 ps apart read within 30 ps.
