# Fastest bands limited by the reset recovery

The tuning bench at tt gives 0.01% overlap between bands 0 and 1, and fine-tune gains near zero on the fastest
codes. Above about 800 MHz the period reaches the pulse width plus the reset chain's recovery, which is held long so
that the bank recharges on the slow codes. The gate then re-arms just in time for the next pulse, and vtune no longer
moves the frequency.

This is not fixed yet. A reset that ends when crit is back at the rail, instead of after a fixed delay, would let the
fast bands run on the evaluate delay alone. The band_overlap row stays in the pending list until then.
