# Fine-tune gain falls outside the budget

The blocks bench at tt (schematic) found Kv/f of 0.125 per volt at 650 MHz (band 14, lock at 0.900 V), 0.174 at 400 MHz
and 0.225 at 500 MHz, against the budget's 0.15 to 0.27. The tuning curve is flat below about 0.85 V and steep above
it: band 26 runs at 489.5, 491.0, 497.0 and 509.6 MHz at 0.74, 0.84, 0.94 and 1.04 V. The loop gain therefore depends on
where the band search leaves vtune, and the 650 MHz bandwidth (1.52 MHz) sits near the low end of its row. At ss_hot the 500 MHz lock lands on the flat part (band 12,
0.845 V, Kv/f 0.116), and at ff_cold Kv/f reaches 0.297 at 650 MHz, where the bandwidth comes to 3.89 MHz against the
4 MHz row. The pulse gate's fine-tune path sets this curve, and no change to it was made here.

The gain runs now read each level from settled cycles at a 10 ps step (loop model guide, section Settled gain
readings). At ff_cold Kv/f at 650 MHz fell from 0.486 to 0.458 per volt and at 500 MHz stayed at 0.44 (`signoff sim`
at ff_cold, schematic, before at e713373), so the row ring_kv_spread (0.15 to 0.45) still misses at 650 MHz at
ff_cold. The cause is the curve, not the reading: band 43 runs at 623.3, 650.7 and 683.0 MHz at 0.788, 0.888 and
0.988 V, so the local slope at the 0.886 V lock is about 0.46 per volt, while the tuning bench's figure is a secant
over 0.5 to 1.3 V that the flat lower half pulls down to 0.23 to 0.35.
