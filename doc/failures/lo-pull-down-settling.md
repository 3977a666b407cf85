# LO pull-down node not settled at 650 MHz

With split output gates, a pull-down NAND of 3 um devices and trim capacitors of 0.42 by 0.55 um, the trim bench at
ss_hot (schematic, nominal) moved the gap by 1.35 ps a code at 400 MHz but by 0.54 ps a code at 650 MHz, where the
search ended at code 61 of 63 with gaps of 12.1 to 12.6 ps. At code 32 the gaps were 13.5 ps at 400 MHz and 28.4 ps
at 650 MHz. The capacitors are on while the pull-down node is low, so at high codes the node took several hundred
picoseconds to reach ground and was still rising from above it when the LO high time ended at 650 MHz. The pull-down
NAND's devices went to 6 um and the capacitors to 0.42 by 0.35 um; block runs at ss_hot then gave the same gaps
within 5 ps at 400 and 650 MHz at codes 0, 32 and 63.
