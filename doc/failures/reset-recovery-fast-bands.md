# Reset recovery slowed the fast bands

At ss_hot band 0 (schematic ring run, trim 32) the reset node of each gate climbed back only to 1.1 to 1.26 V before
the next pulse arrived, so the foot was half on and the ring ran at 611 MHz. The pull-up of the reset NOR was a
1.5 um PMOS in series with the idle device, against the foot, the precharge and 0.8 um long trim capacitors.

The pull-up went to 3 um with an 8 um idle device and the trim units to L = 0.4 um. The same run gave 648 MHz at
vtune 0.9 V, and 678 MHz at 1.3 V once the tune path was added.
