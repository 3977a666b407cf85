# First gate drawings carried 42 and 33 fF of wire on crit

The first drawing of the pulse gate (commit 5e917b9, the gate as it stood at 77d3703) gave crit 41.7 fF of extracted
wire capacitance against the 5 fF that the schematic assumes, and the ring of extracted gates ran 1.49 times the
schematic's period at band 0 and 1.19 times at band 63 at tt (1.47 and 1.17 at ss_hot, 1.59 and 1.31 at ff_cold,
`python3 benches/gate_ratio.py --corner X`). The cause was crit's routing: three tracks of 25 um each, one under the
evaluate and precharge rows and one in front of each switch row, joined by feeds in the right margin. The second
drawing (commit 88f999f, the gate of 67befc1) put the devices on crit together at the left and both rows of 63 switch
fingers of 0.42 um on one crit channel fed down the left margin, which gave crit 33.4 fF, a tap of 24.6 fF and rho
1.415 and 1.180 at tt, 1.405 and 1.165 at ss_hot, and 1.493 and 1.296 at ff_cold (bands 0 and 63). The drawing that
followed is in the failure note "Gate drawing still carries 24 fF of wire on crit".
