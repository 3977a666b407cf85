# Blocks bench placed a lock far outside its levels

With the settled gain readings the blocks bench at ss_hot (`signoff sim` at ss_hot, schematic) put 650 MHz on band 13
at 0.574 V with Kv/f 0.12 per volt, where the levels it read ran from 0.808 to 1.108 V and the slowest already gave
676.3 MHz. The quadratic through the three lowest levels met 650 MHz 0.23 V below them, inside the 0.5 to 1.3 V span
that the bench accepted, so the 650 MHz bandwidth came out at 0.77 MHz and bandwidth_650 failed. The earlier bench read
the same band 0.5% slower, found no root and moved to band 15. The bench now accepts a lock only within half a step of
the levels it read and otherwise moves band, as it does for a target beyond 0.5 to 1.3 V.
