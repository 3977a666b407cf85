# Schematic top at ss_hot short of the drawn gate's ratio

The drawn gate runs 1.335 times slower than its schematic at band 0 and 1.3 V at ss_hot (layout guide), so the
schematic's top there must reach 894 MHz for the drawn ring to reach 650 MHz with 3% to spare. The gate of commit
655c3e6 reaches 793 MHz (tuning bench at ss_hot, schematic), and the extracted ring about 596 MHz. The cause is the
drawn crit (23.6 fF of wire against a 5 fF estimate) and tap (21.8 fF against 12 fF), which the compact drawing of
commit 1d144b6 brought down from 33.4 and 24.6 fF but not further (failure notes on the gate layout).

The next step is a stronger evaluate stack. In short ring runs on a scratch copy of the extracted gate, with device
widths scaled and the drawn wires kept, the input and foot at 5 and 10 um, the tune path at 2.5 um with a 3 um
opposing PMOS, a faster reset NOR (2 um pull-down, 5 and 8 um pull-ups), a 3.5 um output NMOS, bank units of 2 by
3 um and precharge devices of 4, 2 and 1 um on the three largest bits gave 695 MHz at ss_hot band 0 at 1.3 V and
345 MHz at ff_cold band 63 at 0.5 V, one pulse in every run, with a reach of 7.5% down and 6.0% up at ss_hot band 0.
Those runs scaled the drawn devices rather than redrawing them, so the wire that wider devices and a larger bank add
is not in them, and no start-up, LO, mismatch or noise run was made on that gate. Redraw the gate with those sizes,
measure the ratio again and run the tuning bench on the result before the rows are built on it.
