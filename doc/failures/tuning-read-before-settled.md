# Tuning bench reads the first cycle after a vtune step

Ring runs at tt (schematic) that held each vtune level for a few more cycles than the tuning bench does showed that
the first cycle after a step runs slow, and more so after a larger step: band 63 at 1.3 V measured 4107 ps in the
bench against 4000 ps settled (+2.7%), band 49 at 1.3 V 3340 against 3212 ps (+4.0%), band 27 +0.8% at 0.9 V and
+1.2% at 1.3 V. The bench's Kv/f and fine-tune reach at the slow bands therefore read low (band 63 about 0.40 per volt
against about 0.43 settled), while the band edges and the least overlap, which sit at the fast bands, hardly move.
The same runs showed that the pulse width at a band depends on the band run before it in the same simulation (at
ss_hot, width_650 at trim 63 was 620.5 ps after band 8 against 593.6 ps after band 15), so the width runs keep their
grouping. No fix is made yet: a settled cycle after each step costs CPU that the budget does not hold, and the rows
that these figures feed (ring_kv_spread, ring_width_window) are pending.
