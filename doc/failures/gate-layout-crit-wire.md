# First gate drawing carried 42 fF of wire on crit

The first drawing of the pulse gate (commit 5e917b9, the gate as it stood at 77d3703) gave crit 41.7 fF of extracted
wire capacitance against the 5 fF that the schematic assumes, and the ring of extracted gates ran 1.49 times the
schematic's period at band 0 and 1.19 times at band 63 at tt (1.47 and 1.17 at ss_hot, 1.59 and 1.31 at ff_cold,
`python3 benches/gate_ratio.py --corner X`). The cause was crit's routing: three tracks of 25 um each, one under the
evaluate and precharge rows and one in front of each switch row, joined by feeds in the right margin. The second
drawing (commit 9143feb) puts the devices on crit together at the left, turns the first switch row so that both
switch rows face one crit channel, and feeds crit down the left margin, which brought crit to 33.4 fF on the resized
gate. The ratio stays well above the 5 fF estimate's (doc/layout.md), so a denser drawing of crit and its bank
switches is the next step.
