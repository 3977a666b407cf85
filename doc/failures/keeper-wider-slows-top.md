# Wider keeper slowed the top band

To restore the bank between pulses, a keeper of 2 um in place of 1 um kept band 63 at ff_cold at 272 to 393 MHz over
vtune 0.5 to 1.3 V, but it fights the evaluation on every band, and band 0 at ss_hot fell from 754 to 703 MHz at 1.3
V (schematic ring runs). The keeper is 0.8 um and the bank's two largest bits got their own precharge devices instead
(note on the 4 um precharge).
